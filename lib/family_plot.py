#!/usr/bin/env python3
"""Figure of the family sweep (kosta::family::plot, `make family`).

Usage: family_plot.py FAMILY_TXT PNG

Reads family.txt (written by lib/family.tcl): one "run TEXT" line naming the
run, "limit ROW SENSE LIMIT UNIT" lines (the specification's limits of the
plotted rows, in the order of the point columns) and "point NAME CL_pF RL
VALUE..." lines ("-": not measured; RL "none": no load resistor); lines
starting with # are comments. Draws one panel per limit line against CL (log
axis), one line per load resistor, each limit as a dashed horizontal line.
Any line it cannot read, a file without run, limit or point lines, stops it
with exit code 1 and no PNG.
"""
import math
import sys

import matplotlib

matplotlib.use("Agg")  # no display on the build machines
import matplotlib.pyplot as plt  # noqa: E402
import matplotlib.ticker as ticker  # noqa: E402

TITLES = {
    "ugf": "unity-gain frequency",
    "phase_margin": "phase margin (gain of -1)",
    "dc_gain": "DC gain",
    "supply_current": "supply current at 3.3 V",
}


def number(text, where):
    if text == "-":
        return None
    value = float(text)
    if not math.isfinite(value):
        raise ValueError(f"{where}: '{text}' is not a finite number")
    return value


def read_data(path):
    run, limits, points = None, [], []
    with open(path) as fh:
        for count, line in enumerate(fh, 1):
            where = f"{path} line {count}"
            line = line.strip()
            if not line or line.startswith("#"):
                continue
            fields = line.split()
            if fields[0] == "run" and len(fields) > 1:
                run = line[4:]
            elif fields[0] == "limit" and len(fields) == 5:
                limits.append((fields[1], fields[2].replace("_", " "), float(fields[3]), fields[4]))
            elif fields[0] == "point" and len(fields) == 4 + len(limits) and limits:
                values = [number(v, where) for v in fields[4:]]
                points.append((fields[1], float(fields[2]), fields[3], values))
            else:
                raise ValueError(f"{where}: unparsed line '{line}'")
    if run is None or not limits or not points:
        raise ValueError(f"{path}: wants a run line, limit lines and point lines")
    return run, limits, points


def resistor_label(load_r):
    if load_r == "none":
        return "no load resistor"
    return f"{float(load_r) / 1e3:g} kOhm load resistor"


def main(argv):
    if len(argv) != 3:
        print("usage: family_plot.py FAMILY_TXT PNG", file=sys.stderr)
        return 2
    data, png = argv[1:]
    try:
        run, limits, points = read_data(data)
    except (OSError, ValueError) as problem:
        print(f"family_plot.py: {problem}", file=sys.stderr)
        return 1
    resistors = []
    for _, _, load_r, _ in points:
        if load_r not in resistors:
            resistors.append(load_r)
    columns = 2
    rows = math.ceil(len(limits) / columns)
    fig, axes = plt.subplots(rows, columns, figsize=(11, 4 * rows), dpi=100, squeeze=False)
    markers = ["o", "s", "^", "D"]
    for index, (row, sense, limit, unit) in enumerate(limits):
        ax = axes[index // columns][index % columns]
        for k, load_r in enumerate(resistors):
            series = sorted((cl, values[index]) for _, cl, r, values in points if r == load_r)
            xs = [cl for cl, v in series if v is not None]
            ys = [v for cl, v in series if v is not None]
            ax.plot(xs, ys, marker=markers[k % len(markers)], label=resistor_label(load_r))
        ax.axhline(limit, color="red", linestyle="--", linewidth=1,
                   label="sc_buffer_1p specification's limit (dashed, value in each panel's title)")
        ax.set_xscale("log")
        # Ticks at the grid's capacitances, written plainly (0.5, 1, 2 ...).
        loads = sorted({cl for _, cl, _, _ in points})
        ax.set_xticks(loads)
        ax.xaxis.set_major_formatter(ticker.FuncFormatter(lambda v, _: f"{v:g}"))
        ax.xaxis.set_minor_formatter(ticker.NullFormatter())
        if row == "dc_gain":
            # The load resistor takes the gain down by a factor: a log axis.
            ax.set_yscale("log")
            ax.yaxis.set_major_formatter(ticker.FuncFormatter(lambda v, _: f"{v:g}"))
            ax.yaxis.set_minor_formatter(ticker.FuncFormatter(lambda v, _: f"{v:g}"))
        ax.set_xlabel("load capacitance CL (pF)")
        ax.set_ylabel(f"{TITLES.get(row, row)} ({unit})")
        ax.set_title(f"{TITLES.get(row, row)}\nsc_buffer_1p specification's limit: {sense} {limit:g} {unit}",
                     fontsize=10)
        ax.grid(True, which="both", linewidth=0.3)
    for index in range(len(limits), rows * columns):
        axes[index // columns][index % columns].axis("off")
    # One legend for every panel, under them: the lines and the limit.
    handles, labels = axes[0][0].get_legend_handles_labels()
    fig.legend(handles, labels, loc="lower center", ncol=len(labels), fontsize=9)
    fig.suptitle(f"Family sweep: {run}", fontsize=9)
    fig.tight_layout(rect=(0, 0.05, 1, 0.97))
    fig.savefig(png, format="png")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
