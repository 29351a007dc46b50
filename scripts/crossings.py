#!/usr/bin/env python3
import argparse
import json
import math
import os
import re
import subprocess
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
DOCUMENT = "doc/crossings.rst"
MOST_JOBS = 4             # the machine's cores are shared with other work

# A meas line may go on with its window (from= to=, at=, targ= trig=), and print may add a zero imaginary part.
FIGURE_LINE = re.compile(r"^\s*(?:(?:const|[a-z]+\d+)\.)?([A-Za-z_]\w*)\s*=\s*(\S*)((?:\s+\w+=\s*\S+)*)\s*$")
NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(,-?0\.0*e\+00)?")
NGSPICE_ERROR = re.compile(r"^\s*(?:Error|ERROR|Fatal|FATAL)\b(?!\s*=)|Timestep too small|simulation\(s\) aborted")

# BLOCKS
# A bench of the configuration that is not listed here goes under "Other benches".
BLOCKS = [
    ("Bias", ["startup", "bias_op"]),
    ("Mirror", ["mirror_dc"]),
    ("Steering, mirror and integrator", ["stretch"]),
    ("Integrator", ["integrator_reset", "stability"]),
    ("Comparator", ["comparator_ramp"]),
    ("Whole channel", ["powerdown"]),
]

# BOUNDS OF THE ARCHITECTURE
# Figures that the architecture states and no specification row holds. The reset time constant is
# stated at slow_cold, and every crossing is held to it.
ARCHITECTURE_BOUNDS = {
    "bias_op.vcm_rout_kohm": (None, 10, "architecture, Signal flow: vcm from a source of 10 kOhm or less"),
    "stretch.factor": (64 * 0.995, 64 * 1.005, "architecture, Mismatch: nominal factor within 0.5% of 64"),
    "integrator_reset.residual_mv": (-0.3, 0.3, "architecture, Controller: reset residual under 0.3 mV"),
    "integrator_reset.tau_ns": (None, 15, "architecture, Controller: reset time constant of 15 ns or less"),
    "stability.cm_error_mv": (-10, 10, "architecture, Stability: output common mode within 10 mV of vcm"),
}

# MISMATCH RECORD
MISMATCH_BENCH = "conversion"
MISMATCH_FIGURES = ["error_early_ps", "error_late_ps", "bin_ps", "code_outside"]
MISMATCH_CONFIG = "signoff/interpolator.toml"
MISMATCH_CORNERS = ["typ", "slow_cold"]
MISMATCH_SAMPLES = 8


@dataclass
class Bound:
    low: float
    high: float
    source: str
    below: bool = False       # the value must stay strictly under high

    def margin(self, value):
        return min(sign * (value - bar) for sign, bar in ((1, self.low), (-1, self.high)) if bar is not None)

    def holds(self, value):
        return self.margin(value) > 0 if self.below else self.margin(value) >= 0

    def text(self):
        if self.below:
            return f"below {self.high:.6g}"
        if self.low is not None and self.high is not None:
            return f"{self.low:.6g} to {self.high:.6g}"
        return f"at least {self.low:.6g}" if self.low is not None else f"at most {self.high:.6g}"


@dataclass
class Run:
    """One signoff sim call, and what it left in its folder."""

    bench: str
    corner: str
    command: list
    folder: Path
    returncode: int = None
    cpu_s: float = None
    wall_s: float = None
    design: str = ""
    lines: list = field(default_factory=list)
    failure: str = ""

    @property
    def record(self):
        return self.folder.parent / f"{self.folder.name}.json"

    @property
    def output(self):
        return self.folder.parent / f"{self.folder.name}.out"

    def log(self, label):
        """run.log of a deck, or command.log of a command bench; run.log when there is neither."""
        folder = self.folder / "spec" / self.bench / re.sub(r"[^\w.+-]", "_", label)
        if not (folder / "run.log").exists() and (folder / "command.log").exists():
            return folder / "command.log"
        return folder / "run.log"

    def summary(self, label):
        """signoff sim's line for one point, without its label."""
        for line in self.lines:
            if line.startswith(f"{self.bench} {label}: "):
                return line.split(": ", 1)[1]
        return ""

    @property
    def netlists(self):
        for line in self.lines:
            if line.startswith("Not a sign-off. "):
                return line[len("Not a sign-off. "):].split("; runs in")[0]
        return "not stated by signoff sim"


@dataclass
class Point:
    """The figures of one simulation: a crossing, or one sample of the mismatch record."""

    label: str
    values: dict = field(default_factory=dict)
    failure: str = ""


# CONFIGURATION
def configuration(path):
    """A configuration with its included files added, as signoff adds them."""
    entries = tomllib.loads(Path(path).read_text())
    included = entries.pop("include", [])
    for name in [included] if isinstance(included, str) else included:
        for key, value in configuration(ROOT / name).items():
            if isinstance(value, list):
                entries[key] = value + entries.get(key, [])
            elif isinstance(value, dict):
                entries[key] = value | entries.get(key, {})
            else:
                entries.setdefault(key, value)
    return entries


def row_bounds(rows, corner=None):
    """{figure: [Bound]} of the rows that hold a single run at this corner, or at every corner."""
    bounds = {}
    for row in rows:
        if row.get("stretch") or row.get("samples") or "statistic" in row:
            continue
        if "corners" in row and (corner is None or corner not in row["corners"]):
            continue
        if row.get("min") is None and row.get("max") is None:
            continue
        bound = Bound(row.get("min"), row.get("max"), f"specification row {row['name']}")
        bounds.setdefault(row["figure"], []).append(bound)
    return bounds


def crossing_bounds(limits_rows):
    """{figure: [Bound]}: the specification rows that hold at every corner, then the architecture's figures."""
    bounds = row_bounds(limits_rows)
    for figure, (low, high, source) in ARCHITECTURE_BOUNDS.items():
        bounds.setdefault(figure, []).append(Bound(low, high, source))
    return bounds


# RUNS
def execute(run):
    """Run one signoff sim call, and keep its exit code and times beside its folder."""
    run.folder.parent.mkdir(parents=True, exist_ok=True)
    start = time.monotonic()
    with open(run.output, "w") as output:
        try:
            process = subprocess.Popen(run.command, cwd=ROOT, stdout=output, stderr=subprocess.STDOUT)
        except OSError as error:
            output.write(f"{run.bench} {run.corner}: cannot start {run.command[0]}: {error.strerror}\n")
            run.returncode, run.cpu_s = 127, 0.0
        else:
            _, status, usage = os.wait4(process.pid, 0)
            process.returncode = run.returncode = os.waitstatus_to_exitcode(status)
            run.cpu_s = usage.ru_utime + usage.ru_stime
    run.wall_s = time.monotonic() - start
    run.record.write_text(json.dumps({"command": run.command, "returncode": run.returncode, "cpu_s": run.cpu_s,
                                      "wall_s": run.wall_s, "design": run.design}, indent=1) + "\n")
    print(f"{run.bench} {run.corner}: exit {run.returncode}, {run.cpu_s:.0f} s CPU, {run.wall_s:.0f} s", flush=True)
    return run


def execute_all(runs, jobs):
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        return list(pool.map(execute, runs))


def load(run):
    """What a finished run left: its exit code, times and signoff sim's lines. A missing record is a failure."""
    try:
        record = json.loads(run.record.read_text())
        run.returncode, run.cpu_s, run.wall_s, run.design = (record["returncode"], record["cpu_s"], record["wall_s"],
                                                             record["design"])
        # The document names the command that was run, not the one that these arguments would run.
        if not (isinstance(record["command"], list) and all(isinstance(part, str) for part in record["command"])):
            raise TypeError("command")
        run.command = record["command"]
    except OSError:
        run.failure = f"not run, no record at {run.record}"
    except (ValueError, KeyError, TypeError):
        run.failure = f"unreadable record at {run.record}"
    try:
        run.lines = run.output.read_text().splitlines()
    except OSError:
        run.lines = []
        run.failure = run.failure or f"no output of signoff sim at {run.output}"
    return run


def read_figures(path):
    """{name: value} of the lines 'name = number' of a log; a value that is no number is nan."""
    figures = {}
    errors = []
    for line in Path(path).read_text(errors="replace").splitlines():
        if NGSPICE_ERROR.search(line):
            errors.append(line.strip())
        match = FIGURE_LINE.match(line)
        if match:
            real = NUMBER.fullmatch(match[2])
            figures[match[1].lower()] = float(real[1]) if real else math.nan
    return figures, errors


def read_point(run, label, post):
    """The figures of one point of a run, or the reason why there are none."""
    point = Point(label)
    log = run.log(label)
    try:
        point.values, errors = read_figures(log)
        if post:
            more, post_errors = read_figures(log.with_name("post.log"))
            point.values |= more
            errors += post_errors
    except OSError as error:
        point.failure = f"no log ({error.filename})"
        return point
    if errors:
        point.failure = f"ngspice reported: {errors[0]}"
    elif not point.values:
        point.failure = f"the log holds no figure ({log})"
    return point


def crossing_point(run, post):
    if run.failure:
        return Point(run.corner, failure=run.failure)
    if run.returncode != 0:
        said = run.summary(run.corner) or (run.lines[-1] if run.lines else "no output")
        return Point(run.corner, failure=f"signoff sim exited with {run.returncode}: {said}")
    return read_point(run, run.corner, post)


# JUDGEMENT
def judge(value, bounds):
    """met, missed or no value, with the least margin over the bounds."""
    if value is None or not math.isfinite(value):
        return "no value", None
    margin = min(bound.margin(value) for bound in bounds)
    return ("met" if all(bound.holds(value) for bound in bounds) else "missed"), margin


def worst(pairs, bounds):
    """The (label, value) of least margin; pairs without a value are left out."""
    valued = [(label, value) for label, value in pairs if value is not None and math.isfinite(value)]
    if not valued:
        return None
    return min(valued, key=lambda pair: min(bound.margin(pair[1]) for bound in bounds))


def count(amount, word):
    return f"{amount} {word}" + "s" * (amount != 1)


def number(value):
    return "no value" if value is None or not math.isfinite(value) else f"{value:.4g}"


# CROSSINGS
def crossing_runs(config_path, config, out, benches=None):
    runs = []
    for bench in config["bench"]:
        if benches and bench["name"] not in benches:
            continue
        for corner in config["corner"]:
            folder = out / bench["name"] / corner["name"]
            command = ["signoff", "sim", str(config_path), bench["name"], "--corner", corner["name"], "-j", "1",
                       "--out", str(folder)]
            runs.append(Run(bench["name"], corner["name"], command, folder))
    return runs


def bench_table(bench, points, bounds):
    """Rows of one bench: each figure at each crossing, and its verdict."""
    names = list(dict.fromkeys([name.split(".", 1)[1] for name in bounds if name.startswith(bench + ".")]
                               + [name for point in points for name in point.values]))
    rows, misses = [], []
    for name in names:
        figure = f"{bench}.{name}"
        cells = []
        for point in points:
            value = point.values.get(name)
            if point.failure:
                cells.append("not run" if point.failure.startswith("not run") else "failed")
            elif figure in bounds:
                verdict, _ = judge(value, bounds[figure])
                cells.append(number(value) + " missed" * (verdict == "missed"))
                if verdict != "met":
                    misses.append((figure, point.label, value, verdict))
            else:
                cells.append(number(value))
                if value is None or not math.isfinite(value):
                    misses.append((figure, point.label, value, "no value"))
        if figure not in bounds:
            verdict = "no bound stated"
        else:
            missed = [label for f, label, _, kind in misses if f == figure and kind == "missed"]
            empty = [label for f, label, _, kind in misses if f == figure and kind == "no value"]
            failed = [point.label for point in points if point.failure]
            found = worst([(point.label, point.values.get(name)) for point in points if not point.failure], bounds[figure])
            words = []
            if missed:
                words.append("missed at " + ", ".join(missed))
            if empty:
                words.append("no value at " + ", ".join(empty))
            if failed:
                words.append("run failed at " + ", ".join(failed))
            if not words:
                words.append(f"met, worst {number(found[1])} at {found[0]}")
            verdict = "; ".join(words)
        rows.append([f"``{name}``", *cells, verdict])
    return rows, misses


def corner_rows(corners):
    rows = []
    for corner in corners:
        vddd = corner.get("params", {}).get("vddd", corner["vdd"])
        passives = ", ".join(corner.get(part, "typ") for part in ("res", "cap", "hbt"))
        rows.append([f"``{corner['name']}``", corner["process"], f"{corner['vdd']:g}", f"{vddd:g}",
                     f"{corner['temp']:g}", passives])
    return rows


def crossings_section(config_path, config, runs, limits_path, batch):
    corners = [corner["name"] for corner in config["corner"]]
    bounds = crossing_bounds(configuration(limits_path).get("spec", []))
    by_bench = {}
    for run in runs:
        load(run)
        by_bench.setdefault(run.bench, {})[run.corner] = run
    benches = [bench["name"] for bench in config["bench"]]
    posts = {bench["name"]: "post" in bench for bench in config["bench"]}
    blocks = [(title, [name for name in names if name in benches]) for title, names in BLOCKS]
    others = [name for name in benches if not any(name in names for _, names in BLOCKS)]
    blocks = [(title, names) for title, names in blocks + [("Other benches", others)] if names]

    lines = ["Crossings", "---------", ""]
    lines += wrap(f"We ran the shortest bench of each block once at each of the {len(corners)} crossings below, "
                  "outside CI. Passives follow the transistors (wcs with ss, bcs with ff) except where a crossing "
                  "sets them against each other, and vddd equals vdd except in the two crossings that set them apart, "
                  "which are taken at tt and 25 C.")
    lines += [""] + table(["Crossing", "Process", "vdd (V)", "vddd (V)", "Temperature (C)", "res, cap, hbt"],
                          corner_rows(config["corner"])) + [""]
    made = [run for run in runs if run.cpu_s is not None]
    cpu = sum(run.cpu_s for run in made)
    designs = sorted({run.design for run in made})
    out = runs[0].folder.parent.parent if runs else Path("build/crossings")
    lines += wrap(f"Each run is ``signoff sim {config_path} BENCH --corner CROSSING -j 1 --out "
                  f"{out}/BENCH/CROSSING``, in a folder of its own"
                  + (f", with at most {batch['jobs']} runs at once" if batch else "") + ". "
                  + (f"The design is that of {designs[0]}. " if len(designs) == 1 else
                     f"The runs were made on {len(designs)} states of the design: {'; '.join(designs)}. " if designs else "")
                  + f"The {len(made)} runs took {cpu / 60:.1f} min of CPU"
                  + (f" and {batch['wall_s'] / 60:.1f} min of wall time." if batch else "."))
    lines += [""]

    lines += ["Bounds", "~~~~~~", ""]
    lines += wrap("Each figure is judged against the specification's row where one holds it at every corner, "
                  "and otherwise against the figure that the architecture states. Figures without a bound are "
                  "recorded without a verdict, because neither states one.")
    lines += [""] + table(["Figure", "Bound", "Source"],
                          [[f"``{figure}``", " and ".join(bound.text() for bound in found),
                            "; ".join(bound.source for bound in found)]
                           for figure, found in bounds.items() if figure.split(".")[0] in benches]) + [""]

    tables, all_misses, failures = [], [], []
    for title, names in blocks:
        block = [title, "~" * len(title), ""]
        for bench in names:
            points = [crossing_point(by_bench[bench][corner], posts[bench]) if corner in by_bench.get(bench, {})
                      else Point(corner, failure="not run") for corner in corners]
            rows, misses = bench_table(bench, points, bounds)
            all_misses += misses
            failures += [(bench, point.label, point.failure) for point in points if point.failure]
            statements = sorted({run.netlists for run in by_bench.get(bench, {}).values() if run.lines})
            block += wrap(f"Bench ``{bench}``, on the netlists that signoff sim names: {'; '.join(statements) or 'none'}.")
            block += [""] + table(["Figure", *corners, "Verdict"], rows or [["no figure", *["" for _ in corners], ""]]) + [""]
            block += ["Commands:", "", "::", ""]
            block += ["   " + " ".join(run.command) for run in by_bench.get(bench, {}).values()]
            block += [""]
        tables += block

    missed = [miss for miss in all_misses if miss[3] == "missed"]
    empty = [miss for miss in all_misses if miss[3] == "no value"]
    lines += ["Failures and misses", "~~~~~~~~~~~~~~~~~~~", ""]
    lines += wrap(f"{len(failures)} of {len(corners) * len(benches)} runs failed. "
                  f"{count(len(missed), 'figure')} missed {'its bound' if len(missed) == 1 else 'their bounds'}, "
                  f"and {count(len(empty), 'figure')} gave no value.")
    lines += [""]
    for bench, label, reason in failures:
        lines += wrap(f"* Run ``{bench}`` at ``{label}`` failed: {rst_text(reason)}", "  ")
    for figure, label, value, _ in missed:
        lines += wrap(f"* ``{figure}`` at ``{label}`` is {number(value)}, against the bound "
                      f"{' and '.join(bound.text() for bound in bounds[figure])}.", "  ")
    for figure, label, _, _ in empty:
        lines += wrap(f"* ``{figure}`` at ``{label}`` gave no value.", "  ")
    lines += [""] + tables
    return lines, len(failures) + len(all_misses)


# MISMATCH
def mismatch_runs(config_path, out, corners, samples, jobs):
    runs = []
    for corner in corners:
        command = ["signoff", "sim", str(config_path), MISMATCH_BENCH, "--corner", corner, "--samples", str(samples),
                   "-j", str(jobs), "--out", str(out / corner)]
        runs.append(Run(MISMATCH_BENCH, corner, command, out / corner))
    return runs


def mismatch_points(run, samples):
    """The nominal point and each sample of one corner. signoff names only the first failed sample, so a
    record with more failures than the logs show is failed as a whole."""
    load(run)
    if run.failure:
        failed = [Point(f"sample {k}", failure=run.failure) for k in range(1, samples + 1)]
        return Point("nominal", failure=run.failure), failed, [run.failure]
    nominal = read_point(run, run.corner, False)
    points = [read_point(run, f"{run.corner} sample {k}", False) for k in range(1, samples + 1)]
    for k, point in enumerate(points, start=1):
        point.label = f"sample {k}"
    nominal.label = "nominal"
    notes = []
    said = run.summary(f"{run.corner} mismatch")
    counted = re.match(r"(?:(\d+) of (\d+) runs failed: )?(.*?)(?:; see (\S+))?$", said)
    if not said:
        notes.append("signoff sim printed no line for the samples")
    elif counted[4] or counted[1]:
        broken = int(counted[1] or samples)
        for point in points:
            named = run.log(f"{run.corner} sample {point.label.split()[1]}")
            if counted[4] and (ROOT / counted[4]).resolve() == (ROOT / named).resolve():
                point.failure = point.failure or f"signoff: {counted[3]}"
        if broken > sum(bool(point.failure) for point in points):
            notes.append(f"signoff sim reports {broken} of {samples} samples failed and names only the first, "
                         "so the record at this corner is failed as a whole")
    nominal_said = run.summary(run.corner)
    if nominal_said and re.search(r"; see \S+$", nominal_said) and not nominal.failure:
        nominal.failure = f"signoff: {nominal_said}"
    return nominal, points, notes


def sample_row(point, bounds):
    if point.failure:
        return ["failed" for _ in MISMATCH_FIGURES], "failed: " + rst_text(point.failure), True
    cells, missed, lacking = [], [], []
    for name in MISMATCH_FIGURES:
        value = point.values.get(name)
        found = bounds.get(f"{MISMATCH_BENCH}.{name}")
        verdict, _ = judge(value, found) if found else ("no value" if value is None or not math.isfinite(value) else "", None)
        cells.append(number(value) + " missed" * (verdict == "missed"))
        missed += [name] * (verdict == "missed")
        lacking += [name] * (verdict == "no value")
    words = ["failed: no value of " + ", ".join(lacking)] * bool(lacking) + ["missed " + ", ".join(missed)] * bool(missed)
    return cells, "; ".join(words) or "met", bool(words)


def mismatch_bounds(rows, corner):
    return row_bounds(rows, corner)


def mismatch_section(config_path, runs, samples, corners):
    rows_of = configuration(ROOT / config_path).get("spec", [])
    out = runs[0].folder.parent if runs else Path("build/mismatch")
    lines = ["Mismatch record", "---------------", ""]
    lines += wrap(f"The conversion bench runs with fixed-seed mismatch, {samples} samples at "
                  f"{'each of ' * (len(corners) > 1)}{' and '.join(corners)}, from ``signoff sim {config_path} {MISMATCH_BENCH} --corner C "
                  f"--samples {samples} --out {out}/C``. signoff fixes the seeds (sample k draws seed k), so every "
                  "record draws the same samples, and it runs the nominal conversion beside them. A sample that "
                  "misses a limit is kept and listed, never replaced by another seed.")
    if samples != MISMATCH_SAMPLES or corners != MISMATCH_CORNERS:
        lines += [""] + wrap(f"This record is partial. The full record is {MISMATCH_SAMPLES} samples at "
                             f"{' and '.join(MISMATCH_CORNERS)} (make mismatch), and it has not been run.")
    limits = []
    for name in MISMATCH_FIGURES:
        for corner in corners:
            for bound in mismatch_bounds(rows_of, corner).get(f"{MISMATCH_BENCH}.{name}", []):
                limits.append([f"``{name}``", corner, bound.text(), bound.source])
    lines += [""] + table(["Figure", "Corner", "Limit", "Source"], limits or [["none found", "", "", ""]]) + [""]

    trouble = 0
    for run in runs:
        bounds = mismatch_bounds(rows_of, run.corner)
        nominal, points, notes = mismatch_points(run, samples)
        title = f"Corner {run.corner}"
        lines += [title, "~" * len(title), ""]
        lines += wrap(f"The netlists that signoff sim names: {run.netlists}."
                      + (f" The design is that of {run.design}." if run.design else "")
                      + (f" The run took {run.cpu_s / 60:.1f} min of CPU and {run.wall_s / 60:.1f} min of wall time."
                         if run.cpu_s is not None else ""))
        rows, listed = [], []
        for point in [nominal, *points]:
            cells, verdict, listed_here = sample_row(point, bounds)
            rows.append([point.label, *cells, verdict])
            if listed_here:
                listed.append(f"* {point.label} at ``{run.corner}``: {verdict}")
        lines += [""] + table(["Sample", *[f"``{name}``" for name in MISMATCH_FIGURES], "Verdict"], rows) + [""]
        listed += [f"* {note}" for note in notes]
        if listed:
            lines += ["Failures and misses:", ""]
            for item in listed:
                lines += wrap(item, "  ")
            lines += [""]
        else:
            lines += wrap("Every sample met every limit.") + [""]
        lines += ["Command:", "", "::", "", "   " + " ".join(run.command), ""]
        trouble += len(listed)
    return lines, trouble


# DOCUMENT
def wrap(text, indent="", width=100):
    words, lines, line = text.split(), [], ""
    for word in words:
        if line and len(line) + 1 + len(word) > width:
            lines.append(line)
            line = indent + word
        else:
            line = f"{line} {word}" if line else word
    return lines + [line] if line else lines


def rst_text(text):
    return text.replace("*", r"\*").replace("`", "'").replace("|", r"\|")


def table(header, rows):
    lines = [".. csv-table::", "   :header: " + csv_line(header), ""]
    return lines + ["   " + csv_line(row) for row in rows]


def csv_line(cells):
    return ", ".join(f'"{cell}"' if re.search(r'[,"]', cell) or cell == "" else cell
                     for cell in (str(cell).replace('"', '""') for cell in cells))


def provenance():
    try:
        commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True,
                                check=True).stdout.strip()
        changed = subprocess.run(["git", "status", "--porcelain", "--", ".", f":!{DOCUMENT}"], cwd=ROOT,
                                 capture_output=True, text=True, check=True).stdout.split("\n")
    except (OSError, subprocess.CalledProcessError):
        return "a tree that git could not describe"
    changed = [line[3:] for line in changed if line.strip()]
    return f"commit {commit}" + (f" with uncommitted changes in {', '.join(changed)}" if changed else "")


def heading():
    return ["Crossings and mismatch", "======================", "",
            "This file is generated by scripts/crossings.py (make crossings, make mismatch) and must not be edited by hand.",
            ""] + wrap("gleam-stretch is specified from 1.08 to 1.32 V and from -20 to 85 C. CI runs typ (tt, 1.2 V, 25 C), "
                       "slow_cold (ss, 1.08 V, -20 C, passives wcs) and fast_hot (ff, 1.32 V, 85 C, passives bcs), "
                       "always with vddd equal to vdd. The crossings of these ranges that CI leaves out, and the "
                       "mismatch record of the conversion, are too long for CI and are kept here with their failures.") + [""]


def write_section(path, name, lines):
    """Replace one marked section of the document and keep the other as it stands."""
    sections = {
        "crossings": ["Crossings", "---------", "", "The crossings have not been run yet (make crossings).", ""],
        "mismatch": ["Mismatch record", "---------------", "", "The mismatch record has not been run yet (make mismatch).", ""],
    }
    if path.exists():
        text = path.read_text()
        for key in sections:
            found = re.search(rf"(?ms)^\.\. begin {key}\n(.*?)^\.\. end {key}\n", text)
            if found:
                sections[key] = found[1].strip("\n").split("\n") + [""]
    sections[name] = lines
    body = heading()
    for key, section in sections.items():
        body += [f".. begin {key}", "", *section, f".. end {key}", ""]
    path.write_text("\n".join(body).rstrip("\n") + "\n")


# COMMAND LINE
def main(argv):
    parser = argparse.ArgumentParser(prog="crossings.py")
    parser.add_argument("mode", choices=["crossings", "mismatch"])
    parser.add_argument("--jobs", type=int, default=2, help=f"simulations at once, at most {MOST_JOBS}")
    parser.add_argument("--config", help="default: sweeps/crossings.toml, or signoff/interpolator.toml for mismatch")
    parser.add_argument("--limits", default="signoff/interpolator.limits.toml", help="specification rows of the crossings")
    parser.add_argument("--bench", action="append", help="crossings: run only these benches (the rest stand as not run)")
    parser.add_argument("--samples", type=int, default=MISMATCH_SAMPLES)
    parser.add_argument("--corner", default=",".join(MISMATCH_CORNERS), help="mismatch: corners, with commas between them")
    parser.add_argument("--out", help="default: build/crossings or build/mismatch")
    parser.add_argument("--document", default=DOCUMENT)
    parser.add_argument("--no-run", action="store_true", help="write the document from the runs already made")
    args = parser.parse_args(argv)
    if not 1 <= args.jobs <= MOST_JOBS:
        parser.error(f"--jobs takes 1 to {MOST_JOBS}")
    if args.samples < 2:
        parser.error("--samples takes 2 or more")
    os.chdir(ROOT)
    out = Path(args.out or f"build/{args.mode}")
    document = ROOT / args.document

    start = time.monotonic()
    design = provenance()
    if args.mode == "crossings":
        config_path = args.config or "sweeps/crossings.toml"
        config = configuration(ROOT / config_path)
        runs = crossing_runs(config_path, config, out, args.bench)
        batch = out / "batch.json"
        if not args.no_run:
            for run in runs:
                run.design = design
            execute_all(runs, args.jobs)
            batch.write_text(json.dumps({"jobs": args.jobs, "wall_s": time.monotonic() - start}) + "\n")
        try:
            made = json.loads(batch.read_text())
        except (OSError, ValueError):
            made = None
        lines, trouble = crossings_section(config_path, config, runs, ROOT / args.limits, made)
    else:
        config_path = args.config or MISMATCH_CONFIG
        corners = args.corner.split(",")
        runs = mismatch_runs(config_path, out, corners, args.samples, args.jobs)
        if not args.no_run:
            for run in runs:
                run.design = design
                execute(run)
        lines, trouble = mismatch_section(config_path, runs, args.samples, corners)
    write_section(document, args.mode, lines)
    print(f"{args.document}: {trouble} failures and misses" + f", {time.monotonic() - start:.0f} s" * (not args.no_run))
    return 1 if trouble else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
