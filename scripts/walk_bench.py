#!/usr/bin/env python3
import concurrent.futures
import math
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches/measure"))
sys.path.insert(0, str(ROOT / "scripts"))
import model_bench  # noqa: E402
import ngspice  # noqa: E402

DECK = ROOT / "benches/walk.sp"
MINUTES = 30
FALLBACK = "Transient op finished"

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


def run_deck(folder, name, params, environment):
    place = Path(folder) / name
    place.mkdir(parents=True, exist_ok=True)
    text = model_bench.compose(DECK, place, environment["header"], environment["netlist"], params)
    log = ngspice.run(place, "walk", text, MINUTES, label=f"walk deck, {name}")
    return ngspice.figures(log), FALLBACK in log


def read(figures, run):
    missing = [name for name in NAMES if name not in figures]
    if missing:
        raise WalkError(f"the {run} run printed no {', '.join(missing)}")
    if not all(math.isfinite(figures[name]) for name in NAMES):
        raise WalkError(f"the {run} run printed a figure that is not finite")
    return figures


def compare(short, full):
    """Walk of each short hit against the same hit 20 ns wide: the change of the hit time that its
    crossing gives, less the change of its own interval (ps)."""
    short, full = read(short, "short"), read(full, "full")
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
        with concurrent.futures.ThreadPoolExecutor(max_workers=len(RUNS)) as pool:
            runs = {name: pool.submit(run_deck, environment["folder"], name, params, environment)
                    for name, params in RUNS.items()}
            results = {name: run.result() for name, run in runs.items()}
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
