import math
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIG = ROOT / "flow/config.mk"
CONSTRAINTS = ROOT / "flow/constraint.sdc"
CORNERS = ("slow", "fast")
DERATE = (0.95, 1.05)   # early, late
THREADS = 2
FLOW_VARIABLES = ("SLOW_LIB_FILES", "FAST_LIB_FILES", "RESULTS_DIR", "REPORTS_DIR", "LOG_DIR")

SLACK_ROW = re.compile(r"^\s*(\S.*?)\s+(\S+)\s+\((MET|VIOLATED)\)\s*$")
ROUTE_COUNT = re.compile(r"Number of violations = (\S+?)\.?\s*$")
AREA_LINE = re.compile(r"^Design area (\S+) um\^2 ")
CELL_ROW = re.compile(r"^\s+(\S.*?)\s+(\S+)\s+(\S+)\s*$")


class FlowError(Exception):
    pass


def number(text, what):
    try:
        value = float(text)
    except ValueError:
        raise FlowError(f"{what}: '{text}' is not a number") from None
    if not math.isfinite(value):
        raise FlowError(f"{what}: '{text}' is not a finite number")
    return value


def read_text(path, what):
    path = Path(path)
    if not path.is_file():
        raise FlowError(f"{what} is missing: {path}")
    return path.read_text(errors="replace")


# TIMING REPORT
def sections(text):
    """Lines under each '==== NAME' marker that the timing script prints."""
    found = {}
    current = None
    for line in text.splitlines():
        if line.startswith("==== "):
            current = line[5:].strip()
            found[current] = []
        elif current is not None:
            found[current].append(line)
    return found


def worst_slack(lines, what):
    """Least slack over the endpoint rows of report_checks -format end."""
    slacks = []
    for line in lines:
        row = SLACK_ROW.match(line)
        if not row:
            if line.rstrip().endswith(("(MET)", "(VIOLATED)")):
                raise FlowError(f"{what}: unreadable row '{line.strip()}'")
            continue
        slack = number(row.group(2), what)
        if row.group(2).startswith("-") != (row.group(3) == "VIOLATED"):
            raise FlowError(f"{what}: slack {row.group(2)} is marked {row.group(3)}")
        slacks.append(slack)
    if not slacks:
        raise FlowError(f"{what}: no endpoint rows")
    return min(slacks)


def read_timing(path, corner):
    parts = sections(read_text(path, f"timing report of the {corner} corner"))
    slacks = {}
    for check in ("setup", "hold"):
        if check not in parts:
            raise FlowError(f"{path}: no {check} section")
        slacks[check] = worst_slack(parts[check], f"{path} {check}")
    if "end" not in parts:
        raise FlowError(f"{path}: the timing session stopped before its end")
    return slacks


# ROUTING
def read_route(report_path, log_path):
    """Violations listed by the detailed router, checked against the last count in its log."""
    listed = sum(1 for line in read_text(report_path, "detailed routing report").splitlines()
                 if line.startswith("violation type:"))
    lines = read_text(log_path, "detailed routing log").splitlines()
    ends = [k for k, line in enumerate(lines) if "Complete detail routing." in line]
    if not ends:
        raise FlowError(f"{log_path}: detailed routing did not complete")
    counts = [(k, line) for k, line in enumerate(lines) if "Number of violations =" in line]
    if not counts:
        raise FlowError(f"{log_path}: no violation count")
    last, line = counts[-1]
    if last > ends[-1]:
        raise FlowError(f"{log_path}: the last routing pass did not complete")
    count = ROUTE_COUNT.search(line)
    if not count:
        raise FlowError(f"{log_path}: unreadable count '{line.strip()}'")
    logged = number(count.group(1), f"{log_path} violation count")
    if logged != listed:
        raise FlowError(f"{report_path} lists {listed} violations, the routing log counts {logged:g}")
    return listed


# AREA
def read_area(path):
    """Placed cells other than fillers, and the design area, from the final report log."""
    text = read_text(path, "final report log")
    lines = text.splitlines()
    start = next((k for k, line in enumerate(lines) if line.startswith("Cell type report:")), None)
    if start is None:
        raise FlowError(f"{path}: no cell type report")
    cells = 0
    for line in lines[start + 1:]:
        row = CELL_ROW.match(line)
        if not row:
            raise FlowError(f"{path}: cell type report ends without a total")
        count = number(row.group(2), f"{path} cell count of {row.group(1)}")
        if count != int(count):
            raise FlowError(f"{path}: cell count '{row.group(2)}' is not whole")
        if row.group(1) == "Total":
            break
        if row.group(1) != "Fill cell":
            cells += int(count)
    area = [AREA_LINE.match(line) for line in lines if line.startswith("Design area ")]
    if not area or not area[-1]:
        raise FlowError(f"{path}: no design area")
    return cells, number(area[-1].group(1), f"{path} design area")


# FLOW
def make_command(flow_home, work_home, *targets):
    return ["make", "--no-print-directory", "-f", str(flow_home / "Makefile"), f"DESIGN_CONFIG={CONFIG}",
            f"WORK_HOME={work_home}", f"NUM_CORES={THREADS}", *targets]


def flow_variables(flow_home, work_home, folder):
    command = make_command(flow_home, work_home, *(f"print-{name}" for name in FLOW_VARIABLES))
    done = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    if done.returncode != 0:
        raise FlowError(f"the flow's settings could not be read: {done.stderr.strip()[-400:]}")
    found = {}
    for line in done.stdout.splitlines():
        name, _, value = line.partition(": ")
        if name in FLOW_VARIABLES:
            found[name] = value.split()
    missing = [name for name in FLOW_VARIABLES if not found.get(name)]
    if missing:
        raise FlowError(f"the flow does not set {' '.join(missing)}")
    return found


def run_flow(flow_home, work_home, folder):
    # Every run starts from synthesis, so no stale result is read.
    if work_home.exists():
        shutil.rmtree(work_home)
    log = folder / "flow.log"
    start = time.monotonic()
    with open(log, "w") as output:
        done = subprocess.run(make_command(flow_home, work_home, "finish"), cwd=folder,
                              stdout=output, stderr=subprocess.STDOUT)
    wall = time.monotonic() - start
    if done.returncode != 0:
        tail = "\n".join(log.read_text(errors="replace").splitlines()[-15:])
        raise FlowError(f"the flow failed (exit {done.returncode}), see {log}:\n{tail}")
    return wall


def timing_script(libraries, results):
    lines = [f"read_liberty {library}" for library in libraries]
    lines += [
        f"read_db {results / '6_final.odb'}",
        f"read_sdc {CONSTRAINTS}",
        "set_propagated_clock [all_clocks]",
        f"read_spef {results / '6_final.spef'}",
        f"set_timing_derate -early {DERATE[0]}",
        f"set_timing_derate -late {DERATE[1]}",
        'puts "==== setup"',
        "report_checks -path_delay max -format end -group_path_count 10 -digits 4",
        'puts "==== hold"',
        "report_checks -path_delay min -format end -group_path_count 10 -digits 4",
        'puts "==== paths"',
        "report_checks -path_delay max -digits 4",
        "report_checks -path_delay min -digits 4",
        'puts "==== end"',
    ]
    return "\n".join(lines) + "\n"


def time_corner(corner, libraries, results, folder):
    script = folder / f"timing_{corner}.tcl"
    report = folder / f"timing_{corner}.rpt"
    script.write_text(timing_script(libraries, results))
    with open(report, "w") as output:
        done = subprocess.run(["openroad", "-no_init", "-exit", "-threads", "1", str(script)], cwd=folder,
                              stdout=output, stderr=subprocess.STDOUT)
    if done.returncode != 0:
        raise FlowError(f"timing at the {corner} corner failed (exit {done.returncode}), see {report}")
    return read_timing(report, corner)


def main():
    if not os.environ.get("FLOW_HOME"):
        raise FlowError("FLOW_HOME is not set")
    flow_home = Path(os.environ["FLOW_HOME"])
    if not (flow_home / "Makefile").is_file():
        raise FlowError(f"no flow Makefile in {flow_home}")
    for tool in ("make", "openroad", "yosys"):
        if not shutil.which(tool):
            raise FlowError(f"{tool} is not on the path")

    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build/flow").resolve()
    folder.mkdir(parents=True, exist_ok=True)
    work_home = folder / "orfs"

    settings = flow_variables(flow_home, work_home, folder)
    wall = run_flow(flow_home, work_home, folder)
    results = Path(settings["RESULTS_DIR"][0])
    reports = Path(settings["REPORTS_DIR"][0])
    logs = Path(settings["LOG_DIR"][0])

    violations = read_route(reports / "5_route_drc.rpt", logs / "5_2_route.log")
    slacks = {corner: time_corner(corner, settings[f"{corner.upper()}_LIB_FILES"], results, folder)
              for corner in CORNERS}
    cells, area = read_area(logs / "6_report.log")

    print(f"route_violations = {violations}")
    for corner in CORNERS:
        print(f"setup_{corner}_ns = {slacks[corner]['setup']:.4f}")
        print(f"hold_{corner}_ns = {slacks[corner]['hold']:.4f}")
    print(f"cells = {cells}")
    print(f"area_um2 = {area:g}")
    print(f"flow_wall_s = {wall:.0f}")


if __name__ == "__main__":
    try:
        main()
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        sys.exit(1)
