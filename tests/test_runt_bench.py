import re
import shutil
import subprocess

import pytest

PORTS = "vdd vddd vss pd hit arm run i1p i1n i2p i2n vcm sump sumn hit_seen phi1 phi2 phi1_gated phi2_gated"


def fake_steering(lost, extra):
    """A steering cell whose charge starts 300 ps plus extra after the hit, and never for lost widths."""
    start = "time-t_hit-300p-(%s)" % extra
    gate = "(%s ? 0 : 1)" % lost
    return "\n".join([
        ".param vdd=1.2 vddd=1.2",
        ".subckt steering %s" % PORTS,
        "bcharge_p vss sump i=20u*%s*min(1, max(0, (%s)/20p))" % (gate, start),
        "bcharge_n sumn vss i=20u*%s*min(1, max(0, (%s)/20p))" % (gate, start),
        ".ends",
    ])


def run(root, tmp_path, lost, extra):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is missing")
    deck = (root / "benches/runt.sp").read_text()
    include = ".include ../build/netlist/steering.spice"
    assert include in deck
    path = tmp_path / "runt.sp"
    path.write_text(deck.replace(include, fake_steering(lost, extra)))
    log = subprocess.run(["ngspice", "-b", str(path)], cwd=tmp_path, capture_output=True, text=True).stdout
    return {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", log, re.M)}


def test_known_edge_and_delay(root, tmp_path):
    figures = run(root, tmp_path, "width<150p", "width<250p ? 7p : 0")
    assert figures["widest_lost_ps"] == pytest.approx(140)
    assert figures["narrowest_converted_ps"] == pytest.approx(150)
    assert figures["lost_above_minimum"] == 0
    assert figures["charge_start_ps"] == pytest.approx(310, abs=0.5)
    assert figures["runt_delay_ps"] == pytest.approx(7, abs=0.3)


def test_delay_below_the_minimum_is_left_out(root, tmp_path):
    figures = run(root, tmp_path, "width<150p", "width<200p ? 30p : 0")
    assert figures["runt_delay_ps"] == pytest.approx(0, abs=0.3)


@pytest.mark.parametrize("extra, worst", [
    ("width<250p ? 4p : (width>=300p && width<400p ? -6p : 0)", 6),
    ("width<250p ? 6p : (width>=300p && width<400p ? -4p : 0)", 6),
    ("width<250p ? -9p : (width>=300p && width<400p ? 3p : 0)", 9),
])
def test_worst_change_of_either_sign(root, tmp_path, extra, worst):
    figures = run(root, tmp_path, "width<150p", extra)
    assert figures["runt_delay_ps"] == pytest.approx(worst, abs=0.3)


def test_a_lost_width_above_the_minimum_is_counted(root, tmp_path):
    figures = run(root, tmp_path, "width<150p || (width>205p && width<215p)", "0")
    assert figures["lost_above_minimum"] == 1
    assert figures["widest_lost_ps"] == pytest.approx(210)
    assert figures["narrowest_converted_ps"] == pytest.approx(150)


def test_a_lost_reference_prints_no_delay(root, tmp_path):
    figures = run(root, tmp_path, "width<150p || width>10n", "0")
    assert "runt_delay_ps" not in figures
    assert "charge_start_ps" not in figures
    assert figures["widest_lost_ps"] == pytest.approx(20000)
