"""Jitter budget of metxpll: integrated rms jitter from 10 kHz to 25 MHz, an ESTIMATE.

This is not a noise simulation. ngspice has no periodic noise analysis, and its devices are silent
in a transient, so no run here shows random jitter. The figure is put together from deterministic
runs and a linear model:

1. The ring's impulse sensitivity function (ISF). One transient of pll_vco with its real loads at
   the case's band code and VCTRL (held by sources), 200 time steps a cycle: OUT drives pll_div's
   hold cell pll_divhold (HOLD tied low, its clock gate open) and behind it the first 2/3 cell X1
   and the FB inverters (the real cells; X2..X4, which OUT does not drive, stand as 12 fF on X1's
   CKOUT and a static high on its MODIN, so X1 divides by 2 or 3 and its MODOUT path makes an FB
   edge every few cycles), FB 8 fF more (detector input, wire, logic),
   pll_outbuf with pll_bias, 5 fF of wire, 40 fF on OUTP and OUTN, as in the ring bench. The whole
   divider made the run twice as long (64 s against 31 s); the ISF's rms agreed within 5 % (tt,
   band 10, 0.9 V, scratch runs of this module's deck, with 2 fC and 1 fC kicks). A short probe run first
   measures the period T. Then 36 current pulses of 1 fC each (4 ps wide) go into the ring nodes
   A, B and C (12 each, 2 + 1/12 periods apart, so each node is kicked at 12 phases spread over
   the cycle, the three sets offset by T/36). Every crossing of VDD/2 by A, B and C, except those
   less than 1.2 periods after a kick (not yet settled), is fitted by least squares to: crossing =
   offset of its kind + m T + the sum of the time shifts of the kicks before it (residual 0.014 ps
   rms at tt). Each kick's shift dt gives dphi = -2 pi dt / T and g(x) = dphi / dq (rad/C), x the
   kick's phase after A's rising crossing; between a node's 12 phases, a periodic cubic spline.
   Gamma = g q_max with q_max = C_node VDD, C_node from .ac of the frozen ring (below) at f_ring
   with the other nodes held, averaged over the cycle (reported only: the noise uses g itself).
2. The ring's noise sources. The ring is frozen at 24 phases of one unkicked cycle: A, B and C held
   by voltage sources at their transient values (the inputs and the output of every stage), the
   stage-internal and bias nodes left to their dc solution (quasi-static). .noise of the current in
   each holding source (read through a 1 V/A controlled source) gives, per device, the density of
   its noise current into that node (thermal and flicker, A^2/Hz, one-sided) at that phase, from
   10 kHz to 3 GHz.
   The kit's native nfet (sky130_fd_pr__nfet_03v3_nvt, the oscillator's MNV) has a flaw in its
   channel thermal noise: with the kit's tnoimod = 1 the .id noise of that device falls as VGS
   rises in the linear region and goes negative (ngspice prints nan) from about VGS = 0.9 V at
   -40 C and 1.5 V at 27 C, VDS under some 0.1 V (a one-device dc run at tt, ss and ff: e.g. ff,
   -40 C, VGS 0.9 V, VDS 0.1 mV: nan; the same at 27 C: 1.05e-12 A^2/Hz), where a conducting
   channel at VDS = 0 has 4kT gds. So the frozen-ring decks set that device's model to BSIM4's
   charge-based channel noise, tnoimod = 0, by altermod on each instance (which alters the model
   copy that instance uses; showmod checks it): finite in every region, and within about 25 % of
   the kit's model where that one holds (saturation: e.g. VGS 0.9 V, VDS 0.9 V, ff, -40 C:
   1.77e-12 against 1.98e-12 A^2/Hz). Every other device keeps the kit's noise model.
3. The oscillator's phase noise (Hajimiri and Lee, "A general theory of phase noise in electrical
   oscillators", 1998), each device's noise taken as a stationary source modulated over the cycle
   (cyclostationary) and g = Gamma / q_max:
     L(df) = [ (mean_x g(x) i(x, df))^2 + mean_x g(x)^2 i(x, f0)^2 - (mean_x g(x) i(x, f0))^2 ]
             / (8 pi^2 df^2),
   i(x, f) the device's noise current density (A/rtHz) at phase x and frequency f, f0 the ring's
   frequency. The first term is the noise near dc (white and flicker) turned into phase through
   the ISF's dc part (Gamma_dc); the other two are the white noise near the harmonics (Gamma_rms^2
   minus Gamma_dc^2, density at f0). With i constant over the cycle this is Hajimiri's
   Gamma_rms^2 i_n^2/df / (8 pi^2 df^2 q_max^2) for white noise and Gamma_dc^2 for flicker.
   A device of one node (the stage's own transistors, its bank switches) drives that node's
   current with one polarity all cycle. A device whose noise reaches two or more nodes (a bias
   network that feeds every stage, brought out as BIAS_NODES) moves all three stages at once: its
   dc terms add coherently over the nodes, with the sign, at each phase, of the .ac transfer
   (10 kHz) from a current into the bias node (the one whose transfer has the pattern of the
   device's noise over nodes and phases) to that node's holding source; its harmonic terms add in
   power. Cross-check (scratch runs, tt, band 10, 0.9 V, the oscillator's earlier bias with an NB
   node): NB's sensitivity from two dc offsets of its current, 3.33 GHz/V, times NB's .noise
   voltage, as frequency modulation, gave 32.7 ps at N = 22 for XMND against 34.5 ps here. The
   present pll_vco has no bias node (its control devices sit in each stage, gates at VCTRL); on its
   extraction the output stage's middle node o1 reaches B (through the output nfet's and pfet's
   gate-drain overlap) and A and C (the wiring's coupling), so o1's devices (MO1N, MO1P) are
   shared: BIAS_NODES brings o1 out for their polarity. Any other device whose noise reaches
   several nodes fails the run.
   The ring's phase noise is computed at its own frequency f_ring and scaled to the output
   frequency N fref by (N fref / f_ring)^2 (the same timing noise), with a warning past 5 %.
   Each device's share is reported under its schematic instance less the stage number (vco xmin:
   the three stages' MIN); an extraction's renumbered devices and fingers are named by the
   schematic instance of the same model and nets (vco_instance_names).
4. Pump and filter. The pump's switches: the paper's section 3.5 ("A charge transfer-based high
   performance, ultra-low power CMOS charge pump for PLLs", eqs. 27-31) gives each conducting
   switch's 4kTR, shaped by s Cp / (1 + s R Cp) into the filter; integrated over frequency that is
   a charge of variance kT Cp per transfer, whatever R. Taken here as two transfers (S3 up, S4 down)
   of a full kT Cp each reference cycle, independent from cycle to cycle (Cp is recharged through
   S1 and S2 every cycle): an upper bound, since in lock S3 and S4 conduct together and Cp's charge
   then mostly circulates through VCTRL without a net charge. Cp is measured (.ac of the cell's
   own MIM line, found by its model name). The charge, over the case's pump slope icp_a, is a timing noise at the detector.
   The filter resistor's 4kTR (res_high_po: no flicker, no dc current in lock) reaches VCTRL
   through C1 / (C1 + C2 + s R C1 C2) and the oscillator through Kvco / f, shaped by 1 - H; R, C1
   and C2 are the case's, measured at the trim code the logic's rule picks for it (the model
   bench's cases), and the trim's switches in series with R add their channel noise, which this
   takes as part of R's 4kTR (the switches' share of R is in the measured R).
5. Divider and detector. Each stage that sets the feedback edge (pll_divhold's clock gate, its
   NAND and output inverter, which OUT's edge now crosses first; pll_div23's MB flip-flop output,
   its MODOUT inverter, the two FB inverters) and each stage on the detector's four pump-gate edges
   (UPB and DN, on and off; the shared reset gate's noise moves both pulse ends alike and is left
   out) is frozen at the instant its output crosses VDD/2 (every signal node of the cell held at
   its transient value, stack nodes free). .noise gives its output noise current density S_i(f),
   the .op the current I that drives the edge there, the transient the slope dv/dt, and
   tau = VDD / (2 |dv/dt|) the time the noise has to act on the edge. Per edge, white:
   sigma_t^2 = S_i(f_high) tau / (2 I^2); flicker (density above the white floor), a timing noise
   of density (S_i(f) - S_i(f_high)) tau^2 / I^2. The noise at the crossing instant is taken for
   the whole window: pessimistic. The four detector edges add in power (each moves the pump's
   charge by about icp_a per second of shift). The detector runs with REF and FB equal, through
   1 kohm with 150 ps edges, in pll_pfdcp into pll_lpf preset to the case's VCTRL; its nets are
   brought out by name, so the same code taps the schematic and the layout's extraction (flat,
   renumbered devices, parasitic capacitors). In the frozen decks the pump's plates are held too.
6. The reference: ASSUMED, not measured: a 50 MHz crystal oscillator of -140 dBc/Hz at 10 kHz and a
   -150 dBc/Hz floor (L = 10 log10(1e-15 + 1e-14 (10 kHz / f))), typical of datasheet figures of a
   CMOS crystal oscillator at this frequency; a better part only lowers this source.
7. Loop shaping (benches/loopmath.py, the case's icp_a, kvco, N, R, C1, C2, fref): reference,
   pump, detector and divider (timing noises at the detector's input) go to the output through
   N H, i.e. (2 pi f_out)^2 S_t |H|^2; the oscillator through 1 - H; the filter resistor as above.
   The one-sided phase spectra (2 L) are integrated from 10 kHz to 25 MHz; jitter =
   sqrt(integral) / (2 pi f_out), f_out = N fref; sources add in power.

Not included: supply and substrate noise, the output buffer, the loop's cycle-to-cycle
non-linearity, spurs, mismatch. Sharing between N: cases with the same band and VCTRL within
0.1 V share one ring analysis (ISF and noise); with more than two such groups the ring is analysed
at the two extreme cases (lowest and highest N fref) and each N takes the worse of the two. The
divider and detector stages are analysed once (the first ring run's divider waveforms, the
detector at the median case VCTRL).

Figures of the oscillator as it was first drawn, with its NB mirror (since replaced; the
oscillator's header and the design note on the bias flicker give the present figures, and the
model bench prints the sign-off's). Schematic, tt; `signoff sim signoff/metxpll.toml budget
--corner tt` through a temporary bench running the command line below: N = 16/19/22, band 10,
0.9 V, 400 MHz/V, 32 uA, R 26.7 kohm, C1 11.79 pF, C2 1.0 pF, fref 50 MHz). The ring ran at
1095.4 MHz (band 10 at 0.9 V; the N = 16 and 19 figures are scaled from it). Jitter 30.9 / 33.9 /
36.9 ps at N = 16 / 19 / 22.
At N = 22: the ring's XMND 34.5 ps, XMSN 8.9, XMPM 6.1, XMPD 3.6, XMSV 3.2; filter resistor 1.07,
pump 0.43, reference 0.36, detector 0.20, divider 0.08 ps. With white noise alone (each device's
density at 1 GHz at every offset) the ring would give 8.6 ps: the flicker of the NB diode XMND
(1/0.3 um, mirrored five times into every stage's MSN, NB not filtered) sets the figure.
Gamma_rms 2.17 / 2.41 / 1.34, Gamma_dc -0.69 / -0.42 / -0.27 at A / B / C (q_max = C_node VDD,
C_node 41.6 / 48.8 / 26.7 fF). The same case at ss and ff (signoff sim ... --corner ss / ff):
33.3 and 38.4 ps at N = 22. CPU: 62 s for the three N (one ring analysis, ngspice included);
105 s for three N in three bands (two ring analyses, the extreme cases; scratch run).

Entry points: estimate(env, cases) for the model bench, and a command line (python3
budget/jitter.py --n 16,19,22 --band 10 --vlock 0.9 --kvco 400e6 --icp 32e-6 --r 26.7e3
--c1 11.79e-12 --c2 1e-12 --fref 50e6) that runs it under the sign-off tool and prints
"jitter_ps = X". Every ngspice run: one thread, method trap (the header), fixed seeds (none is
random), limits by count. A failed run raises spicerun.BenchError.
"""

import argparse
import csv
import functools
import math
import pathlib
import re
import sys
import time

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import loopmath  # noqa: E402
import pllmeas  # noqa: E402
import spicerun  # noqa: E402

K_B = 1.380649e-23
F_LO, F_HI = 1e4, 25e6          # integration band, Hz
STEPS = 200                      # time steps a cycle (jitter runs)
KICK_Q = 1e-15                   # charge of one kick, C
KICK_W = 4e-12                   # its width (1 ps edges, 3 ps top): Q = I * 4 ps
KICKS_PER_NODE = 12
RING_NODES = ("A", "B", "C")
BIAS_NODES = ("o1",)             # nodes brought out (not held) for the polarity of shared noise:
                                 # pll_vco has no bias node (every control device sits in its
                                 # stage); the output stage's o1 reaches B, and on the extraction
                                 # A and C too (header, item 3)
VCO_TAPS = " ".join(f"r{n.lower()}" for n in RING_NODES + BIAS_NODES)   # their nets in the decks
# a 0 A current source into each bias node (its .ac excitation gives the polarity)
BIAS_SOURCES = "\n".join(f"I{n} 0 r{n.lower()} dc 0 ac 0" for n in BIAS_NODES)
PRE_CYCLES = 10                  # cycles after EN before the first kick
SETTLE = 1.2                     # periods after a kick whose crossings are not used
FREEZE_PHASES = 24               # phases of the cycle where the ring is frozen for .noise
NOISE_SWEEP = "dec 3 1e4 3e9"    # .noise frequencies
EN_RISE, EN_END = 1e-9, 1.15e-9
C_CK1 = "12f"                    # X2's clock input (8 gates, 7.4 um x 0.15 um) in the ring run
C_FB = "8f"                      # FB's load: detector input, wire, logic (besides pll_div's 2 fF)
REF_FLOOR, REF_10K = 1e-15, 1e-14   # assumed reference phase noise (linear, 1/Hz)
CASE_KEYS = ("n", "band", "vlock", "kvco_hz_per_v", "icp_a", "lpf_r", "lpf_c1", "lpf_c2",
             "fref", "vdd")


# ---------------------------------------------------------------------------------------------
# input checks
# ---------------------------------------------------------------------------------------------

def _num(value, name, positive=True):
    if isinstance(value, bool):
        raise ValueError(f"{name}: a boolean is not a number")
    try:
        v = float(value)
    except (TypeError, ValueError):
        raise ValueError(f"{name}: not a number ({value!r})") from None
    if not math.isfinite(v) or (positive and v <= 0):
        raise ValueError(f"{name}: must be finite{' and > 0' if positive else ''}, got {value!r}")
    return v


def check_case(case, keys=CASE_KEYS):
    """A case dict with every key of keys (CASE_KEYS, or a part of them that holds n, band, vlock
    and vdd), numbers in range; returns a clean copy of those keys."""
    if not isinstance(case, dict):
        raise ValueError(f"case: expected a dict, got {type(case).__name__}")
    missing = [k for k in keys if k not in case]
    if missing:
        raise ValueError(f"case: missing {', '.join(missing)}")
    out = {k: _num(case[k], k, positive=(k != "band")) for k in keys}
    for k in ("n", "band"):
        if out[k] != int(out[k]):
            raise ValueError(f"{k}: not an integer ({case[k]!r})")
        out[k] = int(out[k])
    if not 16 <= out["n"] <= 31:
        raise ValueError(f"n = {out['n']}: the divider gives 16..31")
    if not 0 <= out["band"] <= 31:
        raise ValueError(f"band = {out['band']}: the bank has codes 0..31")
    if out["vlock"] >= out["vdd"]:
        raise ValueError(f"vlock = {out['vlock']} V is not below vdd = {out['vdd']} V")
    return out


# ---------------------------------------------------------------------------------------------
# spectra and integration (pure functions, tested)
# ---------------------------------------------------------------------------------------------

def grid(f_lo=F_LO, f_hi=F_HI, points=600):
    return np.geomspace(f_lo, f_hi, points)


def integrated_jitter_s(f, s_phi, f0, f_lo=F_LO, f_hi=F_HI):
    """rms jitter (s) of a one-sided phase spectrum s_phi (rad^2/Hz) at carrier f0, over
    [f_lo, f_hi]: sqrt(int s_phi df) / (2 pi f0). s_phi is interpolated log-log on a fine grid."""
    f = np.asarray(f, dtype=float)
    s = np.asarray(s_phi, dtype=float)
    if f.ndim != 1 or f.size < 2 or f.size != s.size:
        raise ValueError("integrated_jitter_s: f and s_phi must be equal 1-D arrays of >= 2")
    if not (np.all(np.isfinite(f)) and np.all(np.isfinite(s))) or np.any(f <= 0) or np.any(s < 0):
        raise ValueError("integrated_jitter_s: f must be > 0 and s_phi >= 0, all finite")
    if np.any(np.diff(f) <= 0):
        raise ValueError("integrated_jitter_s: f must increase")
    _num(f0, "f0")
    if f_lo < f[0] * (1 - 1e-9) or f_hi > f[-1] * (1 + 1e-9) or f_hi <= f_lo:
        raise ValueError(f"integrated_jitter_s: [{f_lo:g}, {f_hi:g}] not inside the spectrum's "
                         f"[{f[0]:g}, {f[-1]:g}]")
    fine = np.geomspace(f_lo, f_hi, 4000)
    tiny = 1e-300
    sf = np.exp(np.interp(np.log(fine), np.log(f), np.log(s + tiny)))
    area = float(np.sum(0.5 * (sf[1:] + sf[:-1]) * np.diff(fine)))
    return math.sqrt(area) / (2 * math.pi * f0)


def reference_l(f):
    """Assumed single-sideband phase noise of the 50 MHz crystal reference, 1/Hz (linear)."""
    f = np.asarray(f, dtype=float)
    return REF_FLOOR + REF_10K * (1e4 / f)


def white_timing_psd(sigma_t, fref):
    """One-sided density (s^2/Hz) of a timing error of rms sigma_t, independent each reference
    cycle (sampled at fref): flat up to fref/2, 2 sigma^2 / fref."""
    return 2.0 * _num(sigma_t, "sigma_t", positive=False) ** 2 / _num(fref, "fref")


def shaped(f, case):
    """(H, 1 - H) of the case's loop at f (loopmath.closed_loop)."""
    return loopmath.closed_loop(f, case["icp_a"], case["kvco_hz_per_v"], case["n"],
                                case["lpf_r"], case["lpf_c1"], case["lpf_c2"], case["fref"])


def filter_resistor_sphi(f, case, temp_k):
    """Output phase spectrum (rad^2/Hz, one-sided) of the filter resistor's 4kTR."""
    r, c1, c2 = case["lpf_r"], case["lpf_c1"], case["lpf_c2"]
    s = 2j * math.pi * np.asarray(f, dtype=float)
    t_r = c1 / (c1 + c2 + s * r * c1 * c2)
    _, one_minus_h = shaped(f, case)
    return 4 * K_B * temp_k * r * np.abs(t_r * case["kvco_hz_per_v"] / np.asarray(f)) ** 2 * \
        np.abs(one_minus_h) ** 2


def pump_sigma_q(cp, temp_k, transfers=2):
    """rms charge (C) per reference cycle of `transfers` full kT Cp transfers."""
    return math.sqrt(transfers * K_B * _num(temp_k, "temp_k") * _num(cp, "cp"))


def detector_input_sphi(f, case, s_t):
    """Output phase spectrum of a timing noise s_t (s^2/Hz) at the detector's input:
    (2 pi f_out)^2 s_t |H|^2, f_out = N fref (N H applied to the reference phase)."""
    h, _ = shaped(f, case)
    f_out = case["n"] * case["fref"]
    return (2 * math.pi * f_out) ** 2 * np.asarray(s_t, dtype=float) * np.abs(h) ** 2


def vco_sphi(f, case, l_vco):
    """Output phase spectrum of the free-running oscillator's L (1/Hz) at the output frequency."""
    _, one_minus_h = shaped(f, case)
    return 2 * np.asarray(l_vco, dtype=float) * np.abs(one_minus_h) ** 2


# ---------------------------------------------------------------------------------------------
# ISF from kicks (tested with synthetic kicks)
# ---------------------------------------------------------------------------------------------

def fit_kicks(edges, kick_times, period_guess, settle=SETTLE):
    """Least-squares fit of crossing times with a time shift at each kick.

    edges: {kind: sorted array of crossing times} (kinds: e.g. each node's rise and fall).
    kick_times: increasing kick centre times. Each crossing of kind c at cycle m is modelled as
    o_c + m T + sum of the shifts of the kicks before it; crossings within settle * T after a
    kick are left out. Returns (T, shifts (s), offsets {kind: o_c}). Raises ValueError when a
    kind has too few crossings, a kick has no settled crossing after it, or the fit is singular.
    """
    kicks = np.asarray(kick_times, dtype=float)
    if kicks.ndim != 1 or kicks.size < 1 or np.any(np.diff(kicks) <= 0):
        raise ValueError("fit_kicks: kick_times must be increasing, at least one")
    t_g = _num(period_guess, "period_guess")
    kinds = sorted(edges)
    if not kinds:
        raise ValueError("fit_kicks: no crossings")
    rows, rhs = [], []
    nk = kicks.size
    ncol = len(kinds) + 1 + nk
    used_after = np.zeros(nk, dtype=bool)
    for ci, kind in enumerate(kinds):
        e = np.asarray(edges[kind], dtype=float)
        keep = np.ones(e.size, dtype=bool)
        for kt in kicks:          # crossings in a kick's settling window are not used
            keep &= ~((e > kt - 0.02 * t_g) & (e < kt + settle * t_g))
        e = e[keep]
        if e.size < 4:
            raise ValueError(f"fit_kicks: {e.size} crossings of {kind}, at least 4 needed")
        if np.any(np.diff(e) <= 0.7 * t_g):
            raise ValueError(f"fit_kicks: settled crossings of {kind} closer than 0.7 periods")
        # cycle numbers from the intervals (each about a whole number of periods)
        m = np.concatenate([[0], np.cumsum(np.rint(np.diff(e) / t_g))]).astype(int)
        for t, mi in zip(e, m):
            before = kicks < t
            row = np.zeros(ncol)
            row[ci] = 1.0
            row[len(kinds)] = mi
            row[len(kinds) + 1:][before] = 1.0
            if np.any(before):
                used_after[np.nonzero(before)[0][-1]] = True
            rows.append(row)
            rhs.append(t)
    if not np.all(used_after):
        bad = np.nonzero(~used_after)[0]
        raise ValueError(f"fit_kicks: kick(s) {bad.tolist()} have no settled crossing after them")
    a = np.array(rows)
    b = np.array(rhs)
    # centre the times for conditioning
    t_ref = b.min()
    sol, _, rank, _ = np.linalg.lstsq(a, b - t_ref, rcond=None)
    if rank < ncol:
        raise ValueError(f"fit_kicks: singular fit (rank {rank} of {ncol})")
    offsets = {k: float(sol[i] + t_ref) for i, k in enumerate(kinds)}
    return float(sol[len(kinds)]), sol[len(kinds) + 1:].copy(), offsets


def kick_phases(kick_times, shifts, period, rise_offset):
    """Phase (0..1 of a cycle) of each kick after the reference kind's crossing, in the kicked
    timeline (earlier kicks' shifts included)."""
    kicks = np.asarray(kick_times, dtype=float)
    cum = np.concatenate([[0.0], np.cumsum(shifts)[:-1]])
    return np.mod((kicks - rise_offset - cum) / period, 1.0)


def periodic_spline(x, y, xq):
    """Periodic cubic spline (period 1) through (x, y), evaluated at xq."""
    from scipy.interpolate import CubicSpline
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    order = np.argsort(x)
    x, y = x[order], y[order]
    if x.size < 4 or np.any(np.diff(x) <= 1e-6):
        raise ValueError("periodic_spline: need at least 4 distinct phases")
    xx = np.concatenate([x, [x[0] + 1.0]])
    yy = np.concatenate([y, [y[0]]])
    spline = CubicSpline(xx, yy, bc_type="periodic")
    xq = np.asarray(xq, dtype=float)
    return spline(x[0] + np.mod(xq - x[0], 1.0))


def isf_stats(g, q_max):
    """(Gamma_rms, Gamma_dc) of g (rad/C) sampled uniformly over the cycle, Gamma = g q_max."""
    gam = np.asarray(g, dtype=float) * _num(q_max, "q_max")
    return float(np.sqrt(np.mean(gam ** 2))), float(np.mean(gam))


def hajimiri_l(df, g_node, i_low, i_f0):
    """L(df) (1/Hz) of one noise source seen at one node (the header's formula, item 3).

    g_node: g(x) at the P freeze phases (rad/C); i_low: (P, len(df)) noise current density
    (A/rtHz) at the offsets df; i_f0: (P,) density at the ring's frequency. One-sided densities.
    """
    df = np.asarray(df, dtype=float)
    g = np.asarray(g_node, dtype=float)
    dc = np.mean(g[:, None] * np.asarray(i_low), axis=0)
    i0 = np.asarray(i_f0, dtype=float)
    harm = np.mean(g ** 2 * i0 ** 2) - np.mean(g * i0) ** 2
    return (dc ** 2 + max(harm, 0.0)) / (8 * math.pi ** 2 * df ** 2)


# ---------------------------------------------------------------------------------------------
# netlists: cells with internal nodes brought out as ports
# ---------------------------------------------------------------------------------------------

def subckt_text(text, cell):
    """(ports, body) of .subckt CELL in a netlist text: the ports with the port line's continuation
    lines (+) joined, the body as written. Raises BenchError if the cell is absent."""
    m = re.search(rf"^\.subckt\s+{re.escape(cell)}\s+(.*?)\n(.*?)^\.ends", text, re.S | re.M | re.I)
    if not m:
        raise spicerun.BenchError(f"no .subckt {cell} in the netlist")
    ports, body = m.group(1).strip(), m.group(2)
    while True:
        first, _, rest = body.partition("\n")
        if not first.lstrip().startswith("+"):
            break
        ports += " " + first.lstrip()[1:].strip()
        body = rest
    return ports, body


def element_lines(body):
    """The element lines of a subckt body, each with its continuation lines (+) joined; comment
    and blank lines left out."""
    out = []
    for line in body.splitlines():
        s = line.strip()
        if not s or s.startswith("*"):
            continue
        if s.startswith("+"):
            if not out:
                raise spicerun.BenchError("a continuation line (+) with no element before it")
            out[-1] += " " + s[1:].strip()
        else:
            out.append(s)
    return out


def tapped(text, cell, new, nodes):
    """The subckt CELL renamed NEW, with the internal nodes `nodes` added to its ports.
    Raises BenchError if the cell or a node is not there."""
    ports, body = subckt_text(text, cell)
    words = set()
    for line in element_lines(body):
        words.update(w.lower() for w in line.split()[1:])
    for node in nodes:
        if node.lower() not in words:
            raise spicerun.BenchError(f"{cell}: no node {node} to bring out")
    return f".subckt {new} {ports} {' '.join(nodes)}\n{body}.ends {new}\n"


DIV23_TAPS = ("x1", "y1", "qb", "x2", "y2", "mb")
DIVHOLD_TAPS = ("hb", "fy", "run", "ckb", "g", "gb", "nb", "denb")
DIV_TAPS = ("ck0", "fbn", "mod1", "ck1", "mod2")
# pll_pfdcp's nets brought out, by their schematic names (which its extraction keeps): the pump's
# gate lines, the detector's signal nodes (its stack nodes stay inside) and Cp's plates
PUMP_GATES = ("UP", "UPB", "DN", "DNB")
PFD_TAPS = ("yU", "qbU", "aU", "yD", "qbD", "tD", "aD", "rst")
PLATES = ("A", "B")
PFDCP_TAPS = PUMP_GATES + PFD_TAPS + PLATES
MIM_MODEL = "sky130_fd_pr__cap_mim_m3_1"
# the device whose kit thermal-noise model fails in the linear region (header, item 2), and the
# BSIM4 channel-noise model the frozen-ring decks give it
NATIVE = "sky130_fd_pr__nfet_03v3_nvt"
NATIVE_TNOIMOD = 0


def native_devices(text, cell="pll_vco_taps", inst="xvco"):
    """ngspice names (m.INST.XNAME.mNATIVE) of the native nfets in CELL of a netlist's text."""
    _, body = subckt_text(text, cell)
    out = []
    for line in element_lines(body):
        w = line.split()
        if w[0][0] in "xX" and any(t.lower() == NATIVE for t in w[1:]):
            out.append(f"m.{inst}.{w[0].lower()}.m{NATIVE}")
    return out


SCHEMATIC_VCO = ROOT / "analog" / "pll_vco.spice"


def _device_key(line, cell):
    """The key of a kit-device line (X name nets... model params): its model and its nets, lower
    case, as an unordered pair where the terminals are interchangeable: four terminals (a MOSFET)
    gate, bulk and {drain, source}; three (res_high_po) {the two ends} and the body; two (the
    MIM) {the two plates}. The kit's fixed-width resistor models
    (sky130_fd_pr__res_high_po_0p35, a subcircuit of res_high_po at w = 0.35, which the
    extraction writes) count as res_high_po."""
    words = re.sub(r"\s*=\s*", "=", line).lower().split()
    end = next((i for i, w in enumerate(words) if "=" in w), len(words))
    nets, model = words[1:end - 1], re.sub(r"^(sky130_fd_pr__res_high_po)_\d+p\d+$", r"\1",
                                           words[end - 1])
    if len(nets) == 4:
        return model, nets[1], nets[3], frozenset((nets[0], nets[2]))
    if len(nets) == 3:
        return model, frozenset(nets[:2]), nets[2]
    if len(nets) == 2:
        return model, frozenset(nets)
    raise spicerun.BenchError(f"{cell}: {line.split()[0]}: {len(nets)} terminals, 2 to 4 expected")


def vco_instance_names(netlist, schematic, cell="pll_vco"):
    """{instance of CELL in the netlist text (lower case, as ngspice names it): the schematic
    instance it is (as written in the schematic text)}.

    The budget reports the ring's noise by device (vco xmin, vco xrn, ...). An extraction keeps
    the schematic's ports and net names but renumbers the devices (X0, X1, ...) and splits a
    device drawn as fingers into several, so its instance names say nothing: each device is named
    here by the schematic instance with the same model and nets (_device_key), case-insensitively
    (the extraction writes internal nets in lower case); the fingers of one device get its one
    name, and on the schematic every instance is its own. C elements (the extraction's wiring)
    are left out. BenchError for a device that matches no schematic instance or more than one,
    and for any other element than a kit device (X) or a C."""
    def devices(text):
        _, body = subckt_text(text, cell)
        out = []
        for line in element_lines(body):
            kind = line[0].lower()
            if kind == "c":
                continue
            if kind != "x":
                raise spicerun.BenchError(f"{cell}: {line.split()[0]} is not a kit device (X) "
                                          "nor a wiring capacitance (C)")
            out.append((line.split()[0], _device_key(line, cell)))
        return out

    by_key = {}
    for name, key in devices(schematic):
        by_key.setdefault(key, []).append(name)
    names = {}
    for name, key in devices(netlist):
        found = by_key.get(key, [])
        if len(found) != 1:
            raise spicerun.BenchError(
                f"{cell}: device {name} matches {len(found)} schematic instances "
                f"({', '.join(found) or 'none with its model and nets'}), 1 expected")
        names[name.lower()] = found[0]
    return names


def vco_names(env):
    """vco_instance_names of pll_vco in the netlist the budget simulates (env's), against the
    schematic analog/pll_vco.spice."""
    return vco_instance_names(pathlib.Path(env["netlist"]).read_text(), SCHEMATIC_VCO.read_text())


def parse_showmod(text, count):
    """The model names (as ngspice prints them, cut to its column width) and tnoimod values that
    `showmod DEV : tnoimod` printed, in order: [(model, tnoimod)]. BenchError unless there are
    `count` of each, in pairs."""
    rows, model = [], None
    for line in text.splitlines():
        w = line.split()
        if len(w) == 2 and w[0] == "model":
            if model is not None:
                raise spicerun.BenchError(f"showmod: model {model} without its tnoimod")
            model = w[1]
        elif len(w) == 2 and w[0] == "tnoimod":
            if model is None:
                raise spicerun.BenchError("showmod: tnoimod without its model")
            try:
                rows.append((model, int(float(w[1]))))
            except ValueError:
                raise spicerun.BenchError(f"showmod: tnoimod {w[1]!r} of {model}") from None
            model = None
    if model is not None or len(rows) != count:
        raise spicerun.BenchError(f"showmod: {len(rows)} models read, {count} expected")
    return rows


def native_altermods(env, taps, body, tag):
    """altermod lines that give each native nfet's own model (ngspice's altermod takes the
    instance and alters the model copy it uses) tnoimod = NATIVE_TNOIMOD; one ngspice run (showmod
    before and after) checks that the change takes."""
    devs = native_devices((env["dir"] / "budget_taps.spice").read_text())   # write_taps' file
    if not devs:
        return []
    alter = [f"altermod {d} tnoimod = {NATIVE_TNOIMOD}" for d in devs]
    lines = ["budget: native nfet models", spicerun.includes(env, parents=["pll_div"]), taps, body,
             ".control"]
    lines += [f"showmod {d} : tnoimod" for d in devs] + alter
    lines += [f"showmod {d} : tnoimod" for d in devs] + ["quit\n.endc\n.end\n"]
    got = parse_showmod(spicerun.run(env, f"{tag}_natmod", "\n".join(lines)), 2 * len(devs))
    after = [t for _, t in got[len(devs):]]
    if any(t != NATIVE_TNOIMOD for t in after):
        raise spicerun.BenchError(f"{tag}: altermod left the native nfets' tnoimod at {after}")
    return alter



def write_taps(env):
    """Write the tapped cells into the run folder; return the .include line."""
    cells = pathlib.Path(env["netlist"]).read_text()
    div = (ROOT / "analog" / "pll_div.spice").read_text()
    parts = [tapped(cells, "pll_vco", "pll_vco_taps", RING_NODES + BIAS_NODES),
             tapped(cells, "pll_div23", "pll_div23_taps", DIV23_TAPS),
             tapped(cells, "pll_divhold", "pll_divhold_taps", DIVHOLD_TAPS),
             tapped(cells, "pll_pfdcp", "pll_pfdcp_taps", PFDCP_TAPS)]
    # pll_div (a parent cell, from analog/): X1 gets the tapped 2/3 cell, its nodes out as x1_*
    ports, body = subckt_text(div, "pll_div")
    x1_nodes = " ".join(f"x1_{n}" for n in DIV23_TAPS)
    body, count = re.subn(r"^(X1(?:\s+\S+){7})\s+pll_div23\s*$",
                          rf"\1 {x1_nodes} pll_div23_taps", body, flags=re.M)
    if count != 1:
        raise spicerun.BenchError("pll_div: no single X1 pll_div23 line to tap")
    # and its hold cell gets the tapped pll_divhold, its nodes out as h_*
    h_nodes = " ".join(f"h_{n}" for n in DIVHOLD_TAPS)
    body, count = re.subn(r"^(X\S+(?:\s+\S+){8})\s+pll_divhold\s*$",
                          rf"\1 {h_nodes} pll_divhold_taps", body, flags=re.M)
    if count != 1:
        raise spicerun.BenchError("pll_div: no single pll_divhold line to tap")
    for node in DIV_TAPS:
        if not re.search(rf"\b{node}\b", body):
            raise spicerun.BenchError(f"pll_div: no node {node} to bring out")
    parts.append(f".subckt pll_div_taps {ports} {' '.join(DIV_TAPS)} {x1_nodes} {h_nodes}\n"
                 f"{body}.ends pll_div_taps\n")
    # the divider's front for the frozen decks: X1 and the FB inverters only (X2..X4, whose
    # dynamic nodes float at dc, are cut off by holding ck1 and mod2)
    front, count = re.subn(r"^X[234]\s.*$\n", "", body, flags=re.M)
    if count != 3:
        raise spicerun.BenchError(f"pll_div: {count} of the cells X2..X4 found, 3 expected")
    # with them the extension gate and X4's clock gate, which only X3 and X4 use, and P's
    # register (clocked by X2's mod2): X1 takes P0 itself
    front, count = re.subn(r"^(X[PN][eg]\d|XR)\w*\s.*$\n", "", front, flags=re.M)
    front, p0 = re.subn(r"^(X1\s+\S+\s+\S+\s+)q0(\s)", r"\1P0\2", front, flags=re.M)
    if (count, p0) != (114, 1):
        raise spicerun.BenchError(f"pll_div: {count} devices of the gates and P's register (114 "
                                  f"expected), X1 on q0 {p0} (1 expected)")
    parts.append(f".subckt pll_div_front {ports} {' '.join(DIV_TAPS)} {x1_nodes} {h_nodes}\n"
                 f"{front}.ends pll_div_front\n")
    path = env["dir"] / "budget_taps.spice"
    path.write_text("* cells of the sign-off netlist with internal nodes brought out (budget)\n"
                    + "\n".join(parts))
    return f'.include "{path}"'


# ---------------------------------------------------------------------------------------------
# ngspice decks
# ---------------------------------------------------------------------------------------------

def div_instance():
    """The ring and frozen decks' divider front: OUT into the hold cell (HOLD tied low, EN the
    deck's, DEN a net of its own), every tapped node out as d_*, d_x1_* and d_h_*."""
    taps = ([f"d_{n}" for n in DIV_TAPS] + [f"d_x1_{n}" for n in DIV23_TAPS] +
            [f"d_h_{n}" for n in DIVHOLD_TAPS])
    return f"Xdiv out p4 p3 p2 p1 p0 fb 0 en den vddd 0 {' '.join(taps)} pll_div_front"


def div_vectors():
    """The divider's vectors the ring run writes: OUT, FB and every tapped node."""
    return (["v(out)", "v(fb)"] + [f"v(d_{n})" for n in DIV_TAPS] +
            [f"v(d_x1_{n})" for n in DIV23_TAPS] + [f"v(d_h_{n})" for n in DIVHOLD_TAPS])


def _bits(value, width, vdd):
    return [vdd * ((value >> k) & 1) for k in reversed(range(width))]


def _write_opts():
    return "set wr_singlescale\nset wr_vecnames\noption numdgt=12\n"


def ring_deck(env, case, taps, wave_file):
    """The kicked ring transient (header, items 1 and 2): probe run, then the kicked run."""
    vdd = case["vdd"]
    f_guess = case["n"] * case["fref"]
    b = _bits(case["band"], 5, vdd)
    p = _bits(case["n"], 5, vdd)
    ik = KICK_Q / KICK_W
    probe_stop = EN_END + (PRE_CYCLES + 3) * 1.6 / f_guess
    nk = KICKS_PER_NODE
    nodes = " ".join(f"v(r{n.lower()})" for n in RING_NODES)
    div = " ".join(div_vectors())
    return f"""budget: ring ISF by charge kicks, with the ring's real loads
{spicerun.includes(env, parents=["pll_div"])}
{taps}
VDDV vddv 0 {vdd}
VDDD vddd 0 {vdd}
VDDB vddb 0 {vdd}
VDDI vddi 0 {vdd}
VEN en 0 pwl(0 0 {EN_RISE} 0 {EN_END} {vdd})
VVC vc 0 {case['vlock']}
VB4 b4 0 {b[0]}
VB3 b3 0 {b[1]}
VB2 b2 0 {b[2]}
VB1 b1 0 {b[3]}
VB0 b0 0 {b[4]}
VP4 p4 0 {p[0]}
VP3 p3 0 {p[1]}
VP2 p2 0 {p[2]}
VP1 p1 0 {p[3]}
VP0 p0 0 {p[4]}
Xvco vc b4 b3 b2 b1 b0 en out vddv 0 {VCO_TAPS} pll_vco_taps
{div_instance()}
VMOD2 d_mod2 0 {vdd}
Cck1 d_ck1 0 {C_CK1}
Cfb fb 0 {C_FB}
Xbias en vpre vbn 0 vddi 0 pll_bias
Xbuf out en vbn outp outn vddb 0 pll_outbuf
Cw_out out 0 5f
Cser_p outp 0 40f
Cser_n outn 0 40f
IKA 0 ra pulse(0 0 1 1p 1p 3p 1 1)
IKB 0 rb pulse(0 0 1 1p 1p 3p 1 1)
IKC 0 rc pulse(0 0 1 1p 1p 3p 1 1)
.control
set num_threads=1
{_write_opts()}save {nodes}
let tmax = {1 / (50 * f_guess):.6e}
tran $&tmax {probe_stop:.6e} 0 $&tmax uic
meas tran ta when v(ra)={vdd / 2} rise={PRE_CYCLES - 4} td={EN_END}
meas tran tb when v(ra)={vdd / 2} rise={PRE_CYCLES} td={EN_END}
let per = (tb - ta)/4
let perk = 2*per + per/{nk}
let tda = tb + per/{2 * nk} - 2.5e-12
let tdb = tda + {nk}*perk + per/{3 * nk}
let tdc = tdb + {nk}*perk + per/{3 * nk}
let tstop = tdc + {nk}*perk + 1.5*per
let tmax = per/{STEPS}
echo "KICKS $&per $&perk $&tda $&tdb $&tdc"
alter @ika[pulse] = [ 0 {ik:.6e} $&tda 1p 1p 3p $&perk {nk} ]
alter @ikb[pulse] = [ 0 {ik:.6e} $&tdb 1p 1p 3p $&perk {nk} ]
alter @ikc[pulse] = [ 0 {ik:.6e} $&tdc 1p 1p 3p $&perk {nk} ]
save {nodes} {div}
tran $&tmax $&tstop 0 $&tmax uic
wrdata {wave_file} {nodes} {div}
quit
.endc
.end
"""


def read_noise(path):
    """{name: array} of a wrdata file whose first column is frequency."""
    try:
        with open(path) as fh:
            names = fh.readline().split()
            data = np.loadtxt(fh, ndmin=2)
    except (OSError, ValueError) as exc:
        raise spicerun.BenchError(f"{path}: unreadable noise data ({exc})") from None
    if not names or names[0].lower() != "frequency" or data.shape[1] != len(names) \
            or data.shape[0] < 3 or not np.all(np.isfinite(data)):
        raise spicerun.BenchError(f"{path}: garbled noise data")
    return {n.lower(): data[:, i] for i, n in enumerate(names)}


def device_totals(names, prefix):
    """The per-device total noise vectors among ngspice's noise vector names (children such as
    .1overf, .id, _thermal left out), only those under instance `prefix` (e.g. 'xvco')."""
    cand = [n for n in names if (n.startswith("onoise.") or n.startswith("onoise_"))
            and n not in ("onoise_spectrum", "onoise_total") and f".{prefix}." in n]
    cset = set(cand)
    out = []
    for n in cand:
        parent = any(n != m and (n.startswith(m + ".") or n.startswith(m + "_")) for m in cset)
        if not parent:
            out.append(n)
    return out


def instance_of(name, prefix):
    """The cell-level instance of a device noise vector: 'xmsp1' in 'onoise.m.xvco.xmsp1.m...'."""
    tail = name.split(f".{prefix}.", 1)[1]
    return tail.split(".")[0]


def freeze_deck(title, env, taps, body, input_src, holds, runs, names=None, tag="nz",
                after=None, pre=()):
    """A deck that, for each run (hold values {source: volts}, output source), alters the holding
    sources, runs op (echoing the output source's current) and .noise of that current, and writes
    the noise vectors `names` (or all of them) to TAG_K.txt; `pre`: control lines run first."""
    lines = [title, spicerun.includes(env, parents=["pll_div"]), taps, body]
    for src, node in holds.items():
        ac = " ac 1" if src == input_src else ""
        lines.append(f"V{src} {node} 0 0{ac}")
        lines.append(f"H{src} s_{src} 0 V{src} 1")
    lines.append(".control\nset num_threads=1\n" + _write_opts())
    lines += list(pre)
    vec = "onoise_spectrum " + " ".join(names) if names else "all"
    for k, (values, out_src) in enumerate(runs):
        for src, v in values.items():
            lines.append(f"alter v{src} dc = {v:.9g}")
        lines.append("op")
        lines.append(f"let ih = i(v{out_src})")
        lines.append(f'echo "IHOLD {k} $&ih"')
        lines.append(f"noise v(s_{out_src}) v{input_src} {NOISE_SWEEP} 1")
        lines.append(f"setplot noise{2 * k + 1}")
        lines.append(f"wrdata {tag}_{k}.txt {vec}")
        lines += (after or {}).get(k, [])
    lines.append("quit\n.endc\n.end\n")
    return "\n".join(lines)


# ---------------------------------------------------------------------------------------------
# the ring: ISF and noise
# ---------------------------------------------------------------------------------------------

def _interp_slope(t, v, tc):
    """dv/dt of the sampled waveform at time tc (the sample interval around it)."""
    i = int(np.searchsorted(t, tc))
    i = min(max(i, 1), t.size - 1)
    return (v[i] - v[i - 1]) / (t[i] - t[i - 1])


def analyse_ring(env, case, taps, tag):
    """Run the kicked ring and its frozen .noise; return the ring's figures (see estimate)."""
    vdd = case["vdd"]
    src = env["dir"] / f"{tag}_ring.txt"
    src.unlink(missing_ok=True)
    text = spicerun.run(env, f"{tag}_ring", ring_deck(env, case, taps, src.name))
    rows = spicerun.values(text, "KICKS")
    if len(rows) != 1 or len(rows[0]) != 5:
        raise spicerun.BenchError(f"{tag}: expected one KICKS line of 5 values, got {rows}")
    per0, perk, tda, tdb, tdc = rows[0]
    names = [f"v(r{n.lower()})" for n in RING_NODES]
    divn = div_vectors()
    try:
        wave = pllmeas.read_wrdata(src, names + divn)
    except ValueError as exc:
        raise spicerun.BenchError(f"{tag}: {exc}") from None
    t = wave["time"]
    kicks = []
    owner = []
    for k, td in enumerate((tda, tdb, tdc)):
        for j in range(KICKS_PER_NODE):
            kicks.append(td + j * perk + 2.5e-12)
            owner.append(k)
    kicks = np.array(kicks)
    owner = np.array(owner)
    t_settled = EN_END + 5 * per0
    edges = {}
    for name, node in zip(names, RING_NODES):
        for edge in ("rise", "fall"):
            e = pllmeas.crossings(t, wave[name], vdd / 2, edge)
            edges[f"{node}_{edge}"] = e[e > t_settled]
    try:
        period, shifts, offsets = fit_kicks(edges, kicks, per0)
    except ValueError as exc:
        raise spicerun.BenchError(f"{tag}: {exc}") from None
    f_ring = 1.0 / period
    phases = kick_phases(kicks, shifts, period, offsets["A_rise"])
    g = -2 * math.pi * shifts / period / KICK_Q
    # the frozen phases: one unkicked cycle from A's rising crossing before the first kick
    a_rise = edges["A_rise"]
    base = a_rise[a_rise + period < kicks[0] - 0.05 * period]
    if base.size == 0:
        raise spicerun.BenchError(f"{tag}: no unkicked cycle before the first kick")
    t0 = base[-1]
    xs = np.arange(FREEZE_PHASES) / FREEZE_PHASES
    held = {n: np.interp(t0 + xs * period, t, wave[nm]) for n, nm in zip(RING_NODES, names)}
    noise = ring_noise(env, case, taps, tag, held, f_ring)
    g_grid = {}
    isf = {}
    for k, node in enumerate(RING_NODES):
        sel = owner == k
        g_grid[node] = periodic_spline(phases[sel], g[sel], xs)
        c_node = float(np.mean(noise["c_node"][node]))
        q_max = c_node * vdd
        rms, dc = isf_stats(g_grid[node], q_max)
        isf[node] = {"phases": phases[sel], "g": g[sel], "c_node": c_node, "q_max": q_max,
                     "gamma_rms": rms, "gamma_dc": dc}
    return {"f_ring": f_ring, "period": period, "isf": isf, "g_grid": g_grid, "noise": noise,
            "wave": wave, "t0": t0, "case": case}


def ring_noise(env, case, taps, tag, held, f_ring):
    """Frozen-ring .noise: {node: {device: (P, F) amplitude array}}, frequencies, the transfer
    (.ac, 10 kHz) from a current into PB or NB to each held node, and each node's capacitance
    (.ac at f_ring, the other nodes held) at every frozen phase."""
    vdd = case["vdd"]
    b = _bits(case["band"], 5, vdd)
    body = f"""VDDV vddv 0 {vdd}
VEN en 0 {vdd}
VB4 b4 0 {b[0]}
VB3 b3 0 {b[1]}
VB2 b2 0 {b[2]}
VB1 b1 0 {b[3]}
VB0 b0 0 {b[4]}
Xvco vc b4 b3 b2 b1 b0 en out vddv 0 {VCO_TAPS} pll_vco_taps
{BIAS_SOURCES}
Cw_out out 0 20f"""
    holds = {"vc": "vc", "ha": "ra", "hb": "rb", "hc": "rc"}
    out_src = {"A": "ha", "B": "hb", "C": "hc"}
    # the native nfets' channel noise by BSIM4's charge-based model (header, item 2)
    pre = native_altermods(env, taps, body, tag)
    # first: one run to learn the names of the per-device noise vectors
    first = {"vc": case["vlock"], "ha": held["A"][0], "hb": held["B"][0], "hc": held["C"][0]}
    deck = freeze_deck("budget: ring noise names", env, taps, body, "vc", holds,
                       [(first, "ha")], names=None, tag=f"{tag}_ringnames", pre=pre)
    spicerun.run(env, f"{tag}_ringnames", deck)
    allv = read_noise(env["dir"] / f"{tag}_ringnames_0.txt")
    devs = device_totals(list(allv), "xvco")
    if not devs:
        raise spicerun.BenchError(f"{tag}: no per-device noise vectors from .noise")
    runs = []
    for p in range(FREEZE_PHASES):
        vals = {"vc": case["vlock"], "ha": held["A"][p], "hb": held["B"][p], "hc": held["C"][p]}
        for node in RING_NODES:
            runs.append((vals, out_src[node]))
    deck = freeze_deck("budget: frozen ring noise", env, taps, body, "vc", holds, runs,
                       names=devs, tag=f"{tag}_ringnz", pre=pre)
    spicerun.run(env, f"{tag}_ringnz", deck)
    # .ac at the same phases (a deck of its own: ngspice's plot numbering is not predictable
    # when .ac and .noise interleave): polarity of the bias nodes' effect, node capacitance
    lines = [f"budget: frozen ring, .ac", spicerun.includes(env, parents=["pll_div"]), taps,
             body, "Vvc vc 0 0 ac 0"]
    lines += [f"Vh{n.lower()} r{n.lower()} 0 0 ac 0" for n in RING_NODES]
    lines.append(".control\nset num_threads=1")
    for p in range(FREEZE_PHASES):
        lines.append(f"alter vvc dc = {case['vlock']:.9g}")
        lines += [f"alter vh{n.lower()} dc = {held[n][p]:.9g}" for n in RING_NODES]
        for bias in BIAS_NODES:
            lines += [f"alter @i{bias.lower()}[acmag] = 1", "ac lin 1 1e4 1e4"]
            lines += [f"let r{n.lower()} = real(i(vh{n.lower()}))" for n in RING_NODES]
            lines += [f'echo "AC{bias} {p} ' + " ".join(f"$&r{n.lower()}" for n in RING_NODES)
                      + '"', f"alter @i{bias.lower()}[acmag] = 0"]
        for n in RING_NODES:
            h = f"vh{n.lower()}"
            lines += [f"alter @{h}[acmag] = 1", f"ac lin 1 {f_ring:.6e} {f_ring:.6e}",
                      f"let cn = abs(imag(i({h})))/(2*pi*{f_ring:.6e})",
                      f'echo "CNODE{n} {p} $&cn"', f"alter @{h}[acmag] = 0"]
    lines.append("quit\n.endc\n.end\n")
    text = spicerun.run(env, f"{tag}_ringac", "\n".join(lines))
    polarity = {}
    for bias in BIAS_NODES:
        rows = spicerun.values(text, f"AC{bias}")
        if sorted(int(r[0]) for r in rows) != list(range(FREEZE_PHASES)) or \
                any(len(r) != 1 + len(RING_NODES) for r in rows):
            raise spicerun.BenchError(f"{tag}: .ac from {bias} missing or garbled")
        table = np.array([r[1:] for r in sorted(rows, key=lambda r: r[0])])
        polarity[bias] = {n: table[:, k] for k, n in enumerate(RING_NODES)}
    c_node = {}
    for n in RING_NODES:
        rows = spicerun.values(text, f"CNODE{n}")
        if sorted(int(r[0]) for r in rows) != list(range(FREEZE_PHASES)) or \
                any(len(r) != 2 or not r[1] > 0 for r in rows):
            raise spicerun.BenchError(f"{tag}: capacitance of node {n} missing or garbled")
        c_node[n] = np.array([r[1] for r in sorted(rows, key=lambda r: r[0])])
    freq = None
    amp = {node: {d: [] for d in devs} for node in RING_NODES}
    k = 0
    for p in range(FREEZE_PHASES):
        for node in RING_NODES:
            data = read_noise(env["dir"] / f"{tag}_ringnz_{k}.txt")
            if freq is None:
                freq = data["frequency"]
            for d in devs:
                if d not in data:
                    raise spicerun.BenchError(f"{tag}: noise vector {d} missing in run {k}")
                amp[node][d].append(data[d])
            k += 1
    return {"freq": freq, "amp": {n: {d: np.array(v) for d, v in a.items()}
                                  for n, a in amp.items()}, "devices": devs,
            "transfer": polarity, "c_node": c_node}


def ring_phase_noise(ring, df, names):
    """{group: L(df)} of the free-running ring at its own frequency (header, item 3). names:
    vco_instance_names of the simulated netlist; each device's noise goes to the group of its
    schematic instance less the stage number ('vco xmin': MIN of the three stages, fingers
    included). BenchError for a device the map does not name."""
    noise = ring["noise"]
    freq = noise["freq"]
    f0 = ring["f_ring"]
    logf = np.log(freq)

    def at(a, fq):     # (P, F) amplitudes at frequencies fq, log-log interpolation
        la = np.log(np.maximum(a, 1e-40))
        return np.exp(np.array([np.interp(np.log(fq), logf, row) for row in la]))

    out = {}
    for dev in noise["devices"]:
        inst = instance_of(dev, "xvco")
        if inst not in names:
            raise spicerun.BenchError(f"{dev}: pll_vco's {inst} has no schematic instance")
        group = "vco " + re.sub(r"\d+$", "", names[inst]).lower()
        power = {n: float(np.mean(noise["amp"][n][dev][:, 0] ** 2)) for n in RING_NODES}
        top = max(power.values())
        if top <= 0:
            continue
        shared = sum(1 for v in power.values() if v >= 0.01 * top) >= 2
        sign = {n: np.ones(FREEZE_PHASES) for n in RING_NODES}
        if shared and not noise["transfer"]:
            raise spicerun.BenchError(f"{dev} ({names[inst]}): its noise reaches several ring "
                                      "nodes, but the cell brings out no bias node (BIAS_NODES) "
                                      "to give its polarity")
        if shared:
            # the bias node it acts through: the one whose transfer to the ring nodes has the
            # pattern of its noise over the nodes and phases (cosine of the two patterns)
            a_pat = np.concatenate([noise["amp"][n][dev][:, 0] for n in RING_NODES])
            best = None
            for bias, tr in noise["transfer"].items():
                t_pat = np.abs(np.concatenate([tr[n] for n in RING_NODES]))
                cos = float(a_pat @ t_pat / (np.linalg.norm(a_pat) * np.linalg.norm(t_pat)
                                             + 1e-300))
                if best is None or cos > best[0]:
                    best = (cos, bias)
            sign = {n: np.sign(noise["transfer"][best[1]][n]) for n in RING_NODES}
        total = np.zeros_like(df)
        dc_coh = np.zeros_like(df)
        for node in RING_NODES:
            g = ring["g_grid"][node]
            a_low = at(noise["amp"][node][dev], df)
            a_f0 = at(noise["amp"][node][dev], np.array([f0]))[:, 0]
            harm = max(np.mean(g ** 2 * a_f0 ** 2) - np.mean(g * a_f0) ** 2, 0.0)
            if shared:
                dc_coh += np.mean((g * sign[node])[:, None] * a_low, axis=0)
                total += harm / (8 * math.pi ** 2 * df ** 2)
            else:
                total += hajimiri_l(df, g, a_low, a_f0)
        if shared:
            total += dc_coh ** 2 / (8 * math.pi ** 2 * df ** 2)
        out[group] = out.get(group, 0.0) + total
    return out


# ---------------------------------------------------------------------------------------------
# divider and detector: the edge-setting stages (header, item 5)
# ---------------------------------------------------------------------------------------------

DIV_CHAIN = (("d_h_nb", "fall"), ("d_ck0", "rise"), ("d_x1_mb", "fall"), ("d_mod1", "rise"),
             ("d_fbn", "fall"), ("fb", "rise"))
PFD_CHAINS = {
    # the stages that set each pump edge (pll_pfdcp: UPB = INV(aU), aU = INV(qbU) on the up side;
    # DN = INV(tD), tD = INV(aD), aD = INV(qbD) on the down side)
    "up on": (("qbU", "fall"), ("aU", "rise"), ("UPB", "fall")),
    "down on": (("qbD", "fall"), ("aD", "rise"), ("tD", "fall"), ("DN", "rise")),
    "up off": (("yU", "fall"), ("qbU", "rise"), ("aU", "fall"), ("UPB", "rise")),
    "down off": (("yD", "fall"), ("qbD", "rise"), ("aD", "fall"), ("tD", "rise"), ("DN", "fall")),
}
F_WHITE = 1e9      # the stages' white floor is read here


def stage_jitter(freq, amp, i_edge, slope, vdd, df):
    """(white sigma_t^2 per edge, flicker timing density s^2/Hz at df) of one frozen stage."""
    i_edge = _num(abs(i_edge), "stage current")
    slope = _num(abs(slope), "stage slope")
    tau = vdd / (2 * slope)
    s_i = np.asarray(amp, dtype=float) ** 2
    s_w = float(np.exp(np.interp(math.log(F_WHITE), np.log(freq), np.log(s_i))))
    s_df = np.exp(np.interp(np.log(df), np.log(freq), np.log(s_i)))
    return s_w * tau / (2 * i_edge ** 2), np.maximum(s_df - s_w, 0.0) * tau ** 2 / i_edge ** 2


def _stage_runs(wave, t, stages, hold_map, vdd):
    """For stages [(node, crossing time)]: freeze runs and slopes."""
    runs, slopes = [], []
    for node, tc in stages:
        vals = {src: float(np.interp(tc, t, wave[f"v({n})"])) for src, n in hold_map.items()}
        runs.append((vals, next(s for s, n in hold_map.items() if n == node)))
        slopes.append(_interp_slope(t, wave[f"v({node})"], tc))
    return runs, slopes


def _chain_times(t, wave, chain, t_from, vdd, what):
    out, last = [], t_from
    for node, edge in chain:
        c = pllmeas.crossings(t, wave[f"v({node})"], vdd / 2, edge)
        c = c[c > last]
        if c.size == 0:
            raise spicerun.BenchError(f"{what}: no {edge} of {node} after {last:.4e} s")
        out.append((node, float(c[0])))
        last = float(c[0])
    return out


def _run_stages(env, taps, tag, body, input_src, hold_map, stages, wave, t, vdd, df):
    runs, slopes = _stage_runs(wave, t, stages, hold_map, vdd)
    deck = freeze_deck(f"budget: frozen stages ({tag})", env, taps, body, input_src,
                       hold_map, runs, names=[], tag=tag)
    text = spicerun.run(env, tag, deck)
    ih = {int(r[0]): r[1] for r in spicerun.values(text, "IHOLD")}
    if sorted(ih) != list(range(len(runs))):
        raise spicerun.BenchError(f"{tag}: hold currents missing: {sorted(ih)}")
    white, flick, table = 0.0, np.zeros_like(df), []
    for k, ((node, tc), slope) in enumerate(zip(stages, slopes)):
        data = read_noise(env["dir"] / f"{tag}_{k}.txt")
        w, fl = stage_jitter(data["frequency"], data["onoise_spectrum"], ih[k], slope, vdd, df)
        white += w
        flick += fl
        table.append((node, tc, ih[k], slope, math.sqrt(w)))
    return white, flick, table


def divider_noise(env, taps, ring, df):
    """The feedback edge's timing noise from the divider's stages, from the ring run's waveforms."""
    case = ring["case"]
    vdd = case["vdd"]
    wave, t = ring["wave"], ring["wave"]["time"]
    p = _bits(case["n"], 5, vdd)
    fb = pllmeas.crossings(t, wave["v(fb)"], vdd / 2, "rise")
    fb = fb[fb > EN_END + 10 * ring["period"]]
    if fb.size == 0:
        raise spicerun.BenchError("divider: no FB rising edge in the ring run")
    # walk back from that FB edge: each stage's last crossing before the next one's
    stages, nxt = [], float(fb[0])
    for node, edge in reversed(DIV_CHAIN):
        c = pllmeas.crossings(t, wave[f"v({node})"], vdd / 2, edge)
        c = c[c <= nxt]
        if c.size == 0 or nxt - c[-1] > ring["period"]:
            raise spicerun.BenchError(f"divider: no {edge} of {node} just before {nxt:.4e} s")
        stages.append((node, float(c[-1])))
        nxt = float(c[-1])
    stages.reverse()
    hold_map = {"hckin": "out", "hfb": "fb"}
    hold_map.update({f"h{n}": f"d_{n}" for n in DIV_TAPS})
    hold_map.update({f"hx1{n}": f"d_x1_{n}" for n in DIV23_TAPS})
    hold_map.update({f"hh{n}": f"d_h_{n}" for n in DIVHOLD_TAPS})
    body = f"""VDDD vddd 0 {vdd}
VEN en 0 {vdd}
VP4 p4 0 {p[0]}
VP3 p3 0 {p[1]}
VP2 p2 0 {p[2]}
VP1 p1 0 {p[3]}
VP0 p0 0 {p[4]}
{div_instance()}"""
    return _run_stages(env, taps, "budget_div", body, "hckin", hold_map, stages, wave, t, vdd, df)


def cp_mim_line(text, cell="pll_pfdcp"):
    """Model and parameters of the cell's one MIM capacitor (Cp), found by its model name
    (MIM_MODEL): an instance of two nodes. The schematic's instance name, the extraction's
    renumbered one and its parasitic capacitors (C elements) do not matter. BenchError unless
    exactly one such instance, with parameters only (name=value) after the model."""
    _, body = subckt_text(text, cell)
    caps = []
    for line in element_lines(body):
        words = line.split()
        low = [w.lower() for w in words]
        if MIM_MODEL not in low:
            continue
        at = low.index(MIM_MODEL)
        if at != 3 or low[0][0] != "x" or not all("=" in w for w in words[4:]):
            raise spicerun.BenchError(f"{cell}: a {MIM_MODEL} line that is not 'X top bottom "
                                      f"{MIM_MODEL} parameters': {line!r}")
        caps.append(words[3:])
    if len(caps) != 1:
        raise spicerun.BenchError(f"{cell}: {len(caps)} instances of {MIM_MODEL}, 1 expected (Cp)")
    return " ".join(caps[0])


def detector_noise(env, taps, case, df):
    """(white sigma^2, flicker density, table, Cp) of the detector's four pump-gate edges.

    The transient runs pll_pfdcp (tapped) into pll_lpf preset to the case's VCTRL. The frozen decks
    hold every net brought out (the detector's signal nodes, the pump's gate lines and Cp's plates
    A and B) at its transient value and VCTRL at the case's: the pump's switches and Cp then sit
    between held nets, so their noise reaches no stage's output (it is the pump's kT/C term), and
    the stages see the detector alone, as when it was a cell of its own."""
    vdd = case["vdd"]
    tref = 1.0 / case["fref"]
    cells = pathlib.Path(env["netlist"]).read_text()
    mim = cp_mim_line(cells)
    nodes = ["ref", "fb"] + list(PFDCP_TAPS)
    vec = " ".join(f"v(p_{n})" for n in nodes)
    tp = f"pulse(0 {vdd} 10n 150p 150p {tref / 2 - 150e-12:.6e} {tref:.6e})"
    deck = f"""budget: detector and pump, REF and FB equal, for the detector's edges
{spicerun.includes(env, parents=["pll_div"])}
{taps}
VDDP vddp 0 {vdd}
VREFS refs 0 {tp}
RREF refs p_ref 1k
VFBS fbs 0 {tp}
RFB fbs p_fb 1k
VEN en 0 {vdd}
Xpfdcp p_ref p_fb en vctrl vddp 0 {' '.join('p_' + n for n in PFDCP_TAPS)} pll_pfdcp_taps
* the filter only loads VCTRL here, held at the case's vlock through the preset switch: its trim
* lines at code 4 (the logic's reset trim); the case's own trim sets lpf_r, lpf_c1 and lpf_c2
VTN2 tn2 0 0
VTN1 tn1 0 {vdd}
VTN0 tn0 0 {vdd}
Xlpf vctrl pre vpre tn2 tn1 tn0 0 pll_lpf
VPRE vpre 0 {case['vlock']}
VPREC pre 0 {vdd}
Vcm cm 0 dc 0 ac 1
XCPM cm 0 {mim}
.control
set num_threads=1
{_write_opts()}save {vec} i(vcm)
tran 1p {10e-9 + 1.5 * tref:.6e} 0 10p
wrdata budget_pfd.txt {vec}
ac lin 1 1e6 1e6
let cpm = abs(i(vcm))/(2*pi*1e6)
echo "CPM $&cpm"
quit
.endc
.end
"""
    text = spicerun.run(env, "budget_pfd", deck)
    cp = spicerun.values(text, "CPM")
    if len(cp) != 1 or len(cp[0]) != 1 or not cp[0][0] > 0:
        raise spicerun.BenchError(f"detector: Cp not measured ({cp})")
    try:
        wave = pllmeas.read_wrdata(env["dir"] / "budget_pfd.txt", [f"v(p_{n})" for n in nodes])
    except ValueError as exc:
        raise spicerun.BenchError(f"detector: {exc}") from None
    wave = {("v(" + k[4:] if k.startswith("v(p_") else k): v for k, v in wave.items()}
    t = wave["time"]
    t_edge = 10e-9 + tref
    stages = []
    for name, chain in PFD_CHAINS.items():
        stages += _chain_times(t, wave, chain, t_edge, vdd, f"detector, {name}")
    hold_map = {f"h{n.lower()}": n for n in nodes}
    body = f"""VDDP vddp 0 {vdd}
VEN en 0 {vdd}
VVCTRL vctrl 0 {case['vlock']}
Xpfdcp ref fb en vctrl vddp 0 {' '.join(PFDCP_TAPS)} pll_pfdcp_taps"""
    white, flick, table = _run_stages(env, taps, "budget_pfdnz", body, "href", hold_map, stages,
                                      wave, t, vdd, df)
    return white, flick, table, float(cp[0][0])


# ---------------------------------------------------------------------------------------------
# the budget
# ---------------------------------------------------------------------------------------------

def ring_groups(cases):
    """[(representative case, [cases])]: cases of one band with VCTRL within 0.1 V share a ring
    analysis (the group's median N); more than two groups: the two extreme cases (lowest and
    highest N fref) and every case in both (each takes the worse)."""
    groups = []
    for c in sorted(cases, key=lambda c: c["n"]):
        for g in groups:
            if g[0]["band"] == c["band"] and abs(g[0]["vlock"] - c["vlock"]) <= 0.1:
                g.append(c)
                break
        else:
            groups.append([c])
    if len(groups) <= 2:
        return [(g[len(g) // 2], g) for g in groups]
    by_f = sorted(cases, key=lambda c: c["n"] * c["fref"])
    return [(by_f[0], list(cases)), (by_f[-1], list(cases))]


def case_spectra(case, df, l_vco, f_ring, temp_k, cp, div, pfd):
    """{source: output phase spectrum (rad^2/Hz, one-sided)} of one case."""
    f_out = case["n"] * case["fref"]
    scale = (f_out / f_ring) ** 2
    out = {name: vco_sphi(df, case, l * scale) for name, l in l_vco.items()}
    s_ref = 2 * reference_l(df) / (2 * math.pi * case["fref"]) ** 2
    out["reference (assumed XO)"] = detector_input_sphi(df, case, s_ref)
    sigma_q = pump_sigma_q(cp, temp_k)
    out["pump kT/C"] = detector_input_sphi(
        df, case, np.full_like(df, white_timing_psd(sigma_q / case["icp_a"], case["fref"])))
    out["filter R 4kTR"] = filter_resistor_sphi(df, case, temp_k)
    out["divider"] = detector_input_sphi(df, case, 2 * div[0] / case["fref"] + div[1])
    out["detector"] = detector_input_sphi(df, case, 2 * pfd[0] / case["fref"] + pfd[1])
    return out


def jitter_ps(df, spectra, f_out):
    per = {k: integrated_jitter_s(df, s, f_out) * 1e12 for k, s in spectra.items()}
    return math.sqrt(sum(v ** 2 for v in per.values())), per


RING_KEYS = ("n", "band", "vlock", "fref", "vdd")    # what the ring analyses read of a case


def _checked(env, cases, keys=CASE_KEYS):
    """(env with dir a Path, cases checked): each case's keys (check_case), N not repeated, each
    case at the corner's supply; ValueError else."""
    if not isinstance(cases, (list, tuple)) or not cases:
        raise ValueError("cases: expected a non-empty list of case dicts")
    cases = [check_case(c, keys) for c in cases]
    ns = [c["n"] for c in cases]
    if len(set(ns)) != len(ns):
        raise ValueError(f"cases: N repeated ({ns})")
    for key in ("header", "netlist", "dir", "vdd", "temp", "corner"):
        if key not in env:
            raise ValueError(f"env: missing {key}")
    for c in cases:
        if abs(c["vdd"] - float(env["vdd"])) > 1e-6:
            raise ValueError(f"case N={c['n']}: vdd {c['vdd']} is not the corner's {env['vdd']}")
    env = dict(env)
    env["dir"] = pathlib.Path(env["dir"])
    return env, cases


def ring_signature(cases):
    """[(representative's n, band, vlock, members' N)] of ring_groups(cases): what a set of ring
    analyses was made for."""
    return [(rep["n"], rep["band"], rep["vlock"], [m["n"] for m in members])
            for rep, members in ring_groups(cases)]


def analyse_rings(env, cases):
    """The ring analyses (header, items 1 to 3) for these cases, of which only RING_KEYS are read:
    one a group of ring_groups, each with its phase noise on grid() ('l') and the N it serves
    ('members'). estimate takes them (rings=), so that they may run before the pump's and the
    filter's figures of the cases are known."""
    env, cases = _checked(env, cases, RING_KEYS)
    return _rings(env, cases, write_taps(env), vco_names(env), grid())


def ring_jobs(env, cases):
    """analyse_rings in one job a ring group, for a bench that runs them side by side: zero-argument
    callables whose results, in their order, are analyse_rings' result for these cases (the tapped
    cells are written here, once, before any of them runs; each job writes its own decks)."""
    env, cases = _checked(env, cases, RING_KEYS)
    taps, names, df = write_taps(env), vco_names(env), grid()
    return [functools.partial(_ring, env, rep, members, taps, names, df)
            for rep, members in ring_groups(cases)]


def _ring(env, rep, members, taps, names, df):
    ring = analyse_ring(env, rep, taps, f"budget_b{rep['band']}_n{rep['n']}")
    ring["l"] = ring_phase_noise(ring, df, names)
    ring["members"] = [m["n"] for m in members]
    ring["signature"] = (rep["n"], rep["band"], rep["vlock"], ring["members"])
    return ring


def _rings(env, cases, taps, names, df):
    return [_ring(env, rep, members, taps, names, df) for rep, members in ring_groups(cases)]


def estimate(env, cases, rings=None):
    """The jitter estimate (header). env: spicerun.environment(); cases: one dict per N; rings:
    analyse_rings' result for the same cases (their N, bands and lock voltages), or None to make
    it here. ValueError when rings were made for other cases."""
    t_start = time.process_time()
    env, cases = _checked(env, cases)
    temp_k = float(env["temp"]) + 273.15
    if rings is not None and \
            [r.get("signature") for r in rings] != [tuple(x) for x in ring_signature(cases)]:
        raise ValueError("rings: made for other cases than these (N, band or lock voltage differ)")
    taps = write_taps(env)
    df = grid()
    if rings is None:
        rings = _rings(env, cases, taps, vco_names(env), df)
    div = divider_noise(env, taps, rings[0], df)
    vmed = sorted(cases, key=lambda c: c["vlock"])[len(cases) // 2]
    pfd_w, pfd_f, pfd_table, cp = detector_noise(env, taps, vmed, df)
    per_n, detail = {}, {}
    for c in cases:
        f_out = c["n"] * c["fref"]
        best = None
        for ring in rings:
            if c["n"] not in ring["members"]:
                continue
            if abs(ring["f_ring"] / f_out - 1) > 0.05:
                print(f"budget: N={c['n']}: the ring at band {ring['case']['band']}, "
                      f"{ring['case']['vlock']} V runs at {ring['f_ring'] / 1e6:.1f} MHz, not "
                      f"{f_out / 1e6:.1f} MHz; its phase noise is scaled to the output frequency",
                      file=sys.stderr)
            spectra = case_spectra(c, df, ring["l"], ring["f_ring"], temp_k, cp,
                                   div[:2], (pfd_w, pfd_f))
            total, parts = jitter_ps(df, spectra, f_out)
            if best is None or total > best[0]:
                best = (total, parts, spectra, ring)
        per_n[c["n"]] = best[0]
        detail[c["n"]] = best
    worst = max(per_n, key=lambda n: (per_n[n], n))
    total, parts, spectra, ring = detail[worst]
    csv_path, png_path = write_outputs(env, worst, total, df, spectra, parts)
    result = {"jitter_ps": total, "worst_n": worst, "per_n": per_n, "sources_ps": parts,
              "csv": str(csv_path), "png": str(png_path)}
    result["info"] = {"rings": [{"band": r["case"]["band"], "vlock": r["case"]["vlock"],
                                 "n": r["case"]["n"], "f_ring": r["f_ring"],
                                 "members": r["members"],
                                 "isf": {k: {kk: vv for kk, vv in v.items()
                                             if kk in ("gamma_rms", "gamma_dc", "c_node", "q_max")}
                                         for k, v in r["isf"].items()}} for r in rings],
                      "cp_f": cp, "div_sigma_ps": math.sqrt(div[0]) * 1e12,
                      "pfd_sigma_ps": math.sqrt(pfd_w) * 1e12, "div_table": div[2],
                      "pfd_table": pfd_table, "cpu_s": time.process_time() - t_start}
    return result


def write_outputs(env, worst, total, df, spectra, parts):
    """CSV of L (dBc/Hz) by source at the worst N, and a small PNG of it, in the run folder."""
    order = sorted(parts, key=lambda k: -parts[k])
    csv_path = env["dir"] / "phase_noise.csv"
    tot = sum(spectra.values())
    with open(csv_path, "w", newline="") as fh:
        fh.write(f"# metxpll jitter budget (an estimate, not a noise simulation), corner "
                 f"{env['corner']}, worst N = {worst}, {total:.3f} ps rms 10 kHz - 25 MHz\n")
        fh.write("# columns: offset frequency (Hz), then L(f) in dBc/Hz at the output, total "
                 "and by source; last line: each source's rms jitter in ps\n")
        w = csv.writer(fh)
        w.writerow(["f_hz", "total"] + order)
        for i, f in enumerate(df):
            w.writerow([f"{f:.6e}", f"{10 * math.log10(tot[i] / 2):.3f}"] +
                       [f"{10 * math.log10(max(spectra[k][i], 1e-300) / 2):.3f}" for k in order])
        w.writerow(["jitter_ps", f"{total:.4f}"] + [f"{parts[k]:.4f}" for k in order])
    png_path = env["dir"] / "phase_noise.png"
    plot_phase_noise(csv_path, png_path, f"corner {env['corner']}")
    return csv_path, png_path


def read_budget_csv(path):
    """(f, {column: dBc/Hz array}, {column: ps}, title line) of a budget CSV."""
    with open(path) as fh:
        lines = fh.read().splitlines()
    title = lines[0].lstrip("# ") if lines and lines[0].startswith("#") else ""
    rows = list(csv.reader([ln for ln in lines if not ln.startswith("#")]))
    if len(rows) < 3 or rows[0][0] != "f_hz" or rows[-1][0] != "jitter_ps":
        raise ValueError(f"{path}: not a budget CSV")
    head = rows[0]
    data = np.array([[float(x) for x in r] for r in rows[1:-1]])
    ps = {k: float(v) for k, v in zip(head[1:], rows[-1][1:])}
    return data[:, 0], {k: data[:, i + 1] for i, k in enumerate(head[1:])}, ps, title


def plot_phase_noise(csv_path, png_path, caption, shown=7):
    """A small PNG of L(f) at the output: the total, the `shown` largest sources, the rest as one."""
    import textwrap
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    f, cols, ps, title = read_budget_csv(csv_path)
    sources = sorted((k for k in cols if k != "total"), key=lambda k: -ps[k])
    fig, ax = plt.subplots(figsize=(6.4, 4.0), dpi=90)
    ax.semilogx(f, cols["total"], color="k", lw=2, label=f"total ({ps['total']:.2f} ps)")
    for k in sources[:shown]:
        ax.semilogx(f, cols[k], lw=1, label=f"{k} ({ps[k]:.2f} ps)")
    rest = sources[shown:]
    if rest:
        lin = sum(10 ** (cols[k] / 10) for k in rest)
        rms = math.sqrt(sum(ps[k] ** 2 for k in rest))
        ax.semilogx(f, 10 * np.log10(lin), lw=1, ls="--", color="0.5",
                    label=f"{len(rest)} others ({rms:.2f} ps)")
    top = float(np.max(cols["total"]))
    ax.set_ylim(top - 60, top + 5)
    ax.set_xlim(f[0], f[-1])
    ax.set_xlabel("offset frequency (Hz)")
    ax.set_ylabel("L(f) at the output (dBc/Hz)")
    ax.grid(True, which="both", alpha=0.3)
    ax.legend(fontsize=6.5, loc="lower left")
    ax.set_title("\n".join(textwrap.wrap(title, 95)), fontsize=7)
    fig.text(0.01, 0.01, "\n".join(textwrap.wrap(caption, 130)), fontsize=5.5, va="bottom")
    fig.tight_layout(rect=(0, 0.06, 1, 1))
    fig.savefig(png_path)
    plt.close(fig)


# ---------------------------------------------------------------------------------------------
# command line
# ---------------------------------------------------------------------------------------------

def parse_args(argv):
    ap = argparse.ArgumentParser(description="metxpll jitter estimate at one corner (run under "
                                 "the sign-off tool: it needs $SIGNOFF_HEADER and friends)")
    ap.add_argument("--n", required=True, help="comma-separated divider ratios")
    for name in ("band", "vlock", "kvco", "icp", "r", "c1", "c2", "fref"):
        ap.add_argument(f"--{name}", required=True)
    return ap.parse_args(argv)


def main(argv=None):
    args = parse_args(argv)
    env = spicerun.environment()
    try:
        ns = [int(x) for x in args.n.split(",")]
    except ValueError:
        raise ValueError(f"--n: not a list of integers ({args.n!r})") from None
    cases = [dict(n=n, band=int(args.band), vlock=float(args.vlock),
                  kvco_hz_per_v=float(args.kvco), icp_a=float(args.icp), lpf_r=float(args.r),
                  lpf_c1=float(args.c1), lpf_c2=float(args.c2), fref=float(args.fref),
                  vdd=env["vdd"]) for n in ns]
    res = estimate(env, cases)
    info = res["info"]
    for r in info["rings"]:
        print(f"# ring analysed at band {r['band']}, {r['vlock']} V (N = {r['n']}, used for N "
              f"{r['members']}): f_ring = {r['f_ring'] / 1e6:.2f} MHz", file=sys.stderr)
        for node, v in r["isf"].items():
            print(f"#   node {node}: C_node {v['c_node'] * 1e15:.1f} fF, Gamma_rms "
                  f"{v['gamma_rms']:.3f}, Gamma_dc {v['gamma_dc']:+.4f}", file=sys.stderr)
    print(f"# Cp {info['cp_f'] * 1e15:.1f} fF; divider {info['div_sigma_ps']:.3f} ps and detector "
          f"{info['pfd_sigma_ps']:.3f} ps white rms per edge", file=sys.stderr)
    for n in sorted(res["per_n"]):
        print(f"jitter_n{n}_ps = {res['per_n'][n]:.3f}")
    top = sorted(res["sources_ps"].items(), key=lambda kv: -kv[1])[:5]
    for name, ps in top:
        print(f"# top source at N = {res['worst_n']}: {name}: {ps:.3f} ps", file=sys.stderr)
    print(f"worst_n = {res['worst_n']}")
    print(f"jitter_ps = {res['jitter_ps']:.3f}")
    print(f"# CPU {info['cpu_s']:.1f} s in Python (ngspice runs not counted here); csv "
          f"{res['csv']}, png {res['png']}", file=sys.stderr)


if __name__ == "__main__":
    try:
        main()
    except (spicerun.BenchError, ValueError) as error:
        print(f"budget: {error}", file=sys.stderr)
        sys.exit(1)
