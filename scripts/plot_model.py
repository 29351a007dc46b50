#!/usr/bin/env python3
import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent))
import calibrate  # noqa: E402
import density  # noqa: E402


def transfer(records, calibration, path, title):
    hits = [hit for hit in records if hit.set == "density"]
    figure, axis = plt.subplots(figsize=(5, 3.2), dpi=100)
    axis.plot([hit.t_int_ps / 1e3 for hit in hits[::16]], [hit.code for hit in hits[::16]], ".", markersize=1.5,
              label="model, every 16th hit")
    low = min(hit.t_int_ps for hit in hits)
    high = max(hit.t_int_ps for hit in hits)
    codes = range(min(hit.code for hit in hits), max(hit.code for hit in hits) + 1)
    axis.plot([calibration.centre(code) / 1e3 for code in codes], list(codes), "-", linewidth=0.8,
              label="two-point calibration")
    axis.set_xlim(low / 1e3, high / 1e3)
    axis.set_xlabel("charge interval, hit to E2 (ns)")
    axis.set_ylabel("code")
    axis.set_title(title, fontsize=9)
    axis.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(path)


def linearity(result, path, title):
    figure, axis = plt.subplots(figsize=(5, 3.2), dpi=100)
    axis.step(result.codes, result.dnl, where="post", linewidth=0.8, label=f"DNL, worst {result.dnl_lsb:.3f} LSB")
    axis.plot(result.codes, result.inl, ".-", linewidth=0.8, markersize=2, label=f"INL, worst {result.inl_lsb:.3f} LSB")
    axis.axhline(0, color="grey", linewidth=0.5)
    axis.set_xlabel("code")
    axis.set_ylabel("LSB")
    axis.set_title(title, fontsize=9)
    axis.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(path)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Transfer curve and code-density linearity of a model run.")
    parser.add_argument("hits", help="hits.csv of a model bench run")
    parser.add_argument("--transfer", default="doc/model_transfer.png")
    parser.add_argument("--linearity", default="doc/model_linearity.png")
    parser.add_argument("--title", default="model at typ")
    args = parser.parse_args(argv)
    try:
        records = calibrate.read_hits(args.hits)
        calibration = calibrate.calibrate(records)
        result = density.density(records, calibration)
    except calibrate.HitsError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    transfer(records, calibration, args.transfer, args.title)
    linearity(result, args.linearity, f"{args.title}, {result.hits} hits by code density")
    return 0


if __name__ == "__main__":
    sys.exit(main())
