import cmath
import math
import re
import subprocess
import sys

import pytest

sys.path.insert(0, "benches/measure")
import margin  # noqa: E402
import stability  # noqa: E402
import settle  # noqa: E402
import tables  # noqa: E402

# Component values of tests/cases/two_pole_loops.sp
GM1, R1, C1, GM2, R2, RFB, CIN = 1e-3, 100e3, 15.9155e-12, 1e-3, 10e3, 100, 100e-15
LOOPS = {"pm_diff_deg": (2, 0.4e-12), "pm_diff_reset_deg": (2, 0.8e-12),
         "pm_cm_deg": (1, 0.2e-12), "pm_cm_refresh_deg": (1, 0.6e-12)}


def known_loop(frequency, sides, c2):
    s = 2j * math.pi * frequency
    first = GM1 / (1 / R1 + s * C1)
    feedback_in = RFB + 1 / (s * CIN)
    load = 1 / (1 / R2 + s * c2 + 1 / feedback_in)
    divider = (1 / (s * CIN)) / feedback_in
    return sides * GM2 * load * first * divider


def known_margin(sides, c2):
    low, high = 1e4, 1e10
    for _ in range(200):
        middle = math.sqrt(low * high)
        low, high = (middle, high) if abs(known_loop(middle, sides, c2)) > 1 else (low, middle)
    return 180 + math.degrees(cmath.phase(known_loop(low, sides, c2)))


def printed(text):
    return {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", text, re.M)}


def write(path, text):
    path.write_text(text)
    return path


def check_known_margins(figures):
    expected = {name: known_margin(*loop) for name, loop in LOOPS.items()}
    assert len({round(value) for value in expected.values()}) == 4
    for name, value in expected.items():
        assert figures[name] == pytest.approx(value, abs=0.5), name
    assert figures["pm_deg"] == pytest.approx(min(expected.values()), abs=0.5)
    assert figures["cm_error_mv"] == pytest.approx(-0.3)


def test_two_pole_loops_through_both_injections(root, tmp_path, capsys):
    deck = (root / "tests/cases/two_pole_loops.sp").read_text()
    deck = deck.replace("STATE", str(root / "tests/cases/two_pole_state.inc")).replace("LOOP", str(root / "benches/loop"))
    write(tmp_path / "loops.sp", deck)
    done = subprocess.run(["ngspice", "-b", "loops.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    assert done.returncode == 0, done.stdout + done.stderr
    assert margin.main(["margin", str(tmp_path)]) == 0
    check_known_margins(printed(capsys.readouterr().out))


def signoff_environment(monkeypatch, tmp_path, header):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_HEADER", str(write(tmp_path / "header.spice", header)))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(write(tmp_path / "cells.spice", "* no cells\n")))
    monkeypatch.setenv("SIGNOFF_VDDD", "1.2")


def test_stability_states_in_decks_of_their_own(root, tmp_path, monkeypatch, capsys):
    signoff_environment(monkeypatch, tmp_path, ".param vdd=1.2\n.param vddd=1.2\n")
    assert stability.main(["stability", str(root / "tests/cases/two_pole_state.inc")]) == 0
    check_known_margins(printed(capsys.readouterr().out))
    assert sorted(path.name for path in tmp_path.glob("loop_*.sp")) == [
        "loop_cm.sp", "loop_diff.sp", "loop_refresh.sp", "loop_reset.sp"]


def test_stability_fails_when_a_state_cannot_be_simulated(root, tmp_path, monkeypatch, capsys):
    signoff_environment(monkeypatch, tmp_path, ".param vdd=1.2\n.include /nonexistent/models.lib\n")
    assert stability.main(["stability", str(root / "tests/cases/two_pole_state.inc")]) == 1
    assert capsys.readouterr().out.startswith("error: diff:")


def test_stability_fails_with_the_latch_clear(root, tmp_path, monkeypatch, capsys):
    signoff_environment(monkeypatch, tmp_path, ".param vdd=1.2\n.param vddd=1.2\n")
    monkeypatch.setenv("SIGNOFF_VDDD", "3")
    assert stability.main(["stability", str(root / "tests/cases/two_pole_state.inc")]) == 1
    assert "hit latch" in capsys.readouterr().out


def test_margin_of_a_sampled_loop():
    frequency = [10 ** (4 + k / 20) for k in range(121)]
    loop = [known_loop(f, 1, 0.6e-12) for f in frequency]
    value, crossing, low_gain = margin.margin(frequency, loop)
    assert value == pytest.approx(known_margin(1, 0.6e-12), abs=0.3)
    assert low_gain == pytest.approx(20 * math.log10(abs(loop[0])))


def test_voltage_injection_alone_is_not_the_loop_gain():
    frequency = 2e8
    loop = known_loop(frequency, 1, 0.6e-12)
    ratio = R2 / (RFB + 1 / (2j * math.pi * frequency * CIN))
    tv, ti = loop * (1 + ratio) + ratio, loop * (1 + 1 / ratio) + 1 / ratio
    assert margin.combine(tv, ti) == pytest.approx(loop)
    assert abs(tv - loop) > 0.1 * abs(loop)


def test_positive_feedback_is_refused():
    frequency = [10 ** (4 + k / 20) for k in range(121)]
    loop = [-known_loop(f, 1, 0.6e-12) for f in frequency]
    with pytest.raises(ValueError, match="negative feedback"):
        margin.margin(frequency, loop)


def test_loop_without_crossing_is_refused():
    frequency = [10 ** (4 + k / 20) for k in range(121)]
    with pytest.raises(ValueError, match="crossing"):
        margin.margin(frequency, [0.5 + 0j for _ in frequency])


@pytest.mark.parametrize("values, chosen", [([0.1, -3.0, 2.0], -3.0), ([2.0, -3.0, 0.1], -3.0),
                                            ([-0.2, 0.4], 0.4), ([0.4, -0.2], 0.4)])
def test_worst_common_mode_in_both_orders(values, chosen):
    assert margin.worst(values) == chosen


def test_common_mode_over_ten_millivolts_fails(root, tmp_path):
    deck = (root / "tests/cases/two_pole_loops.sp").read_text()
    deck = deck.replace("STATE", str(root / "tests/cases/two_pole_state.inc")).replace("LOOP", str(root / "benches/loop"))
    write(tmp_path / "loops.sp", deck.replace("xreset_v 0 0 state rst=1 vd=1", "xreset_v 0 0 state rst=40 vd=1"))
    subprocess.run(["ngspice", "-b", "loops.sp"], cwd=tmp_path, capture_output=True, timeout=120, check=True)
    with pytest.raises(ValueError, match="not that of a conversion"):
        margin.loop_figures(tmp_path)


def test_margin_without_its_files_fails(tmp_path, capsys):
    assert margin.main(["margin", str(tmp_path)]) == 1
    assert capsys.readouterr().out.startswith("error:")


def test_garbled_table_fails(tmp_path):
    path = write(tmp_path / "loop_ac.txt", " frequency tv_diff tv_diff\n 1e4 0.5\n")
    with pytest.raises(ValueError, match="values under"):
        tables.read_wrdata(path)


def test_missing_state_fails(tmp_path):
    write(tmp_path / "loop_diff.txt", " frequency tv_diff tv_diff ti_diff ti_diff\n 1e4 1 0 1 0\n")
    with pytest.raises(ValueError, match="missing cm_diff_mv"):
        margin.loop_figures(tmp_path)


# START-UP

STEP = 2e-9


def start_table(release_at, step_at, ramp_at, n_final=10e-6):
    """Sense currents that jump to their final value at the given times, on the bench's three events."""
    columns = {name: [] for name in ["time", "pd_release", "supply_step", "supply_ramp"]}
    for start in settle.STARTS:
        for signal in settle.SIGNALS:
            columns[f"{start}_{signal}"] = []
    for k in range(int(27e-6 / STEP) + 1):
        time = k * STEP
        columns["time"].append(time)
        columns["pd_release"].append(1.2 if time < 2e-6 else 0.0)
        columns["supply_step"].append(min(max((time - 1e-6) / 100e-9, 0.0), 1.0) * 1.2)
        columns["supply_ramp"].append(min(time / 25e-6, 1.0) * 1.2)
        for start, alive in (("release", release_at), ("step", step_at), ("ramp", ramp_at)):
            on = time >= alive
            columns[f"{start}_n"].append(n_final if on else 0.0)
            columns[f"{start}_p"].append(2 * n_final if on else 0.0)
            columns[f"{start}_vcm"].append(0.55 if on else 0.0)
    return columns


def test_late_release_reads_late():
    figures = settle.start_figures(start_table(2.4e-6, 1.15e-6, 20e-6))
    assert figures["settle_release_ns"] == pytest.approx(400, abs=2 * STEP * 1e9)
    assert figures["settle_step_ns"] == pytest.approx(50, abs=2 * STEP * 1e9)
    assert figures["settle_ramp_ns"] == 0
    assert figures["settle_ns"] == figures["settle_release_ns"]


@pytest.mark.parametrize("release_at, step_at, latest", [(2.3e-6, 1.6e-6, "step"), (2.6e-6, 1.2e-6, "release")])
def test_latest_start_in_both_orders(release_at, step_at, latest):
    figures = settle.start_figures(start_table(release_at, step_at, 20e-6))
    assert figures["settle_ns"] == figures[f"settle_{latest}_ns"]
    assert figures["settle_ns"] == max(figures["settle_release_ns"], figures["settle_step_ns"])


def test_late_ramp_reads_from_the_end_of_the_ramp():
    figures = settle.start_figures(start_table(2.1e-6, 1.2e-6, 25.3e-6))
    assert figures["settle_ramp_ns"] == pytest.approx(300, abs=2 * STEP * 1e9)


def test_reference_that_never_starts_reads_the_rest_of_the_run():
    figures = settle.start_figures(start_table(30e-6, 1.2e-6, 20e-6))
    assert figures["dead_release"] == 1 and "dead_step" not in figures
    assert figures["settle_release_ns"] == pytest.approx(25000, abs=2 * STEP * 1e9)
    assert figures["settle_ns"] == figures["settle_release_ns"]


def test_startup_without_its_file_fails(tmp_path, capsys):
    assert settle.main(["settle", str(tmp_path)]) == 1
    assert "error:" in capsys.readouterr().out


def test_startup_missing_column_fails():
    columns = start_table(2.1e-6, 1.2e-6, 20e-6)
    del columns["step_vcm"]
    with pytest.raises(ValueError, match="missing columns: step_vcm"):
        settle.start_figures(columns)


# CONVERSION

# Lines of tests/cases/conversion_signals.sp, hits in time order: lower, early, late, upper, lower
TINT_NS = [8.652, 7.277, 11.492, 10.121, 8.652]
CROSSING = [101.6, 87.5, 130.5, 116.6, 101.7]
CODES = [103, 89, 132, 118, 103]
CODE_NAMES = ["code_lower", "code_early", "code_late", "code_upper", "code_repeat"]
# The buffered lines are 100 ps ramps, so they pass 0.55 vddd rising and 0.45 vddd falling 5 ps
# after their middle.
CLK_PATH_PS, CMP_PATH_PS = 65, 140
PERIOD_PS = 6250
CODE_MARGIN = 0.01


def conversion_run(root, tmp_path, drop=(), **changes):
    deck = (root / "tests/cases/conversion_signals.sp").read_text()
    deck = deck.replace(".include CONVERSION_CODES", f".include {root / 'benches/conversion_codes.inc'}")
    for name, value in changes.items():
        deck, count = re.subn(rf"\b{name}=\S+", f"{name}={value}", deck, count=1)
        assert count == 1, name
    for pattern in drop:
        lines = deck.split("\n")
        kept = [line for line in lines if not re.search(pattern, line)]
        assert len(kept) < len(lines), pattern
        deck = "\n".join(kept)
    (tmp_path / "conversion.sp").write_text(deck)
    done = subprocess.run(["ngspice", "-b", "conversion.sp"], cwd=tmp_path, capture_output=True, text=True,
                          timeout=120)
    assert done.returncode == 0, done.stdout + done.stderr
    found = dict(re.findall(r"^(\w+)\s+=\s+(\S+)", done.stdout, re.M))
    found["log"] = done.stdout + done.stderr
    found["measures"] = "\n".join(line for line in (root / "benches/conversion_codes.inc").read_text().split("\n")
                                  if not line.startswith("*"))
    return found


def known_figures(tint=TINT_NS, x=CROSSING, codes=CODES, cmp_path=CMP_PATH_PS, clk_path=CLK_PATH_PS):
    bin_ps = (tint[2] - tint[1]) * 1e3 / (x[2] - x[1])
    delay = (cmp_path - clk_path) / PERIOD_PS
    values = [code - crossing - delay - 1 for code, crossing in zip(codes, x)]
    return {
        "bin_ps": bin_ps,
        "error_early_ps": (x[0] - x[1]) * bin_ps - (tint[0] - tint[1]) * 1e3,
        "error_late_ps": (x[3] - x[1]) * bin_ps - (tint[3] - tint[1]) * 1e3,
        "drift_ps": (x[4] - x[0]) * bin_ps - (tint[4] - tint[0]) * 1e3,
        **{f"code_value_{k + 1}": value for k, value in enumerate(values)},
        "code_outside": max(0.0, max(abs(value - 0.5) for value in values) - 0.5 - CODE_MARGIN),
    }


def check_figures(found, expected):
    tolerance = {"bin_ps": 0.05, "error_early_ps": 0.5, "error_late_ps": 0.5, "drift_ps": 0.5}
    for name, value in expected.items():
        assert float(found[name]) == pytest.approx(value, abs=tolerance.get(name, 1e-3)), name


def voided(found, name):
    """The measure found nothing and another measure uses it, which voids a signoff run."""
    failed = found.get(name) == "failed" or re.search(rf"^Error: measure\s+{name}\s", found["log"], re.M)
    return bool(failed) and len(re.findall(rf"(?<![\w.]){name}\b", found["measures"])) > 1


def stuck(codes, bit, level):
    return [code | 1 << bit if level else code & ~(1 << bit) for code in codes]


def swapped(codes, first, second):
    return [code ^ ((1 << first) | (1 << second)) if (code >> first ^ code >> second) & 1 else code for code in codes]


def test_conversion_measures_of_known_lines(root, tmp_path):
    found = conversion_run(root, tmp_path)
    assert float(found["bin_ps"]) == pytest.approx(98.023, abs=0.05)
    assert float(found["error_early_ps"]) == pytest.approx(7.128, abs=0.5)
    assert float(found["error_late_ps"]) == pytest.approx(8.477, abs=0.5)
    assert float(found["drift_ps"]) == pytest.approx(9.802, abs=0.5)
    for k in range(5):
        assert float(found[f"tint_{k + 1}_ns"]) == pytest.approx(TINT_NS[k], abs=1e-4)
        assert float(found[f"x_{k + 1}"]) == pytest.approx(CROSSING[k], abs=1e-4)
        assert float(found[CODE_NAMES[k]]) == CODES[k]
        assert float(found[f"cmp_path_{k + 1}_ps"]) == pytest.approx(CMP_PATH_PS, abs=0.5)
        assert float(found[f"clk_path_{k + 1}_ps"]) == pytest.approx(CLK_PATH_PS, abs=0.5)
    values = [float(found[f"code_value_{k}"]) for k in range(1, 6)]
    assert values == pytest.approx([0.388, 0.488, 0.488, 0.388, 0.288], abs=1e-3)
    assert float(found["code_outside"]) == 0
    check_figures(found, known_figures())


def test_interior_errors_and_drift_have_their_signs(root, tmp_path):
    found = conversion_run(root, tmp_path, x1=101.8, x4=116.2, x5=101.9, tint5="8.672n")
    x = [101.8, 87.5, 130.5, 116.2, 101.9]
    tint = TINT_NS[:4] + [8.672]
    check_figures(found, known_figures(tint=tint, x=x))
    assert float(found["error_early_ps"]) > 20
    assert float(found["error_late_ps"]) < -20
    assert float(found["drift_ps"]) == pytest.approx(-10.2, abs=0.5)
    assert float(found["code_outside"]) == 0


@pytest.mark.parametrize("changes, cmp_path, clk_path, outside", [
    ({"cmp_delay": "3.185n"}, 3190, CLK_PATH_PS, 0.19),
    ({"clk_delay": "3.81n"}, CMP_PATH_PS, 3815, 0.078),
], ids=["slow_cmp_path", "slow_clock_path"])
def test_path_delays_move_every_code_value(root, tmp_path, changes, cmp_path, clk_path, outside):
    """A comparator path half a period longer, and a clock path 0.59 period longer, than the clock's."""
    found = conversion_run(root, tmp_path, **changes)
    for k in range(1, 6):
        assert float(found[f"cmp_path_{k}_ps"]) == pytest.approx(cmp_path, abs=0.5)
        assert float(found[f"clk_path_{k}_ps"]) == pytest.approx(clk_path, abs=0.5)
    check_figures(found, known_figures(cmp_path=cmp_path, clk_path=clk_path))
    assert float(found["code_outside"]) == pytest.approx(outside, abs=1e-3)


@pytest.mark.parametrize("step", [1, -1], ids=["high", "low"])
@pytest.mark.parametrize("hit", range(1, 6))
def test_one_count_error_on_any_hit_is_outside(root, tmp_path, hit, step):
    codes = list(CODES)
    codes[hit - 1] += step
    found = conversion_run(root, tmp_path, **{f"code{hit}": codes[hit - 1]})
    check_figures(found, known_figures(codes=codes))
    assert float(found["code_outside"]) > 0.25


@pytest.mark.parametrize("codes", [stuck(CODES, 0, 0), stuck(CODES, 0, 1), stuck(CODES, 2, 0), swapped(CODES, 0, 1)],
                         ids=["bit0_low", "bit0_high", "bit2_low", "bits0_1_swapped"])
def test_wrong_code_bits_are_outside(root, tmp_path, codes):
    assert codes != CODES
    found = conversion_run(root, tmp_path, **{f"code{k + 1}": code for k, code in enumerate(codes)})
    check_figures(found, known_figures(codes=codes))
    assert float(found["code_outside"]) > 0.25


def test_late_run_voids_the_figures(root, tmp_path):
    found = conversion_run(root, tmp_path, run_delay="3.5n")
    for k in range(1, 6):
        assert voided(found, f"run_{k}") and voided(found, f"x_{k}"), k
    for name in ["bin_ps", "error_early_ps", "error_late_ps", "drift_ps"]:
        assert found[name] == "failed", name


def test_missing_crossing_voids_the_figures(root, tmp_path):
    found = conversion_run(root, tmp_path, x3=150)
    assert voided(found, "cross_3") and voided(found, "x_3")
    assert voided(found, "cmp_path_3_ps") and voided(found, "code_value_3")
    assert found["bin_ps"] == "failed"


def test_missing_valid_fall_voids_its_code_alone(root, tmp_path):
    found = conversion_run(root, tmp_path, drop=[r"^\+ \{e2_3\+860n\}"])
    assert voided(found, "code_late") and voided(found, "code_value_3")
    others = ["code_lower", "code_early", "code_upper", "code_repeat"]
    assert [float(found[name]) for name in others] == [103, 89, 118, 103]


def test_missing_buffered_cmp_fall_voids_the_code_check(root, tmp_path):
    found = conversion_run(root, tmp_path, drop=[r"\{e2_4\+\S*cmp_delay"])
    assert voided(found, "cmp_seen_4") and voided(found, "cmp_path_4_ps") and voided(found, "code_value_4")


def test_deck_without_the_logic_inputs_fails(root, tmp_path):
    found = conversion_run(root, tmp_path, drop=[r"^xctl "])
    assert "no such vector as 'v(xctl.cmp_buf)'" in found["log"]
    assert "no such vector as 'v(xctl.clk_buf)'" in found["log"]
    assert voided(found, "code_value_1")
