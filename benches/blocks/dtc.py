"""(h) The reference path's digital-to-time converter, pll_dtc: its delay at every code and its
sampler's decision point.

The deck (dtc_deck, one ngspice process a transient): pll_dtc (the cell of $SIGNOFF_NETLIST) with
REF from a bench source through 1 kohm with 150 ps edges at 50 MHz, EN high, its own supply (a 0 V
ammeter, VDTC, between VDD and the cell's VDD pin), DREF with pll_core's 5 fF of wire into
pll_pfdcp (the cell of $SIGNOFF_NETLIST, its EN high, its VCTRL held at VDD / 2 by a bench source)
and the sampler inside pll_dtc, FB a bench source through 1 kohm (150 ps edges, high FB_HIGH, one
oscillator period as pll_div gives it) into pll_dtc's FB and pll_pfdcp's FB, EARLY into a logic
input's capacitance (C_EARLY). The code lines D6..D0 are bench sources through 1 kohm (the logic's
outputs, 100 ps edges) that change CODE_AFTER_FALL after REF's falling edge, as the logic changes
them on clk_ref's falling edge (a code never changes while a rising edge is inside the cell).

delay (delay_deck, delays_from_waves): the code steps 0, 1, .., 127, `cycles` reference cycles a
code; each code's delay is the last of its cycles, from REF's 50 % rising crossing at pll_dtc's
input (the net after the source's 1 kohm) to DREF's 50 % rising crossing at pll_pfdcp's input
(the same net as pll_dtc's output, with its wire). With more than one cycle a code, every cycle of a
code must give the same delay within SETTLE_TOL (the code has settled: no memory of the code
before). FB rises FB_LEAD after REF's edge at the input in these runs (before DREF at every code:
the detector's FB side set, as in lock, when DREF comes).

early offset (sampler_deck, decision_point): the code held, FB's rise swept against DREF, one
offset a reference cycle; EARLY read in each cycle EARLY_READ before the next REF edge (the kit
flip-flop's Q, 1 above VDD / 2). Each offset is measured from the waves (FB's 50 % rising crossing
at the inputs, less DREF's), not taken from the sources. EARLY must be 1 at every offset below the
decision point and 0 at every offset above it (one flip); the decision point is the middle of the
last offset with EARLY = 1 and the first with EARLY = 0, to half their distance. Two rounds: ROUND1
(-400..+250 ps around the code's DREF time in 25 ps steps), then offsets across the bracketing
pair 2 ps apart (ROUND2_STEP). The model's dtc_early_offset is minus the decision point: EARLY = 1
when FB's rise comes more than early_offset before DREF's (FB - DREF < -early_offset).

measure_dtc(env) runs one delay transient (one cycle a code) and the sampler's two rounds at code
0 for the model bench; measure_dtc(env, codes=1) the same for code 0 alone (one reference cycle:
the loop bench's integer-mode model reads code 0's delay and the sampler's offset only). Any
failure raises BenchError (a run) or ValueError (a measurement).
"""

import math
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

import pllmeas  # noqa: E402
import spicerun  # noqa: E402
from .base import *  # noqa: E402,F401,F403
from .base import _finite  # noqa: E402,F401

CODES = 128
BITS = 7
T0 = 5e-9                   # the first REF edge (its source's start)
FB_HIGH = 1.0e-9            # FB's high time: one oscillator period at 1 GHz (pumpdeck.FB_BENCH)
FB_LEAD = 0.2e-9            # FB's rise after REF's (source starts) in the delay runs
CODE_AFTER_FALL = 0.5e-9    # the code lines' change after the start of REF's fall
CODE_EDGE = 100e-12         # the code lines' edges
EARLY_READ = 1.0e-9         # EARLY is read this long before the next REF edge
C_DREF_WIRE = "5f"          # DREF from pll_dtc to pll_pfdcp (pll_core's estimate)
C_EARLY = "3f"              # EARLY into a logic input (a kit flip-flop's D, 1.7 fF) and its wire
SETTLE_TOL = 0.5e-12        # the cycles of one code agree within this (no memory of the code before)
OPTIONS = ".option reltol=1e-4 abstol=1e-14 chgtol=1e-17"
MODEL_OPTIONS = ".option reltol=1e-4 abstol=1e-14 chgtol=1e-15"   # measure_dtc's (see there)
MAX_STEPS = ("200p", "50p", "20p")
ROUND1 = (-400e-12, 250e-12, 25e-12)
ROUND2_STEP = 2e-12
MODEL_ROUND1 = (-200e-12, 150e-12, 25e-12)   # measure_dtc's sampler rounds (see there)
MODEL_ROUND2_STEP = 5e-12
SAVED = ["v(ref)", "v(dref)", "v(fb)", "v(early)", "i(vdtc)"]


# ---------------------------------------------------------------------------------------- sources

def code_bits(code):
    """(D6, .., D0) of code 0..127, D6 the most significant."""
    if isinstance(code, bool) or not isinstance(code, (int, np.integer)) or not 0 <= code < CODES:
        raise ValueError(f"DTC code {code!r} is outside 0..{CODES - 1}")
    return tuple((int(code) >> bit) & 1 for bit in range(BITS - 1, -1, -1))


def _t(x):
    """A source time to 1 fs (no two corners closer than that)."""
    return f"{round(x * 1e15) * 1e-15:.15g}"


def code_pwl(codes, cycles, vdd, bit):
    """The PWL points of code line D{bit} for codes (each `cycles` reference cycles, the first
    from t = 0), changing CODE_AFTER_FALL after the start of REF's fall before each code's first
    edge."""
    if not codes:
        raise ValueError("code_pwl: no code")
    levels = [code_bits(c)[BITS - 1 - bit] for c in codes]
    pts = [(0.0, levels[0] * vdd)]
    for j in range(1, len(codes)):
        if levels[j] == levels[j - 1]:
            continue
        t = T0 + (j * cycles - 1) * PERIOD + PERIOD / 2 + CODE_AFTER_FALL
        pts += [(t, levels[j - 1] * vdd), (t + CODE_EDGE, levels[j] * vdd)]
    return " ".join(f"{_t(a)} {b:.6g}" for a, b in pts)


def fb_pwl(rises, vdd):
    """The PWL points of FB's source: a pulse FB_HIGH wide (EDGE edges) at each source start in
    rises (increasing, at least FB_HIGH + 2 EDGE apart)."""
    rises = sorted(float(r) for r in rises)
    if not rises:
        raise ValueError("fb_pwl: no FB edge")
    if any(b - a < FB_HIGH + 2 * EDGE for a, b in zip(rises, rises[1:])):
        raise ValueError("fb_pwl: FB pulses overlap")
    pts = [(0.0, 0.0)]
    for r in rises:
        pts += [(r, 0.0), (r + EDGE, vdd), (r + FB_HIGH, vdd), (r + FB_HIGH + EDGE, 0.0)]
    return " ".join(f"{_t(a)} {b:.6g}" for a, b in pts)


def _smooth(x, width):
    """0 to 1 over x in -width/2..width/2 as a raised cosine (flat ends: no corner anywhere)."""
    return f"(0.5*(1+sin({np.pi:.15f}*max(-0.5,min(0.5,({x})/{width:.6e})))))"


def square_expression(vdd, first, period, high, edge):
    """vdd x a periodic pulse train as an expression of time, no breakpoint: 0 V, then rising
    edges whose mid-swing is first + k period, each pulse high for `high` (mid-swing to mid-swing),
    every edge a raised cosine `edge` long (the construction of the loop bench's reference)."""
    if not (edge < period / 4 and edge <= high <= 3 * period / 4 - edge):
        raise ValueError("square_expression: the pulse does not fit its period")
    start = first - period / 4
    p = (f"((time-{start:.12e})-{period:.6e}*floor((time-{start:.12e})/{period:.6e})"
         f"-{period / 4:.6e})")
    return (f"{vdd:.6g}*({_smooth(f'time-{start:.12e}', edge)}*{_smooth(p, edge)}*"
            f"{_smooth(f'{high:.6e}-{p}', edge)})")


def code_change(j, cycles):
    """The time (mid-swing) at which the code lines change to the j-th code of the run (j >= 1)."""
    return T0 + (j * cycles - 1) * PERIOD + PERIOD / 2 + CODE_AFTER_FALL + CODE_EDGE / 2


def code_sources(codes, cycles, vdd):
    """The code lines' sources: DC for a constant code; for the run 0, 1, .., 127 each line D_i a
    square wave of expressions (code_change(2^i) first, period 2^(i+1) codes: no breakpoint);
    otherwise PWL (code_pwl). Each through 1 kohm, as the logic's outputs."""
    lines = []
    for bit in range(BITS - 1, -1, -1):
        if len(set(codes)) == 1:
            src = f"VD{bit} d{bit}s 0 {vdd * code_bits(codes[0])[BITS - 1 - bit]}"
        elif list(codes) == list(range(CODES)):
            tc = cycles * PERIOD
            expr = square_expression(vdd, code_change(2 ** bit, cycles), 2 ** (bit + 1) * tc,
                                     2 ** bit * tc, CODE_EDGE)
            src = f"BD{bit} d{bit}s 0 V={expr}"
        else:
            src = f"VD{bit} d{bit}s 0 PWL({code_pwl(codes, cycles, vdd, bit)})"
        lines += [src, f"RD{bit} d{bit}s d{bit} 1k"]
    return lines


def dtc_deck(env, name, codes, cycles, fb_rises, step, stop, options=OPTIONS):
    """The deck text (see the module's docstring): codes each `cycles` reference cycles, FB pulses
    at the source starts fb_rises (None: FB_LEAD after every REF edge, an expression; "low": FB
    held low), a transient
    to `stop` with step limit `step`, the waves of SAVED written to NAME.txt. REF (and FB where
    periodic) are expressions of time with raised-cosine edges, so that the one transient has no
    breakpoint at each edge; REF's mid-swing at its source comes EDGE / 2 after T0 + k T."""
    vdd = env["vdd"]
    ref = square_expression(vdd, T0 + EDGE / 2, PERIOD, PERIOD / 2, EDGE)
    if fb_rises is None:
        fb = "BFB fbs 0 V=" + square_expression(vdd, T0 + FB_LEAD + EDGE / 2, PERIOD, FB_HIGH, EDGE)
    elif isinstance(fb_rises, str) and fb_rises == "low":
        fb = "VFB fbs 0 0"
    else:
        fb = f"VFB fbs 0 PWL({fb_pwl(fb_rises, vdd)})"
    lines = [f"* pll_dtc: {name}", spicerun.includes(env, schematics=("pll_dtc", "pll_pfdcp")),
             options,
             f"VDD vdd 0 {vdd}",
             "VDTC vdd vdtc 0",
             f"VEN en 0 {vdd}",
             f"BREF refs 0 V={ref}",
             "RREF refs ref 1k",
             fb,
             "RFB fbs fb 1k",
             f"VVC vc 0 {vdd / 2}"]
    lines += code_sources(codes, cycles, vdd)
    lines += ["Xdtc ref d6 d5 d4 d3 d2 d1 d0 en fb dref early vdtc 0 pll_dtc",
              f"Cw_dref dref 0 {C_DREF_WIRE}",
              "Xpfdcp dref fb en vc vdd 0 pll_pfdcp",
              f"Cearly early 0 {C_EARLY}",
              ".control",
              "set wr_singlescale",
              "set wr_vecnames",
              "set numdgt=15",
              f"tran 10p {_t(stop)} 0 {step}",
              f"wrdata {name}.txt {' '.join(SAVED)}",
              "quit",
              ".endc",
              ".end"]
    return "\n".join(lines) + "\n"


def run_waves(env, name, codes, cycles, fb_rises, options=OPTIONS):
    """Run dtc_deck (spicerun.run_stepped) to the end of the codes' cycles less 1 ns; return the
    waves as {'time', 'ref', 'dref', 'fb', 'early', 'idtc'} arrays."""
    stop = T0 + len(codes) * cycles * PERIOD - 1e-9
    spicerun.run_stepped(env, name, lambda step: dtc_deck(env, name, codes, cycles, fb_rises,
                                                          step, stop, options), MAX_STEPS)
    names, data = read_columns(env["dir"] / f"{name}.txt", "time")
    want = ["time"] + [s.lower() for s in SAVED]
    if names != want:
        raise ValueError(f"{name}.txt: columns {names}, expected {want}")
    return dict(zip(["time", "ref", "dref", "fb", "early", "idtc"], distinct_times(data).T))


def distinct_times(data):
    """data (rows of time and values) less each row whose time equals the next row's (ngspice
    writes a breakpoint twice, now and then); a time that falls raises ValueError."""
    t = data[:, 0]
    dt = np.diff(t)
    if np.any(dt < 0):
        raise ValueError("the record's time falls")
    keep = np.append(dt > 0, True)
    return data[keep]


# ------------------------------------------------------------------------------------ measurements

def edge_pairs(t, v_a, v_b, vth, period=PERIOD):
    """For each rising crossing of vth by v_a, the first rising crossing of v_b after it and less
    than half a period later: (a times, delays). An a edge with no such b edge raises ValueError
    (a missing or swapped edge)."""
    a = pllmeas.crossings(t, v_a, vth, "rise")
    b = pllmeas.crossings(t, v_b, vth, "rise")
    if a.size == 0:
        raise ValueError("edge_pairs: no rising edge of the first signal")
    out = []
    for ta in a:
        k = np.searchsorted(b, ta, side="right")
        if k >= b.size or not b[k] - ta < period / 2:
            raise ValueError(f"edge_pairs: no edge of the second signal within half a period after "
                             f"{ta:.5e} s")
        out.append(b[k] - ta)
    return a, np.array(out)


def delays_from_waves(t, v_ref, v_dref, vdd, n_codes, cycles, settle_tol=SETTLE_TOL):
    """Each code's delay (list of n_codes floats, s): REF's 50 % rising crossing to DREF's, the last
    of each code's `cycles` cycles; ValueError unless there are exactly n_codes x cycles REF edges,
    each with its DREF edge, and each code's cycles agree within settle_tol."""
    if cycles < 1 or n_codes < 1:
        raise ValueError("delays_from_waves: no code or no cycle")
    _, d = edge_pairs(t, v_ref, v_dref, vdd / 2)
    if d.size != n_codes * cycles:
        raise ValueError(f"delays_from_waves: {d.size} REF edges for {n_codes} codes x {cycles} "
                         f"cycles")
    d = d.reshape(n_codes, cycles)
    spread = np.max(d, axis=1) - np.min(d, axis=1)
    if np.max(spread) > settle_tol:
        k = int(np.argmax(spread))
        raise ValueError(f"code {k}: its cycles' delays differ by {spread[k] * 1e12:.2f} ps "
                         f"(more than {settle_tol * 1e12:.2f} ps: the code has not settled)")
    return [float(x) for x in d[:, -1]]


def linearity(delays):
    """Endpoint fit of a delay table (list of at least 3, increasing): {'t0', 'step', 'range',
    'inl' (LSB, a list), 'dnl' (LSB, a list of len - 1)}, step = (last - first) / (len - 1). A table
    that does not rise at every code (not monotonic) raises ValueError."""
    d = np.asarray([_finite(x, "delay") for x in delays], dtype=float)
    if d.size < 3:
        raise ValueError("linearity: fewer than 3 codes")
    steps = np.diff(d)
    if not np.all(steps > 0):
        k = int(np.argmin(steps))
        raise ValueError(f"the delay does not rise from code {k} to {k + 1} "
                         f"({steps[k] * 1e12:.2f} ps): not monotonic")
    step = (d[-1] - d[0]) / (d.size - 1)
    inl = (d - (d[0] + step * np.arange(d.size))) / step
    dnl = steps / step - 1
    return {"t0": float(d[0]), "step": float(step), "range": float(d[-1] - d[0]),
            "inl": [float(x) for x in inl], "dnl": [float(x) for x in dnl]}


def sampler_points(t, v_ref, v_dref, v_fb, v_early, vdd):
    """(offsets, early) of a sampler run: for each REF edge, FB's 50 % rising crossing nearest
    DREF's (within half a period) less DREF's, and EARLY (1 above vdd / 2) read EARLY_READ before
    the next REF edge (the last cycle's read at the record's end). ValueError on a missing edge."""
    a, dl = edge_pairs(t, v_ref, v_dref, vdd / 2)
    fb = pllmeas.crossings(t, v_fb, vdd / 2, "rise")
    if fb.size == 0:
        raise ValueError("sampler_points: no FB edge")
    offs, early = [], []
    for k, (ta, dd) in enumerate(zip(a, dl)):
        td = ta + dd
        j = int(np.argmin(np.abs(fb - td)))
        if abs(fb[j] - td) > PERIOD / 2:
            raise ValueError(f"sampler_points: no FB edge near DREF's at {td:.5e} s")
        offs.append(float(fb[j] - td))
        t_read = (a[k + 1] if k + 1 < a.size else ta + PERIOD) - EARLY_READ
        if t_read > t[-1]:
            t_read = t[-1]
        early.append(int(np.interp(t_read, t, v_early) > vdd / 2))
    return offs, early


def decision_point(offsets, early):
    """The offset (FB - DREF, s) at which EARLY flips: the middle of the greatest offset with EARLY
    = 1 and the least with EARLY = 0, and its resolution (half their distance). ValueError unless
    every offset below it gives 1 and every one above gives 0, with both present."""
    if len(offsets) != len(early) or not offsets:
        raise ValueError("decision_point: offsets and readings differ in count, or none")
    ones = [o for o, e in zip(offsets, early) if e == 1]
    zeros = [o for o, e in zip(offsets, early) if e == 0]
    if len(ones) + len(zeros) != len(early):
        raise ValueError("decision_point: a reading is neither 0 nor 1")
    if not ones or not zeros:
        raise ValueError("decision_point: EARLY never flips over the offsets")
    hi1, lo0 = max(ones), min(zeros)
    if not hi1 < lo0:
        raise ValueError(f"decision_point: EARLY is 1 at {hi1 * 1e12:.2f} ps and 0 at "
                         f"{lo0 * 1e12:.2f} ps (no single flip; 1 must mean FB before DREF)")
    return (hi1 + lo0) / 2, (lo0 - hi1) / 2


def sampler_round(env, name, code, dref_delay, offsets, options=OPTIONS):
    """One sampler transient at code: one cycle an offset, FB's source starting so that its 50 %
    crossing at the input comes `offset` after DREF's (dref_delay after REF's at the input);
    returns (measured offsets, early)."""
    # REF's source crosses mid-swing at T0 + k T + EDGE / 2; FB's PWL source starts its edge at the
    # time given, so that it crosses mid-swing EDGE / 2 later
    rises = [T0 + k * PERIOD + dref_delay + o for k, o in enumerate(offsets)]
    w = run_waves(env, name, [code] * len(offsets), 1, rises, options)
    return sampler_points(w["time"], w["ref"], w["dref"], w["fb"], w["early"], env["vdd"])


def early_offset(env, name, code, dref_delay, options=OPTIONS, round1=ROUND1,
                 round2_step=ROUND2_STEP):
    """The sampler's decision point at code (two rounds, see the module's docstring): (decision
    point, resolution, points) in s."""
    lo, hi, st = round1
    first = list(np.arange(lo, hi + st / 2, st))
    o1, e1 = sampler_round(env, f"{name}_r1", code, dref_delay, first, options)
    d1, _ = decision_point(o1, e1)
    ones = [o for o, e in zip(o1, e1) if e == 1]
    zeros = [o for o, e in zip(o1, e1) if e == 0]
    a, b = max(ones), min(zeros)
    # the second round's source offsets: across the bracketing pair (as measured), ROUND2_STEP apart
    shift = d1 - (first[int(np.argmin(np.abs(np.array(o1) - d1)))])
    n = int(math.ceil((b - a) / round2_step)) + 1
    second = [a - shift + k * round2_step for k in range(n + 1)]
    second = [float(x) for x in second]
    o2, e2 = sampler_round(env, f"{name}_r2", code, dref_delay, second, options)
    d2, res = decision_point(o1 + o2, e1 + e2)
    return d2, res, list(zip(o1 + o2, e1 + e2))


def measure_dtc(env, cycles=1, name="dtc", options=OPTIONS, fb="low", codes=CODES):
    """The model's DTC figures at the corner: {'delay': [a delay a code of 0..codes-1, s; all 128
    unless told], 'early_offset': s}, the delay from one transient (`cycles` cycles a code; fb:
    "low" for FB held low, see measure_delays, or None for FB's pulses FB_LEAD after each REF
    edge, as the DTC bench's; codes 1: code 0 alone, one reference cycle with the code lines held
    low, whose delay is the whole table's code 0, read there before the first code change: 1.4e-10
    ps apart at tt, design note on the CPU that pll_dtc and pll_pden cost the loop's main
    transient, section "Fix") and
    the decision point at code 0 (the sampler's two rounds, MODEL_ROUND1 and MODEL_ROUND2_STEP:
    5 ps steps, a 2.5 ps resolution); early_offset is minus the decision point (the parameter
    file's dtc_early_offset: EARLY = 1 when FB rises more than this before DREF).
    The cheaper deck options MODEL_OPTIONS (chgtol 1e-15 C, not 1e-17: about 4x fewer time points)
    are not the default: checked against the DTC bench's tables (the cell of commit d264427,
    `signoff sim signoff/metxpll.toml dtc --corner tt,ss -j 2`) with FB's pulses, every code
    within 0.86 ps at tt (mean -0.29 ps) but 1.89 ps at ss (19 codes beyond 1 ps, mean -0.52 ps),
    the delay transient 197 and 193 CPU-s (this machine, loaded; the bench's whole run 571 and
    545); with FB held low, codes 2..5 came 1.8 to 3.5 ps early at tt (the first cycles after the
    operating point). The decision point with MODEL_ROUND1 / MODEL_ROUND2_STEP: 29.81 ps at tt
    against the bench's 30.28 ps."""
    delays = measure_delays(env, name, cycles, fb=fb, options=options, codes=codes)
    if len(delays) >= 3:
        linearity(delays)                   # monotonic, or it raises
    point, _, _ = early_offset(env, f"{name}_early0", 0, delays[0], options, MODEL_ROUND1,
                               MODEL_ROUND2_STEP)
    return {"delay": delays, "early_offset": float(-point)}


def measure_delays(env, name, cycles, fb=None, options=OPTIONS, codes=CODES):
    """The delay at each code 0..codes-1 (every code unless told) from one transient, `cycles`
    reference cycles a code; fb: None for FB's pulses FB_LEAD after each REF edge, "low" for FB
    held low (pll_pfdcp's up flip-flop then stays set and its REF gates are the same load; the
    detector and the sampler's data stay quiet): 40 % fewer time points and Newton iterations,
    and delays within 0.28 ps of those with FB's pulses (codes 0..11, ff, a scratch comparison of
    the two decks)."""
    if isinstance(codes, bool) or not isinstance(codes, (int, np.integer)) or \
            not 1 <= codes <= CODES:
        raise ValueError(f"measure_delays: {codes!r} codes, 1..{CODES} expected")
    w = run_waves(env, f"{name}_delay", list(range(codes)), cycles, fb, options)
    return delays_from_waves(w["time"], w["ref"], w["dref"], env["vdd"], codes, cycles)
