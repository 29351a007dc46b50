"""Runs of one deck side by side with different parameters, as the wake and walk benches compare them."""
import concurrent.futures
import math
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches/measure"))
sys.path.insert(0, str(ROOT / "scripts"))
import model_bench  # noqa: E402
import ngspice  # noqa: E402

FALLBACK = "Transient op finished"


def run_one(deck, folder, name, params, environment, minutes):
    place = Path(folder) / name
    place.mkdir(parents=True, exist_ok=True)
    text = model_bench.compose(deck, place, environment["header"], environment["netlist"], params)
    log = ngspice.run(place, deck.stem, text, minutes, label=f"{deck.stem} deck, {name}")
    return ngspice.figures(log), FALLBACK in log


def run_all(deck, runs, environment, minutes):
    """Each run's figures, and whether its operating point needed ngspice's transient fallback."""
    with concurrent.futures.ThreadPoolExecutor(max_workers=len(runs)) as pool:
        started = {name: pool.submit(run_one, deck, environment["folder"], name, params, environment, minutes)
                   for name, params in runs.items()}
        return {name: run.result() for name, run in started.items()}


def need(figures, names, run, error):
    """The run's figures, or error when one of names is missing or not finite."""
    missing = [name for name in names if name not in figures]
    if missing:
        raise error(f"the {run} run printed no {', '.join(missing)}")
    if not all(math.isfinite(figures[name]) for name in names):
        raise error(f"the {run} run printed a figure that is not finite")
    return figures
