#!/usr/bin/env python3
import math
from pathlib import Path

HERE = Path(__file__).resolve().parent
FREQUENCY = [10 ** (k / 40) for k in range(0, 401)]


def write_raw(path, devices):
    """devices: {vector name: density function}; generators of each device get a quarter and
    three quarters of its power, and onoise_spectrum is the sum."""
    vectors = {}
    for name, density in devices.items():
        values = [density(f) for f in FREQUENCY]
        vectors[name] = values
        vectors[name + "_flicker"] = [0.5 * v for v in values]
        vectors[name + "_idid"] = [math.sqrt(0.75) * v for v in values]
    total = [math.sqrt(sum(vectors[name][k] ** 2 for name in devices)) for k in range(len(FREQUENCY))]
    names = ["frequency", "inoise_spectrum", "onoise_spectrum"] + sorted(vectors)
    columns = {"frequency": FREQUENCY, "inoise_spectrum": total, "onoise_spectrum": total, **vectors}
    lines = ["Title: noise case", "Date: none", "Plotname: Noise Spectral Density Curves", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {len(FREQUENCY)}", "Variables:"]
    lines += [f"\t{index}\t{name}\tvoltage-density" for index, name in enumerate(names)]
    lines.append("Values:")
    for k in range(len(FREQUENCY)):
        lines.append(f" {k}\t{columns[names[0]][k]:.15e}")
        lines += [f"\t{columns[name][k]:.15e}" for name in names[1:]]
    path.write_text("\n".join(lines) + "\n")


def white(density):
    return lambda f: density


def pole(density, corner):
    return lambda f: density / math.sqrt(1 + (f / corner) ** 2)


def main(out=HERE):
    out = Path(out)

    # White noise of known density: 1e-9 V/rtHz in block xa, 2e-9 in block xb
    write_raw(out / "white.raw", {"onoise_n.xch.xa.xm1.nsg13_lv_nmos": white(1e-9),
                                   "onoise_n.xch.xb.xm2.nsg13_lv_pmos": white(2e-9),
                                   "onoise_rnoise_ref": white(0.0)})

    # Currents at 1 V per uA: 40 uA and 0.625 uA, every noise white, the same fraction of
    # each current for the line device xm4
    for name, slow in (("white", False), ("slow", True)):
        folder = out / name
        folder.mkdir(exist_ok=True)
        line = pole(40e-9, 1e3) if slow else white(40e-9)
        write_raw(folder / "charge_i1.raw", {"onoise_n.xch.xmirror.xm25.nsg13_lv_nmos": white(1e-5),
                                             "onoise_n.xch.xmirror.xm4.nsg13_lv_nmos": line})
        write_raw(folder / "charge_i2.raw",
                  {"onoise_n.xch.xmirror.xm27.nsg13_lv_nmos": white(1e-5 / 4),
                   "onoise_n.xch.xmirror.xm4.nsg13_lv_nmos": lambda f: line(f) * 0.625 / 40})
        (folder / "run.log").write_text("i1_sum_ua = 40\ni2_sum_ua = 0.625\n")


if __name__ == "__main__":
    main()
