#!/usr/bin/env python3
"""Independent recomputation of KOSTA bench figures from the raw data the
benches write with wrdata (no ngspice meas, no Tcl):

  dc_gain         |v(out)| at the first point of the open-loop AC sweep
  ugf             frequency where |v(out)| first falls through 1, interpolated
                  linearly in log|H| against log f (ngspice meas interpolates
                  linearly in f and |H|: a second method)
  supply_current  minus the vdd source's branch current, read from op_raw.txt
  supply_current_kcl  (schematic runs, where op_devices_raw.txt exists) KCL at
                  vdd: the sum of the drain currents of the PMOS devices whose
                  source is vdd (M6, M7, M8), a second method

Usage: recompute_figures.py RUN_FOLDER   (prints "name value" lines)
"""
import math
import sys
from pathlib import Path


def read_columns(path):
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        try:
            rows.append([float(f) for f in fields])
        except ValueError:
            raise SystemExit(f"{path} line {number}: not a number row: {line!r}")
    if not rows:
        raise SystemExit(f"{path}: no data rows")
    return rows


def open_loop_figures(path):
    rows = read_columns(path)
    if any(len(r) != 3 for r in rows):
        raise SystemExit(f"{path}: expected frequency, real, imaginary columns")
    freq = [r[0] for r in rows]
    mag = [math.hypot(r[1], r[2]) for r in rows]
    dc_gain = mag[0]
    for i in range(1, len(mag)):
        if mag[i - 1] >= 1.0 > mag[i]:
            x0, x1 = math.log10(freq[i - 1]), math.log10(freq[i])
            y0, y1 = math.log10(mag[i - 1]), math.log10(mag[i])
            ugf = 10 ** (x0 + (0.0 - y0) * (x1 - x0) / (y1 - y0))
            return dc_gain, ugf
    raise SystemExit(f"{path}: |v(out)| never falls through 1")


def named_row(path):
    lines = [l for l in path.read_text().splitlines() if l.strip()]
    if len(lines) < 2:
        raise SystemExit(f"{path}: header or data row missing")
    names = lines[0].split()
    try:
        values = [float(v) for v in lines[1].split()]
    except ValueError:
        raise SystemExit(f"{path}: data row is not numbers: {lines[1]!r}")
    if len(names) != len(values):
        raise SystemExit(f"{path}: header and data row differ in length")
    return dict(zip(names, values))


def column(table, name, path):
    if name not in table:
        raise SystemExit(f"{path}: column {name} missing")
    return table[name]


def supply_current(path):
    return -column(named_row(path), "vdd_branch", path)


def supply_current_kcl(path):
    table = named_row(path)
    return sum(column(table, name, path) for name in ("id_m6", "id_m7", "id_m8"))


def main():
    if len(sys.argv) != 2:
        raise SystemExit(__doc__)
    run = Path(sys.argv[1])
    dc_gain, ugf = open_loop_figures(run / "ac_raw.txt")
    print(f"dc_gain {dc_gain:.9g}")
    print(f"ugf {ugf:.9g}")
    print(f"supply_current {supply_current(run / 'op_raw.txt'):.9g}")
    devices = run / "op_devices_raw.txt"
    if devices.exists():
        print(f"supply_current_kcl {supply_current_kcl(devices):.9g}")


if __name__ == "__main__":
    main()
