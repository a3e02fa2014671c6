#!/usr/bin/env python3
"""Independent KOSTA figures: each figure the benches report, reached by a
second simulation with another method (the decks in tests/cases/independent/,
run in a run folder beside setup.spice and dut.spice) and computed here from
the raw data those decks write with wrdata. No ngspice meas is used; every
interpolation, integral and difference is this script's own.

  supply_current       supply_powerup.spice: a transient from power-up (vdd,
                       the reference current and the input ramped from 0 with
                       uic, no operating point); the mean of -i(vdd) over the
                       run's last third (trapezoidal integral in time /
                       duration). The mean over the middle third must agree
                       with it within 1e-5 relative, or the run did not reach
                       rest and the script fails.
  dc_gain, cmrr_dc, psrr_dc
                       dc_servo.spice: DC operating points with out held by
                       an ideal servo, nine per sweep; dVout/dVd, |dVcm/dVd|,
                       |dVdd/dVd| (Vd = v(inp) - v(inn)) from the central
                       differences over +-h and +-2h extrapolated to a step of
                       zero (Richardson: (4 D(h) - D(2h)) / 3, which removes
                       the h^2 term); CMRR and PSRR in dB. Also printed: the
                       same from +-2h and +-4h (*_wide) and at the looser
                       tolerance setting (*_loose).
  ugf                  ugf_inn_drive.spice: |v(out)/v(inn)| falls through 1
                       (log |H| linear in log f between grid points)
  phase_margin, loop_crossover, gain_margin (and *_res, resistive network)
                       loop_closed.spice: two closed-loop runs (input driven;
                       current forced into out) give the amplifier's 2-port
                       admittances, and from them and the network Bode's
                       return ratio T (see loop_figures); crossover where |T|
                       first falls through 1 (log |T| linear in log f), PM =
                       180 + phase(T) there, GM = -20 log10 |T| where the phase
                       first falls through -180 (also printed:
                       gain_margin_freq*). Printed for information only:
                       *_simple, the same from T = -H/(1+H) of the input run
                       alone, where its crossings exist
  settling_rise, settling_fall, settling_0p1, output_step_rise, output_step_fall
                       settling_gear.spice: per edge, the bench's definitions
                       on the Gear run's waveform: the final value one
                       settle_window after the edge starts, the band
                       settle_band |step|, the last exit from the band before
                       that time (linear interpolation in time); settling_0p1
                       is the larger edge; output steps are signed (final -
                       start); settle_drift_rise, settle_drift_fall: |v(out)
                       at 2 settle_window - the final value| in bands; a drift
                       of trust_band or more fails, as the bench refuses such
                       an edge
  psrr_50k             psrr_closed.spice: closed loop, A = -v(out)/v(inn) from
                       the input run, Avdd = v(out) + A v(inn) from the vdd run,
                       PSRR+ = 20 log10 |A/Avdd| at psrr_freq (dB linear in
                       log f). Also printed, as information only:
                       psrr_50k_beta_cap and psrr_50k_beta_res, the estimate
                       1/(beta |v(out)/v(vdd)|) with beta = 1/2 in the
                       capacitive and the resistive network
  zout_1k, zout_1meg, zout_10meg
                       zout_force.spice: |v(out) / i| with the current i that
                       the forcing source drives into out (log |Z| linear in
                       log f)
  noise_rms            noise_log.spice: sqrt of the integral of the density
                       squared over exactly noise_fstart..noise_fstop, each
                       grid interval taken as a power law in f (exact integral
                       of it), the ends interpolated the same way
  swing_low, swing_high
                       swing_servo.spice: the output level (the operating
                       point's own v(out)) where the 1 Hz gain |v(out)/v(inp)|
                       crosses swing_gain, log |gain| linear in the level;
                       swing_low from vss, swing_high from vsup

  offset_sys           offset_follower.spice: the block as a unity-gain
                       follower (out tied to inn), five operating points with
                       inp at vcm and vcm +- 1, 2 mV; at inp = vcm the error
                       v(inp) - v(out) divided by the follower's gain g =
                       dVout/dVin ((4 D(1) - D(2)) / 3 of the central
                       differences D(k) over +-k steps, as for the dc group).
                       Also printed: offset_follower_gain (g) and
                       offset_sys_uncorrected (the error alone)

Bench conditions (step_start, settle_window, ...) are read from the run
folder's setup.spice (.param lines).

Figure groups, one deck each (GROUPS below): supply, dc, ugf, loop,
settling, psrr, zout, noise, swing, offset.

Usage: independent_figures.py RUN_FOLDER [GROUP ...]   (the named groups, or
every group when none is named; prints "name value" lines; exits non-zero with
a message naming the file on a missing or garbled raw file of a group it
computes, and exits 2 on a group it does not know)
"""
import math
import re
import sys
from pathlib import Path

import numpy as np


class Failure(Exception):
    pass


# --- reading -----------------------------------------------------------------

def read_params(run):
    path = run / "setup.spice"
    if not path.is_file():
        raise Failure(f"{path}: missing (not a run folder of kosta::sim::prepare_run)")
    params = {}
    for line in path.read_text().splitlines():
        m = re.match(r"^\.param\s+(.*)$", line.strip(), re.IGNORECASE)
        if not m:
            continue
        for name, value in re.findall(r"(\w+)\s*=\s*(\S+)", m.group(1)):
            try:
                params[name.lower()] = float(value)
            except ValueError:
                pass
    return params


def param(params, name):
    if name not in params:
        raise Failure(f"setup.spice: .param {name} missing")
    return params[name]


def read_raw(run, name, deck):
    """A wrdata file written with wr_vecnames and wr_singlescale: a header of
    names (a complex vector's name twice, real then imaginary), then rows of
    numbers. Returns {name: real or complex numpy array}."""
    path = run / name
    if not path.is_file():
        raise Failure(f"raw file {path} is missing (deck {deck} did not run or did not finish)")
    lines = [(number, line) for number, line in enumerate(path.read_text().splitlines(), 1) if line.strip()]
    if not lines:
        raise Failure(f"raw file {path} is empty (deck {deck})")
    header = lines[0][1].split()
    try:
        [float(f) for f in header]
    except ValueError:
        pass
    else:
        raise Failure(f"raw file {path} line {lines[0][0]}: numbers where the header of names "
                      f"(wr_vecnames) belongs (deck {deck})")
    rows = []
    for number, line in lines[1:]:
        fields = line.split()
        try:
            values = [float(f) for f in fields]
        except ValueError:
            raise Failure(f"raw file {path} line {number}: not a number row: {line.strip()!r}")
        if len(values) != len(header) or not all(math.isfinite(v) for v in values):
            raise Failure(f"raw file {path} line {number}: {len(values)} numbers for "
                          f"{len(header)} columns or a value not finite: {line.strip()!r}")
        rows.append(values)
    if not rows:
        raise Failure(f"raw file {path}: header but no data rows (deck {deck})")
    data = np.array(rows)
    columns = {}
    for index, vec in enumerate(header):
        columns.setdefault(vec, []).append(index)
    table = {}
    for vec, idx in columns.items():
        if len(idx) == 1:
            table[vec] = data[:, idx[0]]
        elif len(idx) == 2:
            table[vec] = data[:, idx[0]] + 1j * data[:, idx[1]]
        else:
            raise Failure(f"raw file {path}: column {vec} appears {len(idx)} times")
    return path, table


def vector(path, table, name, count=None):
    if name not in table:
        raise Failure(f"raw file {path}: column {name} missing (has {', '.join(table)})")
    values = table[name]
    if count is not None and len(values) != count:
        raise Failure(f"raw file {path}: {len(values)} rows, expected {count}")
    return values


def increasing(path, x):
    if len(x) < 2 or np.any(np.diff(x) <= 0):
        raise Failure(f"raw file {path}: its scale does not increase strictly")


# --- interpolation -------------------------------------------------------------

def loglog_at(path, f, y, f0):
    """|y| at f0, log |y| linear in log f between the two grid points around f0."""
    increasing(path, f)
    if not f[0] <= f0 <= f[-1]:
        raise Failure(f"raw file {path}: {f0:g} Hz outside its grid {f[0]:g}..{f[-1]:g} Hz")
    return 10 ** np.interp(math.log10(f0), np.log10(f), np.log10(np.abs(y)))


def first_fall_through(x, y, level):
    """The first i with y[i-1] >= level > y[i], or None."""
    for i in range(1, len(y)):
        if y[i - 1] >= level > y[i]:
            return i
    return None


def cross_log(f, mag, i, level):
    """log f at which log mag reaches level between grid points i-1 and i."""
    x0, x1 = math.log10(f[i - 1]), math.log10(f[i])
    y0, y1 = math.log10(mag[i - 1]), math.log10(mag[i])
    return x0 + (math.log10(level) - y0) * (x1 - x0) / (y1 - y0)


# --- figures --------------------------------------------------------------------

def trapezoid_mean(time, values):
    """The mean of values over time (trapezoidal integral / duration)."""
    return float(np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(time))) / (time[-1] - time[0])


def supply_current(run):
    path, t = read_raw(run, "indep_supply.txt", "supply_powerup.spice")
    time = vector(path, t, "time")
    idd = vector(path, t, "idd")
    increasing(path, time)
    end = time[-1]
    late = time >= 2 * end / 3
    middle = (time >= end / 3) & (time <= 2 * end / 3)
    if np.count_nonzero(late) < 10 or np.count_nonzero(middle) < 10:
        raise Failure(f"raw file {path}: fewer than 10 points in a third of the run")
    current = trapezoid_mean(time[late], idd[late])
    earlier = trapezoid_mean(time[middle], idd[middle])
    # The power-up must have reached rest: the two thirds' means agree.
    if abs(earlier - current) > 1e-5 * abs(current):
        raise Failure(f"raw file {path}: not at rest: mean -i(vdd) {earlier:.9g} A over the middle third, "
                      f"{current:.9g} A over the last")
    return {"supply_current": current}


def dc_figures(run):
    """Each sweep holds 9 operating points, the nominal one in the middle and
    steps of h to either side. D(k) is the central difference over +-k steps;
    a figure is (4 D(1) - D(2)) / 3, its _wide twin (4 D(2) - D(4)) / 3."""
    out = {}
    for setting, suffix in (("2", ""), ("1", "_loose")):
        slopes = {}
        for sweep in ("target", "cm", "vdd"):
            path, t = read_raw(run, f"indep_dc_{sweep}_{setting}.txt", "dc_servo.spice")
            vout = vector(path, t, "v(out)", 9)
            vinp = vector(path, t, "v(inp)", 9)
            vinn = vector(path, t, "v(inn)", 9)
            vdd = vector(path, t, "v(vdd)", 9)
            vd = vinp - vinn
            moved = {"target": vout, "cm": vinp, "vdd": vdd}[sweep]
            centre = 4
            diff = {}
            for k in (1, 2, 4):
                dvd = vd[centre + k] - vd[centre - k]
                if dvd == 0:
                    raise Failure(f"raw file {path}: Vd does not move over the sweep")
                diff[k] = (moved[centre + k] - moved[centre - k]) / dvd
            slopes[sweep] = (4 * diff[1] - diff[2]) / 3
            slopes[sweep + "_wide"] = (4 * diff[2] - diff[4]) / 3
        for span in ("", "_wide"):
            if span and suffix:
                continue
            out["dc_gain" + span + suffix] = slopes["target" + span]
            out["cmrr_dc" + span + suffix] = 20 * math.log10(abs(slopes["cm" + span]))
            out["psrr_dc" + span + suffix] = 20 * math.log10(abs(slopes["vdd" + span]))
    return out


def ugf(run):
    path, t = read_raw(run, "indep_ugf.txt", "ugf_inn_drive.spice")
    f = vector(path, t, "frequency")
    increasing(path, f)
    mag = np.abs(vector(path, t, "h"))
    i = first_fall_through(f, mag, 1.0)
    if i is None:
        raise Failure(f"raw file {path}: |v(out)/v(inn)| never falls through 1")
    return {"ugf": 10 ** cross_log(f, mag, i, 1.0)}


def loop_margins(path, f, loop):
    """Phase margin, crossover, gain margin and its frequency of a loop gain
    sampled on the grid f (positive real at low frequency for negative
    feedback). Returns a dict; a margin whose crossing is not on the grid is
    left out."""
    mag = np.abs(loop)
    phase = np.degrees(np.unwrap(np.angle(loop)))
    # The unwrapped phase is shifted by whole turns to start within (-180, 180].
    phase -= 360 * math.ceil((phase[0] - 180) / 360)
    lf = np.log10(f)
    out = {}
    i = first_fall_through(f, mag, 1.0)
    if i is not None:
        lfc = cross_log(f, mag, i, 1.0)
        out["phase_margin"] = 180.0 + np.interp(lfc, lf[i - 1:i + 1], phase[i - 1:i + 1])
        out["loop_crossover"] = 10 ** lfc
    j = first_fall_through(f, phase, -180.0)
    if j is not None:
        lf180 = lf[j - 1] + (-180.0 - phase[j - 1]) * (lf[j] - lf[j - 1]) / (phase[j] - phase[j - 1])
        out["gain_margin"] = -20 * np.interp(lf180, lf[j - 1:j + 1], np.log10(mag[j - 1:j + 1]))
        out["gain_margin_freq"] = 10 ** lf180
    return out


def loop_figures(run, params, network, suffix):
    """Loop gain from the two closed-loop runs of loop_closed.spice.
    Run a (input driven) and run b (current forced into out) give, per
    frequency, two sets of port voltages (v1 = v(inn), v2 = v(out)) and port
    currents into the amplifier (i1, i2); the amplifier's admittances follow as
    [[y11 y12] [y21 y22]] = I V^-1. With the network's admittances Yin, Yf
    (cnet, rnet or rres of setup.spice) and the load's YL = i_load / v(out),
    Bode's return ratio of y21 is
        T = y21 (Yf - y12) / ((Yin + Yf + y11)(YL + Yf + y22) - Yf (Yf - y12)),
    positive at DC for negative feedback (1 + T is the ratio of the circuit's
    determinant to its determinant with y21 = 0). Run a alone also gives the
    simple estimate T = -H/(1+H), H = v(out)/v(in), printed as *_simple
    where its crossings exist."""
    deck = "loop_closed.spice"
    path_a, a = read_raw(run, f"indep_loop_{network}_a.txt", deck)
    path_b, b = read_raw(run, f"indep_loop_{network}_b.txt", deck)
    f = vector(path_a, a, "frequency")
    increasing(path_a, f)
    if not np.array_equal(vector(path_b, b, "frequency"), f):
        raise Failure(f"raw file {path_b}: frequency grid differs from {path_a}")
    names = ("vi", "v1", "v2", "i1", "i2", "il")
    ra = {n: vector(path_a, a, n) for n in names}
    rb = {n: vector(path_b, b, n) for n in names}
    for path, r in ((path_a, ra), (path_b, rb)):
        if not all(np.iscomplexobj(r[n]) for n in names):
            raise Failure(f"raw file {path}: expected complex columns {', '.join(names)}")
    omega = 2 * np.pi * f
    if network == "cap":
        y_net = 1 / param(params, "rnet") + 1j * omega * param(params, "cnet")
    else:
        y_net = np.full(len(f), 1 / param(params, "rres"), dtype=complex)
    y_in = y_f = y_net
    y_load = ra["il"] / ra["v2"]
    det = ra["v1"] * rb["v2"] - rb["v1"] * ra["v2"]
    if np.any(det == 0):
        raise Failure(f"raw files {path_a}, {path_b}: the two runs' port voltages are not independent")
    y11 = (ra["i1"] * rb["v2"] - rb["i1"] * ra["v2"]) / det
    y12 = (rb["i1"] * ra["v1"] - ra["i1"] * rb["v1"]) / det
    y21 = (ra["i2"] * rb["v2"] - rb["i2"] * ra["v2"]) / det
    y22 = (rb["i2"] * ra["v1"] - ra["i2"] * rb["v1"]) / det
    loop = y21 * (y_f - y12) / ((y_in + y_f + y11) * (y_load + y_f + y22) - y_f * (y_f - y12))
    margins = loop_margins(path_a, f, loop)
    for name in ("phase_margin", "loop_crossover", "gain_margin"):
        if name not in margins:
            raise Failure(f"raw files {path_a}, {path_b}: no {name} (its crossing is not on the grid)")
    h = ra["v2"] / ra["vi"]
    simple = loop_margins(path_a, f, -h / (1 + h))
    out = {name + suffix: value for name, value in margins.items()}
    out.update({name + suffix + "_simple": value for name, value in simple.items()})
    return out


def settling(run, params):
    """Per edge, the bench's definitions (benches/settling.spice) on the Gear
    run's waveform: the final value one settle_window after the edge starts,
    the band settle_band |step| around it, the last exit from the band before
    that time; the drift from one window to two, in bands."""
    path, t = read_raw(run, "indep_settling.txt", "settling_gear.spice")
    time = vector(path, t, "time")
    vout = vector(path, t, "vout")
    increasing(path, time)
    start = param(params, "step_start")
    window = param(params, "settle_window")
    band_fraction = param(params, "settle_band")
    trust = param(params, "trust_band")
    out = {}
    for edge, t_edge in (("rise", start), ("fall", start + 2 * window)):
        t_final = t_edge + window
        t_hold = t_edge + 2 * window
        if time[-1] < t_hold:
            raise Failure(f"raw file {path}: ends at {time[-1]:g} s, before the {edge} hold ends ({t_hold:g} s)")
        v_start = float(np.interp(t_edge, time, vout))
        v_final = float(np.interp(t_final, time, vout))
        step = v_final - v_start
        band = band_fraction * abs(step)
        inside = (time > t_edge) & (time < t_final)
        tt = np.concatenate(([t_edge], time[inside], [t_final]))
        dev = np.abs(np.concatenate(([v_start], vout[inside], [v_final])) - v_final) - band
        outside = np.nonzero(dev > 0)[0]
        if len(outside) == 0:
            raise Failure(f"raw file {path}: {edge} edge: v(out) never leaves the band")
        k = outside[-1]
        if k == len(tt) - 1:
            raise Failure(f"raw file {path}: {edge} edge: v(out) is outside the band at the final value's time")
        t_cross = tt[k] + (tt[k + 1] - tt[k]) * dev[k] / (dev[k] - dev[k + 1])
        drift = abs(float(np.interp(t_hold, time, vout)) - v_final) / band
        if drift >= trust:
            raise Failure(f"raw file {path}: {edge} edge: v(out) moved by {drift:g} bands between one and two "
                          f"windows (trust_band {trust:g})")
        out["settling_" + edge] = t_cross - t_edge
        out["output_step_" + edge] = step
        out["settle_drift_" + edge] = drift
    out["settling_0p1"] = max(out["settling_rise"], out["settling_fall"])
    return out


def psrr_50k(run, params):
    f0 = param(params, "psrr_freq")
    path_in, t_in = read_raw(run, "indep_psrr_in.txt", "psrr_closed.spice")
    path_dd, t_dd = read_raw(run, "indep_psrr_vdd.txt", "psrr_closed.spice")
    path_rr, t_rr = read_raw(run, "indep_psrr_vdd_res.txt", "psrr_closed.spice")
    f = vector(path_in, t_in, "frequency")
    for path, t in ((path_dd, t_dd), (path_rr, t_rr)):
        if not np.array_equal(vector(path, t, "frequency"), f):
            raise Failure(f"raw file {path}: frequency grid differs from {path_in}")
    a = -vector(path_in, t_in, "vo") / vector(path_in, t_in, "vn")
    a_vdd = vector(path_dd, t_dd, "vo") + a * vector(path_dd, t_dd, "vn")
    beta = 0.5
    return {
        "psrr_50k": 20 * math.log10(loglog_at(path_dd, f, a / a_vdd, f0)),
        "psrr_50k_beta_cap": 20 * math.log10(1 / (beta * loglog_at(path_dd, f, vector(path_dd, t_dd, "vo"), f0))),
        "psrr_50k_beta_res": 20 * math.log10(1 / (beta * loglog_at(path_rr, f, vector(path_rr, t_rr, "vo"), f0))),
    }


def zout(run, params):
    path, t = read_raw(run, "indep_zout.txt", "zout_force.spice")
    f = vector(path, t, "frequency")
    z = vector(path, t, "vo") / vector(path, t, "iin")
    return {name: loglog_at(path, f, z, param(params, key))
            for name, key in (("zout_1k", "zout_f1"), ("zout_1meg", "zout_f2"), ("zout_10meg", "zout_f3"))}


def power_law_integral(f1, s1, f2, s2):
    """Integral over f1..f2 of s(f) = s1 (f/f1)^a through (f2, s2)."""
    ratio = f2 / f1
    a = math.log(s2 / s1) / math.log(ratio)
    if abs(a + 1) < 1e-9:
        return s1 * f1 * math.log(ratio)
    return s1 * f1 * (ratio ** (a + 1) - 1) / (a + 1)


def noise_rms(run, params):
    path, t = read_raw(run, "indep_noise.txt", "noise_log.spice")
    f = vector(path, t, "frequency")
    increasing(path, f)
    density = vector(path, t, "onoise_spectrum")
    if np.any(density <= 0):
        raise Failure(f"raw file {path}: a noise density that is not positive")
    s = density ** 2
    lo, hi = param(params, "noise_fstart"), param(params, "noise_fstop")
    if not (f[0] < lo and f[-1] > hi):
        raise Failure(f"raw file {path}: grid {f[0]:g}..{f[-1]:g} Hz does not extend past {lo:g}..{hi:g} Hz")
    inner = (f > lo) & (f < hi)
    ff = np.concatenate(([lo], f[inner], [hi]))
    ss = np.concatenate(([loglog_at(path, f, s, lo)], s[inner], [loglog_at(path, f, s, hi)]))
    total = sum(power_law_integral(ff[k], ss[k], ff[k + 1], ss[k + 1]) for k in range(len(ff) - 1))
    return {"noise_rms": math.sqrt(total)}


def swing(run, params):
    path, t = read_raw(run, "indep_swing.txt", "swing_servo.spice")
    level = vector(path, t, "out_dc")
    side_of = vector(path, t, "side_of")
    gain = np.hypot(vector(path, t, "gain_re"), vector(path, t, "gain_im"))
    vsup = param(params, "vsup")
    target = param(params, "swing_gain")
    out = {}
    for side, tag in (("low", 0), ("high", 1)):
        pick = side_of == tag
        x, g = level[pick], gain[pick]
        order = np.argsort(x)
        x, g = x[order], g[order]
        # Low side: the gain rises through the target as the level leaves vss;
        # high side: it falls through it as the level nears vdd.
        if side == "high":
            x, g = x[::-1], g[::-1]
        hits = [i for i in range(1, len(g)) if g[i - 1] < target <= g[i]]
        if len(hits) != 1:
            raise Failure(f"raw file {path}: the {side} levels cross |gain| = {target:g} "
                          f"{len(hits)} times (want once)")
        i = hits[0]
        y0, y1 = math.log10(g[i - 1]), math.log10(g[i])
        at = x[i - 1] + (math.log10(target) - y0) * (x[i] - x[i - 1]) / (y1 - y0)
        out["swing_" + side] = at if side == "low" else vsup - at
    return out


def offset_sys(run, params):
    """The follower's five operating points: inp at vcm in the middle, steps
    of h to either side. offset_sys = (v(inp) - v(out)) / g at the middle,
    g = (4 D(1) - D(2)) / 3 with D(k) the central difference of v(out) over
    v(inp) across +-k steps."""
    path, t = read_raw(run, "indep_offset.txt", "offset_follower.spice")
    vinp = vector(path, t, "v(inp)", 5)
    vout = vector(path, t, "v(out)", 5)
    increasing(path, vinp)
    vcm = param(params, "vcm")
    centre = 2
    if abs(vinp[centre] - vcm) > 1e-9:
        raise Failure(f"raw file {path}: the middle point has v(inp) {vinp[centre]:.12g} V, not vcm {vcm:g} V")
    steps = np.diff(vinp)
    if np.any(np.abs(steps - steps[0]) > 1e-9 * abs(steps[0])):
        raise Failure(f"raw file {path}: the sweep's steps are not equal")
    diff = {k: (vout[centre + k] - vout[centre - k]) / (vinp[centre + k] - vinp[centre - k]) for k in (1, 2)}
    gain = (4 * diff[1] - diff[2]) / 3
    # A follower's gain is 1 within 1/A and Acm/A: anything far from it is no
    # follower (a broken loop, a rail).
    if not 0.9 < gain < 1.1:
        raise Failure(f"raw file {path}: follower gain {gain:.6g}, not near 1: the loop is not a follower")
    error = vinp[centre] - vout[centre]
    return {"offset_sys": error / gain, "offset_follower_gain": gain, "offset_sys_uncorrected": error}


# Group -> the function that computes its figures from a run folder and the
# parameters of its setup.spice.
GROUPS = {
    "supply": lambda run, params: supply_current(run),
    "dc": lambda run, params: dc_figures(run),
    "ugf": lambda run, params: ugf(run),
    "loop": lambda run, params: {**loop_figures(run, params, "cap", ""),
                                 **loop_figures(run, params, "res", "_res")},
    "settling": settling,
    "psrr": psrr_50k,
    "zout": zout,
    "noise": noise_rms,
    "swing": swing,
    "offset": offset_sys,
}


def main():
    if len(sys.argv) < 2:
        sys.stderr.write(__doc__)
        return 2
    run = Path(sys.argv[1])
    groups = sys.argv[2:] or list(GROUPS)
    unknown = [g for g in groups if g not in GROUPS]
    if unknown:
        sys.stderr.write(f"independent_figures: unknown group(s) {', '.join(unknown)} "
                         f"(known: {', '.join(GROUPS)})\n")
        return 2
    try:
        params = read_params(run)
        figures = {}
        for group in groups:
            figures.update(GROUPS[group](run, params))
    except Failure as failure:
        sys.stderr.write(f"independent_figures: {failure}\n")
        return 1
    for name, value in figures.items():
        print(f"{name} {float(value):.9g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
