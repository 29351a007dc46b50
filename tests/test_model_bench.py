import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import calibrate  # noqa: E402
import model_bench  # noqa: E402


def charge_figures(intervals=(6.4, 7.9, 9.4, 10.9, 12.4), rate=18.5e6, offset=-2e-3, slope=0.29):
    """Figures of the charge block run of an ideal channel: kept = rate (T - T0), a steady rundown."""
    figures = {"seen_ps": 400.0, "unseen_ps": 330.0, "reset_ns": 100.0, "charge_ua": 37.0, "current_ratio": 63.9}
    for k, interval in enumerate(intervals, 1):
        figures[f"charge_{k}_ns"] = interval
        figures[f"kept_{k}_v"] = rate * interval * 1e-9 + offset
        figures[f"ref_{k}_ns"] = 29.99
    for k in range(1, model_bench.STEPS):
        figures[f"drop_{k}_v"] = slope * k * model_bench.STEP_NS * 1e-3
    for k in range(len(intervals) + 1):
        figures[f"fall_{k}_v"] = slope * 40e-3
    # Reset settles with 20 ns towards 1 mV over 100 ns.
    gain = math.exp(-100 / 20)
    for k, closed in enumerate((0.10, 0.14, 0.17, 0.19), 1):
        figures[f"closed_{k}"] = closed
        figures[f"pre_{k + 1}"] = 1e-3 + (closed - 1e-3) * gain
    return figures


COMPARATOR = {"threshold_mv": -16.0, "delay_ns": 29.0, "rise_ns": 42.0}
NOISE = {"fixed": 5.0, "charge": 9.0, "total": math.hypot(5.0, 9.0)}


def test_parameters_of_a_known_channel():
    params, derived = model_bench.channel_parameters(charge_figures(), COMPARATOR,
                                                     {"leak_p_pa": -50.0, "leak_n_pa": -30.0}, NOISE)
    assert params["charge_ns"] == [6.4, 7.9, 9.4, 10.9, 12.4]
    assert params["reset_tau_ns"] == pytest.approx(20, rel=1e-6)
    assert params["reset_offset_mv"] == pytest.approx(1, rel=1e-6)
    assert derived["rundown_v_per_us"] == pytest.approx(0.29)
    assert derived["stretch_factor"] == pytest.approx(18.5 / 0.29)
    assert derived["cf_pf"] == pytest.approx(37e-6 / 18.5e6 * 1e12)
    # 20 pA more into sumn than into sump lowers the differential output by 20 pA / Cf
    assert params["leak_v_per_s"] == pytest.approx(20e-12 / (derived["cf_pf"] * 1e-12))
    assert params["threshold_mv"] == -16.0 and params["comparator_ns"] == 29.0


def test_leakage_sign_follows_the_larger_node_both_ways():
    low, _ = model_bench.channel_parameters(charge_figures(), COMPARATOR, {"leak_p_pa": 10.0, "leak_n_pa": -10.0}, NOISE)
    high, _ = model_bench.channel_parameters(charge_figures(), COMPARATOR, {"leak_p_pa": -10.0, "leak_n_pa": 10.0}, NOISE)
    assert low["leak_v_per_s"] == pytest.approx(-high["leak_v_per_s"]) and high["leak_v_per_s"] > 0


def test_charge_points_are_sorted_by_interval():
    params, _ = model_bench.channel_parameters(charge_figures((12.4, 6.4, 9.4, 7.9, 10.9)), COMPARATOR,
                                               {"leak_p_pa": 0.0, "leak_n_pa": 0.0}, NOISE)
    assert params["charge_ns"] == sorted(params["charge_ns"])
    assert params["kept_v"] == sorted(params["kept_v"])


def test_reset_settling_known_answer_and_failures():
    closed = [0.1, 0.2]
    opened = [2e-3 + (value - 2e-3) * math.exp(-100 / 20) for value in closed]
    tau, offset = model_bench.reset_settling(closed, opened, 100)
    assert tau == pytest.approx(20) and offset == pytest.approx(2e-3)
    with pytest.raises(model_bench.BenchError):
        model_bench.reset_settling(closed, closed, 100)          # nothing settles
    with pytest.raises(model_bench.BenchError):
        model_bench.reset_settling(closed, opened[::-1], 100)    # output rises as input falls
    with pytest.raises(model_bench.BenchError):
        model_bench.reset_settling([0.1, 0.1], opened, 100)
    # settled below the fit's resolution, either side of zero: taken at the resolution
    tau, _ = model_bench.reset_settling(closed, [1e-3 - 5e-6 * value for value in closed], 100)
    assert tau == pytest.approx(-100 / math.log(model_bench.RESET_FLOOR))


def test_missing_or_unsteady_figures_fail():
    figures = charge_figures()
    del figures["kept_3_v"]
    with pytest.raises(model_bench.BenchError, match="kept_3_v"):
        model_bench.channel_parameters(figures, COMPARATOR, {"leak_p_pa": 0.0, "leak_n_pa": 0.0}, NOISE)
    figures = charge_figures()
    figures["drop_5_v"] = figures["drop_4_v"]
    with pytest.raises(model_bench.BenchError, match="rundown"):
        model_bench.channel_parameters(figures, COMPARATOR, {"leak_p_pa": 0.0, "leak_n_pa": 0.0}, NOISE)
    figures = charge_figures()
    figures["seen_ps"] = float("nan")
    with pytest.raises(model_bench.BenchError):
        model_bench.channel_parameters(figures, COMPARATOR, {"leak_p_pa": 0.0, "leak_n_pa": 0.0}, NOISE)


def test_fixture_delays():
    figures = {"clk_in_ps": 75.0, "hit_in_ps": 63.0, "cmp_in_ps": 75.0, "out_ps": 156.0}
    assert model_bench.fixture_parameters(figures) == figures
    with pytest.raises(model_bench.BenchError):
        model_bench.fixture_parameters({**figures, "out_ps": -1.0})
    with pytest.raises(model_bench.BenchError):
        model_bench.fixture_parameters({"clk_in_ps": 75.0})


def hit(t_int_ps, crossing):
    return calibrate.Hit("agree", t_int_ps, crossing, 90, 0, 1)


def test_agreement_known_differences_both_ways():
    intervals = [7.277, 11.492]
    # A model crossing one count late is one bin of hit time, 97.66 ps
    late = model_bench.agreement(intervals, [80.0, 140.0], [hit(7277.0, 81.0), hit(11492.0, 140.0)])
    assert late == pytest.approx([6250 / 64, 0.0])
    early = model_bench.agreement(intervals, [80.0, 140.0], [hit(7277.0, 80.0), hit(11492.0, 139.5)])
    assert early == pytest.approx([0.0, -6250 / 128])


def test_agreement_fails_on_a_wrong_or_missing_conversion():
    with pytest.raises(model_bench.BenchError, match="conversions"):
        model_bench.agreement([7.277, 11.492], [80.0, 140.0], [hit(7277.0, 80.0)])
    with pytest.raises(model_bench.BenchError, match="ended"):
        model_bench.agreement([7.277], [80.0], [hit(13527.0, 80.0)])
    with pytest.raises(model_bench.BenchError, match="cross"):
        model_bench.agreement([7.277], [80.0], [hit(7277.0, -1.0)])


def test_compose_takes_the_cells_from_signoff(tmp_path):
    (tmp_path / "fixture.inc").write_text("a lib $ROOT/x.so\n")
    deck = tmp_path / "deck.sp"
    deck.write_text("title\n.include ../../build/netlist/mirror.spice\n.include fixture.inc\n.param fast=1\nr1 a 0 1k\n")
    run = tmp_path / "run"
    run.mkdir()
    text = model_bench.compose(deck, run, "/h/header.spice", "/h/cells.spice", {"fast": "2e5"})
    lines = text.splitlines()
    assert lines[:3] == ["title", ".include /h/header.spice", ".include /h/cells.spice"]
    assert "mirror.spice" not in text and ".param fast=2e5" in lines
    assert (run / "fixture.inc").read_text() == f"a lib {model_bench.ROOT}/x.so\n"
    with pytest.raises(model_bench.BenchError, match="slow"):
        model_bench.compose(deck, run, "h", "n", {"slow": "1"})
    deck.write_text("title\n.include missing.inc\n")
    with pytest.raises(model_bench.BenchError, match="missing"):
        model_bench.compose(deck, run, "h", "n")


def test_bench_fails_outside_signoff(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    assert model_bench.main(["model"]) == 1
    assert "SIGNOFF_HEADER" in capsys.readouterr().out


def test_figures_of_a_log():
    import ngspice
    log = ("charge_ua           =  3.709717e+01 from=  4.83e-07 to=  4.91e-07\n"
           "kept_1_v            =  1.05445e-01\n"
           "seen_ps = 400.19\n"
           "meas_failed = failed\n"
           "Error: no such vector x\n")
    assert ngspice.figures(log) == {"charge_ua": 37.09717, "kept_1_v": 0.105445, "seen_ps": 400.19}


def test_kept_levels_are_referred_to_the_first_rundown():
    figures = charge_figures()
    # the third charge ran with currents 1% higher, in charge and rundown alike
    figures["kept_3_v"] *= 1.01
    figures["fall_3_v"] *= 1.01
    params, _ = model_bench.channel_parameters(figures, COMPARATOR, {"leak_p_pa": 0.0, "leak_n_pa": 0.0}, NOISE)
    assert params["kept_v"][2] == pytest.approx(18.5e6 * 9.4e-9 - 2e-3)
    figures["fall_0_v"] *= 2
    doubled, _ = model_bench.channel_parameters(figures, COMPARATOR, {"leak_p_pa": 0.0, "leak_n_pa": 0.0}, NOISE)
    assert doubled["kept_v"][0] == pytest.approx(2 * params["kept_v"][0])
