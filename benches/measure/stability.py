"""Stability bench: the channel's four loop states, each in a deck of its own."""
import os
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import margin  # noqa: E402
import ngspice  # noqa: E402

BENCHES = Path(__file__).resolve().parents[1]

# Instance parameters of each state, then its voltage and its current injection
STATES = {
    "diff": ("charge=1", "vd=1", "id=1"),
    "reset": ("rst=1", "vd=1", "id=1"),
    "cm": ("charge=1", "vc=1", "ic=1"),
    "refresh": ("ph2=1", "vc=1", "ic=1"),
}
MINUTES = 10


def deck(state, header, netlist, channel):
    """Two copies of the channel in one loop state, one for each injection."""
    held, voltage, current = STATES[state]
    lines = [
        f"gleam-stretch loop state {state}",
        f".include {header}",
        f".include {netlist}",
        f".include {channel}",
        "vdd vdd 0 {vdd}",
        "vddd vddd 0 {vddd}",
        f"x{state}_v vdd vddd state {held} {voltage}",
        f"x{state}_i vdd vddd state {held} {current}",
        "* Floating refresh-capacitor plates leave the operating point singular without a shunt,",
        "* and 10 GOhm is the weakest one that converges at slow_cold.",
        ".option rshunt=1e10",
        f".include {BENCHES / 'loop/ac.inc'}",
        f".include {BENCHES / 'loop' / (state + '.inc')}",
    ]
    if state == "diff":
        lines += [".control", "let latch = real(xdiff_v.probe_latch)", "wrdata latch_diff.txt latch", ".endc"]
    return "\n".join(lines + [".end", ""])


def simulate(folder, state, header, netlist, channel):
    ngspice.run(folder, f"loop_{state}", deck(state, header, netlist, channel), MINUTES, label=state)


def latch_set(folder, vddd):
    columns = margin.read_wrdata(folder / "latch_diff.txt")
    margin.need(columns, ["latch"], "latch_diff.txt")
    return columns["latch"][0] > vddd / 2


def main(argv):
    folder = Path(os.environ["SIGNOFF_DIR"])
    channel = Path(argv[1]) if len(argv) > 1 else BENCHES / "channel_state.inc"
    try:
        for state in STATES:
            simulate(folder, state, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], channel)
        if not latch_set(folder, float(os.environ["SIGNOFF_VDDD"])):
            raise ValueError("the hit latch is not set in the integrating state")
        figures = margin.loop_figures(folder)
    except (OSError, ValueError, KeyError, subprocess.TimeoutExpired) as error:
        print(f"error: {error}")
        return 1
    margin.print_figures(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
