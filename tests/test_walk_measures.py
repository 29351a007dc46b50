import re
import subprocess

import pytest

BIN_PS = 6250 / 64


def walk_run(root, tmp_path, drop=(), **changes):
    deck = (root / "tests/cases/walk_signals.sp").read_text()
    deck = deck.replace(".include WALK_MEASURES", f".include {root / 'benches/walk_measures.inc'}")
    for name, value in changes.items():
        deck, count = re.subn(rf"\b{name}=\S+", f"{name}={value}", deck, count=1)
        assert count == 1, name
    for pattern in drop:
        lines = deck.split("\n")
        kept = [line for line in lines if not re.search(pattern, line)]
        assert len(kept) < len(lines), pattern
        deck = "\n".join(kept)
    (tmp_path / "walk.sp").write_text(deck)
    done = subprocess.run(["ngspice", "-b", "walk.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    assert done.returncode == 0, done.stdout + done.stderr
    return dict(re.findall(r"^(\w+)\s+=\s+(\S+)", done.stdout, re.M))


def number(found, name):
    return float(found[name])


def test_walk_of_known_crossings(root, tmp_path):
    found = walk_run(root, tmp_path)
    assert number(found, "walk_300ps_ps") == pytest.approx(0.09 * BIN_PS, abs=0.05)
    assert number(found, "walk_1ns_ps") == pytest.approx(-0.06 * BIN_PS, abs=0.05)
    assert number(found, "walk_3ns_ps") == pytest.approx(-0.01 * BIN_PS, abs=0.05)
    assert number(found, "drift_ps") == pytest.approx(0.02 * BIN_PS, abs=0.05)
    assert number(found, "walk_ps") == pytest.approx(0.09 * BIN_PS, abs=0.05)
    for k in range(1, 6):
        assert number(found, f"code_{k}") == 104


@pytest.mark.parametrize("x2, x3, worst", [
    (101.92, 102.07, 0.09),
    (102.07, 101.92, 0.09),
    (102.04, 101.90, 0.11),
])
def test_largest_walk_of_either_sign(root, tmp_path, x2, x3, worst):
    found = walk_run(root, tmp_path, x2=x2, x3=x3)
    assert number(found, "walk_ps") == pytest.approx(worst * BIN_PS, abs=0.05)


def test_a_longer_interval_is_not_walk(root, tmp_path):
    found = walk_run(root, tmp_path, tint2="8.662n", x2=102.01 + 10 / BIN_PS)
    assert number(found, "walk_300ps_ps") == pytest.approx(0, abs=0.05)


def test_missing_crossing_voids_the_walk(root, tmp_path):
    deck = (root / "tests/cases/walk_signals.sp").read_text()
    line = "+ {e2_3+x3*tclk-50p} {vdd} {e2_3+x3*tclk+50p} 0 {e2_3+880n} 0 {e2_3+880.1n} {vdd}"
    assert line in deck
    never = "+ {e2_3+x3*tclk-50p} {vdd} {e2_3+x3*tclk+50p} {vdd} {e2_3+880n} {vdd} {e2_3+880.1n} {vdd}"
    (tmp_path / "signals.sp").write_text(deck.replace(line, never))
    deck = (tmp_path / "signals.sp").read_text().replace(".include WALK_MEASURES",
                                                         f".include {root / 'benches/walk_measures.inc'}")
    (tmp_path / "walk.sp").write_text(deck)
    done = subprocess.run(["ngspice", "-b", "walk.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    log = done.stdout + done.stderr
    # A failed measure that later lines use voids the run under signoff.
    assert re.search(r"^cross_3\s+=\s+failed|Error: measure\s+cross_3\b", log, re.M)
    measures = (root / "benches/walk_measures.inc").read_text()
    assert len(re.findall(r"\bcross_3\b", measures)) > 1
