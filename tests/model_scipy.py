#!/usr/bin/env python3
"""Independent evaluation of the two-pole op-amp model with scipy.signal.

Usage: model_scipy.py A0 WP1 WP2 BETA [TOLERANCE]
(poles in rad/s; TOLERANCE of the settling band, default 1e-3).

Open loop H(s) = A0*WP1*WP2 / ((s + WP1)(s + WP2)) as a scipy.signal
TransferFunction. Prints "name value" lines:
  crossover     rad/s where |BETA*H(jw)| = 1: brentq on log|BETA*H(jw)| over
                log w, H(jw) from scipy.signal.freqresp
  phase_margin  degrees: 180 plus the unwrapped phase of H (np.unwrap over
                a log grid from far below the poles up to the crossover)
  settling      s: step response of T = H/(2 + H) by scipy.signal.step on a
                uniform grid of 100001 points; the last sample outside
                TOLERANCE*|final| and the next one, the exit between them by
                linear interpolation; the grid's end is doubled until the
                exit lies in its first half. Final value = T(0).
Time is simulated in units of 1/w0, w0 = sqrt(WP1*WP2) (the poles divided by
w0), and scaled back.
Any failure exits non-zero.
"""
import sys

import numpy as np
from scipy import optimize, signal

GRID_POINTS = 100001


def open_loop(a0, wp1, wp2):
    den = np.polymul([1.0, wp1], [1.0, wp2])
    return signal.TransferFunction([a0 * wp1 * wp2], den)


def closed_loop(h):
    """T = H/(2 + H) = N/(2D + N) for H = N/D."""
    num = np.atleast_1d(np.squeeze(h.num))
    den = np.atleast_1d(np.squeeze(h.den))
    return signal.TransferFunction(num, np.polyadd(2.0 * den, num))


def response(h, w):
    _, values = signal.freqresp(h, w=np.atleast_1d(w))
    return values


def crossover(h, beta, wp1, wp2):
    def excess(log_w):
        return np.log(abs(beta * response(h, np.exp(log_w))[0]))

    lo = np.log(min(wp1, wp2) * 1e-6)
    if excess(lo) <= 0:
        raise SystemExit("model_scipy: |beta*H| is not above 1 at low frequency: no crossover")
    hi = np.log(max(wp1, wp2))
    while excess(hi) > 0:
        hi += np.log(10.0)
    log_wc = optimize.brentq(excess, lo, hi, xtol=1e-15, rtol=4 * np.finfo(float).eps, maxiter=500)
    return float(np.exp(log_wc))


def phase_margin(h, wc, wp1, wp2):
    w = np.logspace(np.log10(min(wp1, wp2)) - 4, np.log10(wc), 20001)
    w[-1] = wc
    phase = np.unwrap(np.angle(response(h, w)))
    return 180.0 + float(np.degrees(phase[-1]))


def last_exit(t, y, final, tolerance):
    outside = np.nonzero(np.abs(y - final) > tolerance * abs(final))[0]
    if len(outside) == 0:
        raise SystemExit("model_scipy: the step response starts inside the band")
    i = outside[-1]
    if i + 1 >= len(t):
        return None
    band = tolerance * abs(final)
    e0 = abs(y[i] - final) - band
    e1 = abs(y[i + 1] - final) - band
    return float(t[i] + (t[i + 1] - t[i]) * e0 / (e0 - e1))


def settling(a0, wp1, wp2, tolerance):
    w0 = np.sqrt(wp1 * wp2)
    t_closed = closed_loop(open_loop(a0, wp1 / w0, wp2 / w0))
    final = float(np.real(response(t_closed, 0.0)[0]))
    slowest = min(-np.real(t_closed.poles))
    end = 4.0 * np.log(1.0 / tolerance) / slowest
    for _ in range(60):
        t = np.linspace(0.0, end, GRID_POINTS)
        _, y = signal.step(t_closed, T=t)
        exit_time = last_exit(t, y, final, tolerance)
        if exit_time is not None and exit_time < end / 2:
            return exit_time / w0
        end *= 2.0
    raise SystemExit("model_scipy: no band exit found")


def main(argv):
    if len(argv) not in (5, 6):
        raise SystemExit(__doc__)
    a0, wp1, wp2, beta = (float(x) for x in argv[1:5])
    tolerance = float(argv[5]) if len(argv) == 6 else 1e-3
    h = open_loop(a0, wp1, wp2)
    wc = crossover(h, beta, wp1, wp2)
    print(f"crossover {wc!r}")
    print(f"phase_margin {phase_margin(h, wc, wp1, wp2)!r}")
    print(f"settling {float(settling(a0, wp1, wp2, tolerance))!r}")


if __name__ == "__main__":
    main(sys.argv)
