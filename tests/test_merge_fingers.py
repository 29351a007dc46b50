import subprocess
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import merge_fingers  # noqa: E402

HEADER = ".subckt cell a b g vss\n"
FOOTER = ".ends cell\n"


def devices(text):
    return [line.split() for line in text.split("\n") if line.startswith("X")]


def params(fields):
    return dict(item.split("=") for item in fields[6:])


def test_fingers_in_both_orientations_join():
    text = HEADER + (
        "X0 a g b vss sg13_lv_nmos ad=1p pd=4u as=2p ps=6u w=1u l=0.5u\n"
        "X1 b g a vss sg13_lv_nmos ad=3p pd=8u as=5p ps=12u w=1u l=0.5u\n"
        "Cw0 a b 1.5e-15\n") + FOOTER
    merged = merge_fingers.merge(text)
    [device] = devices(merged)
    assert device[1:6] == ["a", "g", "b", "vss", "sg13_lv_nmos"]
    values = params(device)
    assert values["w"] == "2u" and values["ng"] == "2" and values["l"] == "0.5u"
    # the drain side is a: X0's drain and X1's source
    assert float(values["ad"]) == pytest.approx(6e-12)
    assert float(values["as"]) == pytest.approx(5e-12)
    assert float(values["pd"]) == pytest.approx(16e-6)
    assert float(values["ps"]) == pytest.approx(14e-6)
    assert "Cw0 a b 1.5e-15" in merged


def test_order_of_fingers_sets_only_the_name():
    one = HEADER + ("X0 a g b vss sg13_lv_pmos ad=1p as=2p w=2u l=1u\n"
                    "X1 b g a vss sg13_lv_pmos ad=3p as=7p w=2u l=1u\n") + FOOTER
    other = HEADER + ("X1 b g a vss sg13_lv_pmos ad=3p as=7p w=2u l=1u\n"
                      "X0 a g b vss sg13_lv_pmos ad=1p as=2p w=2u l=1u\n") + FOOTER
    [first] = devices(merge_fingers.merge(one))
    [second] = devices(merge_fingers.merge(other))
    area = {first[1]: float(params(first)["ad"]), first[3]: float(params(first)["as"])}
    area_other = {second[1]: float(params(second)["ad"]), second[3]: float(params(second)["as"])}
    assert area == pytest.approx(area_other)
    assert area["a"] == pytest.approx(8e-12) and area["b"] == pytest.approx(5e-12)


def test_different_devices_stay_apart():
    text = HEADER + (
        "X0 a g b vss sg13_lv_nmos w=1u l=0.5u\n"
        "X1 a b b vss sg13_lv_nmos w=1u l=0.5u\n"
        "X2 a g b vss sg13_lv_nmos w=2u l=0.5u\n"
        "X3 a g b vss sg13_lv_nmos w=1u l=1u\n"
        "X4 a g vss vss sg13_lv_nmos w=1u l=0.5u\n"
        "X5 a g b vss sg13_lv_pmos w=1u l=0.5u\n"
        "X6 a b cap_cmim w=10u l=10u\n") + FOOTER
    merged = merge_fingers.merge(text)
    assert len(devices(merged)) == 7
    assert all(params(device).get("ng", "1") == "1" for device in devices(merged) if len(device) > 6 and "sg13" in device[5])


def test_width_of_many_fingers():
    lines = "".join("X%d a g b vss sg13_lv_nmos w=1.25u l=7u\n" % k for k in range(64))
    [device] = devices(merge_fingers.merge(HEADER + lines + FOOTER))
    assert params(device)["w"] == "80u" and params(device)["ng"] == "64"


def test_continuation_lines_are_read():
    text = HEADER + "X0 a g b vss sg13_lv_nmos w=1u\n+ l=0.5u\nX1 b g a vss sg13_lv_nmos w=1u l=0.5u\n" + FOOTER
    [device] = devices(merge_fingers.merge(text))
    assert params(device)["w"] == "2u"


@pytest.mark.parametrize("line", [
    "X0 a g b vss sg13_lv_nmos w=1u",
    "X0 a g b vss sg13_lv_nmos w=1u l=0.5u m=2",
    "X0 a g b vss sg13_lv_nmos w=1u l=0.5u ng=2",
    "X0 a g b vss sg13_lv_nmos w=1q l=0.5u",
    "X0 a g b vss sg13_lv_nmos w=1u l=0.5u garbled",
])
def test_garbled_device_fails(line):
    with pytest.raises(ValueError):
        merge_fingers.merge(HEADER + line + "\n" + FOOTER)


def test_joined_devices_take_unique_schematic_names():
    schematic = HEADER + (
        "XM1 b g a vss sg13_lv_nmos w=2u l=0.5u ng=2 m=1\n"
        "XM2 a g b vss sg13_lv_nmos w=1u l=1u ng=1 m=1\n"
        "XM3 a g b vss sg13_lv_nmos w=1u l=1u ng=1 m=1\n") + FOOTER
    text = HEADER + (
        "X0 a g b vss sg13_lv_nmos w=1u l=0.5u\n"
        "X1 b g a vss sg13_lv_nmos w=1u l=0.5u\n"
        "X2 a g b vss sg13_lv_nmos w=1u l=1u\n"
        "X3 b g a vss sg13_lv_nmos w=1u l=1u\n"
        "X4 vss vss vss vss sg13_lv_nmos w=1u l=1u\n") + FOOTER
    names = sorted(device[0] for device in devices(merge_fingers.merge(text, schematic)))
    # XM2 and XM3 share their nets, so their fingers keep the extracted name
    assert names == ["X2", "X4", "XM1"]


def test_a_device_drawn_in_two_finger_widths_keeps_extracted_names():
    schematic = HEADER + "XM1 a g b vss sg13_lv_nmos w=3u l=0.5u ng=2 m=1\n" + FOOTER
    text = HEADER + ("X0 a g b vss sg13_lv_nmos w=1u l=0.5u\n"
                     "X1 a g b vss sg13_lv_nmos w=2u l=0.5u\n") + FOOTER
    names = sorted(device[0] for device in devices(merge_fingers.merge(text, schematic)))
    assert names == ["X0", "X1"]


def test_missing_or_empty_input_fails(tmp_path):
    script = Path(merge_fingers.__file__)
    good = tmp_path / "good.spice"
    good.write_text(HEADER + "X0 a g b vss sg13_lv_nmos w=1u l=0.5u\n" + FOOTER)
    empty = tmp_path / "empty.spice"
    empty.write_text("* nothing\n")
    out = tmp_path / "out.spice"
    for arguments in ([tmp_path / "none.spice", good], [good, tmp_path / "none.spice"], [empty, good], [good, empty],
                      [good]):
        result = subprocess.run([sys.executable, str(script), *map(str, arguments), str(out)], capture_output=True)
        assert result.returncode != 0
        assert not out.exists()
    result = subprocess.run([sys.executable, str(script), str(good), str(good), str(out)], capture_output=True)
    assert result.returncode == 0 and out.exists()


def test_real_extraction_keeps_widths_and_capacitance(root):
    extracted = root / "build/extracted/integrator.spice"
    if not extracted.exists():
        pytest.fail("build/extracted/integrator.spice is missing; run make extracted")
    text = extracted.read_text()
    merged = merge_fingers.merge(text, (root / "build/netlist/integrator.spice").read_text())

    def totals(netlist):
        width, capacitance = {}, 0.0
        for line in merge_fingers.logical_lines(netlist):
            device = merge_fingers.parse_mos(line) if line[:1] == "X" else None
            if device:
                key = (device["model"], device["gate"], device["bulk"],
                       frozenset((device["drain"], device["source"])), merge_fingers.value(device["params"]["l"]))
                width[key] = width.get(key, 0.0) + merge_fingers.value(device["params"]["w"])
            elif line[:1] == "C":
                capacitance += merge_fingers.value(line.split()[3])
        return width, capacitance

    def totals_merged(netlist):
        width, capacitance = {}, 0.0
        for line in netlist.split("\n"):
            fields = line.split()
            if line.startswith("X") and fields[5].startswith("sg13_lv"):
                values = params(fields)
                key = (fields[5], fields[2], fields[4], frozenset((fields[1], fields[3])), merge_fingers.value(values["l"]))
                width[key] = width.get(key, 0.0) + merge_fingers.value(values["w"])
            elif line.startswith("C"):
                capacitance += merge_fingers.value(fields[3])
        return width, capacitance

    before, after = totals(text), totals_merged(merged)
    assert after[1] == pytest.approx(before[1])
    assert set(after[0]) == set(before[0])
    for key, width in before[0].items():
        assert after[0][key] == pytest.approx(width)
    assert len(devices(merged)) < len(devices(text))
    schematic = (root / "build/netlist/integrator.spice").read_text()
    mos = [line.split()[0] for line in schematic.split("\n") if line.startswith("X") and "sg13_lv_" in line]
    assert set(mos) <= {device[0] for device in devices(merged)}
