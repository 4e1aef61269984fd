"""The fractional-N mode's quantization jitter by its equation (a budget beside the model's run).

The modulator is a MASH 1-1 (second order): the feedback edge k leaves the ideal clock by
e_k oscillator periods, e_k = (1 - z^-1) q_k, q the second accumulator's quantization error, taken
as white and uniform over one LSB of the modulus (variance 1/12; the LSB dither keeps it so at
1/4, 1/2 and near-integer words). Its one-sided density, periods^2/Hz, at the reference's sampling:
  S_e(f) = (1 / 12) |1 - exp(-j 2 pi f / fref)|^2 (2 / fref) = (1 / 12) 4 sin^2(pi f / fref) (2 / fref).
The DTC on the reference path cancels g_used / g_ideal of it, T_vco e_k seconds: the detector sees
  r_k = eps T_vco e_k + u_k,      eps = g_used / g_ideal - 1,
u_k the DTC's rounding to its step D (white, uniform over one step: variance D^2 / 12), g_ideal =
T_vco / D (codes per period; D the table's step over the codes the word uses, 0..2 g), g_used the
gain the calibration holds. So the detector's timing noise is
  S_r(f) = [eps^2 T_vco^2 (1 / 12) 4 sin^2(pi f / fref) + D^2 / 12] (2 / fref)     (s^2/Hz)
and it reaches the output as a reference timing noise does, through the closed loop H (benches/
loopmath.closed_loop at the lock point: the detector's input to the output edge, H(0) = 1):
  jitter^2 = integral from 10 kHz to 25 MHz of |H(f)|^2 S_r(f) df.
Not included: the DTC's non-linearity (its steps unequal: the model's run has it, from the measured
table), the pump's non-linearity, and the calibration's own dither of g. With eps = 0 it is the
DTC's step alone, D / sqrt(12) shaped by H.
"""

import math
import os
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "benches"))

import loopmath  # noqa: E402

F_LO, F_HI = 1e4, 25e6
POINTS = 4000


def _pos(x, name, zero_ok=False):
    try:
        v = float(x)
    except (TypeError, ValueError):
        raise ValueError(f"{name}: not a number ({x!r})") from None
    if not math.isfinite(v) or v < 0 or (v == 0 and not zero_ok):
        raise ValueError(f"{name}: must be finite and {'>= 0' if zero_ok else '> 0'}, got {x!r}")
    return v


def residual_psd(f, t_vco, step, eps, fref):
    """S_r(f), s^2/Hz one-sided (module docstring)."""
    f = np.asarray(f, dtype=float)
    t_vco, step, fref = _pos(t_vco, "t_vco"), _pos(step, "step", True), _pos(fref, "fref")
    eps = float(eps)
    if not math.isfinite(eps):
        raise ValueError("eps: not finite")
    mash = eps ** 2 * t_vco ** 2 / 12 * 4 * np.sin(np.pi * f / fref) ** 2
    return (mash + step ** 2 / 12) * 2 / fref


def quant_jitter_s(t_vco, step, eps, fref, h=None, f_lo=F_LO, f_hi=F_HI, points=POINTS):
    """rms jitter (s) from f_lo to f_hi: sqrt(integral |H|^2 S_r df), H = h(f) (a callable giving
    the closed loop's complex response; None: H = 1)."""
    if not 0 < f_lo < f_hi:
        raise ValueError("quant_jitter_s: 0 < f_lo < f_hi needed")
    f = np.linspace(f_lo, f_hi, points)
    s = residual_psd(f, t_vco, step, eps, fref)
    gain = np.ones_like(f) if h is None else np.abs(np.asarray(h(f), dtype=complex)) ** 2
    y = gain * s
    return math.sqrt(float(np.sum(0.5 * (y[1:] + y[:-1]) * np.diff(f))))


def dtc_step_over(delays, codes):
    """The DTC's step (s) over codes 0..codes: the least-squares slope of its delay table there."""
    d = np.asarray(delays, dtype=float)
    top = int(min(max(int(round(codes)), 1), d.size - 1))
    k = np.arange(top + 1)
    slope = float(np.polyfit(k, d[:top + 1], 1)[0])
    if not slope > 0:
        raise ValueError("dtc_step_over: the DTC's delay does not rise over the codes used")
    return slope


def word_case(word, fref, delays, g_used, icp, kvco, r, c1, c2):
    """The equation's jitter (s) and its inputs for one word: dict with jitter_s, t_vco, step,
    g_ideal, eps. word: N.F (periods a reference cycle); delays: the DTC's table (s, 128 codes);
    g_used: the calibrated gain (codes a period); the loop at the lock point (loopmath's)."""
    word, fref, g_used = _pos(word, "word"), _pos(fref, "fref"), _pos(g_used, "g_used")
    t_vco = 1 / (word * fref)
    step = dtc_step_over(delays, 2 * g_used)
    g_ideal = t_vco / step
    eps = g_used / g_ideal - 1

    def h(f):
        return loopmath.closed_loop(f, icp, kvco, word, r, c1, c2, fref)[0]
    return {"jitter_s": quant_jitter_s(t_vco, step, eps, fref, h), "t_vco": t_vco, "step": step,
            "g_ideal": g_ideal, "eps": eps}
