#!/usr/bin/env python3
import argparse
import os
import subprocess
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import model_bench  # noqa: E402

# Vectors written for each plot, after the bench's own deck has run
VECTORS = {
    "conversion": ["v(xdut.outp)-v(xdut.outn)", "v(cmp)", "v(run)", "v(hit)", "v(reset)"],
    "wake": ["v(xdut.vcm)", "v(xdut.outp)-v(xdut.outn)", "v(cmp)", "v(hit)", "v(reset)"],
}


def rerun(bench, cells):
    """The bench's deck on the models and cells of a command bench's run folder, waveforms written out."""
    cells = Path(cells).resolve()
    folder = ROOT / "build/plots" / bench
    folder.mkdir(parents=True, exist_ok=True)
    deck = model_bench.compose(ROOT / "benches" / f"{bench}.sp", folder, cells / "header.spice",
                               cells / "cells.spice")
    if bench == "wake":
        deck = deck.replace(".save v(hit)", ".save v(xdut.vcm) v(xdut.outp) v(xdut.outn) v(hit)", 1)
    text = deck.rstrip()
    if not text.endswith(".end"):
        raise SystemExit(f"benches/{bench}.sp does not end with .end")
    control = [".control", "run", f"wrdata {bench}_wave.txt " + " ".join(VECTORS[bench]), "quit", ".endc", ".end"]
    (folder / "plot.sp").write_text(text[:-len(".end")] + "\n".join(control) + "\n")
    # ngspice loads the kit's compiled models from the start-up file that signoff wrote for that run
    init = cells.parents[2] / "spice"
    if not (init / ".spiceinit").is_file():
        raise SystemExit(f"no {init / '.spiceinit'}")
    subprocess.run(["ngspice", "-b", "plot.sp"], cwd=folder, check=True, capture_output=True,
                   env={**os.environ, "SPICE_USERINIT_DIR": str(init)})
    return folder / f"{bench}_wave.txt"


def columns(path, count):
    rows = [list(map(float, line.split())) for line in Path(path).read_text().splitlines() if line.strip()]
    # wrdata writes a time column before every vector
    return rows and [[row[0] for row in rows]] + [[row[2 * k + 1] for row in rows] for k in range(count)]


def conversion_plot(data, path, corner):
    time, diff, cmp, run, hit, reset = data
    start = next(t for t, h in zip(time, hit) if h > 0.6) - 50e-9
    window = [k for k, t in enumerate(time) if start <= t <= start + 1.05e-6]
    t_us = [(time[k] - start) * 1e6 for k in window]
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(5.5, 4), dpi=100, sharex=True,
                                         gridspec_kw={"height_ratios": [2, 1]})
    top.plot(t_us, [diff[k] * 1e3 for k in window], linewidth=0.9)
    top.set_ylabel("outp - outn (mV)")
    top.set_title(f"first conversion of the conversion bench, transistors, {corner}", fontsize=9)
    for offset, (name, values) in enumerate((("hit", hit), ("run", run), ("cmp", cmp), ("reset", reset))):
        bottom.plot(t_us, [values[k] / 1.2 * 0.8 + 1.1 * offset for k in window], linewidth=0.8, label=name)
    bottom.set_yticks([1.1 * k + 0.4 for k in range(4)], ["hit", "run", "cmp", "reset"], fontsize=7)
    bottom.set_xlabel("time from 50 ns before the hit (us)")
    figure.tight_layout()
    figure.savefig(path)


def wake_plot(data, path, corner):
    time, vcm, diff, cmp, hit, reset = data
    t_us = [t * 1e6 for t in time]
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(5.5, 4), dpi=100, sharex=True)
    top.plot(t_us, [v * 1e3 for v in vcm], linewidth=0.9)
    top.set_ylabel("vcm (mV)")
    top.set_title(f"wake bench, transistors, {corner}: pd released at 0.3 us", fontsize=9)
    bottom.plot(t_us, [v * 1e3 for v in diff], linewidth=0.9, label="outp - outn")
    bottom.set_ylabel("outp - outn (mV)")
    bottom.set_xlabel("time (us)")
    figure.tight_layout()
    figure.savefig(path)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Waveform plots of the conversion and wake benches.")
    parser.add_argument("bench", choices=sorted(VECTORS))
    parser.add_argument("--cells", help="run folder of the model bench at the corner, for its header.spice and cells.spice")
    parser.add_argument("--corner", default="typ", help="corner of that folder, for the title")
    parser.add_argument("--wave", help="a waveform file written earlier, in place of a new run")
    args = parser.parse_args(argv)
    if not args.wave and not args.cells:
        parser.error("give --cells or --wave")
    wave = Path(args.wave) if args.wave else rerun(args.bench, args.cells)
    data = columns(wave, len(VECTORS[args.bench]))
    if not data:
        print(f"error: {wave} holds no data", file=sys.stderr)
        return 1
    path = ROOT / "doc" / f"{args.bench}_waveform.png"
    (conversion_plot if args.bench == "conversion" else wake_plot)(data, path, args.corner)
    return 0


if __name__ == "__main__":
    sys.exit(main())
