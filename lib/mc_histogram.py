#!/usr/bin/env python3
"""Histogram of the mismatch offsets (kosta::mc::histogram, `make mc`).

Usage: mc_histogram.py RUNS_TXT PNG VARIANT

Reads runs.txt (lines "seed offset_V cmrr_dB"; lines starting with # are
comments) and draws the offsets in mV as a PNG. Any line it cannot read, or a
file with no run, stops it with exit code 1 and no PNG.
"""
import math
import sys

import matplotlib

matplotlib.use("Agg")  # no display on the build machines
import matplotlib.pyplot as plt  # noqa: E402


def read_offsets(path):
    offsets = []
    with open(path) as fh:
        for number, line in enumerate(fh, 1):
            line = line.strip()
            if not line or line.startswith("#"):
                continue
            fields = line.split()
            if len(fields) != 3:
                raise ValueError(f"{path} line {number}: unparsed line '{line}'")
            value = float(fields[1])
            if not math.isfinite(value):
                raise ValueError(f"{path} line {number}: offset is not finite: '{fields[1]}'")
            offsets.append(value)
    if not offsets:
        raise ValueError(f"{path}: no run")
    return offsets


def main(argv):
    if len(argv) != 4:
        print("usage: mc_histogram.py RUNS_TXT PNG VARIANT", file=sys.stderr)
        return 2
    runs, png, variant = argv[1:]
    try:
        offsets = [v * 1e3 for v in read_offsets(runs)]
    except (OSError, ValueError) as problem:
        print(f"mc_histogram.py: {problem}", file=sys.stderr)
        return 1
    n = len(offsets)
    mean = sum(offsets) / n
    sigma = f"{math.sqrt(sum((v - mean) ** 2 for v in offsets) / (n - 1)):.3f} mV" if n > 1 else "not defined (one run)"
    # About sqrt(n) bins, at least 5 (30 runs give 5).
    bins = max(5, round(math.sqrt(n)))
    fig, ax = plt.subplots(figsize=(6.4, 4.0), dpi=100)
    ax.hist(offsets, bins=bins, color="#4878a8", edgecolor="black")
    ax.axvline(mean, color="black", linestyle="--", linewidth=1)
    ax.set_xlabel("input offset voltage (mV): v(inp)-v(inn) that brings out to vcm")
    ax.set_ylabel("runs")
    ax.set_title(f"{variant}: {n} mismatch runs, mean {mean:.3f} mV, sigma {sigma}")
    fig.tight_layout()
    fig.savefig(png, format="png")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
