import csv
import json
import math
import shutil
import sys
import tomllib
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import crossings  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
LIMITS = crossings.ROOT / "signoff/interpolator.limits.toml"
CORNERS = [{"name": "slow_hot", "process": "ss", "vdd": 1.08, "temp": 85},
           {"name": "fast_cold", "process": "ff", "vdd": 1.32, "temp": -20}]
STARTUP = {"corner": CORNERS, "bench": [{"name": "startup", "post": "python3 benches/measure/settle.py"}]}


# HELPERS
def make_run(out, bench, label, log=None, post=None, returncode=0, said=None):
    """A finished run as signoff sim leaves it, with the record that the script keeps beside it."""
    corner = label.split()[0]
    run = crossings.Run(bench, corner, ["signoff", "sim", "x.toml", bench, "--corner", corner], out / bench / corner)
    folder = run.log(label).parent
    folder.mkdir(parents=True, exist_ok=True)
    if log:
        shutil.copy(CASES / log, folder / "run.log")
    if post:
        shutil.copy(CASES / post, folder / "post.log")
    if not run.record.exists():
        run.record.write_text(json.dumps({"command": run.command, "returncode": returncode, "cpu_s": 30.0,
                                          "wall_s": 31.0, "design": "commit 0000000"}))
        run.output.write_text("\n".join([said or f"{bench} {corner}: settle_ns=1",
                                         "Not a sign-off. Schematic of bias; runs in somewhere"]) + "\n")
    return crossings.Run(bench, corner, run.command, run.folder)


def table_row(lines, figure):
    for line in lines:
        if line.startswith(f"   ``{figure}``,"):
            return next(csv.reader([line.strip()], skipinitialspace=True))
    raise AssertionError(f"no row {figure}")


def startup_section(tmp_path, posts, config=STARTUP):
    runs = [make_run(tmp_path, "startup", corner["name"], "crossings_startup_run.log", post)
            for corner, post in zip(config["corner"], posts)]
    return crossings.crossings_section("x.toml", config, runs, LIMITS, {"jobs": 2, "wall_s": 60.0})


# LOG READING
def test_figures_of_a_run_log():
    figures, errors = crossings.read_figures(CASES / "crossings_run.log")
    assert errors == []
    assert figures["out_before"] == 1.08
    assert figures["supply_off"] == -5.379199e-10
    assert figures["fast_after"] == 9.955759e-09
    assert figures["delay_ns"] == 29.218
    assert figures["threshold_mv"] == -13.5913
    assert figures["ratio_p"] == 64.000332785
    assert figures["tau_ns"] == 12.5
    assert math.isnan(figures["t_missing"])
    assert "stack" not in figures and "total" not in figures


def test_error_line_is_caught():
    figures, errors = crossings.read_figures(CASES / "crossings_error.log")
    assert figures["settle_ns"] == 234
    assert errors and "Timestep too small" in errors[0]


# BOUNDS AND WORST
def test_verdicts_at_and_beyond_each_edge():
    upper = crossings.Bound(None, 500, "row")
    assert crossings.judge(234, [upper])[0] == "met"
    assert crossings.judge(500, [upper])[0] == "met"
    assert crossings.judge(500.5, [upper])[0] == "missed"
    lower = crossings.Bound(55, None, "row")
    assert crossings.judge(54.9, [lower])[0] == "missed"
    assert crossings.judge(55.1, [lower])[0] == "met"
    both = crossings.Bound(-0.3, 0.3, "plan")
    assert crossings.judge(-0.31, [both])[0] == "missed"
    assert crossings.judge(0.31, [both])[0] == "missed"
    assert crossings.judge(-0.29, [both])[0] == "met"
    assert crossings.judge(math.nan, [both])[0] == "no value"
    assert crossings.judge(None, [both])[0] == "no value"


def test_a_bound_below_misses_at_its_edge():
    below = crossings.Bound(None, 1, "plan", below=True)
    assert crossings.judge(0.99, [below])[0] == "met"
    assert crossings.judge(1.0, [below])[0] == "missed"
    assert below.text() == "below 1"


def test_two_bounds_on_one_figure_take_the_tighter():
    bounds = [crossings.Bound(91.8, 103.6, "bin"), crossings.Bound(94.8, 100.6, "bin_typ")]
    assert crossings.judge(93.5, bounds)[0] == "missed"
    assert crossings.judge(93.5, bounds[:1])[0] == "met"
    assert crossings.judge(93.5, bounds[::-1])[0] == "missed"


def test_worst_in_both_orders():
    upper = [crossings.Bound(None, 500, "row")]
    pairs = [("slow_hot", 234.0), ("fast_cold", 480.0)]
    assert crossings.worst(pairs, upper) == ("fast_cold", 480.0)
    assert crossings.worst(pairs[::-1], upper) == ("fast_cold", 480.0)
    both = [crossings.Bound(-0.3, 0.3, "plan")]
    pairs = [("sf_cold", -0.25), ("fs_hot", 0.28)]
    assert crossings.worst(pairs, both) == ("fs_hot", 0.28)
    assert crossings.worst(pairs[::-1], both) == ("fs_hot", 0.28)
    assert crossings.worst([("sf_cold", math.nan), ("fs_hot", 0.1)], both) == ("fs_hot", 0.1)


# CROSSING TABLES
def test_known_answer_table_with_a_miss_in_both_orders(tmp_path):
    lines, trouble = startup_section(tmp_path / "a", ["crossings_post_early.log", "crossings_post_late.log"])
    row = table_row(lines, "settle_ns")
    assert row[1:] == ["234", "612.5 missed", "missed at fast_cold"]
    assert table_row(lines, "settle_step_ns")[1:] == ["210.9", "480", "no bound stated"]
    assert trouble == 1
    assert any("``startup.settle_ns`` at ``fast_cold`` is 612.5, against the bound at most 500" in line for line in lines)

    swapped = {"corner": CORNERS[::-1], "bench": STARTUP["bench"]}
    lines, trouble = startup_section(tmp_path / "b", ["crossings_post_late.log", "crossings_post_early.log"], swapped)
    assert table_row(lines, "settle_ns")[1:] == ["612.5 missed", "234", "missed at fast_cold"]
    assert trouble == 1


def test_met_table_names_the_worst_in_both_orders(tmp_path):
    lines, trouble = startup_section(tmp_path / "a", ["crossings_post_early.log", "crossings_post_settled.log"])
    assert table_row(lines, "settle_ns")[-1] == "met, worst 480 at fast_cold"
    assert trouble == 0
    lines, trouble = startup_section(tmp_path / "b", ["crossings_post_settled.log", "crossings_post_early.log"])
    assert table_row(lines, "settle_ns")[-1] == "met, worst 480 at slow_hot"
    assert trouble == 0


def test_missing_run_log_is_a_failure(tmp_path):
    runs = [make_run(tmp_path, "startup", "slow_hot", None, "crossings_post_early.log"),
            make_run(tmp_path, "startup", "fast_cold", "crossings_startup_run.log", "crossings_post_early.log")]
    lines, trouble = crossings.crossings_section("x.toml", STARTUP, runs, LIMITS, None)
    assert table_row(lines, "settle_ns")[1:] == ["failed", "234", "run failed at slow_hot"]
    assert trouble == 1
    assert any("Run ``startup`` at ``slow_hot`` failed: no log" in line for line in lines)


def test_missing_post_log_is_a_failure(tmp_path):
    run = make_run(tmp_path, "startup", "slow_hot", "crossings_run.log", None)
    crossings.load(run)
    assert crossings.crossing_point(run, True).failure.startswith("no log")


def test_garbled_run_log_is_a_failure(tmp_path):
    run = make_run(tmp_path, "bias_op", "slow_hot", "crossings_garbled.log")
    crossings.load(run)
    point = crossings.crossing_point(run, False)
    assert "holds no figure" in point.failure
    assert point.values == {}


def test_error_in_a_log_is_a_failure_despite_its_figures(tmp_path):
    run = make_run(tmp_path, "startup", "slow_hot", "crossings_error.log", "crossings_post_early.log")
    crossings.load(run)
    assert "Timestep too small" in crossings.crossing_point(run, True).failure


def test_failed_sim_is_a_failure_despite_its_figures(tmp_path):
    said = "startup slow_hot: ngspice: Timestep too small; see build/x/run.log"
    run = make_run(tmp_path, "startup", "slow_hot", "crossings_run.log", "crossings_post_early.log", 1, said)
    crossings.load(run)
    point = crossings.crossing_point(run, True)
    assert point.failure == "signoff sim exited with 1: ngspice: Timestep too small; see build/x/run.log"


def test_unreadable_record_is_a_failure(tmp_path):
    run = make_run(tmp_path, "startup", "slow_hot", "crossings_run.log", "crossings_post_early.log")
    run.record.write_text("{\"returncode\": 0")
    crossings.load(run)
    assert run.failure.startswith("unreadable record")


def test_unbounded_figure_without_value_is_listed(tmp_path):
    config = {"corner": CORNERS, "bench": [{"name": "comparator_ramp"}]}
    runs = [make_run(tmp_path, "comparator_ramp", corner["name"], "crossings_run.log") for corner in CORNERS]
    lines, trouble = crossings.crossings_section("x.toml", config, runs, LIMITS, None)
    assert table_row(lines, "t_missing")[1:] == ["no value", "no value", "no bound stated"]
    assert trouble == 2


# MISMATCH RECORD
def mismatch_run(tmp_path, corner, samples, said=None):
    first = make_run(tmp_path, "conversion", corner, "crossings_conversion_nominal.log", said=said)
    for k, log in enumerate(samples, start=1):
        make_run(tmp_path, "conversion", f"{corner} sample {k}", log)
    return first


def mismatch_table(lines):
    return {row[0]: row[1:] for row in csv.reader([line.strip() for line in lines if line.startswith("   nominal,")
                                                    or line.startswith("   sample ")], skipinitialspace=True)}


def test_mismatch_sample_that_misses_is_kept_in_both_orders(tmp_path):
    said = "conversion typ mismatch: error_early_ps=-36.5..4.5(sigma 29)"
    run = mismatch_run(tmp_path / "a", "typ", ["crossings_conversion_met.log", "crossings_conversion_missed.log"], said)
    lines, trouble = crossings.mismatch_section("signoff/interpolator.toml", [run], 2, ["typ"])
    rows = mismatch_table(lines)
    assert rows["nominal"][-1] == "met"
    assert rows["sample 1"] == ["4.5", "-6.25", "97.1", "0", "met"]
    assert rows["sample 2"] == ["-36.5 missed", "12", "93.5 missed", "0", "missed error_early_ps, bin_ps"]
    assert trouble == 1

    run = mismatch_run(tmp_path / "b", "typ", ["crossings_conversion_missed.log", "crossings_conversion_met.log"], said)
    rows = mismatch_table(crossings.mismatch_section("signoff/interpolator.toml", [run], 2, ["typ"])[0])
    assert rows["sample 1"][-1] == "missed error_early_ps, bin_ps"
    assert rows["sample 2"][-1] == "met"


def test_mismatch_bin_at_slow_cold_takes_only_the_row_of_every_corner(tmp_path):
    said = "conversion slow_cold mismatch: error_early_ps=-36.5..4.5(sigma 29)"
    run = mismatch_run(tmp_path, "slow_cold", ["crossings_conversion_missed.log", "crossings_conversion_met.log"], said)
    lines, _ = crossings.mismatch_section("signoff/interpolator.toml", [run], 2, ["slow_cold"])
    assert mismatch_table(lines)["sample 1"][2] == "93.5"
    assert any("This record is partial" in line for line in lines)


def test_mismatch_code_outside_its_window_misses(tmp_path):
    said = "conversion typ mismatch: code_outside=0..0.4"
    run = mismatch_run(tmp_path, "typ", ["crossings_conversion_spread.log", "crossings_conversion_met.log"], said)
    lines, trouble = crossings.mismatch_section("signoff/interpolator.toml", [run], 2, ["typ"])
    rows = mismatch_table(lines)
    assert rows["sample 1"] == ["1.5", "-2", "97.7", "0.4 missed", "missed code_outside"]
    assert rows["sample 2"][-1] == "met"
    assert trouble == 1


def test_mismatch_failures_that_signoff_counts_fail_the_record(tmp_path):
    seen = tmp_path / "conversion/typ/spec/conversion/typ_sample_1/run.log"
    said = f"conversion typ mismatch: 2 of 2 runs failed: ngspice: Timestep too small; see {seen}"
    run = mismatch_run(tmp_path, "typ", ["crossings_conversion_met.log", "crossings_conversion_met.log"], said)
    lines, trouble = crossings.mismatch_section("signoff/interpolator.toml", [run], 2, ["typ"])
    rows = mismatch_table(lines)
    assert rows["sample 1"][-1] == "failed: signoff: ngspice: Timestep too small"
    assert rows["sample 2"][-1] == "met"
    assert any("reports 2 of 2 samples failed" in line for line in lines)
    assert trouble == 2


def test_mismatch_missing_sample_log_is_a_failure(tmp_path):
    said = "conversion typ mismatch: bin_ps=97.1"
    run = mismatch_run(tmp_path, "typ", ["crossings_conversion_met.log"], said)
    rows = mismatch_table(crossings.mismatch_section("signoff/interpolator.toml", [run], 2, ["typ"])[0])
    assert rows["sample 2"][-1].startswith("failed: no log")


# CONFIGURATION
def test_crossings_are_the_ones_ci_leaves_out():
    config = crossings.configuration(crossings.ROOT / "sweeps/crossings.toml")
    text = (crossings.ROOT / "sweeps/crossings.toml").read_text()
    assert "include" not in tomllib.loads(text)
    assert config["kind"] == "models" and config["kit"] == "ihp-sg13g2" and config["models"]["no_liberty"]

    def key(corner):
        return (corner["process"], corner["vdd"], corner["params"]["vddd"], corner["temp"],
                *(corner.get(part, "typ") for part in ("res", "cap", "hbt")))

    ci = {key(corner) for corner in tomllib.loads(LIMITS.read_text())["corner"]}
    found = [key(corner) for corner in config["corner"]]
    assert len(found) == 11 and len(set(found)) == 11 and not ci & set(found)
    assert ("tt", 1.32, 1.08, 25, "typ", "typ", "typ") in found
    assert ("tt", 1.08, 1.32, 25, "typ", "typ", "typ") in found
    ci_config = tomllib.loads((crossings.ROOT / "signoff/interpolator.toml").read_text())
    for part in ("library", "cell", "spice"):
        assert config.get(part) == ci_config.get(part), part
    for bench in config["bench"]:
        source = bench["deck"] if "deck" in bench else bench["command"].split()[-1]
        assert (crossings.ROOT / source).is_file(), bench["name"]


def test_crossing_bounds_take_rows_of_every_corner():
    bounds = crossings.crossing_bounds(crossings.configuration(LIMITS)["spec"])
    assert [bound.high for bound in bounds["startup.settle_ns"]] == [500]
    assert [bound.high for bound in bounds["powerdown.current_ua"]] == [5]
    for name in ("pm_diff_deg", "pm_diff_reset_deg", "pm_cm_deg", "pm_cm_refresh_deg"):
        assert [bound.low for bound in bounds[f"stability.{name}"]] == [55]
    assert [(bound.low, bound.high) for bound in bounds["stretch.factor"]] == [(63.68, 64.32)]
    assert "conversion.power_mw" not in bounds
    assert [(bound.low, bound.high) for bound in bounds["conversion.bin_ps"]] == [(91.8, 103.6)]


# DOCUMENT
def test_each_mode_keeps_the_other_section(tmp_path):
    document = tmp_path / "crossings.rst"
    crossings.write_section(document, "crossings", ["Crossings", "---------", "", "first crossings", ""])
    crossings.write_section(document, "mismatch", ["Mismatch record", "---------------", "", "samples", ""])
    crossings.write_section(document, "crossings", ["Crossings", "---------", "", "second crossings", ""])
    text = document.read_text()
    assert "second crossings" in text and "first crossings" not in text and "samples" in text
    assert text.count("must not be edited by hand") == 1
    assert text.index("second crossings") < text.index("samples")


def test_jobs_are_capped():
    with pytest.raises(SystemExit):
        crossings.main(["crossings", "--jobs", str(crossings.MOST_JOBS + 1), "--no-run"])


def test_command_bench_is_read_from_its_command_log(tmp_path):
    run = crossings.Run("stability", "slow_hot", ["signoff"], tmp_path / "stability" / "slow_hot")
    folder = run.log("slow_hot").parent
    folder.mkdir(parents=True)
    assert run.log("slow_hot").name == "run.log"
    (folder / "command.log").write_text("pm_diff_deg = 72.9\npm_deg = 68.0\n")
    assert run.log("slow_hot").name == "command.log"
    assert crossings.read_point(run, "slow_hot", False).values == {"pm_diff_deg": 72.9, "pm_deg": 68.0}


def test_document_names_the_command_that_was_run(tmp_path):
    run = make_run(tmp_path, "conversion", "typ", "crossings_conversion_nominal.log")
    made = ["signoff", "sim", "signoff/interpolator.toml", "conversion", "--corner", "typ", "--samples", "8",
            "-j", "3", "--out", "build/mismatch/typ"]
    record = json.loads(run.record.read_text())
    run.record.write_text(json.dumps(dict(record, command=made)))
    crossings.load(run)
    assert run.command == made

    record["command"] = "signoff sim"
    run.record.write_text(json.dumps(record))
    broken = crossings.Run("conversion", "typ", ["signoff"], run.folder)
    crossings.load(broken)
    assert broken.failure.startswith("unreadable record")
