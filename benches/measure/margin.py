"""Phase margins of the integrator's four loop states by double injection."""
import cmath
import math
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from tables import need, print_figures, read_wrdata  # noqa: E402

STATES = {
    "diff": "pm_diff_deg",
    "reset": "pm_diff_reset_deg",
    "cm": "pm_cm_deg",
    "refresh": "pm_cm_refresh_deg",
}
CM_LIMIT_MV = 10          # the operating point is that of a conversion only this close to vcm
LF_PHASE_LIMIT = 90       # a loop that starts further than this from 0 degrees is not negative feedback


def combine(tv, ti):
    """Loop gain from the voltage and current injections at one break."""
    return (tv * ti - 1) / (tv + ti + 2)


def unwrapped_phase(values):
    """Phase in degrees, continuous along the sweep."""
    phases = []
    offset = 0.0
    last = None
    for value in values:
        phase = math.degrees(cmath.phase(value))
        if last is not None:
            while phase + offset - last > 180:
                offset -= 360
            while phase + offset - last < -180:
                offset += 360
        phases.append(phase + offset)
        last = phases[-1]
    return phases


def margin(frequency, loop):
    """Margin at the last falling unity-gain crossing, taken as 180 degrees plus the phase there."""
    gain = [20 * math.log10(abs(value)) for value in loop]
    phase = unwrapped_phase(loop)
    if abs(phase[0]) > LF_PHASE_LIMIT:
        raise ValueError(f"the loop starts at {phase[0]:.1f} degrees, not as negative feedback")
    for k in range(len(gain) - 1, 0, -1):
        if gain[k - 1] >= 0 > gain[k]:
            share = gain[k - 1] / (gain[k - 1] - gain[k])
            crossing = math.exp(math.log(frequency[k - 1]) + share * math.log(frequency[k] / frequency[k - 1]))
            return 180 + phase[k - 1] + share * (phase[k] - phase[k - 1]), crossing, gain[0]
    raise ValueError("the loop gain has no falling unity-gain crossing")


def worst(values):
    """The value furthest from zero, with its sign."""
    chosen = None
    for value in values:
        if chosen is None or abs(value) > abs(chosen):
            chosen = value
    return chosen


def state_figures(state, columns, path):
    """Margin, crossover, low-frequency gain and output common mode of one loop state."""
    need(columns, ["frequency", f"tv_{state}", f"ti_{state}", f"cm_{state}_mv"], path)
    frequency = [value.real if isinstance(value, complex) else value for value in columns["frequency"]]
    loop = [combine(tv, ti) for tv, ti in zip(columns[f"tv_{state}"], columns[f"ti_{state}"])]
    try:
        pm, crossing, low_gain = margin(frequency, loop)
    except ValueError as error:
        raise ValueError(f"{state}: {error}") from None
    return {STATES[state]: pm, f"f_{state}_hz": crossing, f"lf_{state}_db": low_gain,
            f"cm_{state}_mv": columns[f"cm_{state}_mv"][0]}


def loop_figures(folder):
    """Figures of the four states from loop_STATE.txt in the folder."""
    figures = {}
    for state in STATES:
        path = Path(folder) / f"loop_{state}.txt"
        columns = read_wrdata(path)
        figures.update(state_figures(state, columns, path))
        if state in ("diff", "reset"):
            need(columns, [f"a_{state}"], path)
            name = "dc_gain_charge_db" if state == "diff" else "dc_gain_db"
            figures[name] = 20 * math.log10(abs(columns[f"a_{state}"][0]))
    figures["pm_deg"] = min(figures[name] for name in STATES.values())
    figures["cm_error_mv"] = worst(figures[f"cm_{state}_mv"] for state in STATES)
    if abs(figures["cm_error_mv"]) > CM_LIMIT_MV:
        raise ValueError(f"output common mode {figures['cm_error_mv']:.2f} mV from vcm, "
                         "the operating point is not that of a conversion")
    return figures


def main(argv):
    folder = Path(argv[1] if len(argv) > 1 else os.environ["SIGNOFF_DIR"])
    try:
        figures = loop_figures(folder)
    except (OSError, ValueError) as error:
        print(f"error: {error}")
        return 1
    print_figures(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
