"""Phase margins of the integrator's four loop states by double injection."""
import cmath
import math
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from tables import need, read_wrdata  # noqa: E402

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


def loop_figures(ac):
    need(ac, ["frequency"] + [f"t{kind}_{state}" for state in STATES for kind in "vi"], "loop_ac.txt")
    frequency = [value.real if isinstance(value, complex) else value for value in ac["frequency"]]
    figures = {}
    for state, name in STATES.items():
        loop = [combine(tv, ti) for tv, ti in zip(ac[f"tv_{state}"], ac[f"ti_{state}"])]
        try:
            figures[name], figures[f"f_{state}_hz"], figures[f"lf_{state}_db"] = margin(frequency, loop)
        except ValueError as error:
            raise ValueError(f"{state}: {error}") from None
    figures["pm_deg"] = min(figures[name] for name in STATES.values())
    return figures


def common_mode_figures(op):
    names = [f"cm_{state}_mv" for state in STATES]
    need(op, names, "loop_op.txt")
    figures = {name: op[name][0] for name in names}
    figures["cm_error_mv"] = worst(figures.values())
    if abs(figures["cm_error_mv"]) > CM_LIMIT_MV:
        raise ValueError(f"output common mode {figures['cm_error_mv']:.2f} mV from vcm, "
                         "the operating point is not that of a conversion")
    return figures


def gain_figures(gain):
    """Open-loop gain of the OTA at the lowest frequency, integrating and in reset."""
    need(gain, ["a_diff", "a_reset"], "loop_gain.txt")
    return {
        "dc_gain_charge_db": 20 * math.log10(abs(gain["a_diff"][0])),
        "dc_gain_db": 20 * math.log10(abs(gain["a_reset"][0])),
    }


def main(argv):
    folder = Path(argv[1] if len(argv) > 1 else os.environ["SIGNOFF_DIR"])
    try:
        figures = common_mode_figures(read_wrdata(folder / "loop_op.txt"))
        figures.update(loop_figures(read_wrdata(folder / "loop_ac.txt")))
        figures.update(gain_figures(read_wrdata(folder / "loop_gain.txt")))
    except (OSError, ValueError) as error:
        print(f"error: {error}")
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.5g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
