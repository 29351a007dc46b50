import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tb"))
import run_logic  # noqa: E402


def bench(root, tmp_path, controller=None, path=None, options=()):
    command = [sys.executable, str(root / "tb/run_logic.py"), *options]
    if controller:
        command += ["--controller", str(controller)]
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path / "run"))
    if path:
        environment["PATH"] = path
    return subprocess.run(command, capture_output=True, text=True, timeout=120, cwd=root, env=environment)


def planted(root, tmp_path, patch):
    copy = tmp_path / "copy"
    (copy / "rtl").mkdir(parents=True)
    (copy / "rtl/controller.sv").write_text((root / "rtl/controller.sv").read_text())
    subprocess.run(["patch", "-s", "-p1", "-i", str(root / "tests/faults" / patch)], check=True, cwd=copy)
    done = bench(root, tmp_path, copy / "rtl/controller.sv")
    assert done.returncode == 0, done.stderr
    return done.stdout, run_logic.figures(done.stdout)


# BENCH ON THE CONTROLLER
def test_controller_passes(root, tmp_path):
    done = bench(root, tmp_path)
    assert done.returncode == 0, done.stderr
    assert run_logic.figures(done.stdout) == {"failures": 0, "unknown_outputs": 0}, done.stdout
    assert "FAIL" not in done.stdout
    assert (tmp_path / "run/logic.log").read_text().startswith(done.stdout)


def test_late_run_is_caught(root, tmp_path):
    out, found = planted(root, tmp_path, "late_run.patch")
    assert "FAIL" in out and "charge ends at the second edge" in out
    assert found["failures"] > 0 and found["unknown_outputs"] == 0


def test_missing_refresh_is_caught(root, tmp_path):
    out, found = planted(root, tmp_path, "no_refresh.patch")
    assert "idle refresh every 8000 cycles" in out and "time-out" not in out
    assert found["failures"] > 0


def test_unknown_after_reset_is_counted(root, tmp_path):
    out, found = planted(root, tmp_path, "unknown_overflow.patch")
    assert found["unknown_outputs"] > 0 and "unknown output in reset" in out


# BENCH COMMAND
def test_figures_read():
    assert run_logic.figures("FAIL at 1.000 ns: reset state\nfailures = 3\nunknown_outputs = 12\n") == {
        "failures": 3, "unknown_outputs": 12}


@pytest.mark.parametrize("text", [
    "failures = 0\n",
    "unknown_outputs = 0\n",
    "failures = 0\nunknown_outputs = zero\n",
    "failures = -1\nunknown_outputs = 0\n",
    "failures = 0\nfailures = 0\nunknown_outputs = 0\n",
    "",
])
def test_figures_missing_or_garbled(text):
    with pytest.raises(run_logic.BenchError):
        run_logic.figures(text)


def test_command_fails_on_missing_figure_line(root, tmp_path):
    # A stand-in vvp that prints one figure line only, ahead of the real iverilog
    tools = tmp_path / "tools"
    tools.mkdir()
    stub = tools / "vvp"
    stub.write_text("#!/bin/sh\necho 'failures = 0'\n")
    stub.chmod(0o755)
    done = bench(root, tmp_path, path=f"{tools}{os.pathsep}{os.environ['PATH']}")
    assert done.returncode != 0
    assert "no figure line for unknown_outputs" in done.stderr


def test_command_fails_on_broken_controller(root, tmp_path):
    broken = tmp_path / "controller.sv"
    broken.write_text((root / "rtl/controller.sv").read_text().replace("endmodule", ""))
    done = bench(root, tmp_path, broken)
    assert done.returncode != 0 and "iverilog failed" in done.stderr


def test_command_fails_on_missing_parameter(root, tmp_path):
    fixture = tmp_path / "fixture.txt"
    fixture.write_text("\n".join(line for line in (root / "tb/logic_fixture.txt").read_text().splitlines()
                                 if not line.startswith("out_ps")) + "\n")
    done = bench(root, tmp_path, options=["--fixture", str(fixture)])
    assert done.returncode != 0 and "vvp exited with" in done.stderr
    assert "fixture parameters: a value is missing" in done.stdout + done.stderr


def test_command_fails_on_missing_parameter_file(root, tmp_path):
    done = bench(root, tmp_path, options=["--channel", str(tmp_path / "none.txt")])
    assert done.returncode != 0 and "cannot read" in done.stderr


def test_command_fails_without_simulator(root, tmp_path):
    done = bench(root, tmp_path, path=str(tmp_path / "empty"))
    assert done.returncode != 0 and "iverilog not found" in done.stderr
