import math
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests/cases/calibration"
sys.path.insert(0, str(ROOT / "scripts"))
sys.path.insert(0, str(CASES))
import calibrate  # noqa: E402
from make_hits import BIN_PS, LATENCY, START_PS, Quantizer, printed, write_hits  # noqa: E402


def run_script(*args):
    return subprocess.run([sys.executable, str(ROOT / "scripts/calibrate.py"), *map(str, args)],
                          capture_output=True, text=True, timeout=60)


def phase_file(tmp_path, positions, quantizer=None):
    quantizer = quantizer or Quantizer()
    return write_hits(tmp_path / "hits.csv", quantizer.calibration_sets() + quantizer.phase_set(positions))


# KNOWN ANSWERS

def test_ideal_quantizer_gives_its_bin_and_centres(tmp_path):
    records = calibrate.read_hits(phase_file(tmp_path, [95.5, 110.5]))
    calibration = calibrate.calibrate(records)
    assert calibration.bin_ps == pytest.approx(BIN_PS, abs=0.01)
    for code in range(75, 140):
        assert calibration.centre(code) == pytest.approx(START_PS + (code - LATENCY + 0.5) * BIN_PS, abs=1e-6)
        assert calibration.transition(code) == pytest.approx(START_PS + (code - LATENCY) * BIN_PS, abs=1e-6)
    assert calibration.offset_ps == pytest.approx(START_PS + (0.5 - LATENCY) * BIN_PS, abs=1e-6)


def test_double_bin_is_measured_not_assumed(tmp_path):
    quantizer = Quantizer(bin_ps=2 * BIN_PS)
    calibration = calibrate.calibrate(calibrate.read_hits(phase_file(tmp_path, [95.5], quantizer)))
    assert calibration.bin_ps == pytest.approx(2 * BIN_PS, abs=0.01)
    assert calibration.centre(100) == pytest.approx(START_PS + (100 - LATENCY + 0.5) * 2 * BIN_PS, abs=1e-6)


def test_code_falling_with_interval_fails(tmp_path):
    records = calibrate.read_hits(phase_file(tmp_path, [95.5], Quantizer(falling=True)))
    with pytest.raises(calibrate.HitsError, match="not positive"):
        calibrate.calibrate(records)


def test_hand_made_file(capsys):
    assert calibrate.main([str(CASES / "small.csv")]) == 0
    figures = printed(capsys.readouterr().out)
    bin_ps = (11492 - 7242) / (127.125 - 83.625)
    errors = [7242 + (99 - 83.625) * bin_ps - 8700, 7242 + (113 - 83.625) * bin_ps - 10100]
    assert figures["bin_ps"] == pytest.approx(bin_ps, rel=1e-5)
    assert figures["offset_ps"] == pytest.approx(7242 - 83.625 * bin_ps, rel=1e-5)
    assert figures["rms_ps"] == pytest.approx(math.sqrt((errors[0] ** 2 + errors[1] ** 2) / 2), rel=1e-5)
    assert figures["worst_phase_error_ps"] == pytest.approx(errors[0], rel=1e-5)


# RMS OVER 16 PHASES

def sixteen_phases(fraction):
    return [90 + 2 * k + fraction(k) for k in range(16)]


def test_phases_at_code_centres_have_no_error(tmp_path):
    records = calibrate.read_hits(phase_file(tmp_path, sixteen_phases(lambda k: 0.5)))
    errors = calibrate.phase_errors(records, calibrate.calibrate(records))
    assert len(errors) == 16
    assert calibrate.rms(errors) == pytest.approx(0, abs=1e-6)


def test_phases_at_code_edges_have_half_a_bin(tmp_path):
    records = calibrate.read_hits(phase_file(tmp_path, sixteen_phases(lambda k: 0.0)))
    errors = calibrate.phase_errors(records, calibrate.calibrate(records))
    assert errors == pytest.approx([BIN_PS / 2] * 16, abs=1e-6)


def test_phases_spread_over_the_code(tmp_path, capsys):
    # A hit early in its code lies before the centre, so its error is positive.
    hits = phase_file(tmp_path, sixteen_phases(lambda k: (k + 0.5) / 16))
    records = calibrate.read_hits(hits)
    errors = calibrate.phase_errors(records, calibrate.calibrate(records))
    assert errors[0] == pytest.approx(BIN_PS * 7.5 / 16, abs=1e-6)
    assert errors[-1] == pytest.approx(-BIN_PS * 7.5 / 16, abs=1e-6)

    assert calibrate.main([str(hits)]) == 0
    figures = printed(capsys.readouterr().out)
    assert figures["rms_ps"] == pytest.approx(BIN_PS * math.sqrt(255 / 12) / 16, rel=1e-5)
    assert figures["worst_phase_error_ps"] == pytest.approx(BIN_PS * 7.5 / 16, rel=1e-5)
    assert figures["bin_ps"] == pytest.approx(BIN_PS, abs=0.01)


@pytest.mark.parametrize("positions, worst", [
    ([95.1, 97.5, 110.8], 0.4),
    ([95.3, 97.5, 110.95], 0.45),
])
def test_worst_phase_error_is_a_magnitude(positions, worst, tmp_path, capsys):
    assert calibrate.main([str(phase_file(tmp_path, positions))]) == 0
    assert printed(capsys.readouterr().out)["worst_phase_error_ps"] == pytest.approx(worst * BIN_PS, rel=1e-5)


def test_command_line(tmp_path):
    result = run_script(phase_file(tmp_path, sixteen_phases(lambda k: 0.25)))
    assert result.returncode == 0, result.stderr
    figures = printed(result.stdout)
    assert set(figures) == {"bin_ps", "offset_ps", "rms_ps", "worst_phase_error_ps"}
    assert figures["rms_ps"] == pytest.approx(BIN_PS / 4, rel=1e-5)


def test_without_phase_set_prints_calibration_only(tmp_path, capsys):
    hits = write_hits(tmp_path / "hits.csv", Quantizer().calibration_sets())
    assert calibrate.main([str(hits)]) == 0
    assert set(printed(capsys.readouterr().out)) == {"bin_ps", "offset_ps"}


# BAD INPUT

@pytest.mark.parametrize("name, message", [
    ("absent.csv", "no such hits file"),
    ("empty.csv", "empty"),
    ("missing_column.csv", "no column code"),
    ("garbled_number.csv", "garbled_number.csv:6: t_int_ps '72A8.0' is not a finite number"),
    ("unknown_set.csv", "unknown_set.csv:18: unknown set 'phase_c'"),
    ("missing_cal_b.csv", "set cal_b has 0 hits"),
    ("too_few_hits.csv", "set cal_a has 7 hits"),
])
def test_bad_file_fails(name, message, capsys):
    with pytest.raises(calibrate.HitsError, match=message):
        records = calibrate.read_hits(CASES / name)
        calibrate.phase_errors(records, calibrate.calibrate(records))
    assert calibrate.main([str(CASES / name)]) == 1
    assert message in capsys.readouterr().err


@pytest.mark.parametrize("old, new, message", [
    ("cal_a,7260.0,74.34,84,0", "cal_a,7260.0,74.34,84", ":7: 4 fields"),
    ("cal_a,7260.0,74.34,84,0", "cal_a,nan,74.34,84,0", ":7: t_int_ps 'nan' is not"),
    ("cal_a,7260.0,74.34,84,0", "cal_a,7260.0,inf,84,0", ":7: crossing 'inf' is not"),
    ("cal_a,7260.0,74.34,84,0", "cal_a,7260.0,74.34,256,0", ":7: code 256 is outside"),
    ("cal_a,7260.0,74.34,84,0", "cal_a,7260.0,74.34,-1,0", ":7: code -1 is outside"),
    ("cal_a,7260.0,74.34,84,0", "cal_a,7_260.0,74.34,84,0", ":7: t_int_ps '7_260.0' is not"),
    ("cal_a,7260.0,74.34,84,0", "cal_a,7260.0,1e999,84,0", ":7: crossing '1e999' is not"),
    ("cal_a,7260.0,74.34,84,0", "cal_a,7260.0,74.34,84.5,0", ":7: code '84.5'"),
    ("cal_a,7260.0,74.34,84,0", "cal_a,7260.0,74.34,84,2", ":7: overflow '2'"),
    ("cal_a,7260.0,74.34,84,0", "cal_a,7260.0,74.34,84,1", "cal_a overflowed on line 7"),
    ("phase,10100.0,103.42,113,0", "phase,10100.0,103.42,113,1", "phase overflowed on line 19"),
    ("phase,10100.0,103.42,113,0\n", "", "set phase has 1 hits"),
])
def test_bad_line_fails(old, new, message, tmp_path, capsys):
    hits = tmp_path / "hits.csv"
    hits.write_text((CASES / "small.csv").read_text().replace(old, new))
    assert calibrate.main([str(hits)]) == 1
    assert message in capsys.readouterr().err


def test_equal_mean_codes_fail(tmp_path):
    quantizer = Quantizer()
    ends = quantizer.end_set("cal_a") + [("cal_b", *hit[1:]) for hit in quantizer.end_set("cal_a")]
    with pytest.raises(calibrate.HitsError, match="same mean code"):
        calibrate.calibrate(calibrate.read_hits(write_hits(tmp_path / "hits.csv", ends)))


def test_command_line_fails_on_bad_file():
    result = run_script(CASES / "missing_cal_b.csv")
    assert result.returncode != 0
    assert "cal_b" in result.stderr
    assert result.stdout == ""
