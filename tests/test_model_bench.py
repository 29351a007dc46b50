import math
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import calibrate  # noqa: E402
import model_bench  # noqa: E402


def charge_figures(intervals=(6.4, 7.9, 9.4, 10.9, 12.4), rate=18.5e6, offset=-2e-3, slope=0.29):
    """Figures of the charge block run of an ideal channel: kept = rate (T - T0), a steady rundown.
    The first rundown starts from 0.2 V and cmp falls 29 ns after it crosses -16 mV."""
    figures = {"seen_ps": 400.0, "unseen_ps": 330.0, "reset_ns": 100.0, "charge_ua": 37.0, "current_ratio": 63.9,
               "transient_op": 0.0, "peak_0": 0.2, "ref_0_ns": 29.99, "cmp_rise_ns": 41.0,
               "cmp_0_ns": 29.99 + (0.2 + 0.016) / (slope * 1e-3) + 29.0}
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


COMPARATOR = {"threshold_mv": -12.0, "delay_ns": 29.0, "rise_ns": 42.0}
NOISE = {"fixed": 5.0, "white": 8.0, "frozen": 3.0, "total": math.sqrt(25 + 64 + 9)}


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
    assert params["threshold_mv"] == pytest.approx(-16.0) and params["comparator_ns"] == 29.0
    assert params["cmp_rise_ns"] == 41.0 and derived["block_threshold_mv"] == -12.0
    assert (params["noise_fixed_ps"], params["noise_white_ps"], params["noise_charge_ps"]) == (5.0, 8.0, 3.0)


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
    figures = {"clk_in_ps": 75.0, "hit_path_ps": 463.0, "cmp_in_ps": 75.0, "out_ps": 156.0}
    assert model_bench.fixture_parameters(figures, 400.0) == {"clk_in_ps": 75.0, "hit_in_ps": 63.0,
                                                              "cmp_in_ps": 75.0, "out_ps": 156.0}
    with pytest.raises(model_bench.BenchError):
        model_bench.fixture_parameters({**figures, "out_ps": -1.0}, 400.0)
    with pytest.raises(model_bench.BenchError):
        model_bench.fixture_parameters(figures, 500.0)            # hit_seen later than the logic's input
    with pytest.raises(model_bench.BenchError, match="hit_path_ps"):
        model_bench.fixture_parameters({"clk_in_ps": 75.0, "cmp_in_ps": 75.0, "out_ps": 156.0}, 400.0)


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


def test_compose_sets_each_parameter_of_a_shared_line(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text("title\n.param tclk=6.25n low=6.9n high={2*tclk} fast=1\n.param slow={fast/10}\n")
    text = model_bench.compose(deck, tmp_path, "h", "n", {"high": "13.1n", "low": "7n"})
    assert ".param tclk=6.25n low=7n high=13.1n fast=1" in text.splitlines()
    assert ".param slow={fast/10}" in text.splitlines()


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


def test_kept_levels_are_taken_as_measured_and_the_rundown_spread_printed():
    figures = charge_figures()
    figures["fall_3_v"] *= 1.01
    figures["fall_4_v"] *= 0.98
    params, derived = model_bench.channel_parameters(figures, COMPARATOR, {"leak_p_pa": 0.0, "leak_n_pa": 0.0},
                                                     NOISE)
    assert params["kept_v"][2] == pytest.approx(18.5e6 * 9.4e-9 - 2e-3)
    assert derived["rundown_spread_ppm"] == pytest.approx(20000)
    figures["fall_2_v"] = 0.0
    with pytest.raises(model_bench.BenchError, match="does not fall"):
        model_bench.channel_parameters(figures, COMPARATOR, {"leak_p_pa": 0.0, "leak_n_pa": 0.0}, NOISE)


def test_charge_run_on_the_transient_fallback_fails():
    figures = charge_figures()
    figures["transient_op"] = 1.0
    with pytest.raises(model_bench.BenchError, match="transient fallback"):
        model_bench.channel_parameters(figures, COMPARATOR, {"leak_p_pa": 0.0, "leak_n_pa": 0.0}, NOISE)
    del figures["transient_op"]
    with pytest.raises(model_bench.BenchError, match="transient_op"):
        model_bench.channel_parameters(figures, COMPARATOR, {"leak_p_pa": 0.0, "leak_n_pa": 0.0}, NOISE)


def test_threshold_from_the_crossing_in_place():
    drops = [0.029 * k for k in range(model_bench.STEPS)]             # 0.29 V/us
    # cmp fell 29.99 + 100 + 29 ns after run: the rundown crossed 29 mV below the peak
    assert model_bench.in_place_threshold(drops, 0.2, 158.99, 29.99, 29.0) == pytest.approx(0.2 - 0.029)
    # a longer comparator delay leaves less rundown before the crossing, so a higher threshold
    assert model_bench.in_place_threshold(drops, 0.2, 158.99, 29.99, 58.0) > 0.2 - 0.029
    # a rundown that bends: the drop is interpolated between its points as the model does
    bent = [0.0, 0.03, 0.05] + [0.05 + 0.02 * k for k in range(1, model_bench.STEPS - 2)]
    assert model_bench.in_place_threshold(bent, 0.2, 150.0 + 10.0 + 20.0, 10.0, 20.0) == pytest.approx(0.2 - 0.04)
    with pytest.raises(model_bench.BenchError, match="outside"):
        model_bench.in_place_threshold(drops, 0.2, 1000.0, 29.99, 29.0)
    with pytest.raises(model_bench.BenchError, match="outside"):
        model_bench.in_place_threshold(drops, 0.2, 40.0, 29.99, 29.0)


def test_window_edges_known_answer():
    control = {"clk_in_ps": 102.1, "hit_path_ps": 738.9, "cmp_in_ps": 75.0, "out_ps": 156.0}
    fixture = model_bench.fixture_parameters(control, 640.7)
    assert fixture["hit_in_ps"] == pytest.approx(98.2)
    # the hit reaches the logic 636.8 ps after the clock edge does
    lower, upper = model_bench.model_window({"seen_ps": 640.7}, fixture)
    assert (lower, upper) == pytest.approx((6886.8, 13136.8))
    assert model_bench.window_edges(-100.0) == pytest.approx((6150.0, 12400.0))
    assert model_bench.edge_intervals((lower, upper)) == pytest.approx((6916.8, 13106.8))
    assert model_bench.edge_intervals((lower, upper), 50.0) == pytest.approx((6936.8, 13086.8))
    with pytest.raises(model_bench.BenchError):
        model_bench.edge_intervals((lower, upper), 4000.0)


def test_transistor_edge_from_the_delay_of_run():
    assert model_bench.transistor_edge(0.04) == 0
    assert model_bench.transistor_edge(1.04) == 1
    assert model_bench.transistor_edge(-0.96) == -1
    with pytest.raises(model_bench.BenchError, match="half a period"):
        model_bench.transistor_edge(0.7)
    with pytest.raises(model_bench.BenchError, match="half a period"):
        model_bench.transistor_edge(-0.02)


def test_model_edge_from_its_interval():
    assert model_bench.model_edge(hit(6916.8, 70.0), 6916.8) == 0
    assert model_bench.model_edge(hit(6916.8 + 6250, 134.0), 6916.8) == 1
    assert model_bench.model_edge(hit(13106.8 - 6250, 70.0), 13106.8) == -1
    with pytest.raises(model_bench.BenchError, match="whole number"):
        model_bench.model_edge(hit(7000.0, 70.0), 6916.8)


def test_edge_assignment_both_ways():
    intervals = [6.9168, 13.1068]
    same = model_bench.edge_assignment(intervals, [0.04, 0.05], [hit(6916.8, 70.0), hit(13106.8, 134.0)])
    assert same == [(6.9168, 0, 0), (13.1068, 0, 0)]
    assert model_bench.edge_mismatches(same) == 0
    # transistors catch the lower hit an edge early, the model at E2
    early = model_bench.edge_assignment(intervals, [-0.96, 0.05], [hit(6916.8, 70.0), hit(13106.8, 134.0)])
    assert early[0] == (6.9168, -1, 0) and model_bench.edge_mismatches(early) == 1
    # the model ends the upper hit's charge a period late, the transistors at E2
    late = model_bench.edge_assignment(intervals, [0.04, 0.05], [hit(6916.8, 70.0), hit(13106.8 + 6250, 198.0)])
    assert late[1] == (13.1068, 0, 1) and model_bench.edge_mismatches(late) == 1
    assert model_bench.edge_mismatches(early + late) == 2
    with pytest.raises(model_bench.BenchError):
        model_bench.edge_assignment(intervals, [0.04], [hit(6916.8, 70.0), hit(13106.8, 134.0)])


FOUR_HITS = """title
.param tclk=6.25n t0=2n
.param n1=160 n2=322 n3=484 n4=645
.param e2_1={t0+n1*tclk} e2_2={t0+n2*tclk} e2_3={t0+n3*tclk} e2_4={t0+n4*tclk}
.param th1={e2_1-tint_early} th2={e2_2-tint_lower} th3={e2_3-tint_upper} th4={e2_4-tint_late}
.meas tran tint_1_ns param='(edge_1-hit_1)*1e9'
.end
"""


def test_hit_count_from_the_deck():
    assert model_bench.hit_count(FOUR_HITS) == 4
    five = FOUR_HITS.replace("e2_4={t0+n4*tclk}", "e2_4={t0+n4*tclk}\n+ e2_5={t0+n5*tclk}")
    five = five.replace("th4={e2_4-tint_late}", "th4={e2_4-tint_late} th5={e2_5-tint_lower}")
    assert model_bench.hit_count(five) == 5
    with pytest.raises(model_bench.BenchError):
        model_bench.hit_count(FOUR_HITS.replace(" th3={e2_3-tint_upper}", ""))
    with pytest.raises(model_bench.BenchError):
        model_bench.hit_count(FOUR_HITS.replace("e2_2=", "e2_7="))
    with pytest.raises(model_bench.BenchError):
        model_bench.hit_count("title\n.end\n")


FIVE_HITS = """title
.param tclk=6.25n t0=2n
.param n1=160 n2=322 n3=484 n4=645 n5=800
.param e2_1={t0+n1*tclk} e2_2={t0+n2*tclk} e2_3={t0+n3*tclk} e2_4={t0+n4*tclk} e2_5={t0+n5*tclk}
.param tc1={tint_lower} tc2={tint_early} tc3={tint_late} tc4={tint_upper} tc5={tint_lower}
.param th1={e2_1-tc1} th2={e2_2-tc2} th3={e2_3-tc3} th4={e2_4-tc4} th5={e2_5-tc5}
.param tstop={e2_5+0.8u}
.end
"""


def test_hit_schedule_of_the_deck_and_its_failures():
    hits, tail = model_bench.hit_schedule(FIVE_HITS)
    assert hits == [(160, "{tint_lower}"), (322, "{tint_early}"), (484, "{tint_late}"), (645, "{tint_upper}"),
                    (800, "{tint_lower}")]
    assert tail == "0.8u"
    with pytest.raises(model_bench.BenchError, match="tc_k"):
        model_bench.hit_schedule(FIVE_HITS.replace(" tc4={tint_upper}", ""))
    with pytest.raises(model_bench.BenchError, match="time order"):
        model_bench.hit_schedule(FIVE_HITS.replace("n4=645", "n4=480"))
    with pytest.raises(model_bench.BenchError, match="tstop"):
        model_bench.hit_schedule(FIVE_HITS.replace("{e2_5+0.8u}", "{e2_4+0.8u}"))


def test_second_part_keeps_each_hit_phase_interval_and_spacing():
    hits, tail = model_bench.hit_schedule(FIVE_HITS)
    first, second = model_bench.conversion_parts(hits, tail)
    assert first == {"hits": [1, 2], "params": {"tstop": "{e2_2+0.8u}"}}
    assert second["hits"] == [3, 4, 5]
    edges = [int(second["params"][f"n{j}"]) for j in (1, 2, 3)]
    # moved by 40 phase periods of 8 cycles: same phase state, same spacing, after the first hit's edge
    assert edges == [164, 325, 480]
    assert [edge % 8 for edge in edges] == [484 % 8, 645 % 8, 800 % 8]
    assert [second["params"][f"tc{j}"] for j in (1, 2, 3)] == ["{tint_late}", "{tint_upper}", "{tint_lower}"]
    assert second["params"]["tstop"] == "{e2_3+0.8u}"
    with pytest.raises(model_bench.BenchError, match="fewer than two"):
        model_bench.conversion_parts(hits[:1], tail)
    # a second part whose last hit would pass the deck's next hit
    crowded = [(160, "a"), (170, "b"), (900, "c"), (910, "d")]
    assert model_bench.conversion_parts(crowded, tail)[1]["params"]["n2"] == "174"
    with pytest.raises(model_bench.BenchError, match="next one"):
        model_bench.conversion_parts([(160, "a"), (161, "b"), (162, "c"), (990, "d"), (1500, "e")], tail)


def test_hit_measures_cover_the_part_only():
    text = model_bench.hit_measures(3)
    assert text.count("x_") == 3 and "cross_3 when v(cmp)" in text and "from={e2_3}" in text
    assert "_4" not in text


def test_hit_measures_are_those_of_the_conversion_bench():
    # The agreement's parts measure each hit as the conversion bench does, line for line.
    bench = set((model_bench.ROOT / "benches/conversion_codes.inc").read_text().splitlines())
    generated = model_bench.hit_measures(5).splitlines()
    assert len(generated) == 30
    assert [line for line in generated if line not in bench] == []


def test_joined_hits_restore_the_deck_order_both_ways():
    parts = [{"hits": [1, 2]}, {"hits": [3, 4, 5]}]
    first = {"tint_1_ns": 8.6, "x_1": 74.7, "tint_2_ns": 7.3, "x_2": 65.1, "transient_op": 0.0}
    second = {"tint_1_ns": 11.5, "x_1": 93.1, "tint_2_ns": 10.1, "x_2": 84.4, "tint_3_ns": 8.7, "x_3": 74.6,
              "transient_op": 1.0}
    intervals, crossings, fallback = model_bench.joined_hits(parts, [first, second])
    assert intervals == [8.6, 7.3, 11.5, 10.1, 8.7] and crossings == [74.7, 65.1, 93.1, 84.4, 74.6]
    assert fallback == 1.0
    swapped = [{"hits": [3, 4, 5]}, {"hits": [1, 2]}]
    assert model_bench.joined_hits(swapped, [second, first])[0] == intervals
    with pytest.raises(model_bench.BenchError, match="x_3"):
        model_bench.joined_hits(parts, [first, {k: v for k, v in second.items() if k != "x_3"}])
    with pytest.raises(model_bench.BenchError, match="not 1 to"):
        model_bench.joined_hits([{"hits": [1, 2]}, {"hits": [4, 5, 6]}], [first, second])


def test_compose_drops_the_named_includes(tmp_path):
    (tmp_path / "codes.inc").write_text(".meas tran a find v(x) at=1n\n")
    deck = tmp_path / "deck.sp"
    deck.write_text("title\n.include codes.inc\nr1 a 0 1k\n.end\n")
    assert "codes.inc" in model_bench.compose(deck, tmp_path, "h", "n")
    assert "codes.inc" not in model_bench.compose(deck, tmp_path, "h", "n", drop=("codes.inc",))
    with pytest.raises(model_bench.BenchError, match="power.inc"):
        model_bench.compose(deck, tmp_path, "h", "n", drop=("codes.inc", "power.inc"))


def test_the_conversion_deck_splits_into_two_parts(tmp_path):
    hits, tail = model_bench.hit_schedule(model_bench.CONVERSION_DECK.read_text())
    parts = model_bench.conversion_parts(hits, tail)
    assert [part["hits"] for part in parts] == [[1, 2], [3, 4, 5]]
    text = model_bench.part_deck(tmp_path, {"header": "h", "netlist": "n"}, parts[1])
    assert "conversion_codes" not in text and "conversion_power" not in text
    assert ".param n1=164 n2=325 n3=480 n4=645 n5=800" in text and "x_3" in text and "x_4" not in text


def test_levels_for_each_hit():
    text = model_bench.levels(5)
    assert text.count("kept_") == 5 and "at={th5-2n}" in text and "at={e2_5+30n}" in text
    assert "th6" not in text


def test_conversion_hits_take_every_hit_and_fail_on_a_missing_figure():
    figures = {f"tint_{k}_ns": 6.0 + k for k in range(1, 6)} | {f"x_{k}": 60.0 + 10 * k for k in range(1, 6)}
    intervals, crossings = model_bench.conversion_hits(figures, 5)
    assert intervals == [7.0, 8.0, 9.0, 10.0, 11.0] and crossings[-1] == 110.0
    with pytest.raises(model_bench.BenchError, match="more hits"):
        model_bench.conversion_hits(figures, 4)
    del figures["x_3"]
    with pytest.raises(model_bench.BenchError, match="x_3"):
        model_bench.conversion_hits(figures, 5)


def test_noise_parts_of_the_known_estimate(root):
    import noise_budget
    known = root / "tests/cases/noise_budget/known"
    figures = {bench: noise_budget.read_figures(known / bench)
               for bench in ("comparator", "ota", "sources", "lines", "reset")}
    parts = model_bench.noise_parts(figures)
    assert parts["white"] == pytest.approx(5.0)
    assert parts["frozen"] == pytest.approx(2.0)
    assert parts["fixed"] == pytest.approx(math.sqrt(4 + 1 + 0.25 + 9))
    assert parts["total"] == pytest.approx(math.sqrt(4 + 1 + 0.25 + 25 + 4 + 9))
    del figures["lines"]["lines_ppm"]
    with pytest.raises(model_bench.BenchError, match="lines_ppm"):
        model_bench.noise_parts(figures)


def test_jobs_from_the_environment():
    model_bench.set_jobs({"MODEL_BENCH_JOBS": "2"})
    assert model_bench.SLOTS._initial_value == 2
    for text in ("0", "two", "-1", ""):
        with pytest.raises(model_bench.BenchError):
            model_bench.set_jobs({"MODEL_BENCH_JOBS": text})
    model_bench.set_jobs({"MODEL_BENCH_JOBS": "3"})


def model_noise(root, tmp_path, fixed, white, frozen):
    """The model's hit-time noise (ps rms) at 6.25, 12.5 and 25 ns, with the given parts at 12.5 ns."""
    text = (root / "tests/cases/model_channel.txt").read_text()
    for name, value in (("noise_fixed_ps", fixed), ("noise_white_ps", white), ("noise_charge_ps", frozen)):
        assert f"\n{name} 0\n" in text
        text = text.replace(f"\n{name} 0\n", f"\n{name} {value}\n")
    params = tmp_path / "params.txt"
    params.write_text(text)
    binary = tmp_path / "noise.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(binary), str(root / "tests/cases/model_noise_tb.sv"),
                    str(root / "model/interpolator_model.sv")], check=True, capture_output=True)
    done = subprocess.run(["vvp", "-n", str(binary), f"+model_params={params}"], capture_output=True, text=True)
    assert done.returncode == 0 and "FATAL" not in done.stdout + done.stderr, done.stdout + done.stderr
    values = dict(re.findall(r"^(jitter_\w+) = (\S+)$", done.stdout, re.M))
    return [float(values[name]) for name in ("jitter_6p25", "jitter_12p5", "jitter_25")]


def test_model_noise_scales_each_part_with_the_interval(root, tmp_path):
    assert model_noise(root, tmp_path, 3, 0, 0) == pytest.approx([3, 3, 3])
    assert model_noise(root, tmp_path, 0, 4, 0) == pytest.approx([4 / math.sqrt(2), 4, 4 * math.sqrt(2)])
    assert model_noise(root, tmp_path, 0, 0, 5) == pytest.approx([2.5, 5, 10])
    assert model_noise(root, tmp_path, 3, 4, 5) == pytest.approx(
        [math.sqrt(9 + 8 + 6.25), math.sqrt(9 + 16 + 25), math.sqrt(9 + 32 + 100)])


def test_model_without_a_noise_part_fails(root, tmp_path):
    text = (root / "tests/cases/model_channel.txt").read_text()
    params = tmp_path / "params.txt"
    params.write_text(text.replace("noise_white_ps 0\n", ""))
    binary = tmp_path / "noise.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(binary), str(root / "tests/cases/model_noise_tb.sv"),
                    str(root / "model/interpolator_model.sv")], check=True, capture_output=True)
    done = subprocess.run(["vvp", "-n", str(binary), f"+model_params={params}"], capture_output=True, text=True)
    assert "missing or out of range" in done.stdout + done.stderr
    assert "jitter_" not in done.stdout


def test_record_of_three_corners(root, tmp_path):
    out = tmp_path / "agreement.rst"
    failures = model_bench.record(root / "tests/cases/model_agreement", ["typ", "slow_cold", "fast_hot"], out)
    # slow_cold is over 24 ps, and fast_hot ends the lower edge hit's charge an edge early in the transistors
    assert list(failures) == ["slow_cold", "fast_hot"] and "26.5 ps, over 24 ps" in failures["slow_cold"]
    text = out.read_text()
    assert text.startswith(".. Generated by scripts/model_bench.py record")
    assert "     - -26.5\n     - -3.5\n     - 26.5\n     - over 24 ps" in text
    assert "     - 9.0\n     - within 24 ps\n" in text
    assert "within 24 ps; the bench failed: 1 hit(s)" in text
    assert "     - -1, +0" in text and "6.597 to 12.847" in text
    assert "--corner CORNER --out" in text


def test_record_fails_on_a_missing_run_or_figure(root, tmp_path):
    cases = tmp_path / "runs"
    shutil.copytree(root / "tests/cases/model_agreement", cases)
    log = cases / "typ/spec/agreement/typ/command.log"
    log.write_text(log.read_text().replace("edge_upper_model = 0\n", ""))
    out = tmp_path / "agreement.rst"
    failures = model_bench.record(cases, ["typ", "slow_cold", "fast_hot", "fast_cold"], out)
    assert list(failures) == ["typ", "slow_cold", "fast_hot", "fast_cold"]
    text = out.read_text()
    assert "No figures at typ: block run agreement at typ printed no edge_upper_model" in text
    assert "No figures at fast_cold: no " in text
    assert model_bench.main(["record", str(cases), "--corners", "typ", "--out", str(out)]) == 1


def test_transient_fallback_is_read_from_the_log(monkeypatch, tmp_path):
    import ngspice
    logs = {"plain": "Note: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed\nx = 1\n",
            "fallback": "Warning: source stepping failed\nNote: Transient op started\n"
                        "Note: Transient op finished successfully\nx = 1\n"}
    monkeypatch.setattr(ngspice, "run", lambda folder, name, text, minutes, label=None: logs[name])
    assert model_bench.spice(tmp_path, "plain", "") == {"x": 1.0, "transient_op": 0.0}
    assert model_bench.spice(tmp_path, "fallback", "") == {"x": 1.0, "transient_op": 1.0}
