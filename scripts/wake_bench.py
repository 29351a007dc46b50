#!/usr/bin/env python3
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches/measure"))
sys.path.insert(0, str(ROOT / "scripts"))
import deck_pair  # noqa: E402
import model_bench  # noqa: E402

DECK = ROOT / "benches/wake.sp"
MINUTES = 20

# The woken run takes pd from the controller; the settled one holds the pin low through 2 kOhm.
RUNS = {
    "woken": {"from_logic": "2k", "held": "1e12"},
    "settled": {"from_logic": "1e12", "held": "2k"},
}
NAMES = ["code_a", "cross_a_lsb", "vcm_700ns", "pd_before_release", "residual_wake_mv"]


class WakeError(Exception):
    pass


def compare(woken, settled, vddd):
    """Wake row and its companions, from the two runs' figures."""
    woken = deck_pair.need(woken, NAMES, "woken", WakeError)
    settled = deck_pair.need(settled, NAMES, "settled", WakeError)
    if woken["pd_before_release"] < 0.9 * vddd:
        raise WakeError("the woken channel was not powered down before the release")
    if settled["pd_before_release"] > 0.1 * vddd:
        raise WakeError("the settled channel was powered down")
    return {
        "code_wake": woken["code_a"],
        "code_settled": settled["code_a"],
        "code_error_lsb": woken["code_a"] - settled["code_a"],
        "crossing_error_lsb": woken["cross_a_lsb"] - settled["cross_a_lsb"],
        "vcm_error_mv": (woken["vcm_700ns"] - settled["vcm_700ns"]) * 1e3,
        "residual_wake_mv": woken["residual_wake_mv"],
    }


def main():
    try:
        environment = model_bench.environment_from(os.environ)
        vddd = float(os.environ.get("SIGNOFF_VDDD", environment["vdd"]))
        results = deck_pair.run_all(DECK, RUNS, environment, MINUTES)
        figures = compare(results["woken"][0], results["settled"][0], vddd)
        figures["op_fallbacks"] = sum(fell for _, fell in results.values())
    except (WakeError, model_bench.BenchError, ValueError, OSError) as error:
        print(f"error: {error}")
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
