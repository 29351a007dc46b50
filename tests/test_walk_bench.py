import math
import re
import subprocess
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import walk_bench  # noqa: E402

PERIOD_PS = 6250.0
BIN_PS = PERIOD_PS / 64


def signals_run(root, tmp_path, **changes):
    deck = (root / "tests/cases/walk_signals.sp").read_text()
    deck = deck.replace(".include WALK_MEASURES", f".include {root / 'benches/walk_measures.inc'}")
    for name, value in changes.items():
        deck, count = re.subn(rf"\b{name}=\S+", f"{name}={value}", deck, count=1)
        assert count == 1, name
    (tmp_path / "walk.sp").write_text(deck)
    done = subprocess.run(["ngspice", "-b", "walk.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    assert done.returncode == 0, done.stdout + done.stderr
    return done.stdout + done.stderr


def run_figures(x, tint_ps=(8652.0, 8652.0, 8652.0), codes=(104, 104, 104)):
    figures = {"period_ps": PERIOD_PS}
    for k in range(3):
        figures[f"x_{k + 1}"] = x[k]
        figures[f"tint_{k + 1}_ps"] = tint_ps[k]
        figures[f"code_{k + 1}"] = codes[k]
    return figures


def test_deck_measures_of_known_lines(root, tmp_path):
    log = signals_run(root, tmp_path)
    figures = dict((name, float(value)) for name, value in re.findall(r"^(\w+)\s+=\s+(\S+)", log, re.M)
                   if re.match(r"^[-+0-9.eE]+$", value))
    for k, (x, code) in enumerate(((102.0, 104), (102.1, 105), (101.95, 103)), start=1):
        assert figures[f"x_{k}"] == pytest.approx(x, abs=1e-4)
        assert figures[f"tint_{k}_ps"] == pytest.approx(8652, abs=0.2)
        assert figures[f"code_{k}"] == code
    assert figures["period_ps"] == pytest.approx(PERIOD_PS)


def test_missing_crossing_voids_the_run(root, tmp_path):
    log = signals_run(root, tmp_path, x2=200)
    assert re.search(r"^cross_2\s+=\s+failed|Error: measure\s+cross_2\b", log, re.M)
    measures = (root / "benches/walk_measures.inc").read_text()
    assert len(re.findall(r"\bcross_2\b", measures)) > 1


def test_walk_of_known_crossings():
    short = run_figures([102.1, 101.95, 102.03])
    full = run_figures([102.0, 102.01, 102.02])
    figures = walk_bench.compare(short, full)
    assert figures["walk_300ps_ps"] == pytest.approx(0.1 * BIN_PS)
    assert figures["walk_1ns_ps"] == pytest.approx(-0.06 * BIN_PS)
    assert figures["walk_3ns_ps"] == pytest.approx(0.01 * BIN_PS)
    assert figures["walk_ps"] == pytest.approx(0.1 * BIN_PS)
    assert figures["drift_ps"] == pytest.approx(0.02 * BIN_PS)


def test_drift_common_to_both_runs_is_not_walk():
    drift = [101.9, 102.3, 102.5]
    figures = walk_bench.compare(run_figures(drift), run_figures(drift))
    assert figures["walk_ps"] == pytest.approx(0)
    assert figures["drift_ps"] == pytest.approx(0.6 * BIN_PS)


def test_swapped_runs_change_the_sign():
    one, other = run_figures([102.1, 102.0, 102.0]), run_figures([102.0, 102.0, 102.0])
    assert walk_bench.compare(one, other)["walk_300ps_ps"] == pytest.approx(0.1 * BIN_PS)
    assert walk_bench.compare(other, one)["walk_300ps_ps"] == pytest.approx(-0.1 * BIN_PS)


@pytest.mark.parametrize("x, worst", [
    ([101.92, 102.07, 102.0], 0.08),
    ([102.07, 101.92, 102.0], 0.08),
    ([102.0, 102.03, 101.85], 0.15),
])
def test_largest_walk_of_either_sign(x, worst):
    figures = walk_bench.compare(run_figures(x), run_figures([102.0, 102.0, 102.0]))
    assert figures["walk_ps"] == pytest.approx(worst * BIN_PS)


def test_a_longer_interval_is_not_walk():
    short = run_figures([102.0 + 10 / BIN_PS, 102.0, 102.0], tint_ps=(8662.0, 8652.0, 8652.0))
    figures = walk_bench.compare(short, run_figures([102.0, 102.0, 102.0]))
    assert figures["walk_300ps_ps"] == pytest.approx(0, abs=1e-9)


@pytest.mark.parametrize("run, name, value", [
    ("short", "x_2", None), ("full", "tint_3_ps", None), ("short", "period_ps", None),
    ("full", "x_1", math.nan), ("short", "code_2", math.inf),
])
def test_missing_or_garbled_figure_fails(run, name, value):
    runs = {"short": run_figures([102.0] * 3), "full": run_figures([102.0] * 3)}
    if value is None:
        del runs[run][name]
    else:
        runs[run][name] = value
    with pytest.raises(walk_bench.WalkError):
        walk_bench.compare(runs["short"], runs["full"])


def test_different_periods_fail():
    full = run_figures([102.0] * 3)
    full["period_ps"] = 5000.0
    with pytest.raises(walk_bench.WalkError):
        walk_bench.compare(run_figures([102.0] * 3), full)


def test_outside_signoff_fails(monkeypatch, capsys):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_DIR"):
        monkeypatch.delenv(name, raising=False)
    assert walk_bench.main() == 1
    assert "error" in capsys.readouterr().out
