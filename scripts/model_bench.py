#!/usr/bin/env python3
import argparse
import concurrent.futures
import math
import os
import re
import subprocess
import sys
import threading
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
EDGE_MARGIN_PS = 30.0
AGREEMENT_LIMIT_PS = 24.0
CORNERS = ("typ", "slow_cold", "fast_hot")
TRANSIENT_OP = re.compile(r"\bTransient op started")
E2_PARAM = re.compile(r"\be2_(\d+)\s*=")
HIT_PARAM = re.compile(r"\bth(\d+)\s*=")

# ngspice runs at a time, across every block run of one bench; MODEL_BENCH_JOBS sets it
SLOTS = threading.BoundedSemaphore(3)


class BenchError(Exception):
    pass


# DECKS
def compose(deck, folder, header, netlist, params=None, drop=()):
    """A project deck with the cells taken from signoff's netlist and the models from its header,
    without the includes named in drop."""
    deck = Path(deck)
    lines = deck.read_text().splitlines()
    text = [lines[0], f".include {header}", f".include {netlist}"]
    unset = dict(params or {})
    undropped = set(drop)
    for line in lines[1:]:
        if CELL_INCLUDE.match(line):
            continue
        found = INCLUDE.match(line)
        if found and Path(found[1]).name in undropped:
            undropped.discard(Path(found[1]).name)
            continue
        if found:
            path = (deck.parent / found[1]).resolve()
            if not path.is_file():
                raise BenchError(f"{deck}: no {path}")
            body = path.read_text()
            # d_cosim finds the co-simulation library through $ROOT, which signoff fills in for decks only
            if "$ROOT" in body:
                path = Path(folder).resolve() / path.name
                path.write_text(body.replace("$ROOT", str(ROOT)))
            line = f".include {path}"
        if re.match(r"^\.param\s", line, re.I):
            for name in list(unset):
                assignment = re.compile(rf"(?<![\w.]){name}\s*=\s*(\{{[^}}]*\}}|'[^']*'|\S+)")
                if assignment.search(line):
                    line = assignment.sub(lambda match, name=name: f"{name}={unset.pop(name)}", line, count=1)
        text.append(line)
    if unset:
        raise BenchError(f"{deck}: no .param line for {', '.join(unset)}")
    if undropped:
        raise BenchError(f"{deck}: no include of {', '.join(sorted(undropped))}")
    return "\n".join(text) + "\n"


def spice(folder, name, text, label=None, started=None):
    """One ngspice run in a free slot; its figures, and transient_op = 1 where the operating point
    needed ngspice's transient fallback. started, an event, is set once the run has its slot."""
    with SLOTS:
        if started is not None:
            started.set()
        log = ngspice.run(folder, name, text, MINUTES, label=label)
    figures = ngspice.figures(log)
    figures["transient_op"] = 1.0 if TRANSIENT_OP.search(log) else 0.0
    return figures


def simulate(folder, name, deck, environment, params=None):
    return spice(folder, name, compose(deck, folder, environment["header"], environment["netlist"], params))


def set_jobs(os_environment):
    global SLOTS
    text = os_environment.get("MODEL_BENCH_JOBS")
    if text is None:
        return
    if not text.isdigit() or int(text) < 1:
        raise BenchError(f"MODEL_BENCH_JOBS is {text!r}, not a whole number of at least 1")
    SLOTS = threading.BoundedSemaphore(int(text))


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
    if need(charge, "charge", ["transient_op"])[0]:
        raise BenchError("the charge run's operating point needed ngspice's transient fallback, "
                         "so the channel was not settled")
    drops = [0.0] + need(charge, "charge", [f"drop_{k}_v" for k in range(1, STEPS)])
    intervals = need(charge, "charge", [f"charge_{k}_ns" for k in range(1, POINTS + 1)])
    kept = need(charge, "charge", [f"kept_{k}_v" for k in range(1, POINTS + 1)])
    falls = need(charge, "charge", [f"fall_{k}_v" for k in range(POINTS + 1)])
    references = need(charge, "charge", [f"ref_{k}_ns" for k in range(1, POINTS + 1)])
    closed = need(charge, "charge", [f"closed_{k}" for k in range(1, POINTS)])
    opened = need(charge, "charge", [f"pre_{k}" for k in range(2, POINTS + 1)])
    peak, crossing, reference, cmp_rise = need(charge, "charge", ["peak_0", "cmp_0_ns", "ref_0_ns", "cmp_rise_ns"])
    delay, block_threshold = need(comparator, "comparator", ["delay_ns", "threshold_mv"])
    leak_p, leak_n = need(leak, "leak", ["leak_p_pa", "leak_n_pa"])
    if seen <= 0 or unseen <= 0 or delay <= 0 or cmp_rise <= 0:
        raise BenchError("a delay is not positive")
    if any(b <= a for a, b in zip(drops, drops[1:])):
        raise BenchError("the rundown does not fall steadily")

    # The channel is settled, so every rundown falls alike; their spread is printed as a check.
    if min(falls) <= 0:
        raise BenchError("a rundown does not fall")
    spread = max(abs(fall / falls[0] - 1) for fall in falls[1:])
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
        "threshold_mv": in_place_threshold(drops, peak, crossing, reference, delay) * 1e3,
        "comparator_ns": delay,
        "cmp_rise_ns": cmp_rise,
        "reset_tau_ns": tau,
        "reset_offset_mv": offset * 1e3,
        "leak_v_per_s": (leak_n - leak_p) * 1e-12 / cf,
        "noise_fixed_ps": noise["fixed"],
        "noise_white_ps": noise["white"],
        "noise_charge_ps": noise["frozen"],
        "noise_t_int_ns": NOISE_T_INT_NS,
        "noise_seed": 1,
    })
    derived = {"cf_pf": cf * 1e12, "stretch_factor": rate / (rundown * 1e6),
               "current_ratio": current_ratio, "rundown_v_per_us": rundown,
               "rundown_spread_ppm": spread * 1e6, "block_threshold_mv": block_threshold}
    return params, derived


def rundown_slope(drops):
    """Mean rundown slope over the drops that a conversion spans (V/us)."""
    return drops[-1] / ((len(drops) - 1) * STEP_NS) * 1e3


def drop_at(drops, time_ns):
    """The rundown's drop at a time after t_ref, interpolated as the model interpolates it."""
    k = min(max(int(time_ns // STEP_NS), 0), len(drops) - 2)
    return drops[k] + (drops[k + 1] - drops[k]) * (time_ns - k * STEP_NS) / STEP_NS


def in_place_threshold(drops, peak, crossing_ns, reference_ns, delay_ns):
    """The differential threshold (V) that puts the model's comparator fall where the charge run's
    first rundown made it fall, given the comparator delay that the model adds."""
    time_ns = crossing_ns - reference_ns - delay_ns
    if not 0 < time_ns < (len(drops) - 1) * STEP_NS:
        raise BenchError(f"the comparator crossed {time_ns:.1f} ns into the rundown, outside its table")
    return peak - drop_at(drops, time_ns)


# WINDOW OF ACCEPTED HITS
def fixture_parameters(control, seen_ps):
    """Delays of channel_model. The hit's input delay is what the hit path leaves after the model's
    seen_ps, so that the model's window edge is the controller's own."""
    clk_in, hit_path, cmp_in, out = need(control, "control", ["clk_in_ps", "hit_path_ps", "cmp_in_ps", "out_ps"])
    fixture = {"clk_in_ps": clk_in, "hit_in_ps": hit_path - seen_ps, "cmp_in_ps": cmp_in, "out_ps": out}
    if any(value < 0 for value in fixture.values()):
        raise BenchError("control: a delay is negative")
    return fixture


def window_edges(skew_ps):
    """Shortest and longest interval (ps) whose charge ends at E2, for a hit that reaches the
    logic's first flop skew_ps later than the clock edge does."""
    return TCLK_PS + skew_ps, 2 * TCLK_PS + skew_ps


def model_window(params, fixture):
    return window_edges(params["seen_ps"] + fixture["hit_in_ps"] - fixture["clk_in_ps"])


def edge_intervals(edges, margin_ps=EDGE_MARGIN_PS):
    lower, upper = edges
    if not 0 < margin_ps < (upper - lower) / 2:
        raise BenchError(f"a margin of {margin_ps:g} ps does not fit the window")
    return lower + margin_ps, upper - margin_ps


def transistor_edge(lag):
    """The edge that ended a charge, in clock periods after the intended one, from run's delay
    after that edge in periods (a fraction of a period at the edge that ended it)."""
    edge = math.floor(lag)
    if not 0 < lag - edge < 0.5:
        raise BenchError(f"run rose {lag:.3f} periods after the intended edge, not within half a period of any")
    return edge


def model_edge(record, interval_ps):
    periods = (record.t_int_ps - interval_ps) / TCLK_PS
    edge = round(periods)
    if abs(periods - edge) > 1e-3:
        raise BenchError(f"the model's hit ended {record.t_int_ps:.1f} ps before an edge, "
                         f"not a whole number of periods from {interval_ps:.1f} ps")
    return edge


def write_parameters(path, params):
    lines = []
    for name, value in params.items():
        for item in (value if isinstance(value, list) else [value]):
            lines.append(f"{name} {item:.9g}")
    Path(path).write_text("\n".join(lines) + "\n")


# NOISE
def noise_estimate(folder, environment):
    """The .noise decks of the noise configuration, with their post scripts, in the parts that the
    model scales with the interval, at 12.5 ns."""
    config = tomllib.loads(NOISE_CONFIG.read_text())
    decks = sorted({ROOT / bench["deck"] for bench in config["bench"]})
    places = {deck: Path(folder) / "noise" / deck.stem for deck in decks}

    # the post scripts read the deck's log as run.log, as under signoff
    def run_deck(deck):
        place = places[deck]
        place.mkdir(parents=True, exist_ok=True)
        text = compose(deck, place, environment["header"], environment["netlist"])
        figures = spice(place, "run", text, label=f"noise deck {deck.stem}")
        return {name: str(value) for name, value in figures.items()}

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
    return noise_parts(figures)


def noise_parts(figures):
    try:
        rows, total = noise_budget.budget(figures, NOISE_T_INT_NS)
        return {**noise_budget.parts(rows), "total": total}
    except noise_budget.BudgetError as error:
        raise BenchError(f"noise: {error}") from None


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


def start_block_runs(pool, folder, environment, noise=True):
    """The block runs that wait for no other run."""
    runs = {name: pool.submit(simulate, folder, name, MODEL / f"{name}.sp", environment)
            for name in ("charge", "control", "leak")}
    if noise:
        runs["noise"] = pool.submit(noise_estimate, folder, environment)
    return runs


def finish_block_runs(pool, folder, environment, runs):
    """The comparator run at the charge run's rundown slope, then the model's parameter files."""
    charge = runs["charge"].result()
    rundown = rundown_slope([0.0] + need(charge, "charge", [f"drop_{k}_v" for k in range(1, STEPS)]))
    comparator = pool.submit(simulate, folder, "comparator", MODEL / "comparator.sp", environment,
                             {"fast": f"{rundown * 1e6:.6g}"}).result()
    silent = {"fixed": 0.0, "white": 0.0, "frozen": 0.0, "total": 0.0}
    noise = runs["noise"].result() if "noise" in runs else silent
    params, derived = channel_parameters(charge, comparator, runs["leak"].result(), noise)
    fixture = fixture_parameters(runs["control"].result(), params["seen_ps"])
    write_parameters(Path(folder) / "model_params.txt", params)
    write_parameters(Path(folder) / "fixture_params.txt", fixture)
    derived.update({"noise_ps": noise["total"], "noise_fixed_ps": noise["fixed"],
                    "noise_white_ps": noise["white"], "noise_frozen_ps": noise["frozen"],
                    "charge_transient_op": charge["transient_op"]})
    return params, fixture, derived


def print_figures(figures):
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


# BENCHES
def model_bench(folder, environment):
    with concurrent.futures.ThreadPoolExecutor(max_workers=8) as pool:
        runs = start_block_runs(pool, folder, environment)
        params, fixture, derived = finish_block_runs(pool, folder, environment, runs)
    hits = run_model(folder, environment["vdd"], ["+density_hits=65536"])
    records = calibrate.read_hits(hits)
    calibration = calibrate.calibrate(records)
    errors = calibrate.phase_errors(records, calibration)
    result = density.density(records, calibration)
    lower, upper = model_window(params, fixture)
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
        **fixture,
        "window_lower_ns": lower / 1e3,
        "window_upper_ns": upper / 1e3,
    }
    print_figures(figures)


def hit_count(text):
    """Number of hits of a conversion deck, from its E2 edges e2_1, e2_2, ... and hit times th1, th2, ..."""
    params = " ".join(line for line in text.replace("\n+", " ").splitlines() if line.lower().startswith(".param"))
    edges = sorted(int(k) for k in E2_PARAM.findall(params))
    starts = sorted(int(k) for k in HIT_PARAM.findall(params))
    if not edges or edges != list(range(1, len(edges) + 1)) or starts != edges:
        raise BenchError(f"the conversion deck's edges e2_k ({edges}) and hit times thk ({starts}) "
                         f"are not both numbered 1 to N")
    return len(edges)


def levels(count):
    """Measures of the differential output before each hit and 30 ns after its E2, so that a
    difference can be traced to the charge or to the rundown."""
    return "".join(
        f".meas tran level_pre_{k} find par('v(xdut.outp)-v(xdut.outn)') at={{th{k}-2n}}\n"
        f".meas tran level_peak_{k} find par('v(xdut.outp)-v(xdut.outn)') at={{e2_{k}+30n}}\n"
        f".meas tran kept_{k}_v param='level_peak_{k}-level_pre_{k}'\n" for k in range(1, count + 1))


def conversion_hits(figures, count):
    """Intervals (ns) and comparator crossings (periods after E2) of the conversion deck's hits."""
    if f"tint_{count + 1}_ns" in figures:
        raise BenchError(f"the conversion deck printed more hits than its {count} edges")
    intervals = need(figures, "conversion", [f"tint_{k}_ns" for k in range(1, count + 1)])
    crossings = need(figures, "conversion", [f"x_{k}" for k in range(1, count + 1)])
    return intervals, crossings


# The agreement's transistor conversion runs in two parts side by side, each from the settled
# operating point of the armed channel. The first part is the conversion deck's first hits; the
# second part takes the remaining hits moved earlier by whole CMFB phase periods, so that every
# hit keeps its interval, its phase state and the spacing to the hit before it. Only the first
# hit of the second part follows the wake reset instead of a conversion.
PHASE_CYCLES = 8
CONVERSION_DECK = ROOT / "benches/conversion.sp"
CONVERSION_INCLUDES = ("conversion_codes.inc", "conversion_power.inc")
N_PARAM = re.compile(r"(?<![\w.])n(\d+)\s*=\s*(\d+)(?=\s|$)")
TC_PARAM = re.compile(r"(?<![\w.])tc(\d+)\s*=\s*(\{[^}]*\}|\S+)")
TAIL_PARAM = re.compile(r"(?<![\w.])tstop\s*=\s*\{e2_(\d+)\+([^}]+)\}")


def hit_schedule(text):
    """The conversion deck's hits as (E2 edge, charge interval) in time order, and the time that the
    deck runs after the last E2."""
    count = hit_count(text)
    params = " ".join(line for line in text.replace("\n+", " ").splitlines() if line.lower().startswith(".param"))
    edges = {int(k): int(n) for k, n in N_PARAM.findall(params)}
    intervals = {int(k): value for k, value in TC_PARAM.findall(params)}
    tail = TAIL_PARAM.search(params)
    missing = [k for k in range(1, count + 1) if k not in edges or k not in intervals]
    if missing:
        raise BenchError(f"the conversion deck gives no edge n_k or interval tc_k for hit(s) {missing}")
    if not tail or int(tail[1]) != count:
        raise BenchError(f"the conversion deck's tstop is not e2_{count} plus a tail")
    hits = [(edges[k], intervals[k]) for k in range(1, count + 1)]
    if any(later <= earlier for (earlier, _), (later, _) in zip(hits, hits[1:])):
        raise BenchError("the conversion deck's hits are not in time order")
    return hits, tail[2]


def conversion_parts(hits, tail):
    """The two parts of the agreement's conversion: for each, the deck's hits that it converts
    (numbered from 1) and the parameters that place them."""
    if len(hits) < 2:
        raise BenchError("the conversion deck has fewer than two hits to split")
    split = len(hits) // 2
    first = {"hits": list(range(1, split + 1)), "params": {"tstop": f"{{e2_{split}+{tail}}}"}}
    later = hits[split:]
    shift = PHASE_CYCLES * ((later[0][0] - hits[0][0]) // PHASE_CYCLES)
    params = {}
    for j, (edge, interval) in enumerate(later, 1):
        params[f"n{j}"] = str(edge - shift)
        params[f"tc{j}"] = interval
    if len(later) < len(hits) and later[-1][0] - shift >= hits[len(later)][0]:
        raise BenchError("the second part's last hit would come after the deck's next one")
    params["tstop"] = f"{{e2_{len(later)}+{tail}}}"
    second = {"hits": list(range(split + 1, len(hits) + 1)), "params": params}
    return [first, second]


def hit_measures(count):
    """Interval, run edge and comparator crossing of hits 1 to count of a conversion deck."""
    return "".join(
        f".meas tran hit_{k} when v(hit)={{vddd/2}} rise=1 from={{e2_{k}-3*tclk}} to={{e2_{k}}}\n"
        f".meas tran edge_{k} when v(clk)={{vddd/2}} rise=1 from={{e2_{k}-1n}} to={{e2_{k}+1n}}\n"
        f".meas tran tint_{k}_ns param='(edge_{k}-hit_{k})*1e9'\n"
        f".meas tran run_{k} when v(run)={{vddd/2}} rise=1 from={{e2_{k}}} to={{e2_{k}+tclk/2}}\n"
        f".meas tran cross_{k} when v(cmp)={{vdd/2}} fall=1 from={{e2_{k}}} to={{e2_{k}+900n}}\n"
        f".meas tran x_{k} param='(cross_{k}-edge_{k}+0*run_{k})/tclk'\n" for k in range(1, count + 1))


def part_deck(folder, environment, part):
    """One part of the agreement's conversion: the conversion deck's circuit and stimulus with the
    part's hits, and measures of those hits only."""
    text = compose(CONVERSION_DECK, folder, environment["header"], environment["netlist"], part["params"],
                   drop=CONVERSION_INCLUDES)
    if not text.rstrip().endswith(".end"):
        raise BenchError(f"{CONVERSION_DECK} does not end with .end")
    count = len(part["hits"])
    return text.rstrip()[:-len(".end")] + hit_measures(count) + levels(count) + ".end\n"


def joined_hits(parts, results):
    """Intervals (ns) and crossings (periods after E2) of the deck's hits, in its order, from the
    parts' figures, and whether any part's operating point fell back."""
    intervals, crossings = {}, {}
    for part, figures in zip(parts, results):
        found, crossed = conversion_hits(figures, len(part["hits"]))
        for k, interval, crossing in zip(part["hits"], found, crossed):
            intervals[k], crossings[k] = interval, crossing
    order = sorted(intervals)
    if order != list(range(1, len(order) + 1)):
        raise BenchError(f"the parts converted hits {order}, not 1 to {len(order)}")
    fallback = max(figures["transient_op"] for figures in results)
    return [intervals[k] for k in order], [crossings[k] for k in order], fallback


def agreement_bench(folder, environment):
    """The model's comparator crossings at the conversion bench's intervals against the transistors',
    and the edge that ends the charge of a hit just inside each end of the model's window."""
    folder = Path(folder)
    places = {name: folder / name for name in ("transistors", "window", "model")}
    for place in places.values():
        place.mkdir(exist_ok=True)
    parts = conversion_parts(*hit_schedule(CONVERSION_DECK.read_text()))
    texts = [part_deck(places["transistors"], environment, part) for part in parts]
    count = sum(len(part["hits"]) for part in parts)

    with concurrent.futures.ThreadPoolExecutor(max_workers=8) as pool:
        # The conversion parts are the longest runs, so they take their slots before the block runs.
        started = [threading.Event() for _ in texts]
        transistors = [pool.submit(spice, places["transistors"], f"conversion_{k}", text, None, event)
                       for k, (text, event) in enumerate(zip(texts, started), 1)]
        for run, event in zip(transistors, started):
            while not event.wait(1.0):
                if run.done():
                    run.result()
                    break
        runs = start_block_runs(pool, places["model"], environment, noise=False)
        control = runs["control"].result()
        clk_in, hit_path = need(control, "control", ["clk_in_ps", "hit_path_ps"])
        lower, upper = edge_intervals(window_edges(hit_path - clk_in))
        window = pool.submit(simulate, places["window"], "window", MODEL / "window.sp", environment,
                             {"tint_lower": f"{lower:.1f}p", "tint_upper": f"{upper:.1f}p"})
        params, fixture, derived = finish_block_runs(pool, places["model"], environment, runs)
        results = [run.result() for run in transistors]
        edges = window.result()

    intervals, crossings, conversion_fallback = joined_hits(parts, results)
    edge_tints = need(edges, "window", ["tint_1_ns", "tint_2_ns"])
    lags = need(edges, "window", ["lag_1", "lag_2"])

    # The transistors' transient is silent, so the model runs without its noise here.
    write_parameters(places["model"] / "model_params.txt",
                     {**params, "noise_fixed_ps": 0.0, "noise_white_ps": 0.0, "noise_charge_ps": 0.0})
    (places["model"] / "intervals.txt").write_text(
        "".join(f"{value * 1e3:.3f}\n" for value in intervals + edge_tints))
    hits = run_model(places["model"], environment["vdd"],
                     ["+calibration_hits=0", "+phase_hits=0", "+density_hits=0",
                      f"+agree={places['model'] / 'intervals.txt'}"])
    records = [record for record in calibrate.read_hits(hits) if record.set == "agree"]
    if len(records) != count + 2:
        raise BenchError(f"the model made {len(records)} conversions of {count + 2}")
    differences = agreement(intervals, crossings, records[:count])
    assigned = edge_assignment(edge_tints, lags, records[count:])

    model_lower, model_upper = model_window(params, fixture)
    figures = {f"hit_{k}_ns": value for k, value in enumerate(intervals, 1)}
    figures.update({f"diff_{k}_ps": value for k, value in enumerate(differences, 1)})
    figures["time_diff_ps"] = max(abs(value) for value in differences)
    figures.update({"window_lower_ns": model_lower / 1e3, "window_upper_ns": model_upper / 1e3,
                    "edge_margin_ps": EDGE_MARGIN_PS})
    for name, (interval, transistor, model) in zip(("lower", "upper"), assigned):
        figures.update({f"edge_{name}_ns": interval, f"edge_{name}_transistors": transistor,
                        f"edge_{name}_model": model})
    mismatches = edge_mismatches(assigned)
    figures.update({"edge_mismatches": mismatches, "conversion_transient_op": conversion_fallback,
                    "charge_transient_op": derived["charge_transient_op"],
                    "window_transient_op": edges["transient_op"]})
    print_figures(figures)
    if mismatches:
        raise BenchError(f"{mismatches} hit(s) near the window's ends end their charge at another edge in the "
                         f"model than in the transistors")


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


def edge_assignment(intervals, lags, records):
    """For each hit near a window end: its interval (ns) and the edge that ended its charge in the
    transistors and in the model, in clock periods after the intended E2."""
    if len(records) != len(intervals) or len(lags) != len(intervals):
        raise BenchError(f"{len(records)} model conversions and {len(lags)} transistor ones "
                         f"for {len(intervals)} edge hits")
    return [(interval, transistor_edge(lag), model_edge(record, interval * 1e3))
            for interval, lag, record in zip(intervals, lags, records)]


def edge_mismatches(assigned):
    return sum(transistor != model for _, transistor, model in assigned)


# RECORD OF THE AGREEMENT AT EVERY CORNER
def corner_figures(folder, corner):
    """The agreement run's figures at one corner, from the log that signoff sim left under
    folder/corner, with the hit count and the bench's own error, if any."""
    log = Path(folder) / corner / "spec/agreement" / corner / "command.log"
    if not log.is_file():
        raise BenchError(f"no {log}")
    text = log.read_text()
    failed = re.search(r"^error: (.*)$", text, re.M)
    figures = ngspice.figures(text)
    count = 0
    while f"diff_{count + 1}_ps" in figures:
        count += 1
    names = [*(f"hit_{k}_ns" for k in range(1, count + 1)), "time_diff_ps", "window_lower_ns", "window_upper_ns", "edge_margin_ps", "edge_mismatches",
             *(f"edge_{end}_{part}" for end in ("lower", "upper") for part in ("ns", "transistors", "model"))]
    try:
        need(figures, f"agreement at {corner}", names)
        if count == 0:
            raise BenchError(f"block run agreement at {corner} printed no diff_1_ps")
    except BenchError as error:
        raise BenchError(failed[1] if failed else str(error)) from None
    return figures, count, failed[1] if failed else None


def record_text(runs, command):
    """doc/agreement.rst from each corner's figures, or the reason that a corner has none."""
    lines = [".. Generated by scripts/model_bench.py record from the runs of make agreement; do not edit.",
             "",
             "Agreement of the model with the transistors",
             "===========================================",
             "",
             "The real-number model takes its parameters from block runs of the transistors at each corner",
             "(``benches/model/``). The agreement bench runs the conversion bench's hits on the transistors, the",
             "whole channel on a settled operating point with the co-simulated controller, and the model",
             "converts the same intervals with its noise off. The transistors run in two parts side by side:",
             "the first hits of the conversion deck, and its remaining hits moved earlier by whole CMFB phase",
             "periods, so that every hit keeps its interval, its phase state and its spacing to the hit before",
             "it; only the first hit of the second part follows the wake reset instead of a conversion.",
             "Each difference is the model's comparator",
             "crossing less the transistors', in clock periods after E2, referred to hit time (one period of",
             "crossing is 6250 / 64 = 97.66 ps). The specification sets the limit of "
             f"{AGREEMENT_LIMIT_PS:g} ps at typ. We hold",
             "slow_cold and fast_hot to the same limit, because the model's INL and DNL and the datasheet's",
             "extremes rest on the model at those corners.",
             "",
             "A hit's charge ends at E2 when its interval lies between one clock period plus the window offset",
             "and two periods plus the same offset. The offset is the hit path's delay less the clock path's,",
             "each from its pin to the crossing that the controller's input bridge sees (0.55 vddd rising).",
             "A second, short transistor run places a hit just inside each end of the model's window, and both",
             "views must end its charge at the same edge (0 is the intended E2, -1 and +1 the edges before and",
             "after it). A hit that the two views assign to different edges fails the bench.",
             "",
             "The transistor runs use the schematics of the cells with the integrator's extracted layout, like",
             "the other benches of the channel.",
             "",
             "Results",
             "-------",
             ""]
    good = {corner: result for corner, result in runs.items() if not isinstance(result, str)}
    if good:
        count = max(count for _, count, _ in good.values())
        lines += [".. list-table:: Hit-time difference, model less transistors (ps)", "   :header-rows: 1", "",
                  "   * - Corner", *(f"     - Hit {k}" for k in range(1, count + 1)), "     - Largest", "     - Verdict"]
        for corner, (figures, hits, failure) in good.items():
            verdict = "within" if figures["time_diff_ps"] <= AGREEMENT_LIMIT_PS else "over"
            verdict = f"{verdict} {AGREEMENT_LIMIT_PS:g} ps" + (f"; the bench failed: {failure}" if failure else "")
            lines += [f"   * - {corner}",
                      *(f"     - {figures[f'diff_{k}_ps']:.1f}" if k <= hits else "     -" for k in range(1, count + 1)),
                      f"     - {figures['time_diff_ps']:.1f}", f"     - {verdict}"]
        corner, (figures, hits, _) = next(iter(good.items()))
        intervals = ", ".join(f"{figures[f'hit_{k}_ns']:.3f}" for k in range(1, hits + 1))
        lines += ["", f"The hits are the conversion bench's in time order, at {intervals} ns at {corner}."]
        lines += ["", ".. list-table:: Hits just inside the model's window", "   :header-rows: 1", "",
                  "   * - Corner", "     - Window (ns)", "     - Margin (ps)", "     - Lower hit (ns)",
                  "     - Its edge, transistors and model", "     - Upper hit (ns)",
                  "     - Its edge, transistors and model"]
        for corner, (figures, _, _) in good.items():
            lines += [f"   * - {corner}",
                      f"     - {figures['window_lower_ns']:.3f} to {figures['window_upper_ns']:.3f}",
                      f"     - {figures['edge_margin_ps']:g}"]
            for end in ("lower", "upper"):
                lines += [f"     - {figures[f'edge_{end}_ns']:.3f}",
                          f"     - {figures[f'edge_{end}_transistors']:+.0f}, {figures[f'edge_{end}_model']:+.0f}"]
        lines += ["", "Each hit is placed the margin inside the window at its source. The intervals in the table are",
                  "those at the pins, which both views convert. The hit pin lags its source by a few picoseconds,",
                  "so the lower hit lies that much less inside the window and the upper hit that much more.", ""]
    for corner, result in runs.items():
        if isinstance(result, str):
            lines += [f"No figures at {corner}: {result}", ""]
    lines += ["The figures of each corner come from one run of the agreement bench (``make agreement`` runs the",
              "three and writes this file)::", "", f"    {command}", ""]
    return "\n".join(lines)


def record(folder, corners, out):
    """Write the record; a corner without figures, over the limit or with a hit at another edge fails."""
    runs = {}
    for corner in corners:
        try:
            runs[corner] = corner_figures(folder, corner)
        except BenchError as error:
            runs[corner] = str(error)
    command = f"signoff sim signoff/interpolator.toml agreement --corner CORNER --out {folder}/CORNER"
    Path(out).write_text(record_text(runs, command))
    failures = {}
    for corner, result in runs.items():
        if isinstance(result, str):
            failures[corner] = f"no figures: {result}"
        elif result[2]:
            failures[corner] = result[2]
        elif result[0]["time_diff_ps"] > AGREEMENT_LIMIT_PS:
            failures[corner] = f"{result[0]['time_diff_ps']:.1f} ps, over {AGREEMENT_LIMIT_PS:g} ps"
        elif result[0]["edge_mismatches"]:
            failures[corner] = "a hit near the window's ends ends its charge at another edge in each view"
    return failures


def environment_from(os_environment):
    try:
        return {"header": os_environment["SIGNOFF_HEADER"], "netlist": os_environment["SIGNOFF_NETLIST"],
                "vdd": float(os_environment["SIGNOFF_VDD"]), "folder": Path(os_environment["SIGNOFF_DIR"])}
    except KeyError as error:
        raise BenchError(f"no {error.args[0]} in the environment; run through signoff") from None


def main(argv=None):
    parser = argparse.ArgumentParser(description="Model and agreement benches of the channel.")
    parser.add_argument("bench", choices=["model", "agreement", "record"])
    parser.add_argument("folder", nargs="?", help="record: the folder of the agreement runs, one for each corner")
    parser.add_argument("--corners", default=",".join(CORNERS), help="record: the corners, by name")
    parser.add_argument("--out", default=str(ROOT / "doc/agreement.rst"), help="record: the document to write")
    args = parser.parse_args(argv)
    if args.bench == "record":
        if not args.folder:
            parser.error("record needs the folder of the agreement runs")
        failures = record(args.folder, args.corners.split(","), args.out)
        for corner, reason in failures.items():
            print(f"error: the agreement at {corner}: {reason}")
        return 1 if failures else 0
    try:
        set_jobs(os.environ)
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
