#!/usr/bin/env python3
"""Post-processing check of KOSTA bench figures: recomputes them from the raw
data the benches themselves write with wrdata (no ngspice meas, no Tcl). It
re-reads the same simulation, so it checks the benches' measurement code only,
not the figures; tests/independent_figures.py does that with other decks.

  dc_gain         |v(out)| at the first point of the open-loop AC sweep
  ugf             frequency where |v(out)| first falls through 1, interpolated
                  linearly in log|H| against log f (ngspice meas interpolates
                  linearly in f and |H|: a second method)
  supply_current  minus the vdd source's branch current, read from op_raw.txt
  supply_current_kcl  (schematic runs, where op_devices_raw.txt exists) KCL at
                  vdd: the sum of the drain currents of the PMOS devices whose
                  source is vdd (M6, M7, M8), a second method
  phase_margin, loop_crossover, gain_margin (and *_res): from the loop gain T
                  (loop_gain_raw.txt, loop_gain_res_raw.txt): |T| through 1
                  and the unwrapped phase through -180 degrees, log-f interpolation
  settling_rise, settling_fall, settling_0p1: from v(out) (settling_raw.txt)
                  and the conditions in setup.spice: last sample outside the
                  band, linear interpolation to the band
  cmrr_dc, psrr_dc, psrr_50k: the ratios at low_freq and psrr_freq, log-f
                  interpolation (cmrr_raw.txt, psrr_raw.txt)
  zout_1k, zout_1meg, zout_10meg: |v(out)| at zout_f1..3 (zout_raw.txt)
  noise_rms       trapezoid integral of the density squared (noise_raw.txt)
  swing_low, swing_high: central differences of v(out) over vd on the bench's
    two fine sweeps (swing_low_raw.txt, swing_high_raw.txt)

Usage: recompute_figures.py RUN_FOLDER   (prints "name value" lines). Every
raw file is required; op_devices_raw.txt only where the folder holds the
op_devices bench (the schematic view). A missing or garbled file is an error.
"""
import math
import sys
from pathlib import Path


def read_columns(path):
    if not path.is_file():
        raise SystemExit(f"{path}: raw data file is missing")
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


def columns(path, count):
    rows = read_columns(path)
    if any(len(r) != count for r in rows):
        raise SystemExit(f"{path}: expected {count} columns in every row")
    return rows


def open_loop_figures(path):
    rows = columns(path, 3)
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


def conditions(run):
    """The .param name=value lines of the run folder's setup.spice."""
    values = {}
    path = run / "setup.spice"
    if not path.is_file():
        raise SystemExit(f"{path}: the run folder's setup.spice is missing")
    for line in path.read_text().splitlines():
        if line.startswith(".param "):
            for item in line.split()[1:]:
                name, _, value = item.partition("=")
                try:
                    values[name] = float(value)
                except ValueError:
                    raise SystemExit(f"{path}: parameter {name} is not a number: {value!r}")
    return values


def log_interp(freq, values, at):
    """values (list) at frequency at, linear in log f."""
    for i in range(1, len(freq)):
        if freq[i - 1] <= at <= freq[i]:
            x = (math.log10(at) - math.log10(freq[i - 1])) / (math.log10(freq[i]) - math.log10(freq[i - 1]))
            return values[i - 1] + x * (values[i] - values[i - 1])
    raise SystemExit(f"frequency {at} is outside the sweep {freq[0]}..{freq[-1]}")


def loop_figures(path):
    rows = columns(path, 3)
    freq = [r[0] for r in rows]
    mag = [math.hypot(r[1], r[2]) for r in rows]
    phase, previous = [], None
    for r in rows:
        angle = math.degrees(math.atan2(r[2], r[1]))
        if previous is not None:
            while angle - previous > 180:
                angle -= 360
            while angle - previous < -180:
                angle += 360
        phase.append(angle)
        previous = angle
    fc = pm = None
    for i in range(1, len(mag)):
        if mag[i - 1] >= 1.0 > mag[i]:
            x = -math.log10(mag[i - 1]) / (math.log10(mag[i]) - math.log10(mag[i - 1]))
            fc = 10 ** (math.log10(freq[i - 1]) + x * (math.log10(freq[i]) - math.log10(freq[i - 1])))
            pm = 180 + phase[i - 1] + x * (phase[i] - phase[i - 1])
            break
    if fc is None:
        raise SystemExit(f"{path}: |T| never falls through 1")
    for i in range(1, len(phase)):
        if phase[i - 1] > -180 >= phase[i]:
            x = (-180 - phase[i - 1]) / (phase[i] - phase[i - 1])
            logmag = math.log10(mag[i - 1]) + x * (math.log10(mag[i]) - math.log10(mag[i - 1]))
            return pm, fc, -20 * logmag
    raise SystemExit(f"{path}: the phase of T never reaches -180 degrees")


def settling_figures(path, cond):
    rows = columns(path, 2)
    t = [r[0] for r in rows]
    v = [r[1] for r in rows]

    def value_at(at):
        for i in range(1, len(t)):
            if t[i - 1] <= at <= t[i]:
                return v[i - 1] + (at - t[i - 1]) / (t[i] - t[i - 1]) * (v[i] - v[i - 1])
        raise SystemExit(f"{path}: time {at} outside the transient")

    result = {}
    window = cond["settle_window"]
    for name, start in (("rise", cond["step_start"]), ("fall", cond["step_start"] + 2 * window)):
        final = value_at(start + window)
        band = cond["settle_band"] * abs(final - value_at(start))
        last = None
        for i in range(1, len(t)):
            if start <= t[i] <= start + window and abs(v[i - 1] - final) > band >= abs(v[i] - final):
                d0, d1 = abs(v[i - 1] - final), abs(v[i] - final)
                last = t[i - 1] + (d0 - band) / (d0 - d1) * (t[i] - t[i - 1])
        if last is None:
            raise SystemExit(f"{path}: the {name} edge never enters its band")
        result[name] = last - start
    return result


def ratio_figure(path, at):
    rows = columns(path, 4)
    freq = [r[0] for r in rows]
    ratio = [r[1] / r[3] for r in rows]
    return 20 * math.log10(log_interp(freq, ratio, at))


def noise_figure(path):
    rows = columns(path, 2)
    total = 0.0
    for a, b in zip(rows, rows[1:]):
        total += (a[1] ** 2 + b[1] ** 2) / 2 * (b[0] - a[0])
    return math.sqrt(total)


def swing_level(path, gain_limit, side):
    """The level of out where |dVout/dVin| first rises through gain_limit
    (side "low") or last falls through it (side "high") on one fine sweep."""
    rows = columns(path, 2)
    vd = [r[0] for r in rows]
    out = [r[1] for r in rows]
    gain = [abs((out[i + 1] - out[i - 1]) / (vd[i + 1] - vd[i - 1])) for i in range(1, len(vd) - 1)]
    level = out[1:-1]
    found = None
    for i in range(1, len(gain)):
        x = None if gain[i] == gain[i - 1] else (gain_limit - gain[i - 1]) / (gain[i] - gain[i - 1])
        if x is None or not 0 <= x <= 1:
            continue
        crossing = level[i - 1] + x * (level[i] - level[i - 1])
        if side == "low" and found is None and gain[i - 1] < gain_limit <= gain[i]:
            found = crossing
        if side == "high" and gain[i - 1] >= gain_limit > gain[i]:
            found = crossing
    if found is None:
        raise SystemExit(f"{path}: |dVout/dVin| does not cross {gain_limit} on the {side} side")
    return found


def swing_figures(run, vsup, gain_limit):
    low = swing_level(run / "swing_low_raw.txt", gain_limit, "low")
    high = swing_level(run / "swing_high_raw.txt", gain_limit, "high")
    return low, vsup - high


def bench_figures(run):
    cond = conditions(run)
    for raw, suffix in (("loop_gain_raw.txt", ""), ("loop_gain_res_raw.txt", "_res")):
        pm, fc, gm = loop_figures(run / raw)
        print(f"phase_margin{suffix} {pm:.9g}")
        print(f"loop_crossover{suffix} {fc:.9g}")
        print(f"gain_margin{suffix} {gm:.9g}")
    edges = settling_figures(run / "settling_raw.txt", cond)
    print(f"settling_rise {edges['rise']:.9g}")
    print(f"settling_fall {edges['fall']:.9g}")
    print(f"settling_0p1 {max(edges.values()):.9g}")
    print(f"cmrr_dc {ratio_figure(run / 'cmrr_raw.txt', cond['low_freq']):.9g}")
    print(f"psrr_dc {ratio_figure(run / 'psrr_raw.txt', cond['low_freq']):.9g}")
    print(f"psrr_50k {ratio_figure(run / 'psrr_raw.txt', cond['psrr_freq']):.9g}")
    rows = columns(run / "zout_raw.txt", 3)
    freq = [r[0] for r in rows]
    mag = [math.hypot(r[1], r[2]) for r in rows]
    for name, key in (("zout_1k", "zout_f1"), ("zout_1meg", "zout_f2"), ("zout_10meg", "zout_f3")):
        print(f"{name} {log_interp(freq, mag, cond[key]):.9g}")
    print(f"noise_rms {noise_figure(run / 'noise_raw.txt'):.9g}")
    low, high = swing_figures(run, cond["vsup"], cond["swing_gain"])
    print(f"swing_low {low:.9g}")
    print(f"swing_high {high:.9g}")


def main():
    if len(sys.argv) != 2:
        raise SystemExit(__doc__)
    run = Path(sys.argv[1])
    dc_gain, ugf = open_loop_figures(run / "ac_raw.txt")
    print(f"dc_gain {dc_gain:.9g}")
    print(f"ugf {ugf:.9g}")
    print(f"supply_current {supply_current(run / 'op_raw.txt'):.9g}")
    if (run / "op_devices.spice").exists():
        print(f"supply_current_kcl {supply_current_kcl(run / 'op_devices_raw.txt'):.9g}")
    bench_figures(run)


if __name__ == "__main__":
    main()
