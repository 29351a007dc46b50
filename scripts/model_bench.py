#!/usr/bin/env python3
import argparse
import concurrent.futures
import math
import os
import re
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches/measure"))
sys.path.insert(0, str(ROOT / "scripts"))
import calibrate  # noqa: E402
import density  # noqa: E402
import ngspice  # noqa: E402
import noise_budget  # noqa: E402

MODEL = ROOT / "benches/model"
NOISE_CONFIG = ROOT / "sweeps/noise.toml"
SOURCES = [ROOT / "tb/hits_tb.sv", ROOT / "model/channel_model.sv", ROOT / "model/interpolator_model.sv",
           ROOT / "rtl/controller.sv"]
CELL_INCLUDE = re.compile(r"^\.include\s+\S*build/netlist/(bias|mirror|steering|integrator|comparator)\.spice\s*$",
                          re.I)
INCLUDE = re.compile(r"^\.include\s+(\S+)\s*$", re.I)
POINTS = 5
STEPS = 10
STEP_NS = 100.0
RESET_FLOOR = 1e-4
TCLK_PS = 6250.0
STRETCH = 64
NOISE_T_INT_NS = 12.5
MINUTES = 20


class BenchError(Exception):
    pass


# DECKS
def compose(deck, folder, header, netlist, params=None):
    """A project deck with the cells taken from signoff's netlist and the models from its header."""
    deck = Path(deck)
    lines = deck.read_text().splitlines()
    text = [lines[0], f".include {header}", f".include {netlist}"]
    unset = dict(params or {})
    for line in lines[1:]:
        if CELL_INCLUDE.match(line):
            continue
        found = INCLUDE.match(line)
        if found:
            path = (deck.parent / found[1]).resolve()
            if not path.is_file():
                raise BenchError(f"{deck}: no {path}")
            body = path.read_text()
            # d_cosim finds the co-simulation library through $ROOT, which signoff fills in for decks only
            if "$ROOT" in body:
                path = Path(folder) / path.name
                path.write_text(body.replace("$ROOT", str(ROOT)))
            line = f".include {path}"
        for name in list(unset):
            if re.match(rf"^\.param\s+{name}\s*=", line):
                line = f".param {name}={unset.pop(name)}"
        text.append(line)
    if unset:
        raise BenchError(f"{deck}: no .param line for {', '.join(unset)}")
    return "\n".join(text) + "\n"


def simulate(folder, name, deck, environment, params=None):
    text = compose(deck, folder, environment["header"], environment["netlist"], params)
    return ngspice.figures(ngspice.run(folder, name, text, MINUTES))


def need(figures, block, names):
    missing = [name for name in names if name not in figures]
    if missing:
        raise BenchError(f"block run {block} printed no {', '.join(missing)}")
    values = [figures[name] for name in names]
    if not all(math.isfinite(value) for value in values):
        raise BenchError(f"block run {block}: a figure is not finite")
    return values


# PARAMETERS FROM THE BLOCK RUNS
def reset_settling(closed, opened, reset_ns):
    """Time constant and final offset of the reset from the output as reset closes and after it opens.

    opened = offset + (closed - offset) g, with g = exp(-reset_ns / tau), fitted over the charges.
    """
    count = len(closed)
    if count < 2 or len(opened) != count:
        raise BenchError("reset: fewer than two closings")
    mean_closed = sum(closed) / count
    mean_opened = sum(opened) / count
    spread = sum((value - mean_closed) ** 2 for value in closed)
    if spread <= 0:
        raise BenchError("reset: every closing starts from the same level")
    gain = sum((a - mean_closed) * (b - mean_opened) for a, b in zip(closed, opened)) / spread
    if not -RESET_FLOOR < gain < 1:
        raise BenchError(f"reset: the output keeps {gain:g} of its level, not a settling")
    # A residual below the fit's resolution is taken at the resolution, an upper bound
    gain = max(gain, RESET_FLOOR)
    offset = (mean_opened - gain * mean_closed) / (1 - gain)
    return -reset_ns / math.log(gain), offset


def channel_parameters(charge, comparator, leak, noise):
    """Parameters of interpolator_model, in its file's units."""
    seen, unseen, reset_ns, charge_ua, current_ratio = need(
        charge, "charge", ["seen_ps", "unseen_ps", "reset_ns", "charge_ua", "current_ratio"])
    drops = [0.0] + need(charge, "charge", [f"drop_{k}_v" for k in range(1, STEPS)])
    intervals = need(charge, "charge", [f"charge_{k}_ns" for k in range(1, POINTS + 1)])
    kept = need(charge, "charge", [f"kept_{k}_v" for k in range(1, POINTS + 1)])
    falls = need(charge, "charge", [f"fall_{k}_v" for k in range(POINTS + 1)])
    references = need(charge, "charge", [f"ref_{k}_ns" for k in range(1, POINTS + 1)])
    closed = need(charge, "charge", [f"closed_{k}" for k in range(1, POINTS)])
    opened = need(charge, "charge", [f"pre_{k}" for k in range(2, POINTS + 1)])
    threshold, delay, rise = need(comparator, "comparator", ["threshold_mv", "delay_ns", "rise_ns"])
    leak_p, leak_n = need(leak, "leak", ["leak_p_pa", "leak_n_pa"])
    if seen <= 0 or unseen <= 0 or delay <= 0 or rise <= 0:
        raise BenchError("a delay is not positive")
    if any(b <= a for a, b in zip(drops, drops[1:])):
        raise BenchError("the rundown does not fall steadily")

    # The channel's currents drift slowly through the block run, and charge and rundown drift
    # together, so each kept level is scaled by the first rundown's fall over that of its own.
    if min(falls) <= 0:
        raise BenchError("a rundown does not fall")
    kept = [value * falls[0] / fall for value, fall in zip(kept, falls[1:])]
    points = sorted(zip(intervals, kept))
    if any(b[0] - a[0] < 0.1 for a, b in zip(points, points[1:])):
        raise BenchError("charge intervals closer than 0.1 ns")
    rate = (points[-1][1] - points[0][1]) / (points[-1][0] - points[0][0]) * 1e9   # V/s
    if rate <= 0:
        raise BenchError("the kept charge does not grow with the interval")
    tau, offset = reset_settling(closed, opened, reset_ns)

    # The currents into the summing nodes move the differential output by I/Cf each, so the
    # effective Cf is the charge current over the kept rate, and leakage drifts it as (n - p)/Cf.
    cf = charge_ua * 1e-6 / rate
    params = {"seen_ps": seen, "unseen_ps": unseen, "t_ref_ns": sum(references) / len(references)}
    for interval, value in points:
        params.setdefault("charge_ns", []).append(interval)
        params.setdefault("kept_v", []).append(value)
    params["rundown_ns"] = [k * STEP_NS for k in range(STEPS)]
    params["drop_v"] = drops
    rundown = rundown_slope(drops)
    params.update({
        "threshold_mv": threshold,
        "comparator_ns": delay,
        "cmp_rise_ns": rise,
        "reset_tau_ns": tau,
        "reset_offset_mv": offset * 1e3,
        "leak_v_per_s": (leak_n - leak_p) * 1e-12 / cf,
        "noise_fixed_ps": noise["fixed"],
        "noise_charge_ps": noise["charge"],
        "noise_t_int_ns": NOISE_T_INT_NS,
        "noise_seed": 1,
    })
    derived = {"cf_pf": cf * 1e12, "stretch_factor": rate / (rundown * 1e6),
               "current_ratio": current_ratio, "rundown_v_per_us": rundown}
    return params, derived


def rundown_slope(drops):
    """Mean rundown slope over the drops that a conversion spans (V/us)."""
    return drops[-1] / ((len(drops) - 1) * STEP_NS) * 1e3


def fixture_parameters(control):
    names = ["clk_in_ps", "hit_in_ps", "cmp_in_ps", "out_ps"]
    values = need(control, "control", names)
    if any(value < 0 for value in values):
        raise BenchError("control: a delay is negative")
    return dict(zip(names, values))


def write_parameters(path, params):
    lines = []
    for name, value in params.items():
        for item in (value if isinstance(value, list) else [value]):
            lines.append(f"{name} {item:.9g}")
    Path(path).write_text("\n".join(lines) + "\n")


# NOISE
def noise_estimate(folder, environment):
    """The .noise decks of the noise configuration, with their post scripts, summed at 12.5 ns."""
    config = tomllib.loads(NOISE_CONFIG.read_text())
    decks = sorted({ROOT / bench["deck"] for bench in config["bench"]})
    places = {deck: Path(folder) / "noise" / deck.stem for deck in decks}

    # the post scripts read the deck's log as run.log, as under signoff
    def run_deck(deck):
        place = places[deck]
        place.mkdir(parents=True, exist_ok=True)
        text = compose(deck, place, environment["header"], environment["netlist"])
        log = ngspice.run(place, "run", text, MINUTES, label=f"noise deck {deck.stem}")
        return {name: str(value) for name, value in ngspice.figures(log).items()}

    with concurrent.futures.ThreadPoolExecutor(max_workers=len(decks)) as pool:
        runs = dict(zip(decks, pool.map(run_deck, decks)))
    figures = {}
    for bench in config["bench"]:
        deck = ROOT / bench["deck"]
        place = places[deck]
        post = subprocess.run(bench["post"], shell=True, cwd=ROOT, capture_output=True, text=True, timeout=600,
                              env={**os.environ, "SIGNOFF_DIR": str(place)})
        (place / f"{bench['name']}.post.log").write_text(post.stdout + post.stderr)
        if post.returncode != 0:
            raise BenchError(f"noise post script of {bench['name']} failed; see {place}")
        found = {name: str(value) for name, value in ngspice.figures(post.stdout).items()}
        figures[bench["name"]] = {**runs[deck], **found}
    try:
        rows, total = noise_budget.budget(figures, NOISE_T_INT_NS)
    except noise_budget.BudgetError as error:
        raise BenchError(f"noise: {error}") from None
    values = {name: value for name, value, _ in rows}
    # The units and the gate lines act over the charge and grow with it; the rest does not.
    charge = math.hypot(values["I1 and I2 units"], values["mirror gate lines"])
    fixed = math.sqrt(max(total * total - charge * charge, 0.0))
    return {"fixed": fixed, "charge": charge, "total": total}


# MODEL RUNS
def run_model(folder, vdd, plusargs):
    folder = Path(folder)
    binary = folder / "hits_tb.vvp"
    built = subprocess.run(["iverilog", "-g2012", "-o", str(binary), *map(str, SOURCES)], capture_output=True,
                           text=True, timeout=300)
    if built.returncode != 0:
        raise BenchError(f"iverilog failed: {built.stderr.strip()}")
    hits = folder / "hits.csv"
    arguments = [f"+out={hits}", f"+vdd={vdd}", f"+model_params={folder / 'model_params.txt'}",
                 f"+fixture_params={folder / 'fixture_params.txt'}", *plusargs]
    done = subprocess.run(["vvp", "-n", str(binary), *arguments], capture_output=True, text=True, timeout=1800)
    (folder / "hits_tb.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or "FATAL" in done.stdout + done.stderr or not hits.is_file():
        raise BenchError(f"the model run failed; see {folder / 'hits_tb.log'}")
    return hits


def block_runs(folder, environment):
    """Every block run of the model at one corner; those that do not wait for another run side by side."""
    with concurrent.futures.ThreadPoolExecutor(max_workers=4) as pool:
        charge_run = pool.submit(simulate, folder, "charge", MODEL / "charge.sp", environment)
        leak_run = pool.submit(simulate, folder, "leak", MODEL / "leak.sp", environment)
        control_run = pool.submit(simulate, folder, "control", MODEL / "control.sp", environment)
        noise_run = pool.submit(noise_estimate, folder, environment)
        charge = charge_run.result()
        rundown = rundown_slope([0.0] + need(charge, "charge", [f"drop_{k}_v" for k in range(1, STEPS)]))
        comparator_run = pool.submit(simulate, folder, "comparator", MODEL / "comparator.sp", environment,
                                     {"fast": f"{rundown * 1e6:.6g}"})
        leak, control, noise, comparator = (run.result() for run in (leak_run, control_run, noise_run,
                                                                     comparator_run))
    params, derived = channel_parameters(charge, comparator, leak, noise)
    fixture = fixture_parameters(control)
    write_parameters(Path(folder) / "model_params.txt", params)
    write_parameters(Path(folder) / "fixture_params.txt", fixture)
    derived["noise_ps"] = noise["total"]
    return params, fixture, derived


def print_figures(figures):
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


# BENCHES
def model_bench(folder, environment):
    params, fixture, derived = block_runs(folder, environment)
    hits = run_model(folder, environment["vdd"], ["+density_hits=65536"])
    records = calibrate.read_hits(hits)
    calibration = calibrate.calibrate(records)
    errors = calibrate.phase_errors(records, calibration)
    result = density.density(records, calibration)
    figures = {
        "inl_lsb": result.inl_lsb,
        "dnl_lsb": result.dnl_lsb,
        "rms_ps": calibrate.rms(errors),
        "bin_ps": calibration.bin_ps,
        "hits": result.hits,
        **derived,
        "seen_ps": params["seen_ps"],
        "threshold_mv": params["threshold_mv"],
        "comparator_ns": params["comparator_ns"],
        "leak_v_per_s": params["leak_v_per_s"],
        **{name: value for name, value in fixture.items()},
    }
    print_figures(figures)


# Levels of the differential output before each hit and 30 ns after E2, so that a difference can
# be traced to the charge or to the rundown
LEVELS = "".join(
    f".meas tran level_pre_{k} find par('v(xdut.outp)-v(xdut.outn)') at={{th{k}-2n}}\n"
    f".meas tran level_peak_{k} find par('v(xdut.outp)-v(xdut.outn)') at={{e2_{k}+30n}}\n"
    f".meas tran kept_{k}_v param='level_peak_{k}-level_pre_{k}'\n" for k in range(1, 5))


def transistor_conversion(folder, environment):
    text = compose(ROOT / "benches/conversion.sp", folder, environment["header"], environment["netlist"])
    if not text.rstrip().endswith(".end"):
        raise BenchError("benches/conversion.sp does not end with .end")
    text = text.rstrip()[:-len(".end")] + LEVELS + ".end\n"
    return ngspice.figures(ngspice.run(folder, "conversion", text, MINUTES))


def agreement_bench(folder, environment):
    """The model's comparator crossings at the conversion bench's four intervals, against the transistors'."""
    folder = Path(folder)
    (folder / "transistors").mkdir(exist_ok=True)
    (folder / "model").mkdir(exist_ok=True)
    with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
        transistors = pool.submit(transistor_conversion, folder / "transistors", environment)
        model = pool.submit(block_runs, folder / "model", environment)
        conversion = transistors.result()
        params = model.result()[0]
    # The transistors' transient is silent, so the model runs without its noise here.
    write_parameters(folder / "model/model_params.txt", {**params, "noise_fixed_ps": 0.0, "noise_charge_ps": 0.0})
    intervals = need(conversion, "conversion", [f"tint_{k}_ns" for k in range(1, 5)])
    crossings = need(conversion, "conversion", [f"x_{k}" for k in range(1, 5)])
    (folder / "model/intervals.txt").write_text("".join(f"{value * 1e3:.3f}\n" for value in intervals))
    hits = run_model(folder / "model", environment["vdd"],
                     ["+calibration_hits=0", "+phase_hits=0", "+density_hits=0",
                      f"+agree={folder / 'model/intervals.txt'}"])
    records = [record for record in calibrate.read_hits(hits) if record.set == "agree"]
    differences = agreement(intervals, crossings, records)
    figures = {f"diff_{k}_ps": value for k, value in enumerate(differences, 1)}
    figures["time_diff_ps"] = max(abs(value) for value in differences)
    print_figures(figures)


def agreement(intervals, crossings, records):
    """Hit-time difference of each model conversion against the transistors' at the same interval (ps)."""
    if len(records) != len(intervals):
        raise BenchError(f"the model made {len(records)} conversions of {len(intervals)}")
    differences = []
    for interval, crossing, record in zip(intervals, crossings, records):
        if abs(record.t_int_ps - interval * 1e3) > 1.0:
            raise BenchError(f"the model's hit ended at {record.t_int_ps:.1f} ps, not {interval * 1e3:.1f} ps")
        if record.crossing < 0:
            raise BenchError(f"the model did not cross at {interval:g} ns")
        differences.append((record.crossing - crossing) * TCLK_PS / STRETCH)
    return differences


def environment_from(os_environment):
    try:
        return {"header": os_environment["SIGNOFF_HEADER"], "netlist": os_environment["SIGNOFF_NETLIST"],
                "vdd": float(os_environment["SIGNOFF_VDD"]), "folder": Path(os_environment["SIGNOFF_DIR"])}
    except KeyError as error:
        raise BenchError(f"no {error.args[0]} in the environment; run through signoff") from None


def main(argv=None):
    parser = argparse.ArgumentParser(description="Model and agreement benches of the channel.")
    parser.add_argument("bench", choices=["model", "agreement"])
    args = parser.parse_args(argv)
    try:
        environment = environment_from(os.environ)
        if args.bench == "model":
            model_bench(environment["folder"], environment)
        else:
            agreement_bench(environment["folder"], environment)
    except (BenchError, ValueError, OSError, subprocess.TimeoutExpired, calibrate.HitsError) as error:
        print(f"error: {error}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
