#!/usr/bin/env python3
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches/measure"))
sys.path.insert(0, str(ROOT / "scripts"))
import deck_pair  # noqa: E402
import model_bench  # noqa: E402

DECK = ROOT / "benches/walk.sp"
MINUTES = 30

# The same three hits, short and 20 ns wide
RUNS = {
    "short": {"w1": "0.3n", "w2": "1n", "w3": "3n"},
    "full": {"w1": "20n", "w2": "20n", "w3": "20n"},
}
WALKS = ["walk_300ps_ps", "walk_1ns_ps", "walk_3ns_ps"]
HITS = len(WALKS)
NAMES = [name for k in range(1, HITS + 1) for name in (f"x_{k}", f"tint_{k}_ps", f"code_{k}")] + ["period_ps"]


class WalkError(Exception):
    pass


def compare(short, full):
    """Walk of each short hit against the same hit 20 ns wide: the change of the hit time that its
    crossing gives, less the change of its own interval (ps)."""
    short, full = deck_pair.need(short, NAMES, "short", WalkError), deck_pair.need(full, NAMES, "full", WalkError)
    if abs(short["period_ps"] - full["period_ps"]) > 1e-6:
        raise WalkError("the two runs have different clock periods")
    bin_ps = full["period_ps"] / 64
    figures = {}
    for k, name in enumerate(WALKS, start=1):
        crossing = (short[f"x_{k}"] - full[f"x_{k}"]) * bin_ps
        figures[name] = crossing - (short[f"tint_{k}_ps"] - full[f"tint_{k}_ps"])
        figures[f"code_short_{k}"] = short[f"code_{k}"]
        figures[f"code_full_{k}"] = full[f"code_{k}"]
    figures["walk_ps"] = max(abs(figures[name]) for name in WALKS)
    figures["drift_ps"] = (full[f"x_{HITS}"] - full["x_1"]) * bin_ps - (full[f"tint_{HITS}_ps"] - full["tint_1_ps"])
    return figures


def main():
    try:
        environment = model_bench.environment_from(os.environ)
        results = deck_pair.run_all(DECK, RUNS, environment, MINUTES)
        figures = compare(results["short"][0], results["full"][0])
        figures["op_fallbacks"] = sum(fell for _, fell in results.values())
    except (WalkError, model_bench.BenchError, ValueError, OSError) as error:
        print(f"error: {error}")
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
