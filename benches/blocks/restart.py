"""(g) The divider hold's restart: the clock gate's setup window against the oscillator's phase.

(g) pll_divhold restarts the divider's clock once HOLD falls: HOLD's fall raises the stop
flip-flop's run (hb, fy, run), which the gate's latch passes to g while CKIN is low, and the first
rising CKIN edge after g is up reaches CKOUT. A fall of HOLD too close before a rising CKIN edge
misses that edge (run or g not yet up when CKIN rises and the latch closes), and the clock restarts
one oscillator period later: the first FB edge after the release then comes N + 1 oscillator edges
after HOLD's fall in place of N. The setup window t_miss: a fall of HOLD (its mid-swing) less than
t_miss before a rising CKIN crossing of VDD/2 misses that edge; one more than t_miss before it
passes it. The model's hold cell takes it (pll_divhold_model: the parameter file's restart_setup).

The deck (restart_deck, one ngspice process for one or more cases, each a band at a held VCTRL):
pll_vco at the band, VCTRL a bench source at the given voltage, EN rising at tuning.EN_RISE, OUT
with pll_core's 5 fF of wire and pll_outbuf's input load (input_load: its devices whose gate is IN)
into pll_divhold (the cell of $SIGNOFF_NETLIST), CKOUT into X1's input load (pll_div23's devices
whose gate is CKIN) and pll_div's 2 fF of wire, DEN into pll_pfdcp's EN and FB load and pll_core's
5 fF. FB and HOLD are bench sources through 1 kohm with EDGE linear edges (pulse sources), each a
train of period P: HOLD high HOLD_BEFORE_FB + HOLD_STOPPED_PERIODS oscillator periods, during which
FB, otherwise high (as the divider holds it while stopped), falls for FB_LOW and rises again, the
stop edge; then HOLD falls and stays low LOW_PERIODS periods (the restart, the first CKOUT edge
within two periods of the fall). Each case's first transient, to just before the trains start,
measures the oscillator's period T (rising crossings 4 to 4 + K); the trains are then set to P = m T
+ T / STEPS (m whole periods and one step more, `alter`), so that HOLD's fall moves by T / STEPS
against the oscillator from one release to the next and STEPS releases sweep one whole period; the
second transient, from the operating point again (the same oscillator edges up to the trains), runs
the STEPS releases. (ngspice: the second transient stalled, "timestep too small", at the first's
stop time when that was not a breakpoint of its own, 0.3 ns before the trains: the first stops at
TRAINS_AT, where the trains start; and a vector made by `let` lives in the plot of the transient
before it, so the period is echoed before the second transient. Scratch runs at tt.)

Read from each release (restart_rows): the edge that the gate passed, the last rising CKIN
crossing before the first CKOUT rise after HOLD's fall, and the rising CKIN crossings between
HOLD's fall and it, which it missed; lead, a CKIN edge's time less HOLD's fall. setup_window: the
misses' largest lead and the passes' least lead, which must not overlap (one window), and t_miss
their mean, within half their gap (the resolution). Each release must have stopped the clock (no
CKOUT rise from CLOCK_STOPS after FB's rise to HOLD's fall) and restarted it within two periods.
Any failure raises BenchError (a run) or ValueError (a measurement).
"""

import math
import os
import pathlib
import re
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

import pllmeas  # noqa: E402
import spicerun  # noqa: E402
from .base import *  # noqa: E402,F401,F403
from .base import _finite  # noqa: E402,F401
from .tuning import EN_RISE  # noqa: E402


STEPS = 32                  # releases a case: HOLD's fall moves T / STEPS a release (31 ps at 1 GHz)
RESTART_STEP = "20p"        # step limit of the restart deck (the window is read to T / STEPS)
TRAINS_AT = 30e-9           # the trains' first HOLD rise starts here (the ring runs from ~5 ns)
FIRST_RISE = 4              # the period is read from this rising OUT crossing ...
HOLD_BEFORE_FB = 1.5e-9     # HOLD's rise to FB's rise (FB falls 0.5 ns after HOLD's rise)
FB_LOW = 0.8e-9             # FB's low part (the stop flip-flop's fy precharges)
HOLD_STOPPED_PERIODS = 1.5  # HOLD stays high this many periods after FB's rise, and 0.5 ns more
LOW_PERIODS = 3             # HOLD low this many periods, and 0.5 ns more (the restart)
CLOCK_STOPS = 1.2           # periods after FB's rise (and 0.2 ns) by which CKOUT has stopped
CELL_PORTS = ("CKIN", "FB", "HOLD", "EN", "CKOUT", "DEN", "VDD", "VSS")
SAVED = ["v(osc)", "v(ck0)", "v(hold)", "v(fb)"]


# ---------------------------------------------------------------------------------------- loads

def input_load(env, cell, pins, ports):
    """The input load of `cell` (from $SIGNOFF_NETLIST: its extraction or its schematic) on `pins`
    as subckt CELL_inputs PINS VDD VSS: every device whose gate is one of the pins, its drain and
    source tied to its bulk, and every capacitor on a pin, its other end on VSS (or VDD where it
    was). ports: the cell's ports in order, checked. Written into the run folder; no such cell,
    other ports or a pin without a device raises."""
    text = pathlib.Path(env["netlist"]).read_text()
    m = re.search(rf"^\.subckt\s+{cell}\s+(.*?)$(.*?)^\.ends", text, flags=re.M | re.S | re.I)
    if not m:
        raise spicerun.BenchError(f"input_load: no {cell} in the netlist")
    if [x.upper() for x in m.group(1).split()] != [x.upper() for x in ports]:
        raise spicerun.BenchError(f"input_load: {cell}'s ports are {m.group(1).split()}")
    lines, gates = [], {p.upper(): 0 for p in pins}
    for line in m.group(2).splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0][0] in "Xx" and len(words) >= 6 and words[2].upper() in gates:
            gates[words[2].upper()] += 1
            bulk = words[4]
            lines.append(" ".join([f"{words[0]}_in", bulk, words[2], bulk, bulk] + words[5:]))
        elif words[0][0] in "Cc" and len(words) >= 4:
            a, b = words[1].upper(), words[2].upper()
            if a in gates or b in gates:
                net, other = (words[1], b) if a in gates else (words[2], a)
                rail = other if other in ("VDD", "VSS") else "VSS"
                lines.append(f"{words[0]}_in {net} {rail} {words[3]}")
    if not all(gates.values()):
        raise spicerun.BenchError(f"input_load: gates found on {cell}'s pins: {gates}")
    path = env["dir"] / f"{cell}_inputs.spice"
    path.write_text(f"* generated by benches/blocks/restart.py from {cell} in the netlist: its input "
                    f"load on {', '.join(pins)}\n.subckt {cell}_inputs {' '.join(pins)} VDD VSS\n" +
                    "\n".join(lines) + f"\n.ends {cell}_inputs\n")
    return path


def detector_inputs(env):
    """pll_pfdcp's load on FB and EN (input_load)."""
    return input_load(env, "pll_pfdcp", ("FB", "EN"), ("REF", "FB", "EN", "VCTRL", "VDD", "VSS"))


def buffer_input(env):
    """pll_outbuf's load on IN (input_load)."""
    return input_load(env, "pll_outbuf", ("IN",), ("IN", "EN", "VBN", "OUTP", "OUTN", "VDD", "VSS"))


def divider_input(env):
    """X1's load on pll_divhold's CKOUT: pll_div23's devices whose gate is CKIN (input_load)."""
    return input_load(env, "pll_div23", ("CKIN",), ("CKIN", "MODIN", "P", "CKOUT", "MODOUT", "VDD",
                                                    "VSS"))


# ---------------------------------------------------------------------------------------- the deck

def train_plan(t_osc):
    """The trains' timing for an oscillator period t_osc (an estimate: only m rests on it):
    {m, hold_high (HOLD's rise to fall, mid-swing to mid-swing), fb_at (FB's fall, after HOLD's
    rise, mid-swing), period (m t_osc + t_osc / STEPS at t_osc)}."""
    t_osc = _finite(t_osc, "t_osc")
    if not 0.2e-9 < t_osc < 5e-9:
        raise ValueError(f"train_plan: oscillator period {t_osc:.3e} s out of range")
    hold_high = HOLD_BEFORE_FB + HOLD_STOPPED_PERIODS * t_osc + 0.5e-9
    m = math.ceil((hold_high + LOW_PERIODS * t_osc + 0.5e-9) / t_osc)
    return {"m": m, "hold_high": hold_high, "fb_at": HOLD_BEFORE_FB - FB_LOW,
            "period": m * t_osc + t_osc / STEPS}


def restart_deck(env, vpre, cases, stem="restart"):
    """The restart deck for cases [(name, band, t_osc estimate)], VCTRL held at vpre: for each
    case the band's sources set, the period's transient, the trains set from its T (echoed as
    'RESTART_T name T'), the releases' transient, its waveform in STEM_NAME.txt (the period's
    vectors live in the first transient's plot: the echo comes before the second)."""
    vdd, vpre = env["vdd"], _finite(vpre, "vpre")
    if not cases:
        raise ValueError("restart_deck: no case")
    control = []
    for name, band, t_est in cases:
        plan = train_plan(t_est)
        bits = band_bits(band)
        k = int((TRAINS_AT - 10e-9) / t_est)
        if k < 8:
            raise ValueError(f"restart_deck: {name}: {k} periods before the trains, 8 needed")
        control += [f"alter vb{4 - i} dc = {vdd * b:g}" for i, b in enumerate(bits)]
        control += [f"tran 5p {TRAINS_AT:.6e} 0 {RESTART_STEP}",
                    f"meas tran ra_{name} when v(osc)={vdd / 2:.6g} rise={FIRST_RISE}",
                    f"meas tran rb_{name} when v(osc)={vdd / 2:.6g} rise={FIRST_RISE + k}",
                    f"let t_{name} = (rb_{name} - ra_{name}) / {k}",
                    f"let p_{name} = {plan['m']} * t_{name} + t_{name} / {STEPS}",
                    f"let stop_{name} = {TRAINS_AT:.6e} + {STEPS} * p_{name} + 0.2e-9",
                    f"alter @vhold[pulse] = [ 0 {vdd:g} {TRAINS_AT:.6e} {EDGE:.6e} {EDGE:.6e} "
                    f"{plan['hold_high'] - EDGE:.6e} $&p_{name} ]",
                    f"alter @vfb[pulse] = [ {vdd:g} 0 {TRAINS_AT + plan['fb_at']:.6e} {EDGE:.6e} "
                    f"{EDGE:.6e} {FB_LOW - EDGE:.6e} $&p_{name} ]",
                    f'echo "RESTART_T {name} $&t_{name}"',
                    f"tran 5p $&stop_{name} 0 {RESTART_STEP}",
                    f"wrdata {stem}_{name}.txt {' '.join(SAVED)}"]
    first = train_plan(cases[0][2])
    return f"""restart: pll_divhold's restart against the oscillator's phase
{spicerun.includes(env)}
.include "{buffer_input(env)}"
.include "{detector_inputs(env)}"
.include "{divider_input(env)}"
VDD vdd 0 {vdd}
VEN en 0 pwl(0 0 {EN_RISE:.6e} 0 {EN_RISE + EDGE:.6e} {vdd})
VVC vc 0 {vpre:.6f}
{chr(10).join(f"VB{4 - i} b{4 - i} 0 0" for i in range(5))}
VHOLD holds 0 pulse(0 {vdd:g} {TRAINS_AT:.6e} {EDGE:.6e} {EDGE:.6e} {first['hold_high'] - EDGE:.6e} {first['period']:.6e})
RHOLD holds hold 1k
VFB fbs 0 pulse({vdd:g} 0 {TRAINS_AT + first['fb_at']:.6e} {EDGE:.6e} {EDGE:.6e} {FB_LOW - EDGE:.6e} {first['period']:.6e})
RFB fbs fb 1k
Xvco vc b4 b3 b2 b1 b0 en osc vdd 0 pll_vco
Cw_osc osc 0 {C_OUT_WIRE}
Xbuf osc vdd 0 pll_outbuf_inputs
Xhold osc fb hold en ck0 den vdd 0 pll_divhold
Cw_ck0 ck0 0 2f
Xck ck0 vdd 0 pll_div23_inputs
Cw_den den 0 5f
Xpfd fb den vdd 0 pll_pfdcp_inputs
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=15
save {' '.join(SAVED)}
{chr(10).join(control)}
quit
.endc
.end
"""


# ---------------------------------------------------------------------------------------- measures

def restart_rows(t, ckin, ckout, hold, fb, vdd, t_osc):
    """Each release of a restart waveform: [{fall, lead, missed}], lead the passed edge's time less
    HOLD's falling mid-swing (negative where the gate passed an edge that rose before it), missed
    the leads of the rising CKIN edges between the fall and the passed edge. A release whose
    clock had not stopped (a CKOUT rise from CLOCK_STOPS periods after FB's last rise to HOLD's
    fall), or that did not restart within two periods, raises ValueError; so does a waveform with
    no release."""
    t_osc = _finite(t_osc, "t_osc")
    th = vdd / 2
    cin = pllmeas.crossings(t, ckin, th, "rise")
    ckr = pllmeas.crossings(t, ckout, th, "rise")
    fbr = pllmeas.crossings(t, fb, th, "rise")
    falls = pllmeas.crossings(t, hold, th, "fall")
    rises = pllmeas.crossings(t, hold, th, "rise")
    rows = []
    for f in falls:
        before = rises[rises < f]
        if before.size == 0:
            raise ValueError(f"restart: HOLD falls at {f:.6e} s without a rise before it")
        stop = fbr[(fbr > before[-1]) & (fbr < f)]
        if stop.size == 0:
            raise ValueError(f"restart: no FB rise while HOLD was high before {f:.6e} s")
        late = ckr[(ckr > stop[-1] + CLOCK_STOPS * t_osc + 0.2e-9) & (ckr < f)]
        if late.size:
            raise ValueError(f"restart: CKOUT rose at {late[0]:.6e} s, after FB's stop edge and "
                             "before HOLD's fall: the clock did not stop")
        after = ckr[ckr > f]
        if after.size == 0 or after[0] - f > 2 * t_osc + 0.3e-9:
            raise ValueError(f"restart: no CKOUT rise within two periods of HOLD's fall at {f:.6e} s")
        c = after[0]
        k = np.searchsorted(cin, c) - 1
        if k < 0 or not 0 < c - cin[k] < t_osc:
            raise ValueError(f"restart: the CKOUT rise at {c:.6e} s follows no CKIN rise within a period")
        e = cin[k]
        missed = cin[(cin > f) & (cin < e)]
        rows.append({"fall": float(f), "lead": float(e - f),
                     "missed": [float(x - f) for x in missed]})
    if not rows:
        raise ValueError("restart: no release in the waveform")
    return rows


def setup_window(rows):
    """(t_miss, lo, hi) from restart_rows' rows: lo the misses' largest lead, hi the passes' least,
    t_miss = (lo + hi) / 2. ValueError when no release missed an edge or none passed one a
    positive lead after the fall (the window is not bracketed), or when a miss's lead is not
    below every pass's (no single window)."""
    missed = [x for r in rows for x in r["missed"]]
    passed = [r["lead"] for r in rows]
    if not missed:
        raise ValueError("setup_window: no release missed an edge: the window is not bracketed")
    if not passed or max(passed) <= 0:
        raise ValueError("setup_window: no edge passed after the fall")
    lo, hi = max(missed), min(passed)
    if not lo < hi:
        raise ValueError(f"setup_window: a miss at a lead of {lo * 1e12:.1f} ps and a pass at "
                         f"{hi * 1e12:.1f} ps: not one window")
    return (lo + hi) / 2, lo, hi


def restart_waves(env, vpre, cases, name="restart"):
    """Run the restart deck (NAME.sp) for cases [(name, band, t_osc estimate)] at VCTRL = vpre:
    {case: (waveform, T)}, T the period the deck measured (within 0.8..1.25 of the estimate)."""
    text = spicerun.run(env, name, restart_deck(env, vpre, cases, name))
    periods = {}
    for line in text.splitlines():
        if line.startswith("RESTART_T "):
            w = line.split()
            if len(w) != 3:
                raise spicerun.BenchError(f"restart: garbled line {line!r}")
            periods[w[1]] = _finite(w[2], f"restart period {w[1]}")
    out = {}
    for case, band, t_est in cases:
        if case not in periods:
            raise spicerun.BenchError(f"restart: no period echoed for {case}")
        t_osc = periods[case]
        if not 0.8 * t_est < t_osc < 1.25 * t_est:
            raise ValueError(f"restart: {case}: period {t_osc:.4e} s, {t_est:.4e} s expected")
        out[case] = (pllmeas.read_wrdata(env["dir"] / f"{name}_{case}.txt", SAVED), t_osc)
    return out


def restart_runts(w, t_osc, vdd):
    """CKOUT's runts over a restart waveform's releases (runts, a quarter period the narrowest)."""
    t = w["time"]
    return runts(t, w["v(ck0)"], vdd, TRAINS_AT, t[-1], t_osc / 4)


def restart_window(w, t_osc, vdd):
    """The setup window of one case's restart waveform: {t_miss, lo, hi, t_osc, misses, steps}
    (misses: releases that missed an edge). Fewer releases than STEPS, or a window bracketed
    more loosely than 2.5 T / STEPS, raises ValueError."""
    rows = restart_rows(w["time"], w["v(osc)"], w["v(ck0)"], w["v(hold)"], w["v(fb)"], vdd, t_osc)
    if len(rows) != STEPS:
        raise ValueError(f"restart: {len(rows)} releases read, {STEPS} planned")
    t_miss, lo, hi = setup_window(rows)
    if hi - lo > 2.5 * t_osc / STEPS:
        raise ValueError(f"restart: the window is bracketed to {(hi - lo) * 1e12:.1f} ps only, "
                         f"{2.5 * t_osc / STEPS * 1e12:.1f} expected")
    return {"t_miss": t_miss, "lo": lo, "hi": hi, "t_osc": t_osc,
            "misses": sum(1 for r in rows if r["missed"]), "steps": len(rows)}


def restart_setup(env, vpre, cases, name="restart"):
    """The restart deck for cases [(name, band, t_osc estimate)] at VCTRL = vpre, each read:
    {case: {t_miss, lo, hi, t_osc, band, misses, steps, runts}} (restart_window, restart_runts).
    Any case whose window can't be read raises."""
    waves = restart_waves(env, vpre, cases, name)
    out = {}
    for case, band, _ in cases:
        w, t_osc = waves[case]
        try:
            out[case] = dict(restart_window(w, t_osc, env["vdd"]), band=band,
                             runts=restart_runts(w, t_osc, env["vdd"]))
        except ValueError as exc:
            raise ValueError(f"{case}: {exc}") from None
    return out


def runts(t, v, vdd, t0, t1, min_width):
    """CKOUT's runts in (t0, t1]: excursions that cross 10 % of VDD without reaching 90 %
    (partial pulses), and pulses whose width at VDD/2 is under min_width (the divhold bench's
    count too)."""
    t, v = np.asarray(t, dtype=float), np.asarray(v, dtype=float)
    sel = (t > t0) & (t <= t1)
    if np.count_nonzero(sel) < 2:
        raise ValueError("runts: no samples in the window")
    tt, vv = t[sel], v[sel]
    count = 0
    above = vv > 0.1 * vdd
    idx = np.flatnonzero(np.diff(above.astype(int)))
    starts = list(idx[~above[idx]] + 1) if above.size else []
    ends = list(idx[above[idx]] + 1)
    for s in starts:
        later = [e for e in ends if e > s]
        if not later:
            break
        if vv[s:later[0]].max() < 0.9 * vdd:
            count += 1
    r = pllmeas.crossings(tt, vv, vdd / 2, "rise")
    f = pllmeas.crossings(tt, vv, vdd / 2, "fall")
    for x in r:
        k = np.searchsorted(f, x)
        if k < f.size and f[k] - x < min_width:
            count += 1
    return count
