import math
import shutil
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import noise_split  # noqa: E402

CHARGE = 12.5e-9
RUNDOWN = 800e-9
CURRENT = ["--charge-raw", "charge_i1.raw", "--rundown-raw", "charge_i2.raw",
           "--own-charge", "xmirror.xm25", "--own-rundown", "xmirror.xm27"]


@pytest.fixture
def cases(root, tmp_path):
    """Spectra of known density, written by tests/cases/noise_split/make_cases.py for each test."""
    sys.path.insert(0, str(root / "tests/cases/noise_split"))
    import make_cases
    folder = tmp_path / "cases"
    folder.mkdir()
    make_cases.main(folder)
    return folder


def printed(capsys):
    figures = {}
    for line in capsys.readouterr().out.splitlines():
        name, _, value = line.partition(" = ")
        figures[name] = float(value)
    return figures


def test_block_rms_of_white_noise(cases, capsys):
    assert noise_split.main(["--dir", str(cases), "--low", "1e3", "voltage", "white.raw",
                             "a=xa", "b=xb", "both=xa,xb"]) == 0
    figures = printed(capsys)
    band = 1e10 - 1e3
    assert figures["a_uv"] == pytest.approx(1e6 * 1e-9 * math.sqrt(band), rel=2e-3)
    assert figures["b_uv"] == pytest.approx(1e6 * 2e-9 * math.sqrt(band), rel=2e-3)
    assert figures["both_uv"] == pytest.approx(math.hypot(figures["a_uv"], figures["b_uv"]), rel=1e-6)


def test_window_means_of_white_currents(cases, capsys):
    assert noise_split.main(["--dir", str(cases / "white"), "sources"] + CURRENT) == 0
    figures = printed(capsys)
    assert figures["charge_window_ns"] == 12.5
    assert figures["rundown_window_ns"] == 800
    # The mean over a window T of a white noise of density S has variance S / (2 T).
    assert figures["i1_own_ppm"] == pytest.approx(1e6 * 1e-5 / math.sqrt(2 * CHARGE) / 40, rel=5e-3)
    assert figures["i2_own_ppm"] == pytest.approx(1e6 * 1e-5 / 4 / math.sqrt(2 * RUNDOWN) / 0.625, rel=5e-3)


def test_white_line_noise_adds_both_windows(cases, capsys):
    assert noise_split.main(["--dir", str(cases / "white"), "lines"] + CURRENT) == 0
    figures = printed(capsys)
    fraction = 40e-9 / 40
    assert figures["lines_charge_ppm"] == pytest.approx(1e6 * fraction / math.sqrt(2 * CHARGE), rel=5e-3)
    expected = 1e6 * fraction * math.sqrt(1 / (2 * CHARGE) + 1 / (2 * RUNDOWN))
    assert figures["lines_ppm"] == pytest.approx(expected, rel=1e-3)


def test_slow_line_noise_cancels_between_windows(cases, capsys):
    assert noise_split.main(["--dir", str(cases / "slow"), "lines"] + CURRENT) == 0
    figures = printed(capsys)
    assert figures["lines_charge_ppm"] == pytest.approx(1e6 * 1e-9 * math.sqrt(math.pi / 2 * 1e3), rel=1e-2)
    assert figures["lines_ppm"] < 0.1 * figures["lines_charge_ppm"]


def test_noise_bandwidth_of_white_noise(cases, capsys):
    assert noise_split.main(["--dir", str(cases), "node", "w=white.raw"]) == 0
    assert printed(capsys)["w_bandwidth_khz"] == pytest.approx((1e10 - 1e4) / 1e3, rel=2e-3)


def test_missing_raw_fails(cases, tmp_path):
    shutil.copy(cases / "white" / "run.log", tmp_path)
    assert noise_split.main(["--dir", str(tmp_path), "sources"] + CURRENT) == 1


def test_missing_current_in_run_log_fails(cases, tmp_path):
    for name in ("charge_i1.raw", "charge_i2.raw"):
        shutil.copy(cases / "white" / name, tmp_path)
    (tmp_path / "run.log").write_text("i1_sum_ua = 40\n")
    assert noise_split.main(["--dir", str(tmp_path), "lines"] + CURRENT) == 1


def test_garbled_raw_fails(cases, tmp_path):
    text = (cases / "white.raw").read_text()
    values = text.index("Values:")
    (tmp_path / "white.raw").write_text(text[:values] + text[values:].replace("e-09", "e-O9", 1))
    assert noise_split.main(["--dir", str(tmp_path), "voltage", "white.raw", "a=xa"]) == 1


def test_devices_that_miss_the_output_fail(cases, tmp_path):
    text = (cases / "white.raw").read_text()
    (tmp_path / "white.raw").write_text(text.replace("onoise_n.xch.xb.", "moved_n.xch.xb."))
    assert noise_split.main(["--dir", str(tmp_path), "voltage", "white.raw", "a=xa"]) == 1


def test_unknown_block_or_device_fails(cases):
    assert noise_split.main(["--dir", str(cases), "voltage", "white.raw", "c=xc"]) == 1
    current = CURRENT[:-1] + ["xmirror.xm99"]
    assert noise_split.main(["--dir", str(cases / "white"), "sources"] + current) == 1
