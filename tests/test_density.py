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
from make_hits import BIN_PS, DENSITY_HITS, PERIOD_PS, Quantizer, bump, printed, step, write_hits  # noqa: E402

# Bow at the low codes and a narrow code at the high ones, then a wide code low and the bow high.
LOW_WORST = {**bump(88, 100, 0.5), **step(116, -0.3)}
HIGH_WORST = {**step(92, 0.3), **bump(110, 122, -0.5)}


def density_file(tmp_path, quantizer, hits=DENSITY_HITS):
    hits = quantizer.calibration_sets() + quantizer.density_set(hits)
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


def test_overflowed_hits_count_at_their_code(tmp_path):
    """A quarter of the hits of code 100 overflow, so code 100 is a quarter narrower and every code above it a
    quarter of a bin early."""
    quantizer = Quantizer()
    hits = quantizer.density_set()
    in_code = [k for k, hit in enumerate(hits) if hit[3] == 100]
    for k in in_code[::4]:
        name, t_int, crossing, _, _ = hits[k]
        hits[k] = (name, t_int, crossing, 255, 1)
    result = measured(write_hits(tmp_path / "hits.csv", quantizer.calibration_sets() + hits))
    assert result.hits == DENSITY_HITS
    assert result.codes == list(range(76, 139))
    assert result.dnl_code == 100
    assert result.dnl_lsb == pytest.approx(0.25, abs=0.01)
    inl_by_code = dict(zip(result.codes, result.inl))
    assert inl_by_code[100] == pytest.approx(0, abs=0.01)
    assert inl_by_code[101] == pytest.approx(-0.25, abs=0.01)
    assert inl_by_code[138] == pytest.approx(-0.25, abs=0.01)


# NOISY HITS BEYOND THE WINDOW

def noisy_ends(hits, low=True, high=True):
    """The same hits, with the earliest one a code lower and the latest one a code higher than the channel gave."""
    hits = list(hits)
    order = sorted(range(len(hits)), key=lambda k: hits[k][1])
    for k, shift, wanted in ((order[0], -1, low), (order[-1], 1, high)):
        if wanted:
            name, t_int, crossing, code, overflow = hits[k]
            hits[k] = (name, t_int, crossing, code + shift, overflow)
    return hits


def test_noisy_hit_beyond_each_end_leaves_dnl_and_inl(tmp_path):
    quantizer = Quantizer(error=HIGH_WORST)
    clean = measured(density_file(tmp_path, quantizer))
    hits = noisy_ends(quantizer.density_set())
    assert min(hit[3] for hit in hits) == 74 and max(hit[3] for hit in hits) == 140
    noisy = measured(write_hits(tmp_path / "noisy.csv", quantizer.calibration_sets() + hits))
    assert clean.codes == noisy.codes == list(range(76, 139))
    assert noisy.dnl == pytest.approx(clean.dnl, abs=1e-9)
    assert noisy.inl == pytest.approx(clean.inl, abs=1e-9)
    assert (noisy.dnl_code, noisy.inl_code) == (92, 116)
    assert noisy.dnl_lsb == pytest.approx(0.3, abs=0.02)
    assert noisy.inl_lsb == pytest.approx(0.5, abs=0.02)


@pytest.mark.parametrize("end, cut, share", [("low", 75, 0.28), ("high", 139, 0.72)])
def test_cut_end_code_stays_out_beside_a_noisy_hit(tmp_path, end, cut, share):
    """The window leaves 28% of code 75 and 72% of code 139, and one hit lands a code beyond one end."""
    quantizer = Quantizer()
    if end == "low":
        low_ps = quantizer.transition(cut + 1) - share * BIN_PS
    else:
        low_ps = quantizer.transition(cut) + share * BIN_PS - PERIOD_PS
    hits = noisy_ends(quantizer.density_set(low_ps=low_ps), low=end == "low", high=end == "high")
    seen = [hit[3] for hit in hits]
    assert min(seen) < cut < max(seen)
    assert sum(code == cut for code in seen) == pytest.approx(share * BIN_PS / PERIOD_PS * DENSITY_HITS, abs=2)
    result = measured(write_hits(tmp_path / "hits.csv", quantizer.calibration_sets() + hits))
    assert cut not in result.codes
    assert result.codes == list(range(76, 139))
    assert result.dnl_lsb < 0.01
    assert result.inl_lsb < 0.01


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
