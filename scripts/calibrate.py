#!/usr/bin/env python3
import argparse
import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

COLUMNS = ("set", "t_int_ps", "crossing", "code", "overflow")
SETS = ("cal_a", "cal_b", "phase", "density", "agree")      # agree: hits at the agreement bench's intervals
LEAST_END_HITS = 8
LEAST_PHASE_HITS = 2
NUMBER = re.compile(r"[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?")
INTEGER = re.compile(r"[-+]?[0-9]+")


class HitsError(Exception):
    pass


@dataclass
class Hit:
    set: str
    t_int_ps: float
    crossing: float       # comparator crossing after E2, clock periods
    code: int
    overflow: int
    line: int             # line of the hits file, counted from 1


@dataclass
class Calibration:
    bin_ps: float
    tmean_a: float
    codemean_a: float

    def centre(self, code):
        return self.tmean_a + (code - self.codemean_a) * self.bin_ps

    def transition(self, code):
        return self.centre(code) - self.bin_ps / 2

    @property
    def offset_ps(self):
        return self.centre(0)


# HITS FILE

def number(text, name, where):
    value = float(text) if NUMBER.fullmatch(text) else math.nan
    if not math.isfinite(value):
        raise HitsError(f"{where}: {name} '{text}' is not a finite number")
    return value


def parse_hit(fields, index, path, row):
    where = f"{path}:{row}"
    values = dict(zip(COLUMNS, (fields[index[name]].strip() for name in COLUMNS)))
    if values["set"] not in SETS:
        raise HitsError(f"{where}: unknown set '{values['set']}'")
    if not INTEGER.fullmatch(values["code"]):
        raise HitsError(f"{where}: code '{values['code']}' is not an integer")
    code = int(values["code"])
    if not 0 <= code <= 255:
        raise HitsError(f"{where}: code {code} is outside 0..255")
    if values["overflow"] not in ("0", "1"):
        raise HitsError(f"{where}: overflow '{values['overflow']}' is neither 0 nor 1")
    return Hit(values["set"], number(values["t_int_ps"], "t_int_ps", where),
               number(values["crossing"], "crossing", where), code, int(values["overflow"]), row)


def read_hits(path):
    path = Path(path)
    if not path.is_file():
        raise HitsError(f"{path}: no such hits file")
    try:
        lines = path.read_text().splitlines()
    except UnicodeDecodeError:
        raise HitsError(f"{path}: not a text file") from None
    if not lines or not lines[0].strip():
        raise HitsError(f"{path}: empty, no header line")

    header = [name.strip() for name in lines[0].split(",")]
    missing = [name for name in COLUMNS if name not in header]
    if missing:
        raise HitsError(f"{path}:1: header has no column {', '.join(missing)}")
    if len(set(header)) != len(header):
        raise HitsError(f"{path}:1: header repeats a column")
    index = {name: header.index(name) for name in COLUMNS}

    hits = []
    for row, line in enumerate(lines[1:], start=2):
        if not line.strip():
            continue
        fields = line.split(",")
        if len(fields) != len(header):
            raise HitsError(f"{path}:{row}: {len(fields)} fields, header has {len(header)}")
        hits.append(parse_hit(fields, index, path, row))
    if not hits:
        raise HitsError(f"{path}: no hits after the header")
    return hits


def hits_of(records, name):
    return [hit for hit in records if hit.set == name]


# TWO-POINT CALIBRATION

def end_means(records, name):
    hits = hits_of(records, name)
    if len(hits) < LEAST_END_HITS:
        raise HitsError(f"set {name} has {len(hits)} hits, at least {LEAST_END_HITS} needed")
    overflowed = [hit.line for hit in hits if hit.overflow]
    if overflowed:
        raise HitsError(f"set {name} overflowed on line {overflowed[0]}")
    return (sum(hit.t_int_ps for hit in hits) / len(hits),
            sum(hit.code for hit in hits) / len(hits))


def calibrate(records):
    tmean_a, codemean_a = end_means(records, "cal_a")
    tmean_b, codemean_b = end_means(records, "cal_b")
    if codemean_a == codemean_b:
        raise HitsError(f"sets cal_a and cal_b have the same mean code {codemean_a:.6g}")
    bin_ps = (tmean_b - tmean_a) / (codemean_b - codemean_a)
    if not bin_ps > 0:
        raise HitsError(f"bin of {bin_ps:.6g} ps from cal_a and cal_b is not positive")
    return Calibration(bin_ps, tmean_a, codemean_a)


def phase_errors(records, calibration):
    """Signed error of every phase hit, calibrated centre of its code less its t_int (ps)."""
    hits = hits_of(records, "phase")
    if len(hits) < LEAST_PHASE_HITS:
        raise HitsError(f"set phase has {len(hits)} hits, at least {LEAST_PHASE_HITS} needed")
    overflowed = [hit.line for hit in hits if hit.overflow]
    if overflowed:
        raise HitsError(f"set phase overflowed on line {overflowed[0]}")
    return [calibration.centre(hit.code) - hit.t_int_ps for hit in hits]


def rms(values):
    return math.sqrt(sum(value * value for value in values) / len(values))


# COMMAND

def main(argv=None):
    parser = argparse.ArgumentParser(description="Two-point calibration and phase errors of a hits file.")
    parser.add_argument("hits", help="CSV file of hits (set,t_int_ps,crossing,code,overflow)")
    args = parser.parse_args(argv)
    try:
        records = read_hits(args.hits)
        calibration = calibrate(records)
        errors = phase_errors(records, calibration) if hits_of(records, "phase") else None
    except HitsError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    print(f"bin_ps = {calibration.bin_ps:.6g}")
    print(f"offset_ps = {calibration.offset_ps:.6g}")
    if errors is not None:
        print(f"rms_ps = {rms(errors):.6g}")
        print(f"worst_phase_error_ps = {max(abs(error) for error in errors):.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
