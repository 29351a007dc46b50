"""Bias start-up time: the latest of three starts, each timed from its own event."""
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from tables import print_figures  # noqa: E402

BAND = 0.01              # settled within 1% of the final value
ALIVE_A = 1e-6           # a sense unit below this at the end of the run means the reference never started
SUPPLY_FINAL = 1e-5      # the supply has reached its final value within 10 uV

STARTS = {
    "release": "pd_release",
    "step": "supply_step",
    "ramp": "supply_ramp",
}
SIGNALS = ("n", "p", "vcm")


def read_table(path):
    lines = Path(path).read_text().split("\n")
    names = lines[0].split()
    rows = [line.split() for line in lines[1:] if line.strip()]
    if not rows or any(len(row) != len(names) for row in rows):
        raise ValueError(f"{path}: ragged or empty table")
    columns = {name: [float(row[k]) for row in rows] for k, name in enumerate(names)}
    if "time" not in columns:
        raise ValueError(f"{path}: no time column")
    return columns


def event_time(start, time, control):
    """pd falling through half its start level, or the supply first within 10 uV of its final value."""
    if start == "release":
        half = control[0] / 2
        for k in range(1, len(time)):
            if control[k - 1] > half >= control[k]:
                share = (control[k - 1] - half) / (control[k - 1] - control[k])
                return time[k - 1] + share * (time[k] - time[k - 1])
        raise ValueError("release: pd never falls")
    final = control[-1]
    for k, level in enumerate(control):
        if abs(level - final) <= SUPPLY_FINAL:
            return time[k]
    raise ValueError(f"{start}: the supply never reaches its final value")


def settle_time(time, signal, event):
    """First sample after the last one outside the band, less the event, and not before it."""
    final = signal[-1]
    band = BAND * abs(final)
    settled = time[0]
    for k in range(len(signal) - 1, -1, -1):
        if abs(signal[k] - final) > band:
            settled = time[min(k + 1, len(time) - 1)]
            break
    return max(settled - event, 0.0)


def start_figures(columns):
    time = columns["time"]
    figures = {}
    for start, control_name in STARTS.items():
        names = [f"{start}_{signal}" for signal in SIGNALS]
        missing = [name for name in [control_name, *names] if name not in columns]
        if missing:
            raise ValueError(f"missing columns: {' '.join(missing)}")
        event = event_time(start, time, columns[control_name])
        if any(columns[name][-1] < ALIVE_A for name in names[:2]):
            # A reference that never starts has not settled by the end of the run.
            figures[f"settle_{start}_ns"] = (time[-1] - event) * 1e9
            figures[f"dead_{start}"] = 1
            continue
        figures[f"settle_{start}_ns"] = max(settle_time(time, columns[name], event) for name in names) * 1e9
    figures["settle_ns"] = max(figures[f"settle_{start}_ns"] for start in STARTS)
    return figures


def main(argv):
    folder = Path(argv[1] if len(argv) > 1 else os.environ["SIGNOFF_DIR"])
    try:
        figures = start_figures(read_table(folder / "startup.txt"))
    except (OSError, ValueError, KeyError, IndexError) as error:
        print(f"error: {error}")
        return 1
    print_figures(figures, 4)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
