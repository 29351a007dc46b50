import math
import shutil
import subprocess
import sys

import pytest

sys.path.insert(0, str(__import__("pathlib").Path(__file__).resolve().parents[1] / "scripts"))
import noise_budget  # noqa: E402

BENCHES = ("comparator", "ota", "sources", "lines", "reset")


@pytest.fixture
def known(root):
    return root / "tests/cases/noise_budget/known"


def figures_of(folder):
    return {bench: noise_budget.read_figures(folder / bench) for bench in BENCHES}


def test_known_answer(known):
    rows, total = noise_budget.budget(figures_of(known), 12.5)
    values = {name: value for name, value, _ in rows}
    assert values["comparator preamplifier"] == pytest.approx(2.0)
    assert values["OTA"] == pytest.approx(1.0)
    assert values["bias lines"] == pytest.approx(0.5)
    assert values["I1 and I2 units"] == pytest.approx(5.0)
    assert values["mirror gate lines"] == pytest.approx(2.0)
    assert values["reset kT/C"] == pytest.approx(3.0)
    assert total == pytest.approx(math.sqrt(4 + 1 + 0.25 + 25 + 4 + 9))


def test_report_marks_rows_over_budget(known):
    rows, total = noise_budget.budget(figures_of(known), 12.5)
    rows = [(name, 2 * value, limit) for name, value, limit in rows]
    text = noise_budget.report(rows, 2 * total, "typ", 12.5)
    assert "estimate from .noise" in text
    over = [line.split()[0] for line in text.splitlines() if line.endswith("over")]
    assert over == ["I1", "reset", "total"]


def copy_with(known, tmp_path, bench, old, new):
    folder = tmp_path / "logs"
    shutil.copytree(known, folder)
    log = folder / bench / "post.log"
    text = log.read_text()
    assert old in text
    log.write_text(text.replace(old, new))
    return folder


@pytest.mark.parametrize("bench, old, new", [
    ("reset", "ktc_uv = 60\n", ""),
    ("reset", "ktc_uv = 60", "ktc_uv = 6O"),
    ("lines", "lines_ppm = 160", "lines_ppm = -160"),
    ("sources", "i2_own_ppm = 320", "i2_own_ppm = nan"),
])
def test_missing_or_garbled_figure_fails(known, tmp_path, bench, old, new):
    folder = copy_with(known, tmp_path, bench, old, new)
    with pytest.raises(noise_budget.BudgetError):
        noise_budget.budget(figures_of(folder), 12.5)


def test_window_other_than_t_int_fails(known, tmp_path):
    folder = copy_with(known, tmp_path, "lines", "charge_window_ns = 12.5", "charge_window_ns = 10")
    with pytest.raises(noise_budget.BudgetError):
        noise_budget.budget(figures_of(folder), 12.5)
    with pytest.raises(noise_budget.BudgetError):
        noise_budget.budget(figures_of(known), 10.0)


def test_missing_run_folder_fails_from_the_command_line(root, tmp_path):
    result = subprocess.run([sys.executable, str(root / "scripts/noise_budget.py"), "--logs", str(tmp_path)],
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "no run.log" in result.stderr


def test_parts_by_their_growth_with_t_int(known):
    rows, total = noise_budget.budget(figures_of(known), 12.5)
    parts = noise_budget.parts(rows)
    assert parts["white"] == pytest.approx(5.0)
    assert parts["frozen"] == pytest.approx(2.0)
    assert parts["fixed"] == pytest.approx(math.sqrt(4 + 1 + 0.25 + 9))
    assert math.sqrt(sum(value * value for value in parts.values())) == pytest.approx(total)
    text = noise_budget.report(rows, total, "typ", 12.5)
    assert "parts: fixed 3.77, white 5.00 (grows as the square root of t_int), frozen 2.00 (grows as t_int)" in text


def test_a_row_of_no_part_fails(known):
    rows, _ = noise_budget.budget(figures_of(known), 12.5)
    with pytest.raises(noise_budget.BudgetError, match="clock jitter"):
        noise_budget.parts(rows + [("clock jitter", 1.0, None)])
    with pytest.raises(noise_budget.BudgetError, match="OTA"):
        noise_budget.parts([row for row in rows if row[0] != "OTA"])
