"""(c) The detector and pump: charge a cycle against the offset, its gain and its sign over the
whole period.

(c) Pump charge per cycle against offset Q(d) at given control voltages: pumpdeck's decks (also
the pfdcp bench's), pll_pfdcp into pll_lpf set at VC (EN low at the operating point, where .ic
puts VCTRL at VC; PRE held low; EN rising at 0.3 ns; VCTRL 1 ns before the first edge more than
5 mV from VC is an error) through a 0 V ammeter, with pll_core's 10 fF wire on VCTRL; REF (a
50 % clock) and FB (a pulse of the FB high time measured at the corner, fb_high_time: pll_div's
output is high for one oscillator period) through 1 kohm with 150 ps edges at 50 MHz.
pump_tables: each cycle has its own offset d = t_FB - t_REF and its charge is the integral of
the ammeter current over the cycle; offsets in OFFSETS (fine near zero, then out to +-3 ns, where
the pump saturates), in an order that alternates sign so that the filter stays near VC; every
control voltage in one ngspice process. steady_tables: the whole period, WIDE (+-3..+-18 ns in
1 ns steps), each offset steady from the start (REF and FB periodic at it), the
table the last of STEADY_CYCLES cycles; merge_tables joins the two at +-3 ns (where both are
measured, and must agree). sign_span: how far out the charge keeps the sign of the offset.
pump_gain gives the slope at the rising zero of Q (the pump gain Icp, A).
"""

import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

import pumpdeck  # noqa: E402
import spicerun  # noqa: E402
from .base import *  # noqa: E402,F401,F403
from .base import _finite  # noqa: E402,F401



# pump table (the deck's options: pumpdeck.OPTIONS): offsets d = t_FB - t_REF, s
# 10 ps apart within +-50 ps, 25 ps apart out to +-200 ps (the extracted detector's zeros lie out to
# +-130 ps, and the gain's fit takes the points within PUMP_FIT of the zero), then the large offsets
# of acquisition
OFFSETS = tuple(sorted({k * 10e-12 for k in range(-5, 6)} |
                       {s * d * 1e-12 for s in (-1, 1) for d in (75, 100, 125, 150, 175, 200)} |
                       {s * d * 1e-12 for s in (-1, 1) for d in (500, 1000, 2000, 3000)}))
# the model bench's tables (the fractional-N mode's offsets too): OFFSETS and 50 ps steps from 250
# ps to +-1 ns, then 1.5 and 2.5 ns. In the fractional mode the detector sees the feedback edge's
# quantization error less the DTC's correction: a few ps once the DTC's gain is calibrated, and up
# to one or two oscillator periods (1.25 ns at 0.8 GHz, 2.5 ns for two) while it is not; OFFSETS'
# 300 and 500 ps steps between 200 ps and 1 ns left the charge there to a linear interpolation
# across the pump's bend (the model bench's pump tables 59 s of CPU at tt with OFFSETS)
OFFSETS_FRAC = tuple(sorted(set(OFFSETS) |
                            {s * d * 1e-12 for s in (-1, 1) for d in range(250, 1001, 50)} |
                            {s * d * 1e-12 for s in (-1, 1) for d in (1500, 2500)}))
PUMP_STEPS = ("100p", "40p", "20p")   # step limits, the later ones where trap stalls; 100 ps gave
                                       # the charges of 40 ps within 0.01 fC (scratch, tt, 0.9 V)
# the whole period: steady offsets from 3 ns to 18 ns of either sign, 1 ns apart, each in a
# transient of its own, REF and FB periodic at that offset from the start (pumpdeck.steady_deck);
# the table takes the last of STEADY_CYCLES cycles, the first one warming up Cp and the
# detector's state (the second lay within 1.3 fC of the fourth at every one of these offsets:
# pumpsweep bench, tt and ss, the keeper's extracted drawing). Not nearer to a period: there an
# edge comes so soon after the other input's edge has reset the detector that the keeper's
# detector, still recovering, loses it, and the steady cycle is one of the other pairing (its
# charge that of d -+ T: +27.4 fC at -19 ns, 0.9 V, ss, where +1 ns gives +27.2 fC; at tt from
# 19.5 ns): a state the model's ideal detector does not take before T. Such a point in the table
# also misled the model at a frequency error, where the pair of edges near the period follows
# a reset some ns earlier: with +-19 ns (steady) the model's mean charge at -10 % lay 22 fC off
# the transistors' at ss, against 8 fC with the table ending at 18 ns (pumpsweep bench, ss).
# The model takes a d beyond the last offset at the table's end.
WIDE = tuple(sorted(s * d * 1e-9 for s in (-1, 1) for d in range(3, 19)))
WIDE_VCS = (0.3, 0.9, 1.5)  # control voltages of the whole-period tables (the model bench)
STEADY_CYCLES = 2
WIDE_STEPS = ("1n", "100p", "20p")     # 1 ns gave the steady charges of 100 ps within 0.15 fC
                                       # (scratch, tt, 0.9 V, new detector's schematic)
SEAM_TOL = 10e-15           # the fine table's and the steady table's charges at +-3 ns must agree
                            # this well: there the first drawing's detector (which loses a pending
                            # state) turns its charge over, and its steady cycles moved by up to
                            # 4.7 fC from the first to the second (0.3 V, -3 ns: 49.7, 54.4 fC; the
                            # fine table 52.3 fC: model bench, tt, extracted layout)
PUMP_FIT = 60e-12           # the pump gain is the least-squares slope within +-60 ps of the zero


# ---------------------------------------------------------------------------------------- (c) pump

def pump_order(offsets=OFFSETS):
    """The offsets in the order the cycles run: 0, then +d and -d alternately by rising |d|."""
    mags = sorted({abs(round(d, 15)) for d in offsets})
    order = []
    for m in mags:
        for d in ((m,) if m == 0 else (m, -m)):
            if not any(abs(d - o) < 1e-16 for o in offsets):
                raise ValueError(f"pump_order: offsets are not symmetric (no {d:g} s)")
            order.append(d)
    if len(order) != len(offsets):
        raise ValueError("pump_order: offsets are not symmetric")
    return order


def pump_tables(env, name, vcs, *, fb_high, offsets=OFFSETS, steps=PUMP_STEPS, trim=TRIM_PRESET,
                hold=False):
    """{vc: (d array, q array)} sorted by d: the net charge into the filter (C) in a cycle with
    feedback offset d (s), at each control voltage (pumpdeck: a positive charge raises VCTRL),
    with pll_lpf at trim code trim and FB a pulse fb_high wide (s: the FB high time measured at
    the corner, fb_high_time). The cycles of one transient each have their own offset, within
    +-3 ns (OFFSETS): Cp recharges within the 17 ns or more between one cycle's pulses and the
    next (the steady table's charges at +-3 ns agree with these: merge_tables). hold: VCTRL held
    at vc by a bench source in place of the filter (the pumpsweep bench's comparison). Returns
    (tables, retries)."""
    order = pump_order(offsets)
    vcs = [float(v) for v in vcs]
    text, retries = spicerun.run_stepped(
        env, name, lambda s: pumpdeck.deck(env, vcs, order, s, fb_high=fb_high,
                                           wire=None if hold else C_VCTRL_WIRE, trim=trim, hold=hold),
        list(steps))
    tables = {}
    for vc, q in zip(vcs, pumpdeck.read_charges(text, vcs, len(order))):
        pairs = sorted(zip(order, q))
        tables[vc] = (np.array([p[0] for p in pairs]), np.array([p[1] for p in pairs]))
    return tables, retries


def steady_tables(env, name, vcs, *, fb_high, offsets=WIDE, cycles=STEADY_CYCLES, steps=WIDE_STEPS,
                  trim=TRIM_PRESET, hold=False):
    """The charge a cycle at steady offsets (pumpdeck.steady_deck, every transient in one ngspice
    process): ({vc: (d array, q array)} with q the last cycle's charge (C), {vc: [[q of each cycle]
    for each offset]}, retries), d sorted, with pll_lpf at trim code trim (or, with hold, VCTRL
    held at vc by a bench source), pll_core's wire on VCTRL and FB a pulse fb_high wide."""
    vcs = [float(v) for v in vcs]
    offsets = sorted(float(d) for d in offsets)
    if len(offsets) < 2 or any(b <= a for a, b in zip(offsets, offsets[1:])):
        raise ValueError("steady_tables: offsets must be at least two, all different")
    text, retries = spicerun.run_stepped(
        env, name, lambda s: pumpdeck.steady_deck(env, vcs, offsets, cycles, s, fb_high=fb_high,
                                                  wire=None if hold else C_VCTRL_WIRE, trim=trim,
                                                  hold=hold),
        list(steps))
    every = pumpdeck.read_steady(text, vcs, len(offsets), cycles)
    tables = {vc: (np.array(offsets), np.array([q[-1] for q in rows])) for vc, rows in zip(vcs, every)}
    return tables, dict(zip(vcs, every)), retries


def merge_tables(fine, steady, tol=SEAM_TOL):
    """({vc: (d, q)}, seam): the tables the model reads. At a control voltage of both, the fine
    table's points inside the steady table's innermost offsets (+-3 ns) and the steady table's
    points from there out; at a control voltage of the fine tables only, the fine table. seam:
    the largest |fine - steady| at the steady table's innermost offsets (C), which both must hold
    (to 1 fs), and which must stay within tol: the fine table's cycles, each at its own offset,
    then stand for steady ones (ValueError otherwise, or for a steady control voltage the fine
    tables lack)."""
    out, seam = {}, 0.0
    for vc, (d, q) in fine.items():
        out[vc] = (np.asarray(d, dtype=float), np.asarray(q, dtype=float))
    for vc, (ds, qs) in steady.items():
        if vc not in fine:
            raise ValueError(f"merge_tables: a steady table at {vc:g} V has no fine table")
        d, q = out[vc]
        ds, qs = np.asarray(ds, dtype=float), np.asarray(qs, dtype=float)
        neg, pos = ds[ds < 0], ds[ds > 0]
        if not neg.size or not pos.size:
            raise ValueError(f"merge_tables: the steady table at {vc:g} V lacks offsets of both signs")
        lo, hi = neg.max(), pos.min()
        for edge in (lo, hi):
            kf, ks = np.flatnonzero(np.abs(d - edge) < 1e-15), np.flatnonzero(np.abs(ds - edge) < 1e-15)
            if kf.size != 1 or ks.size != 1:
                raise ValueError(f"merge_tables: the fine table at {vc:g} V lacks the offset "
                                 f"{edge * 1e9:g} ns of the steady one")
            seam = max(seam, abs(float(q[kf[0]] - qs[ks[0]])))
        inner = (d > lo + 1e-15) & (d < hi - 1e-15)
        dm = np.concatenate([ds[ds <= lo + 1e-15], d[inner], ds[ds >= hi - 1e-15]])
        qm = np.concatenate([qs[ds <= lo + 1e-15], q[inner], qs[ds >= hi - 1e-15]])
        out[vc] = (dm, qm)
    if not seam <= tol:
        raise ValueError(f"merge_tables: the fine and steady charges at the seam differ by "
                         f"{seam * 1e15:.2f} fC (over {tol * 1e15:g} fC): the fine table's cycles "
                         "are not independent")
    return out, seam


SIGN_FROM = 0.5e-9          # sign_span looks for a wrong sign beyond this offset


def sign_span(tables, start=SIGN_FROM):
    """The largest |d| up to which every point beyond start of every table has the sign of d (Q > 0
    at d > 0, Q < 0 at d < 0): the last such |d| before the nearest wrong one (a detector that
    loses a pending state), start if the nearest point is wrong already, or the largest |d| the
    tables hold where none is. ValueError on no table or none reaching past start."""
    points = []
    for vc, (d, q) in tables.items():
        for x, y in zip(np.asarray(d, dtype=float), np.asarray(q, dtype=float)):
            if abs(x) > start:
                points.append((abs(x), (x > 0 and y > 0) or (x < 0 and y < 0)))
    if not points:
        raise ValueError(f"sign_span: no table reaches past {start:g} s")
    span = start
    for mag in sorted({m for m, _ in points}):
        if not all(ok for m, ok in points if m == mag):
            return span
        span = mag
    return span



def pump_gain(d, q, window=PUMP_FIT):
    """(zero, gain): the offset where Q rises through zero (s) and the least-squares slope of Q
    against d over the points within +-window of it (A). With several rising crossings, the one
    farthest from zero (the pfdcp bench's worst lock point). ValueError without a rising crossing,
    with fewer than 3 points in the window, or a slope that is not positive."""
    d = np.asarray(d, dtype=float)
    q = np.asarray(q, dtype=float)
    if d.size < 3 or d.size != q.size or not np.all(np.isfinite(d)) or not np.all(np.isfinite(q)):
        raise ValueError("pump_gain: need at least three finite (d, q) points")
    if np.any(np.diff(d) <= 0):
        raise ValueError("pump_gain: offsets must rise")
    zeros = []
    for k in range(d.size - 1):
        if q[k] < 0.0 <= q[k + 1]:
            zeros.append(d[k] - q[k] * (d[k + 1] - d[k]) / (q[k + 1] - q[k]))
    if not zeros:
        raise ValueError("pump_gain: the charge never rises through zero")
    z = max(zeros, key=abs)
    sel = np.abs(d - z) <= window
    if np.count_nonzero(sel) < 3:
        raise ValueError(f"pump_gain: fewer than 3 points within {window:.3g} s of the zero")
    slope = float(np.polyfit(d[sel], q[sel], 1)[0])
    if slope <= 0:
        raise ValueError("pump_gain: the slope at the zero is not positive")
    return float(z), slope


def gain_at(gains, vc):
    """Linear interpolation of {vc: gain} at vc, clamped at the ends."""
    vs = sorted(gains)
    if not vs:
        raise ValueError("gain_at: no gains")
    return float(np.interp(vc, vs, [gains[v] for v in vs]))


