import math
import sys

import pytest

sys.path.insert(0, "scripts")
import wake_bench  # noqa: E402

VDDD = 1.2


def run(code, crossing, vcm, pd, residual=0.01):
    return {"code_a": code, "cross_a_lsb": crossing, "vcm_700ns": vcm, "pd_before_release": pd,
            "residual_wake_mv": residual}


def test_woken_less_settled_in_both_orders():
    figures = wake_bench.compare(run(118, 116.40, 0.5462, 1.2), run(117, 115.90, 0.5460, 0.0), VDDD)
    assert figures["code_error_lsb"] == 1
    assert figures["crossing_error_lsb"] == pytest.approx(0.5)
    assert figures["vcm_error_mv"] == pytest.approx(0.2)
    assert figures["code_wake"] == 118 and figures["code_settled"] == 117

    figures = wake_bench.compare(run(116, 115.10, 0.5458, 1.2), run(117, 115.90, 0.5460, 0.0), VDDD)
    assert figures["code_error_lsb"] == -1
    assert figures["crossing_error_lsb"] == pytest.approx(-0.8)
    assert figures["vcm_error_mv"] == pytest.approx(-0.2)


def test_residual_comes_from_the_woken_run():
    figures = wake_bench.compare(run(118, 116.4, 0.546, 1.2, residual=0.03), run(118, 116.4, 0.546, 0.0, residual=0.5),
                                 VDDD)
    assert figures["residual_wake_mv"] == pytest.approx(0.03)
    assert figures["code_error_lsb"] == 0


def test_a_woken_channel_that_never_powered_down_fails():
    with pytest.raises(wake_bench.WakeError, match="not powered down"):
        wake_bench.compare(run(118, 116.4, 0.546, 0.5), run(118, 116.4, 0.546, 0.0), VDDD)


def test_a_settled_channel_that_powered_down_fails():
    with pytest.raises(wake_bench.WakeError, match="settled channel was powered down"):
        wake_bench.compare(run(118, 116.4, 0.546, 1.2), run(118, 116.4, 0.546, 1.2), VDDD)


def test_a_missing_figure_fails():
    woken = run(118, 116.4, 0.546, 1.2)
    del woken["cross_a_lsb"]
    with pytest.raises(wake_bench.WakeError, match="woken run printed no cross_a_lsb"):
        wake_bench.compare(woken, run(118, 116.4, 0.546, 0.0), VDDD)


def test_a_figure_that_is_not_finite_fails():
    with pytest.raises(wake_bench.WakeError, match="not finite"):
        wake_bench.compare(run(118, 116.4, 0.546, 1.2), run(math.nan, 116.4, 0.546, 0.0), VDDD)


def test_the_two_runs_set_the_pd_paths_apart(tmp_path):
    header, netlist = tmp_path / "header.spice", tmp_path / "cells.spice"
    texts = {name: wake_bench.model_bench.compose(wake_bench.DECK, tmp_path, header, netlist, params)
             for name, params in wake_bench.RUNS.items()}
    assert ".param from_logic=2k" in texts["woken"] and ".param held=1e12" in texts["woken"]
    assert ".param from_logic=1e12" in texts["settled"] and ".param held=2k" in texts["settled"]
