#!/usr/bin/env python3
import argparse
import math
import os
import re
import sys
from pathlib import Path

PREFIX = "onoise_"
TOTALS = {"onoise_spectrum", "inoise_spectrum"}


class NoiseError(Exception):
    pass


# RAW FILES

def read_raw(path):
    """Frequency and every vector of an ASCII raw file of one noise spectrum plot."""
    path = Path(path)
    if not path.is_file():
        raise NoiseError(f"{path}: no such raw file")
    lines = path.read_text().splitlines()
    header = {}
    names = []
    row = 0
    while row < len(lines) and not lines[row].startswith("Variables:"):
        key, _, value = lines[row].partition(":")
        header[key.strip()] = value.strip()
        row += 1
    if header.get("Flags") != "real" or "No. Points" not in header:
        raise NoiseError(f"{path}: not an ASCII raw file of real vectors")
    if "Noise Spectral Density" not in header.get("Plotname", ""):
        raise NoiseError(f"{path}: plot is '{header.get('Plotname')}', not a noise spectrum")
    count = int(header["No. Variables"])
    points = int(header["No. Points"])
    for row in range(row + 1, row + 1 + count):
        fields = lines[row].split("\t")
        if len(fields) < 3:
            raise NoiseError(f"{path}: garbled variable line {row + 1}")
        names.append(fields[2])
    row += 1
    if row >= len(lines) or not lines[row].startswith("Values:"):
        raise NoiseError(f"{path}: no Values section")

    values = []
    for line in lines[row + 1:]:
        fields = line.split()
        if fields:
            try:
                values.append(float(fields[-1]))
            except ValueError:
                raise NoiseError(f"{path}: garbled value '{line.strip()}'") from None
    if len(values) != count * points:
        raise NoiseError(f"{path}: {len(values)} values, expected {count} x {points}")
    columns = {name: values[index::count] for index, name in enumerate(names)}
    if names[0] != "frequency" or "onoise_spectrum" not in columns:
        raise NoiseError(f"{path}: no frequency or onoise_spectrum vector")
    frequency = columns.pop("frequency")
    if any(later <= earlier for earlier, later in zip(frequency, frequency[1:])) or frequency[0] <= 0:
        raise NoiseError(f"{path}: frequency does not rise from above zero")
    return frequency, columns


def device_spectra(columns):
    """Power spectral density of each noisy device, keyed by its instance path.

    A device's total is the vector whose name, followed by an underscore, starts the names of
    its generators (onoise_n.x1.xm1.nsg13_lv_nmos and ..._flicker)."""
    names = sorted(name for name in columns if name.startswith(PREFIX) and name not in TOTALS)
    totals = [name for name in names
              if not any(name.startswith(other + "_") for other in names if other != name)]
    spectra = {}
    for name in totals:
        path = name[len(PREFIX):].split(".")
        if path[0] in ("n", "r", "m", "d", "q") and len(path) > 1:
            path = path[1:]
        spectra[".".join(path)] = [density * density for density in columns[name]]
    return spectra


def check_sum(spectra, columns, path):
    """The devices must account for the whole output spectrum."""
    whole = [density * density for density in columns["onoise_spectrum"]]
    found = [sum(values) for values in zip(*spectra.values())]
    for index, (total, part) in enumerate(zip(whole, found)):
        if abs(part - total) > 0.01 * total + 1e-300:
            raise NoiseError(f"{path}: devices give {part:.4g} of {total:.4g} at point {index}")


def spectra_of(path):
    frequency, columns = read_raw(path)
    spectra = device_spectra(columns)
    check_sum(spectra, columns, path)
    return frequency, spectra


def block_sum(spectra, blocks, instance):
    """Summed spectrum of the devices under instance.block for each of the blocks."""
    selected = [values for name, values in spectra.items()
                if any(name.startswith(f"{instance}.{block}.") for block in blocks)]
    if not selected:
        raise NoiseError(f"no device under {instance}.{','.join(blocks)}")
    return [sum(values) for values in zip(*selected)]


def device_sum(spectra, devices, instance):
    selected = []
    for device in devices:
        found = [values for name, values in spectra.items() if name.startswith(f"{instance}.{device}.")]
        if len(found) != 1:
            raise NoiseError(f"device {instance}.{device} found {len(found)} times")
        selected += found
    return [sum(values) for values in zip(*selected)]


# WINDOWS AND INTEGRALS

def window_power(frequency, length):
    """|H(f)|^2 of the mean over a window of the given length. Past two lobes the grid is too
    coarse for the zeros, so the lobes' mean 1/(2 pi^2 x^2) is taken instead."""
    x = frequency * length
    if x > 2:
        return 1 / (2 * math.pi ** 2 * x * x)
    return 1.0 if x == 0 else (math.sin(math.pi * x) / (math.pi * x)) ** 2


def difference_power(frequency, charge, rundown, scale_charge, scale_rundown):
    """|H(f)|^2 of the charge-window mean less the rundown-window mean of one noise, the charge
    ending where the rundown starts. A noise slower than both windows cancels.

    The cross term sinc(f Tc) sinc(f Tr) cos(pi f (Tc + Tr)) is split as sinc(f Tc) times
    (sin(pi f (2 Tr + Tc)) - sin(pi f Tc)) / (2 pi f Tr). Past two rundown lobes only the fast
    sine is left out, because the slow one carries as much as the rundown window itself."""
    x = frequency * charge
    y = frequency * rundown
    if y <= 2:
        first = 1.0 if x == 0 else math.sin(math.pi * x) / (math.pi * x)
        second = 1.0 if y == 0 else math.sin(math.pi * y) / (math.pi * y)
        cross = first * second * math.cos(math.pi * frequency * (charge + rundown))
    elif x <= 2:
        cross = -math.sin(math.pi * x) ** 2 / (math.pi * x * 2 * math.pi * y)
    else:
        cross = -1 / (4 * math.pi ** 2 * x * y)
    return (scale_charge ** 2 * window_power(frequency, charge)
            + scale_rundown ** 2 * window_power(frequency, rundown)
            - 2 * scale_charge * scale_rundown * cross)


def integrate(frequency, density, low=0.0, high=math.inf):
    """Integral of a power spectral density over [low, high], trapezoidal in log frequency."""
    total = 0.0
    for (f1, s1), (f2, s2) in zip(zip(frequency, density), zip(frequency[1:], density[1:])):
        if f1 < low or f2 > high:
            continue
        total += 0.5 * (s1 * f1 + s2 * f2) * math.log(f2 / f1)
    return total


def noise_bandwidth(frequency, density, reference):
    """Integral of the spectrum above the reference frequency over its density there."""
    index = min(range(len(frequency)), key=lambda k: abs(math.log(frequency[k] / reference)))
    if density[index] <= 0:
        raise NoiseError(f"zero density at {reference:g} Hz")
    return integrate(frequency, density, low=frequency[index]) / density[index]


# RUN LOG FIGURES

def log_figures(path):
    path = Path(path)
    if not path.is_file():
        raise NoiseError(f"{path}: no run log")
    figures = {}
    for line in path.read_text().splitlines():
        match = re.match(r"^\s*(\w+)\s*=\s*(\S+)\s*$", line)
        if match:
            try:
                figures[match[1]] = float(match[2])
            except ValueError:
                pass
    return figures


def log_figure(figures, name):
    if name not in figures or not math.isfinite(figures[name]):
        raise NoiseError(f"run log has no figure {name}")
    return figures[name]


# COMMANDS

def run_voltage(args):
    frequency, spectra = spectra_of(args.raw)
    for item in args.block:
        name, _, blocks = item.partition("=")
        density = block_sum(spectra, blocks.split(","), args.instance)
        print(f"{name}_uv = {1e6 * math.sqrt(integrate(frequency, density, low=args.low)):.6g}")


def run_node(args):
    for item in args.raw:
        name, _, raw = item.partition("=")
        frequency, spectra = spectra_of(raw)
        density = [sum(values) for values in zip(*spectra.values())]
        print(f"{name}_uv = {1e6 * math.sqrt(integrate(frequency, density, low=args.low)):.6g}")
        bandwidth = noise_bandwidth(frequency, density, args.reference)
        print(f"{name}_bandwidth_khz = {bandwidth / 1e3:.6g}")


def current_spectra(args):
    figures = log_figures(Path(args.dir) / "run.log")
    charge_ua = log_figure(figures, "i1_sum_ua")
    rundown_ua = log_figure(figures, "i2_sum_ua")
    frequency, charge = spectra_of(Path(args.dir) / args.charge_raw)
    other, rundown = spectra_of(Path(args.dir) / args.rundown_raw)
    if other != frequency:
        raise NoiseError("the two current spectra have different frequency grids")
    return frequency, charge, rundown, charge_ua, rundown_ua


def run_sources(args):
    frequency, charge, rundown, charge_ua, rundown_ua = current_spectra(args)
    own_charge = device_sum(charge, args.own_charge.split(","), args.instance)
    own_rundown = device_sum(rundown, args.own_rundown.split(","), args.instance)
    i1 = integrate(frequency, [s * window_power(f, args.charge) for f, s in zip(frequency, own_charge)],
                   low=args.low)
    i2 = integrate(frequency, [s * window_power(f, args.rundown) for f, s in zip(frequency, own_rundown)],
                   low=args.low)
    print(f"charge_window_ns = {args.charge * 1e9:.6g}")
    print(f"rundown_window_ns = {args.rundown * 1e9:.6g}")
    print(f"i1_own_ppm = {1e6 * math.sqrt(i1) / charge_ua:.6g}")
    print(f"i2_own_ppm = {1e6 * math.sqrt(i2) / rundown_ua:.6g}")


def run_lines(args):
    frequency, charge, rundown, charge_ua, rundown_ua = current_spectra(args)
    whole_charge = [sum(values) for values in zip(*charge.values())]
    whole_rundown = [sum(values) for values in zip(*rundown.values())]
    own_charge = device_sum(charge, args.own_charge.split(","), args.instance)
    own_rundown = device_sum(rundown, args.own_rundown.split(","), args.instance)

    # Everything but the source units themselves moves I1 and I2 together, through the gate lines.
    lines_charge = [max(whole - own, 0.0) / charge_ua ** 2 for whole, own in zip(whole_charge, own_charge)]
    lines_rundown = [max(whole - own, 0.0) / rundown_ua ** 2 for whole, own in zip(whole_rundown, own_rundown)]
    frozen = integrate(frequency, [s * window_power(f, args.charge) for f, s in zip(frequency, lines_charge)],
                       low=args.low)
    uncommon = integrate(frequency, [
        difference_power(f, args.charge, args.rundown, math.sqrt(a), math.sqrt(b))
        for f, a, b in zip(frequency, lines_charge, lines_rundown)], low=args.low)
    print(f"charge_window_ns = {args.charge * 1e9:.6g}")
    print(f"rundown_window_ns = {args.rundown * 1e9:.6g}")
    print(f"lines_charge_ppm = {1e6 * math.sqrt(frozen):.6g}")
    print(f"lines_ppm = {1e6 * math.sqrt(uncommon):.6g}")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Split .noise spectra by block and time window.")
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR", "."), help="run folder")
    parser.add_argument("--instance", default="xch", help="instance of the channel in the deck")
    parser.add_argument("--low", type=float, default=1.0, help="lowest frequency integrated (Hz)")
    commands = parser.add_subparsers(dest="command", required=True)

    voltage = commands.add_parser("voltage", help="rms of an output voltage, block by block")
    voltage.add_argument("raw")
    voltage.add_argument("block", nargs="+", help="NAME=BLOCK[,BLOCK]")

    node = commands.add_parser("node", help="rms and noise bandwidth of node voltages, all devices")
    node.add_argument("raw", nargs="+", help="NAME=RAW")
    node.add_argument("--reference", type=float, default=1e4, help="density reference (Hz)")

    for name, function in (("sources", run_sources), ("lines", run_lines)):
        current = commands.add_parser(name)
        current.add_argument("--charge-raw", required=True)
        current.add_argument("--rundown-raw", required=True)
        current.add_argument("--own-charge", required=True, help="BLOCK.DEVICE,... of the I1 units")
        current.add_argument("--own-rundown", required=True, help="BLOCK.DEVICE,... of the I2 units")
        current.add_argument("--charge", type=float, default=12.5e-9, help="charge window (s)")
        current.add_argument("--rundown", type=float, default=800e-9, help="rundown window (s)")
        current.set_defaults(function=function)
    voltage.set_defaults(function=run_voltage)
    node.set_defaults(function=run_node)

    args = parser.parse_args(argv)
    if args.command in ("voltage",):
        args.raw = str(Path(args.dir) / args.raw)
    if args.command == "node":
        args.raw = [f"{item.partition('=')[0]}={Path(args.dir) / item.partition('=')[2]}" for item in args.raw]
    try:
        args.function(args)
    except NoiseError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
