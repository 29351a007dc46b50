import importlib.util
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases/flow"

spec = importlib.util.spec_from_file_location("flow_run", ROOT / "flow/run.py")
flow = importlib.util.module_from_spec(spec)
spec.loader.exec_module(flow)


def section(name, check):
    return flow.sections((CASES / name).read_text())[check]


# TIMING
def test_worst_slack_of_a_met_report():
    assert flow.read_timing(CASES / "timing_met.rpt", "slow") == {"setup": 0.5948, "hold": 0.1740}


def test_worst_slack_of_a_violated_report():
    assert flow.read_timing(CASES / "timing_violated.rpt", "slow") == {"setup": -0.6821, "hold": -0.1760}


@pytest.mark.parametrize("name, check, worst", [
    ("timing_met.rpt", "setup", 0.5948),
    ("timing_met.rpt", "hold", 0.1740),
    ("timing_violated.rpt", "setup", -0.6821),
    ("timing_violated.rpt", "hold", -0.1760),
])
def test_worst_slack_in_either_order(name, check, worst):
    lines = section(name, check)
    assert flow.worst_slack(lines, check) == worst
    assert flow.worst_slack(lines[::-1], check) == worst


def test_full_paths_are_not_read_as_endpoints():
    # The paths section holds a slack line of its own; only the endpoint tables count.
    parts = flow.sections((CASES / "timing_met.rpt").read_text())
    assert "0.5948   slack (MET)" in "\n".join(parts["paths"])
    assert set(parts) == {"setup", "hold", "paths", "end"}


def test_garbled_slack_fails():
    with pytest.raises(flow.FlowError, match="0.59r48"):
        flow.read_timing(CASES / "timing_garbled.rpt", "slow")


def test_slack_against_its_mark_fails():
    row = "pd (output)                             1.0000    0.4052    0.5948 (VIOLATED)"
    with pytest.raises(flow.FlowError, match="marked VIOLATED"):
        flow.worst_slack([row], "setup")


def test_missing_hold_section_fails():
    with pytest.raises(flow.FlowError, match="no hold section"):
        flow.read_timing(CASES / "timing_stopped.rpt", "slow")


def test_session_without_its_end_fails(tmp_path):
    text = (CASES / "timing_met.rpt").read_text().replace("==== end\n", "")
    (tmp_path / "timing.rpt").write_text(text)
    with pytest.raises(flow.FlowError, match="before its end"):
        flow.read_timing(tmp_path / "timing.rpt", "fast")


def test_section_without_rows_fails():
    with pytest.raises(flow.FlowError, match="no endpoint rows"):
        flow.worst_slack(["No paths found."], "hold")


def test_missing_timing_report_fails(tmp_path):
    with pytest.raises(flow.FlowError, match="missing"):
        flow.read_timing(tmp_path / "timing_fast.rpt", "fast")


# ROUTING
def test_clean_route():
    assert flow.read_route(CASES / "route_clean.rpt", CASES / "route_clean.log") == 0


def test_route_with_violations():
    assert flow.read_route(CASES / "route_open.rpt", CASES / "route_open.log") == 23


def test_report_and_log_that_disagree_fail():
    with pytest.raises(flow.FlowError, match="lists 23 violations, the routing log counts 0"):
        flow.read_route(CASES / "route_open.rpt", CASES / "route_clean.log")


def test_unfinished_route_fails():
    with pytest.raises(flow.FlowError, match="did not complete"):
        flow.read_route(CASES / "route_clean.rpt", CASES / "route_unfinished.log")


def test_garbled_route_count_fails(tmp_path):
    text = (CASES / "route_clean.log").read_text().replace("violations = 0.", "violations = O.")
    (tmp_path / "route.log").write_text(text)
    with pytest.raises(flow.FlowError, match="'O' is not a number"):
        flow.read_route(CASES / "route_clean.rpt", tmp_path / "route.log")


def test_missing_route_report_fails(tmp_path):
    with pytest.raises(flow.FlowError, match="detailed routing report is missing"):
        flow.read_route(tmp_path / "5_route_drc.rpt", CASES / "route_clean.log")


# AREA
def test_cells_without_fillers_and_area():
    assert flow.read_area(CASES / "final_report.log") == (272, 4650)


def test_missing_cell_report_fails(tmp_path):
    text = (CASES / "final_report.log").read_text().replace("Cell type report:", "Cell report:")
    (tmp_path / "6_report.log").write_text(text)
    with pytest.raises(flow.FlowError, match="no cell type report"):
        flow.read_area(tmp_path / "6_report.log")


def test_garbled_cell_count_fails(tmp_path):
    text = (CASES / "final_report.log").read_text().replace("  52 ", "  5z ")
    (tmp_path / "6_report.log").write_text(text)
    with pytest.raises(flow.FlowError, match="'5z' is not a number"):
        flow.read_area(tmp_path / "6_report.log")


# SCRIPT
def test_script_without_flow_fails_with_a_message(tmp_path):
    environment = {"PATH": "/usr/bin:/bin", "FLOW_HOME": str(tmp_path / "noflow"), "SIGNOFF_DIR": str(tmp_path)}
    done = subprocess.run([sys.executable, str(ROOT / "flow/run.py")], env=environment,
                          capture_output=True, text=True)
    assert done.returncode != 0
    assert "no flow Makefile" in done.stderr
    assert done.stdout == ""
