"""Fractional-N architecture of metxpll by numbers: the output jitter (10 kHz..25 MHz, rms) and the
largest fractional spur (dBc) that each candidate cancellation leaves, from equations and a short
fixed-seed simulation of the modulator's sequence. An ESTIMATE for choosing the architecture, not
a simulation of the circuit.

Equations (all one-sided densities, integrated from 10 kHz to 25 MHz):
- Modulator quantization, phase error in steps of the divider (one oscillator period, T = 1/f0):
    S_phi(f) = 2 x (2 pi)^2 / (12 fref) x (2 sin(pi f / fref))^(2 (m - 1)) x |H(f)|^2   (rad^2/Hz)
  for a modulator of order m (m = 1 a first-order accumulator, its error the accumulator's residue;
  MASH 1-1, MASH 1-1-1); the factor 2 makes it one-sided. Rms jitter = sqrt(int S_phi) / (2 pi f0).
- H(f): the closed loop of a type-II loop, G(s) = K (1 + s/wz) / (s^2 (1 + s/wp)), zero and pole a
  factor k either side of the crossover wc (|G(j wc)| = 1); its phase margin is
  atan(k) - atan(1/k) (k = 3.2: 55.3 deg; 47.4 deg: k = 2.56).
- A timing error r_k (seconds) added to the reference edge k (a DTC's residue, a charge DAC's
  charge over the pump's slope, a phase selection's mismatch) reaches the output through the same
  H: its one-sided density from a Welch periodogram of r_k (sampled at fref), times |H|^2.
- A line of timing amplitude a (peak, seconds) at offset f: a phase modulation of index
  2 pi f0 a |H(f)|, each sideband 20 log10(pi f0 a |H(f)|) dBc. The amplitude comes from a
  flat-top-windowed DFT of r_k; a line counts as a spur when it stands 10 dB over the median of its
  neighbouring bins, else the largest bin's level is printed as an upper bound.

The modulators (16-bit fraction, fixed-seed LSB dither on MASH; the first order without dither) and
the cancellations are simulated over 2^17 reference cycles at the model bench's words (spread
spectrum included), each figure the worst over the words and over the phase margin's two ends. The
DTC's code is taken three ways: rounded, round(g (e + 1)); dithered, floor(g (e + 1) + u); and
from a dithered first-order requantizer. Everything typed in here names its source in the
constant's comment. Run: python3 budget/frac_arch.py (the note's tables: --markdown; about 5
minutes on one core). Exit status 1 when the script's check (the reference table) differs.
"""

import argparse
import math
import sys

import numpy as np
from scipy import signal
from scipy.optimize import brentq

FREF = 50e6
F_LO, F_HI = 1e4, 25e6
F0 = 1e9                   # the output frequency the figures are given at, unless stated
FRAC_BITS = 16
SIM_CYCLES = 2 ** 17
SEED = 20261222
ORDERS = {1: "first-order accumulator", 2: "MASH 1-1", 3: "MASH 1-1-1"}
RANGE_PERIODS = {1: 1, 2: 2, 3: 4}      # the range of e_k each order needs, oscillator periods
OFFSET_PERIODS = {1: 1, 2: 1, 3: 2}     # e_k + this lies in 0..range: (-1,0], (-1,1], (-2,2]

# The check of the script: rms jitter (ps, 1 GHz) of the uncancelled modulator, zero and pole a
# factor 3.2 either side of fc = 1, 2, 2.5, 3, 3.8 MHz (the architecture's reference table).
REFERENCE_FC_MHZ = (1.0, 2.0, 2.5, 3.0, 3.8)
REFERENCE_PS = {1: (87, 124, 138, 151, 170), 2: (16, 43, 59, 75, 102), 3: (10, 38, 56, 77, 114)}

# The five corners: crossover (MHz) at the integer loop's search lock points and the least phase
# margin, from the sign-off run of 960da94 (model: loop bandwidth and phase margin rows); the
# random part of the jitter (ps), the budget's estimate in the same run (jitter row, each corner's
# worst N).
CORNERS = {
    "tt": dict(fc=(2.29e6, 2.52e6), random_ps=3.304),
    "ss": dict(fc=(1.52e6, 1.72e6), random_ps=5.134),
    "ff": dict(fc=(2.46e6, 2.50e6), random_ps=2.691),
    "ss_cold": dict(fc=(2.34e6, 2.58e6), random_ps=3.331),
    "ff_hot": dict(fc=(1.58e6, 1.63e6), random_ps=4.139),
}
PM_MIN_DEG = 47.4
PM_MAX_DEG = 61.4          # the greatest phase margin of the same row (61.443 deg), same run
SPEC_PS = 15.0
SPEC_SPUR_DBC = -40.0
# The DTC's step over the corners: an estimate (15..40 ps) until the DTC's bench measures it.
DTC_STEP_PS = (15.0, 40.0)
DTC_BITS = 7

# Pump nonlinearity, typed in with its source: the review's sweep of the extracted pll_pfdcp into a
# 20 pF hold capacitor, offsets -2 to +2 ns: the slope falls 4 to 9 times between 0 and +-2 ns and
# its two sides differ by up to 3.7 times (ss at -40 C).
PUMP_CASES = {"fall 4, sides equal": (4.0, 1.0), "fall 9, sides equal": (9.0, 1.0),
              "fall 9, sides 3.7 (ss_cold)": (9.0, 3.7)}
PUMP_SPAN_S = 2e-9

# Assumptions of the comparison (design targets, to be measured; the note says so):
GAIN_ERROR = 0.02          # the calibration's residual gain error
INL_FRACTION = 0.005       # a DTC's or charge DAC's INL: a bow of peak 0.5 % of its full range
PHASE_MISMATCH_S = 3e-12   # rms error of the ring's six edges as selected (2 % of T/6 at 1 GHz)
WORDS = {"20 + 2^-16": 20 + 2 ** -16, "20.25": 20.25, "20.5": 20.5,
         "21.9": 20 + 1 + round(0.9 * 2 ** 16) / 2 ** 16}
# and spread spectrum on at N.F = 16.0 and 22.0: the register's top spread, 0.50 %, 31.49 kHz
# (added below, after ssc_word)
SSC_SPREAD = 0.005


def _positive(value, name):
    try:
        v = float(value)
    except (TypeError, ValueError):
        raise ValueError(f"{name}: not a number: {value!r}") from None
    if not math.isfinite(v) or v <= 0:
        raise ValueError(f"{name}: must be finite and positive, got {value!r}")
    return v


def k_of_pm(pm_deg):
    """Zero/pole spread k (each a factor k from the crossover) for a phase margin."""
    pm = _positive(pm_deg, "phase margin")
    if pm >= 90:
        raise ValueError(f"phase margin {pm_deg} deg: a type-II loop with a pole has less than 90")
    return math.tan(math.radians((90 + pm) / 2))


def pm_of_k(k):
    k = _positive(k, "k")
    if k <= 1:
        raise ValueError("k must exceed 1")
    return math.degrees(math.atan(k) - math.atan(1 / k))


def closed_loop(f, fc, k=3.2):
    """|H(f)|^2 of the type-II loop of crossover fc, zero at fc/k, pole at fc k."""
    fc = _positive(fc, "fc")
    k = _positive(k, "k")
    if k <= 1:
        raise ValueError("k must exceed 1")
    f = np.asarray(f, dtype=float)
    wc = 2 * math.pi * fc

    def g0(s):
        return (1 + s * k / wc) / (s ** 2 * (1 + s / (wc * k)))
    gain = 1 / abs(g0(1j * wc))
    g = gain * g0(2j * math.pi * f)
    return np.abs(g / (1 + g)) ** 2


def grid(points=4001):
    return np.geomspace(F_LO, F_HI, points)


def modulator_phase_psd(f, order, fc, k=3.2, fref=FREF, step_periods=1.0):
    """One-sided output phase density (rad^2/Hz) of an order-m modulator, steps of step_periods."""
    if order not in ORDERS:
        raise ValueError(f"order {order!r}: 1, 2 or 3")
    shape = (2 * np.sin(np.pi * np.asarray(f) / fref)) ** (2 * (order - 1))
    return 2 * (2 * math.pi * step_periods) ** 2 / (12 * fref) * shape * closed_loop(f, fc, k)


def integrate_band(f, s):
    f = np.asarray(f, dtype=float)
    s = np.asarray(s, dtype=float)
    if f.shape != s.shape or f.ndim != 1 or len(f) < 3:
        raise ValueError("frequency and density: equal 1-d arrays of 3 or more points")
    if not (np.all(np.isfinite(s)) and np.all(s >= 0)):
        raise ValueError("density: finite and non-negative")
    if np.any(np.diff(f) <= 0) or f[0] > F_LO * 1.0001 or f[-1] < F_HI * 0.9999:
        raise ValueError("frequency: increasing and covering 10 kHz..25 MHz")
    sel = (f >= F_LO * 0.9999) & (f <= F_HI * 1.0001)
    return float(np.trapezoid(s[sel], f[sel]))


def modulator_jitter_ps(order, fc, k=3.2, f0=F0, step_periods=1.0):
    f = grid()
    var = integrate_band(f, modulator_phase_psd(f, order, fc, k, step_periods=step_periods))
    return math.sqrt(var) / (2 * math.pi * f0) * 1e12


def reference_table():
    return {m: tuple(modulator_jitter_ps(m, fc * 1e6) for fc in REFERENCE_FC_MHZ) for m in ORDERS}


# ---------------------------------------------------------------- the modulators' sequences

def _carry_accumulate(inp, bits=FRAC_BITS):
    """An accumulator of `bits` bits fed by the integer sequence inp: (carries, residues)."""
    total = np.cumsum(np.asarray(inp, dtype=np.int64))
    residue = total % (1 << bits)
    over = total >> bits
    carry = np.diff(np.concatenate(([0], over)))
    return carry, residue


def ssc_word(n_dot_f, spread=0.005, half_period=794, cycles=SIM_CYCLES):
    """The modulator's input with spread spectrum: a triangle from the reference, down-spread
    only, from N.F at its top to N.F (1 - spread), half a period of `half_period` cycles."""
    n_dot_f = _positive(n_dot_f, "N.F")
    spread = _positive(spread, "spread")
    k = np.arange(int(cycles)) % (2 * half_period)
    tri = np.where(k < half_period, k, 2 * half_period - k) / half_period    # 0..1..0
    return n_dot_f * (1 - spread * tri)


WORDS["16.0 ssc"] = ssc_word(16.0, SSC_SPREAD)
WORDS["22.0 ssc"] = ssc_word(22.0, SSC_SPREAD)


def modulator_error(word, order, cycles=SIM_CYCLES, seed=SEED, dither=None):
    """Phase error e_k (oscillator periods) of feedback edge k and the moduli M_k:
    e_k = sum_{j<=k} (M_j - x_j), x_j the input (with its dither). word: N.F, or one input a
    cycle (spread spectrum)."""
    if order not in ORDERS:
        raise ValueError(f"order {order!r}: 1, 2 or 3")
    cycles = int(cycles)
    if cycles < 1024:
        raise ValueError("at least 1024 cycles")
    if np.ndim(word) == 0:
        word = np.full(cycles, _positive(word, "word"))
    word = np.asarray(word, dtype=float)
    if word.shape != (cycles,) or not np.all(np.isfinite(word)) or np.any(word < 2):
        raise ValueError("word: N.F >= 2, or one finite input per cycle")
    base = int(math.floor(word.min() + 1e-12))
    frac = np.round((word - base) * (1 << FRAC_BITS)).astype(np.int64)
    dither = (order > 1) if dither is None else dither
    d = np.random.default_rng(seed).integers(0, 2, cycles) if dither else np.zeros(cycles, int)
    x = frac + d                                   # the first accumulator's input, in LSBs
    c1, r1 = _carry_accumulate(x)
    y = c1.copy()
    if order >= 2:
        c2, r2 = _carry_accumulate(r1)
        y = y + np.diff(np.concatenate(([0], c2)))
    if order >= 3:
        c3, _ = _carry_accumulate(r2)
        y = y + np.diff(np.concatenate(([0, 0], c3)), n=2)
    e = np.cumsum(y - x / (1 << FRAC_BITS))
    return e, base + y


MODULUS_OFFSETS = {1: (0, 1), 2: (-1, 2), 3: (-3, 4)}   # y = M - int(x): c1, + (1-z^-1) c2, ...


def modulus_bounds(n_dot_f, order, spread=0.005):
    """The moduli the structure allows with spread spectrum at N.F: int(x) + (least, greatest y)."""
    lo_y, hi_y = MODULUS_OFFSETS[order]
    lo_x = math.floor(_positive(n_dot_f, "N.F") * (1 - spread))
    return lo_x + lo_y, math.floor(n_dot_f) + hi_y


def divider_range(n_dot_f, order, spread=0.005, cycles=1 << 15):
    """Least and greatest modulus with spread spectrum on at N.F (the triangle's whole swing)."""
    _, m = modulator_error(ssc_word(n_dot_f, spread, cycles=cycles), order, cycles=cycles)
    return int(m.min()), int(m.max())


# ---------------------------------------------------------------- residues through H

def residue_psd(r, fref=FREF):
    r = np.asarray(r, dtype=float)
    if r.ndim != 1 or len(r) < 1024 or not np.all(np.isfinite(r)):
        raise ValueError("residue: a finite sequence of 1024 or more samples")
    f, s = signal.welch(r - r.mean(), fs=fref, window="hann", nperseg=min(len(r), 1 << 15),
                        scaling="density")
    return f, s


def residue_jitter_ps(r, fc, k, fref=FREF):
    f, s = residue_psd(r, fref)
    fi = grid()
    si = np.interp(fi, f, s) * closed_loop(fi, fc, k)
    return math.sqrt(integrate_band(fi, si)) * 1e12


def residue_spur(r, fc, k, f0=F0, fref=FREF):
    """(dBc, offset Hz, is_line) of the largest line of r through H within 10 kHz..25 MHz."""
    r = np.asarray(r, dtype=float)
    if r.ndim != 1 or len(r) < 1024 or not np.all(np.isfinite(r)):
        raise ValueError("residue: a finite sequence of 1024 or more samples")
    w = signal.windows.flattop(len(r), sym=False)
    x = np.fft.rfft((r - r.mean()) * w)
    f = np.fft.rfftfreq(len(r), 1 / fref)
    amp = 2 * np.abs(x) / w.sum()
    sel = (f >= F_LO) & (f <= F_HI)
    level = np.full_like(amp, -np.inf)
    with np.errstate(divide="ignore"):
        level[sel] = 20 * np.log10(math.pi * f0 * amp[sel] * np.sqrt(closed_loop(f[sel], fc, k)))
    i = int(np.argmax(level))
    lo, hi = max(0, i - 60), min(len(amp), i + 61)
    neigh = np.concatenate((amp[lo:max(lo, i - 8)], amp[i + 9:hi]))
    is_line = len(neigh) > 0 and amp[i] > 10 ** (10 / 20) * np.median(neigh)
    return float(level[i]), float(f[i]), bool(is_line)


def bow(u, peak):
    """A smooth bow: zero at both ends of the range, `peak` in the middle (u in 0..1)."""
    return 4 * peak * u * (1 - u)


def dtc_residue(e, t_osc, range_periods, step=None, bits=DTC_BITS, gain_error=0.0,
                inl_fraction=0.0, offset=None, inl_peak_s=None, code_mode="round", seed=SEED):
    """Timing error (s) the DTC leaves on reference edge k: it delays by code x step (1 +
    gain_error) + INL(code) where the edge needs (e_k + offset) t_osc; code = round(...)."""
    full = range_periods * t_osc
    step = full / (2 ** bits - 1) if step is None else step
    if offset is None:
        offset = {v: OFFSET_PERIODS[m] for m, v in RANGE_PERIODS.items()}[range_periods]
    need = (np.asarray(e) + offset) * t_osc
    v = need / step
    if code_mode == "round":                  # code = round(g (e + 1)), as the interface states
        code = np.round(v)
    elif code_mode == "dither":               # floor(g (e + 1) + u), u uniform in 0..1 (an LFSR)
        code = np.floor(v + np.random.default_rng(seed + 7).random(len(v)))
    elif code_mode == "ds1":                  # a first-order error-feedback requantizer, dithered
        acc = np.cumsum(v + np.random.default_rng(seed + 7).random(len(v)) - 0.5)
        code = np.floor(acc + 0.5) - np.floor(np.concatenate(([0.0], acc[:-1])) + 0.5)
    else:
        raise ValueError(f"code_mode {code_mode!r}")
    code = np.clip(code, 0, 2 ** bits - 1)
    if np.any(need < -step / 2) or np.any(need > (2 ** bits - 0.5) * step):
        raise ValueError("the DTC's range does not hold the modulator's error")
    peak = inl_fraction * (2 ** bits - 1) * step          # the bow over the DTC's own range
    peak = peak if inl_peak_s is None else inl_peak_s
    delay = code * step * (1 + gain_error) + bow(code / (2 ** bits - 1), peak)
    return delay - need


def pump_charge(tau, fall, sides, span=PUMP_SPAN_S):
    """Pump charge (in units of the slope at 0+ times seconds) at offset tau: the slope falls
    `fall` times from 0 to +-span (s(t) = s_side / (1 + (fall - 1)(t/span)^2)), the negative side's
    slope 1/sides of the positive side's."""
    a = math.sqrt(fall - 1) / span
    q = np.arctan(a * np.asarray(tau)) / a
    return np.where(np.asarray(tau) >= 0, q, q / sides)


def charge_dac_residue(e, t_osc, range_periods, fall, sides, bits=DTC_BITS, gain_error=0.0,
                       inl_fraction=0.0, code_mode="round"):
    """Timing-equivalent error of a charge DAC that cancels the linear part of the charge the
    detector sees at offset e_k t_osc + tau0 (tau0 where the mean charge is zero); best gain."""
    tau = np.asarray(e) * t_osc
    tau = tau - tau.mean()
    tau0 = brentq(lambda t0: float(np.mean(pump_charge(tau + t0, fall, sides))),
                  -PUMP_SPAN_S, PUMP_SPAN_S)
    q = pump_charge(tau + tau0, fall, sides)
    slope = float(np.dot(q - q.mean(), tau) / np.dot(tau, tau))     # the calibration's best gain
    nonlin = (q - q.mean()) / slope - tau
    dac = dtc_residue(e, t_osc, range_periods, bits=bits, gain_error=gain_error,
                      inl_fraction=inl_fraction, code_mode=code_mode)
    return nonlin + dac


def phase_select_residue(e6, sel_index, t_osc, mismatch_s=PHASE_MISMATCH_S, seed=SEED):
    """The six-edge divider: error e6 (sixths of t_osc) plus the selected edge's mismatch."""
    pattern = np.random.default_rng(seed + 6).normal(0, 1, 6)
    pattern = (pattern - pattern.mean()) / pattern.std() * mismatch_s
    return np.asarray(e6) * t_osc / 6 + pattern[np.asarray(sel_index) % 6], pattern


# ---------------------------------------------------------------- the candidates

def candidate_residue(name, word, t_osc, gain_error=GAIN_ERROR, inl_fraction=INL_FRACTION,
                      pump="fall 9, sides 3.7 (ss_cold)", step=None, inl_peak_s=None,
                      mismatch_s=PHASE_MISMATCH_S, code_mode="round"):
    """Timing residue sequence of candidate `name` at one word."""
    kind, order = name.split(":")
    order = int(order)
    if kind == "dtc":
        e, _ = modulator_error(word, order)
        return dtc_residue(e, t_osc, RANGE_PERIODS[order], step=step, gain_error=gain_error,
                           inl_fraction=inl_fraction, inl_peak_s=inl_peak_s,
                           code_mode=code_mode)
    if kind == "qdac":
        e, _ = modulator_error(word, order)
        fall, sides = PUMP_CASES[pump]
        return charge_dac_residue(e, t_osc, RANGE_PERIODS[order], fall, sides,
                                  gain_error=gain_error, inl_fraction=inl_fraction,
                                  code_mode=code_mode)
    if kind in ("six", "six+dtc"):
        e6, m6 = modulator_error(6 * np.asarray(word), order)
        sel = np.cumsum(m6)
        r, _ = phase_select_residue(e6, sel, t_osc, mismatch_s=mismatch_s)
        if kind == "six+dtc":
            r = r - np.asarray(e6) * t_osc / 6 + dtc_residue(
                e6, t_osc / 6, RANGE_PERIODS[order], gain_error=gain_error,
                inl_fraction=inl_fraction, code_mode=code_mode)
        return r
    raise ValueError(f"candidate {name!r}")


CANDIDATES = [
    ("dtc:1", "a", "DTC on REF after a first-order accumulator"),
    ("dtc:2", "a", "DTC on REF after MASH 1-1"),
    ("dtc:3", "a", "DTC on REF after MASH 1-1-1"),
    ("qdac:1", "b", "charge DAC into the filter, first-order accumulator"),
    ("qdac:2", "b", "charge DAC into the filter, MASH 1-1"),
    ("qdac:3", "b", "charge DAC into the filter, MASH 1-1-1"),
    ("six:1", "c", "six-edge divider (T/6), first-order accumulator, no DTC"),
    ("six:2", "c", "six-edge divider (T/6), MASH 1-1, no DTC"),
    ("six+dtc:2", "c", "six-edge divider (T/6), MASH 1-1, DTC after it"),
]


def uncancelled_ps(name, fc, k, f0=F0):
    kind, order = name.split(":")
    step = 1 / 6 if kind.startswith("six") else 1.0
    ks = tuple(k) if isinstance(k, (tuple, list)) else (k,)
    return max(modulator_jitter_ps(int(order), fc, kk, f0=f0, step_periods=step) for kk in ks)


def evaluate(name, fc, k, t_osc=1 / F0, words=WORDS, **kw):
    """Worst over the words and over k (a float or a tuple of spreads: the phase margin's range):
    ((deterministic jitter ps, word), (spur dBc, spur offset, is_line, word))."""
    ks = tuple(k) if isinstance(k, (tuple, list)) else (k,)
    worst_j, worst_s = None, None
    for label, w in words.items():
        r = candidate_residue(name, w, t_osc, **kw)
        for kk in ks:
            j = residue_jitter_ps(r, fc, kk)
            s = residue_spur(r, fc, kk, f0=1 / t_osc)
            if worst_j is None or j > worst_j[0]:
                worst_j = (j, label)
            if worst_s is None or s[0] > worst_s[0]:
                worst_s = (s[0], s[1], s[2], label)
    return worst_j, worst_s


def first_order_words():
    """The bench's words and fractions whose first-order spur falls in the loop's band."""
    words = dict(WORDS)
    for frac in (0.01, 0.02, 0.03, 0.05, 0.07, 0.1):
        words[f"20 + {frac}"] = 20 + frac
    return words


# Power and area: how each is estimated (formulas in estimate_cost; figures are estimates).
VDD = 1.8
MIM_F_PER_UM2 = 2e-15        # the kit's MIM, 2 fF/um^2 (pll_pfdcp's header, Cp)
SLEW_A = 50e-6               # an assumed slewing current for a DTC's switched-load stage
PUMP_SLOPE_A = 50.6e-6       # pump slope at the zero, tt 0.9 V, extracted (pll_pfdcp's page)
ACC_BIT_UM2 = 45.0           # one accumulator bit: a full adder (~20 um^2) and a flop (~25 um^2)
ACC_BIT_F = 15e-15           # switched capacitance of one accumulator bit and its wires


def estimate_cost(name):
    kind, order = name.split(":")
    order = int(order)
    acc_area = order * FRAC_BITS * ACC_BIT_UM2
    acc_power = order * FRAC_BITS * ACC_BIT_F * 0.5 * VDD ** 2 * FREF
    rng = RANGE_PERIODS[order] * 1.25e-9 * 1.04        # at 0.8 GHz with 4 % margin
    if kind == "dtc":
        c_bank = SLEW_A * rng / (VDD / 2)
        p = (c_bank / 2 + 50e-15) * VDD ** 2 * FREF + SLEW_A * VDD * rng * FREF
        area = (2 ** DTC_BITS - 1) * 4.0 + 150                 # 127 unit cells + stage, flop
        how = ("load bank C = I_slew x range / (VDD/2) switched each 50 MHz cycle, plus the "
               "stage's slewing current over the range; 127 unit cells of 4 um^2")
        cal = "sign-sign LMS of g on the bang-bang sampler (EARLY) against sign(e)"
    elif kind == "qdac":
        q_full = PUMP_SLOPE_A * RANGE_PERIODS[order] * 1e-9
        c_dac = q_full / (VDD / 2)
        p = c_dac * VDD ** 2 * FREF + 50e-6 * VDD               # + a reference buffer, 50 uA
        area = c_dac / MIM_F_PER_UM2 * 4 + (2 ** DTC_BITS - 1) * 3.0 + 400
        how = ("DAC capacitors C = slope x range / (VDD/2) at 50 MHz (units under the MIM's "
               "minimum, so 4x the MIM area), a reference buffer of 50 uA that settles in 10 ns")
        cal = ("LMS of the DAC's gain against the pump's slope, which moves 22..82 uA with corner "
               "and VCTRL, on the detector's sign (a sampler on REF/FB)")
    else:
        p = 6 * 10e-15 * VDD ** 2 * 1e9 + 30e-15 * VDD ** 2 * 1e9 * 2
        area = 6 * 20 + 150
        if kind == "six+dtc":
            p += (SLEW_A * rng / 6 / (VDD / 2) / 2 + 50e-15) * VDD ** 2 * FREF
            area += (2 ** DTC_BITS - 1) * 4.0 + 150
        how = ("six equal tap buffers of 10 fF at 1 GHz and a 6:1 multiplexer with its retiming "
               "flop (30 fF, two switchings a cycle) at 1 GHz" +
               ("; the DTC's bank over T/3" if kind == "six+dtc" else ""))
        cal = ("none for the step (T/6 is the ring's); the six edges' mismatch needs a per-edge "
               "trim" + ("; g of the DTC by the same LMS" if kind == "six+dtc" else ""))
    return dict(power_uw=(p + acc_power) * 1e6, area_um2=area + acc_area, how=how, cal=cal)


def comparison(fc, k, gain_error=GAIN_ERROR, inl_fraction=INL_FRACTION, code_mode="round"):
    rows = []
    for name, group, label in CANDIDATES:
        words = first_order_words() if name.endswith(":1") else WORDS
        unc = uncancelled_ps(name, fc, k)
        parts = {}
        if name.startswith("six:"):
            (j, jw), spur = evaluate(name, fc, k, words=words)
            parts["step"] = unc
        else:
            (jq, _), _ = evaluate(name, fc, k, words=words, gain_error=0.0, inl_fraction=0.0,
                                  code_mode=code_mode)
            parts["step"] = jq
            (j, jw), spur = evaluate(name, fc, k, words=words, gain_error=gain_error,
                                     inl_fraction=inl_fraction, code_mode=code_mode)
        parts["gain"] = gain_error * unc if not name.startswith("six:") else 0.0
        rows.append(dict(name=name, group=group, label=label, uncancelled=unc, det=j, word=jw,
                         spur=spur, **parts, **estimate_cost(name)))
    return rows


def corner_residuals(name="dtc:2", gain_error=GAIN_ERROR, inl_fraction=INL_FRACTION,
                     steps_ps=DTC_STEP_PS, code_mode="round"):
    """The chosen block at each corner: worst of the corner's two crossovers, the DTC's step at
    the estimate's upper end (for the residue) at 1 GHz and at 0.8 GHz, the worse of the phase
    margin's two ends (47.4 and 61.4 deg). Also the largest gain error that leaves the RSS at
    15 ps: sqrt(15^2 - random^2 - residue^2 without gain error) / the uncancelled jitter, least
    over the same cases."""
    k = (k_of_pm(PM_MIN_DEG), k_of_pm(PM_MAX_DEG))
    out = {}
    for corner, c in CORNERS.items():
        worst, allowed = None, None
        for fc in c["fc"]:
            for f0 in (1e9, 0.8e9):
                (j, w), spur = evaluate(name, fc, k, t_osc=1 / f0, gain_error=gain_error,
                                        inl_fraction=inl_fraction, step=steps_ps[1] * 1e-12,
                                        code_mode=code_mode)
                (jg, _), _ = evaluate(name, fc, k, t_osc=1 / f0, gain_error=0.0,
                                      inl_fraction=inl_fraction, step=steps_ps[1] * 1e-12,
                                      code_mode=code_mode)
                room = SPEC_PS ** 2 - c["random_ps"] ** 2 - jg ** 2
                eps = math.sqrt(max(room, 0.0)) / uncancelled_ps(name, fc, k, f0=f0)
                allowed = eps if allowed is None else min(allowed, eps)
                total = math.hypot(j, c["random_ps"])
                if worst is None or total > worst["total"]:
                    (j0, _), spur0 = evaluate(name, fc, k, t_osc=1 / f0, gain_error=gain_error,
                                              inl_fraction=0.0, step=steps_ps[1] * 1e-12,
                                              code_mode=code_mode)
                    worst = dict(fc=fc, f0=f0, det=j, word=w, spur=spur, total=total,
                                 random=c["random_ps"], det0=j0, spur0=spur0)
        worst["gain_allowed"] = allowed
        out[corner] = worst
    return out


INL_SCAN_PS = (2, 5, 10, 15, 20, 25, 30, 40, 60)
MISMATCH_SCAN_PS = (1, 2, 3, 5, 7, 10, 15)


def largest_meeting(scan, results):
    """The largest scanned value whose result meets both limits, every smaller one meeting too."""
    best = None
    for v in scan:
        j, spur = results[v]
        if j > SPEC_PS or spur > SPEC_SPUR_DBC:
            break
        best = v
    return best


def inl_scan(fc, k, random_ps, step_ps, f0, gain_error=GAIN_ERROR, code_mode="round"):
    """The chosen block's RSS jitter and spur against the INL bow's peak (ps)."""
    res = {}
    for p in INL_SCAN_PS:
        (j, _), spur = evaluate("dtc:2", fc, k, t_osc=1 / f0, gain_error=gain_error,
                                step=step_ps * 1e-12, inl_peak_s=p * 1e-12,
                                code_mode=code_mode)
        res[p] = (math.hypot(j, random_ps), spur[0])
    return res


def mismatch_scan(fc, k, random_ps, f0=F0):
    """The six-edge divider without a DTC against the edges' rms mismatch (ps)."""
    res = {}
    for p in MISMATCH_SCAN_PS:
        (j, _), spur = evaluate("six:2", fc, k, t_osc=1 / f0, mismatch_s=p * 1e-12)
        res[p] = (math.hypot(j, random_ps), spur[0])
    return res


def dtc_range_check(steps_ps=DTC_STEP_PS, f_lo_osc=0.8e9):
    need = RANGE_PERIODS[2] / f_lo_osc
    return dict(need_ns=need * 1e9, full_ns=[(2 ** DTC_BITS - 1) * s * 1e-3 for s in steps_ps],
                least_step_ps=2.6e-9 / (2 ** DTC_BITS - 1) * 1e12)


# ---------------------------------------------------------------- output

def fmt_spur(spur):
    level, f, is_line, word = spur
    return f"{level:.1f}" + ("" if is_line else " (noise bin)") + f" at {f / 1e6:.3g} MHz ({word})"


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--markdown", action="store_true", help="print the note's tables")
    args = ap.parse_args(argv)
    ok = True
    table = reference_table()
    print("check: uncancelled modulator jitter (ps rms, 1 GHz, k = 3.2, PM %.1f deg)"
          % pm_of_k(3.2))
    for m, vals in table.items():
        ref = REFERENCE_PS[m]
        good = all(abs(v - r) <= 1.0 for v, r in zip(vals, ref))
        ok &= good
        print(f"  {ORDERS[m]:24s} " + " ".join(f"{v:6.1f}" for v in vals) +
              f"   reference {'/'.join(map(str, ref))}: {'agrees' if good else 'DIFFERS'}")
    fc_w = max(max(c["fc"]) for c in CORNERS.values())
    k = (k_of_pm(PM_MIN_DEG), k_of_pm(PM_MAX_DEG))
    rnd = max(c["random_ps"] for c in CORNERS.values())
    for mode, how in (("round", "code = round(g (e + 1)), as the interface states"),
                      ("ds1", "the code from a dithered first-order requantizer of g (e + 1)")):
        rows = comparison(fc_w, k, code_mode=mode)
        print(f"\ncandidates, {how}: fc = {fc_w / 1e6:.2f} MHz, worst of PM {PM_MIN_DEG} and "
              f"{PM_MAX_DEG} deg (k = {k[0]:.2f}, {k[1]:.2f}), 1 GHz, {DTC_BITS} bits over each "
              f"order's range, gain error {GAIN_ERROR:.0%}, "
              f"INL bow {INL_FRACTION:.1%} of the range, "
              f"random part {rnd} ps, worst of the words")
        if args.markdown:
            print("\n| | candidate | uncancelled (ps) | without gain error and INL (ps) | "
                  "gain error x uncancelled (ps) | deterministic, all (ps) | "
                  "RSS with random (ps) | "
                  "largest spur (dBc) | power (uW) | area (um^2) |")
            print("|---|---|---|---|---|---|---|---|---|---|")
        for r in rows:
            rss = math.hypot(r["det"], rnd)
            cells = [r["group"], r["label"], f"{r['uncancelled']:.1f}", f"{r['step']:.2f}",
                     f"{r['gain']:.2f}", f"{r['det']:.2f} ({r['word']})", f"{rss:.2f}",
                     fmt_spur(r["spur"]), f"{r['power_uw']:.0f}", f"{r['area_um2']:.0f}"]
            print(("| " + " | ".join(cells) + " |") if args.markdown else "  " + "; ".join(cells))
    print("\nhow power and area are estimated, and the gain's calibration:")
    for r in rows:
        print(f"- {r['label']}: {r['how']}; the modulator's accumulators ({FRAC_BITS} bits each, "
              f"{ACC_BIT_UM2:.0f} um^2 and {ACC_BIT_F * 1e15:.0f} fF a bit, activity 0.5, 50 MHz) "
              f"included. Calibration: {r['cal']}.")
    print("\npump nonlinearity alone (charge DAC, MASH 1-1), by pump case:")
    for case in PUMP_CASES:
        (j, w), s = evaluate("qdac:2", fc_w, k, gain_error=0.0, inl_fraction=0.0, pump=case)
        print(f"  {case}: {j:.2f} ps ({w}), spur {fmt_spur(s)}")
    modes = {"round": "code = round(g (e + 1)), as the interface states",
             "dither": "code = floor(g (e + 1) + u), u a uniform dither of one code",
             "ds1": "a dithered first-order requantizer of g (e + 1)"}
    for mode, how in modes.items():
        print(f"\nchosen: DTC on REF after MASH 1-1, {how}; at each corner (worst of its two "
              f"crossovers and of 1 and 0.8 GHz; DTC step {DTC_STEP_PS[1]} ps, gain error "
              f"{GAIN_ERROR:.0%}, INL {INL_FRACTION:.1%} of its range, "
              f"PM {PM_MIN_DEG}..{PM_MAX_DEG} deg)")
        res = corner_residuals(code_mode=mode)
        if args.markdown:
            print("\n| corner | fc (MHz) | at | deterministic (ps) | random (ps) | RSS (ps) | "
                  "without INL: deterministic (ps) / spur (dBc) | largest spur (dBc) | "
                  "15 ps and -40 dBc | gain error allowed |")
            print("|---|---|---|---|---|---|---|---|---|---|")
        for corner, w in res.items():
            meets = w["total"] <= SPEC_PS and w["spur"][0] <= SPEC_SPUR_DBC
            cells = [corner, f"{w['fc'] / 1e6:.2f}", f"{w['f0'] / 1e9:.1f} GHz",
                     f"{w['det']:.2f} ({w['word']})", f"{w['random']:.3f}", f"{w['total']:.2f}",
                     f"{w['det0']:.2f} / {w['spur0'][0]:.1f}", fmt_spur(w["spur"]),
                     "meets" if meets else "misses", f"{w['gain_allowed']:.1%}"]
            print(("| " + " | ".join(cells) + " |") if args.markdown else "  " + "; ".join(cells))
        print(f"\nthe same block ({mode}) against the INL bow's peak (ps), "
              f"fc {fc_w / 1e6:.2f} MHz, PM {PM_MIN_DEG}..{PM_MAX_DEG} deg, random {rnd} ps, "
              f"gain error {GAIN_ERROR:.0%}: RSS ps / spur dBc")
        for step_ps in (dtc_range_check()["least_step_ps"], DTC_STEP_PS[1]):
            for f0 in (1e9, 0.8e9):
                sc = inl_scan(fc_w, k, rnd, step_ps, f0, code_mode=mode)
                print(f"  step {step_ps:.1f} ps, {f0 / 1e9:.1f} GHz: " +
                      ", ".join(f"{p}: {v[0]:.2f}/{v[1]:.1f}" for p, v in sc.items()) +
                      f"; meets both up to {largest_meeting(INL_SCAN_PS, sc)} ps "
                      f"(scan {INL_SCAN_PS[0]}..{INL_SCAN_PS[-1]})")
    for f0 in (1e9, 0.8e9):
        sc = mismatch_scan(fc_w, k, rnd, f0=f0)
        print(f"six-edge divider, MASH 1-1, no DTC, against the edges' rms mismatch (ps), "
              f"{f0 / 1e9:.1f} GHz: RSS ps / spur dBc " +
              ", ".join(f"{p}: {v[0]:.2f}/{v[1]:.1f}" for p, v in sc.items()) +
              f"; meets both up to {largest_meeting(MISMATCH_SCAN_PS, sc)} ps")
    rc = dtc_range_check()
    print(f"\nDTC range: MASH 1-1 needs {rc['need_ns']:.2f} ns at 0.8 GHz (2.6 ns with margin); "
          f"127 steps of {DTC_STEP_PS[0]}..{DTC_STEP_PS[1]} ps give "
          f"{rc['full_ns'][0]:.2f}..{rc['full_ns'][1]:.2f} ns; 2.6 ns needs a step of at least "
          f"{rc['least_step_ps']:.1f} ps at the fastest corner")
    print("\ndivider moduli, spread spectrum on (0.5 % down from N.F):")
    for m in (2, 3):
        for top in (16.0, 22.0):
            lo, hi = divider_range(top, m)
            blo, bhi = modulus_bounds(top, m)
            print(f"  {ORDERS[m]}, N.F = {top}: {lo} .. {hi} in the simulation (2^15 cycles); "
                  f"{blo} .. {bhi} the structure's bound")
    print("\nthe script's check (the reference table): " + ("agrees" if ok else "DIFFERS"))
    return 0 if ok else 1


if __name__ == "__main__":
    sys.exit(main())
