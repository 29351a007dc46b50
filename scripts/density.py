#!/usr/bin/env python3
import argparse
import sys
from collections import Counter
from dataclasses import dataclass

from calibrate import HitsError, calibrate, hits_of, read_hits

LEAST_HITS_PER_CODE = 16
LEAST_INNER_CODES = 8


@dataclass
class Density:
    hits: int
    codes: list           # inner codes, lowest first
    transition_ps: list   # estimated transition into each inner code
    inl: list             # LSB, at the transition into each inner code
    dnl: list             # LSB, width of each inner code less one bin
    inl_lsb: float
    inl_code: int
    dnl_lsb: float
    dnl_code: int


def worst(codes, values):
    index = max(range(len(values)), key=lambda k: abs(values[k]))
    return abs(values[index]), codes[index]


def density(records, calibration):
    hits = hits_of(records, "density")
    if not hits:
        raise HitsError("no density set")
    total = len(hits)
    low = min(hit.t_int_ps for hit in hits)
    high = max(hit.t_int_ps for hit in hits)
    if not high > low:
        raise HitsError(f"density hits all have t_int {low:.6g} ps")

    # Inner codes are those whose calibrated span lies wholly inside the window of hit intervals.
    # A noisy hit can land a code beyond the window, so the extremes of the codes seen would let
    # a code that the window cuts count as whole.
    count = Counter(hit.code for hit in hits)
    codes = [code for code in range(256)
             if calibration.transition(code) >= low and calibration.transition(code + 1) <= high]
    if len(codes) < LEAST_INNER_CODES:
        raise HitsError(f"density set has {len(codes)} inner codes, at least {LEAST_INNER_CODES} needed")
    inner = sum(count[code] for code in codes)
    if inner < LEAST_HITS_PER_CODE * len(codes):
        raise HitsError(f"density set has {inner / len(codes):.3g} hits per inner code, "
                        f"at least {LEAST_HITS_PER_CODE} needed")

    # Each transition from the share of hits below it, with the hits spread evenly over the window
    transition = {}
    for code in range(codes[0], codes[-1] + 2):
        below = sum(number for seen, number in count.items() if seen < code)
        transition[code] = low + (high - low) * below / total

    bin_ps = calibration.bin_ps
    inl = [(transition[code] - calibration.transition(code)) / bin_ps for code in codes]
    dnl = [(transition[code + 1] - transition[code]) / bin_ps - 1 for code in codes]
    inl_lsb, inl_code = worst(codes, inl)
    dnl_lsb, dnl_code = worst(codes, dnl)
    return Density(total, codes, [transition[code] for code in codes], inl, dnl,
                   inl_lsb, inl_code, dnl_lsb, dnl_code)


# COMMAND

def main(argv=None):
    parser = argparse.ArgumentParser(description="Code-density DNL and INL of a hits file after calibration.")
    parser.add_argument("hits", help="CSV file of hits (set,t_int_ps,crossing,code,overflow)")
    args = parser.parse_args(argv)
    try:
        records = read_hits(args.hits)
        result = density(records, calibrate(records))
    except HitsError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    print(f"inl_lsb = {result.inl_lsb:.6g}")
    print(f"inl_code = {result.inl_code}")
    print(f"dnl_lsb = {result.dnl_lsb:.6g}")
    print(f"dnl_code = {result.dnl_code}")
    print(f"codes = {len(result.codes)}")
    print(f"hits = {result.hits}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
