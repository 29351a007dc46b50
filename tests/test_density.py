import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests/cases/calibration"
sys.path.insert(0, str(ROOT / "scripts"))
sys.path.insert(0, str(CASES))
import calibrate  # noqa: E402
import density  # noqa: E402
from make_hits import DENSITY_HITS, Quantizer, bump, printed, step, write_hits  # noqa: E402

# Bow at the low codes and a narrow code at the high ones, then a wide code low and the bow high.
LOW_WORST = {**bump(88, 100, 0.5), **step(116, -0.3)}
HIGH_WORST = {**step(92, 0.3), **bump(110, 122, -0.5)}


def density_file(tmp_path, quantizer, hits=DENSITY_HITS, extra=()):
    hits = quantizer.calibration_sets() + quantizer.density_set(hits) + list(extra)
    return write_hits(tmp_path / "hits.csv", hits)


def measured(path):
    records = calibrate.read_hits(path)
    return density.density(records, calibrate.calibrate(records))


# KNOWN ANSWERS

def test_ideal_quantizer_is_linear(tmp_path):
    result = measured(density_file(tmp_path, Quantizer()))
    assert result.hits == DENSITY_HITS
    assert result.codes == list(range(76, 139))
    assert result.inl_lsb < 0.01
    assert result.dnl_lsb < 0.01


@pytest.mark.parametrize("error, inl, inl_code, dnl, dnl_code", [
    (LOW_WORST, 0.5, 94, -0.3, 116),
    (HIGH_WORST, -0.5, 116, 0.3, 92),
])
def test_known_bow_and_step(error, inl, inl_code, dnl, dnl_code, tmp_path):
    result = measured(density_file(tmp_path, Quantizer(error=error)))
    assert result.inl_code == inl_code
    assert result.dnl_code == dnl_code
    assert result.inl_lsb == pytest.approx(abs(inl), abs=0.02)
    assert result.dnl_lsb == pytest.approx(abs(dnl), abs=0.02)
    inl_by_code = dict(zip(result.codes, result.inl))
    dnl_by_code = dict(zip(result.codes, result.dnl))
    assert inl_by_code[inl_code] == pytest.approx(inl, abs=0.02)
    assert dnl_by_code[dnl_code] == pytest.approx(dnl, abs=0.02)
    for code in result.codes:
        assert inl_by_code[code] == pytest.approx(error.get(code, 0.0), abs=0.02)
        assert dnl_by_code[code] == pytest.approx(error.get(code + 1, 0.0) - error.get(code, 0.0), abs=0.02)


def test_command_line(tmp_path):
    hits = density_file(tmp_path, Quantizer(error=HIGH_WORST))
    result = subprocess.run([sys.executable, str(ROOT / "scripts/density.py"), str(hits)],
                            capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stderr
    figures = printed(result.stdout)
    assert figures["inl_lsb"] == pytest.approx(0.5, abs=0.02)
    assert figures["inl_code"] == 116
    assert figures["dnl_lsb"] == pytest.approx(0.3, abs=0.02)
    assert figures["dnl_code"] == 92
    assert figures["codes"] == 63
    assert figures["hits"] == DENSITY_HITS


def test_overflowed_hit_counts_at_its_code(tmp_path):
    result = measured(density_file(tmp_path, Quantizer(), extra=[("density", 12800.0, 129.5, 255, 1)]))
    assert result.hits == DENSITY_HITS + 1
    assert result.codes == list(range(76, 255))
    assert result.dnl_code == 140
    assert result.dnl_lsb == pytest.approx(1, abs=0.01)


# BAD INPUT

def test_no_density_set_fails(tmp_path, capsys):
    hits = write_hits(tmp_path / "hits.csv", Quantizer().calibration_sets())
    with pytest.raises(calibrate.HitsError, match="no density set"):
        measured(hits)
    assert density.main([str(hits)]) == 1
    assert "no density set" in capsys.readouterr().err


def test_too_few_hits_per_code_fail(tmp_path, capsys):
    hits = density_file(tmp_path, Quantizer(), hits=64 * 15)
    with pytest.raises(calibrate.HitsError, match="hits per inner code"):
        measured(hits)
    assert density.main([str(hits)]) == 1
    assert measured(density_file(tmp_path, Quantizer(), hits=64 * 17)).codes == list(range(76, 139))


def test_too_few_inner_codes_fail(tmp_path):
    quantizer = Quantizer()
    hits = write_hits(tmp_path / "hits.csv", quantizer.calibration_sets()
                      + quantizer.density_set(hits=1000, span_ps=8 * 97.66))
    with pytest.raises(calibrate.HitsError, match="7 inner codes"):
        measured(hits)


@pytest.mark.parametrize("name", ["absent.csv", "empty.csv", "garbled_number.csv", "missing_cal_b.csv"])
def test_bad_file_fails(name):
    result = subprocess.run([sys.executable, str(ROOT / "scripts/density.py"), str(CASES / name)],
                            capture_output=True, text=True, timeout=60)
    assert result.returncode != 0
    assert result.stderr.startswith("error: ")
