import re

import pytest

PORTS = {
    "bias": "vdd vss pd vbn vbp vcn vcp vcm",
    "mirror": "vdd vss pd iref i1p i1n i2p i2n",
    "steering": "vdd vddd vss pd hit arm run i1p i1n i2p i2n vcm sump sumn hit_seen phi1 phi2 phi1_gated phi2_gated",
    "integrator": "vdd vss pd vbn vbp vcn vcp vcm sump sumn outp outn capp capn cmo cmi reset phi1 phi2",
    "comparator": "vdd vss pd vbn inp inn out",
    "interpolator": "vdd vss vddd iref hit hit_seen cmp pd arm run reset phi1 phi2",
}
KIT = {"sg13_lv_nmos", "sg13_lv_pmos", "cap_cmim", "cparasitic", "rppd", "rhigh"}


def subcircuits(text):
    return {match[1]: (match[2].split(), match[3]) for match in
            re.finditer(r"(?ms)^\.subckt (\S+) ([^\n]*)\n(.*?)^\.ends", text)}


@pytest.mark.parametrize("cell", PORTS)
def test_ports_follow_the_plan(root, cell):
    found = subcircuits((root / f"build/netlist/{cell}.spice").read_text())
    assert found[cell][0] == PORTS[cell].split()


@pytest.mark.parametrize("cell", [name for name in PORTS if name != "interpolator"])
def test_cells_hold_kit_devices_only(root, cell):
    ports, body = subcircuits((root / f"build/netlist/{cell}.spice").read_text())[cell]
    for line in body.split("\n"):
        if not line or line[0] in "*.":
            continue
        assert line[0] in "xX", f"{cell}: not a kit device: {line}"
        words = [word for word in line.split() if "=" not in word]
        assert words[-1] in KIT, f"{cell}: {line}"
        assert re.search(r"\bm=1\b", line) or "cparasitic" in line, f"{cell}: m other than 1: {line}"


def test_top_joins_the_blocks(root):
    found = subcircuits((root / "build/netlist/interpolator.spice").read_text())
    body = found["interpolator"][1]
    instances = {line.split()[-1] for line in body.split("\n") if line and line[0] in "xX"}
    assert {"bias", "mirror", "steering", "integrator", "comparator"} <= instances
