#!/usr/bin/env python3
import argparse
import math
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIG = "sweeps/noise.toml"
BENCHES = ("comparator", "ota", "sources", "lines", "reset")
STRETCH = 64

# Rows as (name, budget in ps rms or None); the budget total is 9 ps
ROWS = (
    ("comparator preamplifier", 4.0),
    ("OTA", 4.0),
    ("bias lines", None),
    ("I1 and I2 units", 5.0),
    ("mirror gate lines", 4.0),
    ("reset kT/C", 3.0),
)
TOTAL_BUDGET = 9.0

# How each row grows with the charge interval: the units' white noise is averaged over the charge
# and the rundown, the gate lines' noise is frozen over the charge, and the rest is taken once at
# the decision or at reset.
WHITE = ("I1 and I2 units",)
FROZEN = ("mirror gate lines",)
FIXED = ("comparator preamplifier", "OTA", "bias lines", "reset kT/C")


class BudgetError(Exception):
    pass


def read_figures(folder):
    """Every 'name = number' of a bench run's logs (the deck's run.log and the post script's post.log)."""
    folder = Path(folder)
    logs = [folder / "run.log", folder / "post.log"]
    if not logs[0].is_file():
        raise BudgetError(f"{folder}: no run.log")
    figures = {}
    for log in logs:
        if not log.is_file():
            continue
        for line in log.read_text().splitlines():
            match = re.match(r"^\s*(\w+)\s*=\s*(\S+)\s*$", line)
            if match:
                figures[match[1]] = match[2]
    return figures


def figure(figures, bench, name):
    if name not in figures.get(bench, {}):
        raise BudgetError(f"bench {bench} printed no {name}")
    text = figures[bench][name]
    try:
        value = float(text)
    except ValueError:
        raise BudgetError(f"bench {bench} printed {name} = {text}, not a number") from None
    if not math.isfinite(value) or value < 0:
        raise BudgetError(f"bench {bench} printed {name} = {text}")
    return value


def budget(figures, t_int_ns):
    """Each source referred to hit time at the given charge interval, in ps rms."""
    for bench in ("sources", "lines"):
        charge = figure(figures, bench, "charge_window_ns")
        rundown = figure(figures, bench, "rundown_window_ns")
        if abs(charge - t_int_ns) > 1e-6 * t_int_ns or abs(rundown - STRETCH * t_int_ns) > 1e-6 * rundown:
            raise BudgetError(f"bench {bench} took windows of {charge:g} and {rundown:g} ns, "
                              f"not {t_int_ns:g} and {STRETCH * t_int_ns:g} ns")

    # A voltage at the comparator input moves the crossing by V Cf / (I1p + I1n) of hit time.
    ps_per_uv = figure(figures, "reset", "cf_pf") / figure(figures, "sources", "i1_sum_ua")
    i1 = figure(figures, "sources", "i1_own_ppm")
    i2 = figure(figures, "sources", "i2_own_ppm")
    values = (
        figure(figures, "comparator", "comparator_uv") / figure(figures, "comparator", "preamp_gain") * ps_per_uv,
        figure(figures, "ota", "ota_uv") / figure(figures, "ota", "preamp_gain") * ps_per_uv,
        figure(figures, "ota", "bias_uv") / figure(figures, "ota", "preamp_gain") * ps_per_uv,
        math.hypot(i1, i2) * 1e-6 * t_int_ns * 1e3,
        figure(figures, "lines", "lines_ppm") * 1e-6 * t_int_ns * 1e3,
        figure(figures, "reset", "ktc_uv") * ps_per_uv,
    )
    rows = [(name, value, limit) for (name, limit), value in zip(ROWS, values)]
    total = math.sqrt(sum(value * value for value in values))
    return rows, total


def parts(rows):
    """The rows summed in quadrature into the fixed, white and frozen parts (ps rms)."""
    values = {name: value for name, value, _ in rows}
    known = set(FIXED + WHITE + FROZEN)
    if set(values) - known:
        raise BudgetError(f"row {', '.join(sorted(set(values) - known))} belongs to no part of the noise")
    if known - set(values):
        raise BudgetError(f"no row {', '.join(sorted(known - set(values)))}")
    return {part: math.sqrt(sum(values[name] ** 2 for name in names))
            for part, names in (("fixed", FIXED), ("white", WHITE), ("frozen", FROZEN))}


def report(rows, total, corner, t_int_ns):
    lines = [f"noise of a single conversion at {corner}, t_int = {t_int_ns:g} ns, an estimate from .noise",
             f"{'source':26} {'ps rms':>8} {'budget':>8}"]
    for name, value, limit in rows + [("total", total, TOTAL_BUDGET)]:
        mark = "  over" if limit is not None and value > limit else ""
        shown = f"{limit:g}" if limit is not None else "-"
        lines.append(f"{name:26} {value:8.2f} {shown:>8}{mark}")
    split = parts(rows)
    lines.append(f"parts: fixed {split['fixed']:.2f}, white {split['white']:.2f} (grows as the square root "
                 f"of t_int), frozen {split['frozen']:.2f} (grows as t_int)")
    return "\n".join(lines)


def run_benches(corner, out):
    for bench in BENCHES:
        command = ["signoff", "sim", CONFIG, bench, "--corner", corner, "--out", str(out / bench)]
        result = subprocess.run(command, cwd=ROOT)
        if result.returncode != 0:
            raise BudgetError(f"{' '.join(command)} failed with exit code {result.returncode}")


def run_folders(corner, logs, out):
    if logs is not None:
        return {bench: Path(logs) / bench for bench in BENCHES}
    if out is not None:
        return {bench: out / bench / "spec" / bench / corner for bench in BENCHES}
    return {bench: ROOT / "build/signoff" / f"noise.sim.{bench}" / "spec" / bench / corner for bench in BENCHES}


def main(argv=None):
    parser = argparse.ArgumentParser(description="Noise of a single conversion, referred to hit time.")
    parser.add_argument("--corner", default="typ")
    parser.add_argument("--t-int", type=float, default=12.5, help="charge interval (ns)")
    parser.add_argument("--run", action="store_true", help="run the benches first, into build/noise/CORNER")
    parser.add_argument("--logs", help="folder holding one run folder for each bench, by bench name")
    args = parser.parse_args(argv)

    out = ROOT / "build/noise" / args.corner if args.run else None
    try:
        if args.run:
            run_benches(args.corner, out)
        folders = run_folders(args.corner, args.logs, out)
        figures = {bench: read_figures(folder) for bench, folder in folders.items()}
        rows, total = budget(figures, args.t_int)
    except BudgetError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(report(rows, total, args.corner, args.t_int))
    return 0


if __name__ == "__main__":
    sys.exit(main())
