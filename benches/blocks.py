"""Block measurements shared by the model and loop benches, the model's parameter file and its runs.

Each bench run measures what it needs at its own corner through $SIGNOFF_HEADER and
$SIGNOFF_NETLIST; nothing is cached between runs. Every block runs as transistors with its real
next stage as load; bench sources drive through 1 kohm with 150 ps edges, or are the held control
voltage of a tuning run (as in the ring bench). Any failure raises spicerun.BenchError (a run) or
ValueError (a measurement); no function returns a default in place of a figure.

(a) Tuning, f(band, VCTRL). pll_vco drives its real loads: the front of pll_div (its first 2/3
    cell X1 and the FB inverters, the cells OUT drives; X2..X4, which OUT does not drive, stand as
    their load: 12 fF of X2's clock input on ck1 and X1's MODIN held high, as in the jitter
    budget's ring runs; front_divider), pll_outbuf with its tail bias from pll_bias, 5 fF of wire
    on OUT and 40 fF on each of OUTP and OUTN. The whole divider costs 63 % of the model bench's
    block measurement (233 against 634 CPU-s at tt) for a load that moves the frequency by 0.078 %
    rms: the 238 tuning points both decks measured (the model bench at tt) agreed within 0.17 %
    but for three near 960 MHz at N = 19 (0.40 to 0.51 %), the lock points' Kvco within 2.0 % rms
    (14.6 % at one, band 10 at N = 19, 0.35 V, where the curve bends), bandwidths within 1.7 % rms
    and phase margins within 0.2 % rms. The ring bench (coverage and overlap) and the loop's own
    run keep the whole divider. One ngspice process runs many transients from a .control block; each transient
    starts from zero node voltages (uic) with EN low, raises EN at 0.5 ns (150 ps edge) and then
    runs a staircase of levels: each level holds a band code, a VCTRL and a divider setting, and
    changes to the next with 150 ps edges. The frequency of a level is PERIODS / (t_b - t_a) from
    the first to the (PERIODS+1)-th rising crossing of VDD/2 at OUT after the level's settling
    time (SETTLE_EN periods after EN rises, SETTLE periods after a change), all inside the level's
    window (checked on the waveform; a level whose window holds too few crossings raises). The
    time step limit is 1/(STEPS f) of the fastest level's guessed frequency. Guesses are either
    numbers or measured frequencies of earlier levels of the same deck (so a sweep from slow to
    fast guesses safely, as in the ring bench). Staircase against separate transients (scratch
    runs, tt, code 15, 0.3..1.5 V in 0.1 V steps): within 0.1 % with SETTLE = 2, PERIODS = 4;
    with three periods a level the divider's pattern leaves about 0.1 % of scatter, which the
    lock point's local quadratic (four points) smooths. A level's window holds PERIODS + 1
    crossings after its settling time plus MARGIN periods of its lower guess.
(b) The band search: as the logic's binary search, five steps from B4 down, keeping a bit while
    the oscillator at VPRE still runs at or above N x 50 MHz (search_band on measured values, or
    search_deck, which runs the same steps in one ngspice process with the conditionals in its
    .control block).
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
(d) The filter's R, C1, C2 at every trim code: an ac run of pll_lpf (PRE low) with the real
    loads on VCTRL (the 10 fF wire of pll_core, the idle pll_pfdcp's output switches, the
    oscillator's gates with EN high), one ac a code (the trim lines TN2..TN0 at the code's
    complement, from sources, altered between the runs), each fitted to
    Y = j w C2 + j w C1 / (1 + j w R C1) from 10 kHz to 100 MHz (fit_filter; the inner node's
    parasitic pole lies above the fit's range, and the worst error of each fit is kept).
(e) The preset: a transient of pll_bias (EN rising at 10 ns) with pll_lpf (at TRIM_PRESET, the
    logic's trim whenever the preset is on: every filter unit in) and its loads on VPRE and pll_outbuf on VBN: VPRE's own rise with
    PRE low gives vpre and tau_vpre; PRE then rises and VCTRL's charging is fitted with an ideal
    vpre behind r_pre into the measured R, C1, C2 of that code.
(f) The divider's delay from the oscillator's rising edge to FB's rising edge, FB's high time
    (fb_high_time, for the pump tables), and vco_start (EN's mid-swing to the ring's first rising
    crossing of VDD/2 at OUT), from tuning waveforms.

write_params / read_params: the model parameter file (plain text, one record a line; the filter
as one lpf_rc record a trim code).
run_model: the real-number model's runs in Icarus (iverilog -g2012 then vvp), failing on a
non-zero exit, a MODEL_ERROR line or no MODEL_DONE. write_pump_params and model_beats: the model's
detector and pump alone at a steady frequency error (model/tb_beat.sv), from a pump-only file. rule_trims: the logic's trim rule run in Icarus
on a list of band and N.
"""

import math
import os
import pathlib
import re
import shutil
import subprocess
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import pllmeas  # noqa: E402
import pumpdeck  # noqa: E402
import spicerun  # noqa: E402

BenchError = spicerun.BenchError

F_REF = 50e6
PERIOD = 1 / F_REF
EDGE = 150e-12              # bench source edges
N_ALL = tuple(range(16, 23))
V_LO, V_HI = 0.3, 1.5       # the control range in which a band covers N
C_OUT_WIRE = "5f"           # OUT to the divider and the buffer (pll_core's estimate)
C_SER = "40f"               # the serializer on each of OUTP and OUTN
C_VCTRL_WIRE = "10f"        # VCTRL from the pump and filter to the oscillator (pll_core's estimate)
C_CK1 = "12f"               # X2's clock input (8 gates, 7.4 um x 0.15 um) on X1's output ck1

# tuning staircase
STEPS = 50                  # time steps a period of the fastest level, at most
EN_RISE = 0.5e-9            # EN rises at 0.5 ns with a 150 ps edge
SETTLE_EN = 4               # periods from EN rising to the first measured crossing (bias settling)
SETTLE = 1.5                # periods after a level change
PERIODS = 3                 # measured periods a level
MARGIN = 0.3                # spare periods at the end of each level's window (after PERIODS + 1)

# pump table (the deck's options: pumpdeck.OPTIONS): offsets d = t_FB - t_REF, s
# 10 ps apart within +-50 ps, 25 ps apart out to +-200 ps (the extracted detector's zeros lie out to
# +-130 ps, and the gain's fit takes the points within PUMP_FIT of the zero), then the large offsets
# of acquisition
OFFSETS = tuple(sorted({k * 10e-12 for k in range(-5, 6)} |
                       {s * d * 1e-12 for s in (-1, 1) for d in (75, 100, 125, 150, 175, 200)} |
                       {s * d * 1e-12 for s in (-1, 1) for d in (500, 1000, 2000, 3000)}))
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
TRIMS = tuple(range(8))     # pll_lpf's loop-gain trim codes (3 bits, TN2..TN0 their complement)
TRIM_PRESET = 0             # the trim of every preset (pll_ctrl_seq's TRIM_RESET: all of pll_lpf's units in)

ROOT = spicerun.ROOT


# ---------------------------------------------------------------------------------------- helpers

def p_bits(n):
    """(P3, P2, P1, P0) of pll_div for N = 16 + P."""
    if isinstance(n, bool) or not isinstance(n, (int, np.integer)) or not 16 <= n <= 31:
        raise ValueError(f"N = {n!r} is outside 16..31")
    p = int(n) - 16
    return tuple((p >> bit) & 1 for bit in (3, 2, 1, 0))


def trim_lines(code):
    """(TN2, TN1, TN0) logic levels of trim code 0..7: the complement of its bits (a TN line high
    switches its filter unit in, so a unit is out while its code bit is 1)."""
    if isinstance(code, bool) or not isinstance(code, (int, np.integer)) or not 0 <= code <= 7:
        raise ValueError(f"trim code {code!r} is outside 0..7")
    return tuple(1 - ((int(code) >> bit) & 1) for bit in (2, 1, 0))


def band_bits(code):
    """(B4, B3, B2, B1, B0) of band code 0..31."""
    if isinstance(code, bool) or not isinstance(code, (int, np.integer)) or not 0 <= code <= 31:
        raise ValueError(f"band code {code!r} is outside 0..31")
    return tuple((int(code) >> bit) & 1 for bit in (4, 3, 2, 1, 0))


def _finite(x, name):
    try:
        v = float(x)
    except (TypeError, ValueError):
        raise ValueError(f"{name}: not a number ({x!r})") from None
    if not math.isfinite(v):
        raise ValueError(f"{name}: not finite ({v})")
    return v


def read_columns(path, first):
    """An ngspice wrdata file (wr_singlescale, wr_vecnames) whose scale is `first`: (names, array).
    A missing file, a different scale, a ragged or garbled row or non-finite values raise."""
    try:
        with open(path) as fh:
            header = fh.readline().split()
            data = np.loadtxt(fh, ndmin=2)
    except OSError as exc:
        raise ValueError(f"{path}: cannot read ({exc})") from None
    except ValueError as exc:
        raise ValueError(f"{path}: garbled data ({exc})") from None
    if not header or header[0].lower() != first:
        raise ValueError(f"{path}: header does not start with {first!r}")
    if data.shape[0] < 2 or data.shape[1] != len(header):
        raise ValueError(f"{path}: {data.shape} numbers for {len(header)} names")
    if not np.all(np.isfinite(data)):
        raise ValueError(f"{path}: non-finite values")
    return [h.lower() for h in header], data


# ---------------------------------------------------------------------------------------- (a) tuning

def level_frequency(t, v, vth, t_settled, t_end, periods=PERIODS):
    """PERIODS / (t_b - t_a): t_a the first rising crossing of vth after t_settled, t_b the
    (periods+1)-th; both must lie before t_end, else ValueError."""
    r = pllmeas.crossings(t, v, vth, "rise")
    r = r[r >= t_settled]
    if r.size < periods + 1 or r[periods] > t_end:
        raise ValueError(f"level from {t_settled:.4e} to {t_end:.4e} s: fewer than {periods + 1} "
                         "rising crossings in its window")
    return float(periods / (r[periods] - r[0]))


def divider_delays(t, v_out, v_fb, vth, t_from=0.0):
    """Delays from the oscillator's rising edge to each FB rising edge after t_from: FB's rise
    minus the last rising crossing of OUT before it (the edge that clocks the divider's output).
    A delay must be shorter than the oscillator period around it (else ValueError)."""
    r = pllmeas.crossings(t, v_out, vth, "rise")
    f = pllmeas.crossings(t, v_fb, vth, "rise")
    f = f[f > t_from]
    out = []
    for tf in f:
        k = np.searchsorted(r, tf) - 1
        if k < 1 or k + 1 >= r.size:
            continue                      # no whole oscillator period around this FB edge
        period = (r[k + 1] - r[k - 1]) / 2
        delay = tf - r[k]
        if not 0 < delay < period:
            raise ValueError(f"FB edge at {tf:.4e} s: delay {delay:.3e} s is not inside a period")
        out.append(float(delay))
    return out


def _level_lines(levels, first, vdd, steps=STEPS):
    """.control lines that set up one staircase transient of `levels` (global indices from
    `first`): guesses, codes, windows and the PWL sources; time steps limited to 1/(steps f) of the
    fastest level's upper guess."""
    lines = []
    idx = list(range(first, first + len(levels)))
    for i, lev in zip(idx, levels):
        lines += [f"let gl{i} = {lev['lo']}", f"let gh{i} = {lev['hi']}", f"let cd{i} = {lev['code']}"]
    lines.append(f"let ghm = gh{idx[0]}")
    for i in idx[1:]:
        lines.append(f"let ghm = (ghm + gh{i} + abs(ghm - gh{i}))/2")
    lines.append(f"let tmax = 1/({steps}*ghm)")
    prev = None
    for k, i in enumerate(idx):
        if k == 0:
            lines.append(f"let ts{i} = {EN_RISE + EDGE:.6e}")
            lines.append(f"let tq{i} = ts{i} + {SETTLE_EN}/gl{i}")
        else:
            lines.append(f"let ts{i} = te{prev} + {EDGE:.6e}")
            lines.append(f"let tq{i} = ts{i} + {SETTLE}/gl{i}")
        lines.append(f"let te{i} = tq{i} + {PERIODS + 1 + MARGIN}/gl{i}")
        for bit in range(5):
            lines.append(f"let cb{bit}_{i} = vsup*(floor(cd{i}/{2 ** bit}) - 2*floor(cd{i}/{2 ** (bit + 1)}))")
        prev = i
    lines.append(f"let tstop = te{idx[-1]}")

    def pwl(values):
        pts = [f"0 {values[0]}"]
        for k in range(1, len(idx)):
            pts.append(f"$&te{idx[k - 1]} {values[k - 1]}")
            pts.append(f"$&ts{idx[k]} {values[k]}")
        return "[ " + " ".join(pts) + " ]"

    vcs = ["%.6g" % lev["vc"] for lev in levels]
    lines.append(f"alter @vvc[pwl] = {pwl(vcs)}")
    for bit in range(5):
        lines.append(f"alter @vb{bit}[pwl] = {pwl([f'$&cb{bit}_{i}' for i in idx])}")
    pb = [p_bits(lev["n"]) for lev in levels]
    for j, bit in enumerate((3, 2, 1, 0)):
        lines.append(f"alter @vp{bit}[pwl] = {pwl([f'{vdd * b[j]:.4g}' for b in pb])}")
    return lines


def _measure_lines(first, count, wrfile):
    lines = ["tran $&tmax $&tstop 0 $&tmax uic"]
    for i in range(first, first + count):
        lines += [f"meas tran ta{i} when v(out)=$&vthr rise=1 td=$&tq{i}",
                  f"meas tran tb{i} when v(out)=$&vthr rise={PERIODS + 1} td=$&tq{i}",
                  f"let fm{i} = {PERIODS}/(tb{i} - ta{i})",
                  f'echo "WIN {i} $&cd{i} $&tq{i} $&te{i} $&fm{i}"']
    lines.append(f"wrdata {wrfile} v(out) v(fb) v(en)")
    return lines


def front_divider(env):
    """The tuning decks' divider: analog/pll_div.spice with X2..X4 replaced by their load on X1
    (C_CK1 on ck1, X1's MODIN tied to VDD), as subckt pll_div_front with pll_div's ports, written
    into the run folder; returns its path. X1 then divides by 2 + P0 every cycle; the FB
    inverters are pll_div's own."""
    text = (ROOT / "analog" / "pll_div.spice").read_text()
    text, cells = re.subn(r"^X[234]\s.*\n", "", text, flags=re.M)
    text, first = re.subn(r"^(X1\s+CKIN\s+)mod2(\s.*)$", rf"\1VDD\2\nCl_ck1 ck1 VSS {C_CK1}", text,
                          flags=re.M)
    # the wire loads of the cut-off nets (a capacitor alone on a node of its own) go with them
    text, wires = re.subn(r"^Cw_(ck[234]|mod[234])\s.*\n", "", text, flags=re.M)
    text, heads = re.subn(r"^\.subckt\s+pll_div\s", ".subckt pll_div_front ", text, flags=re.M)
    text, ends = re.subn(r"^\.ends\s+pll_div\s*$", ".ends pll_div_front", text, flags=re.M)
    if (cells, first, wires, heads, ends) != (3, 1, 6, 1, 1):
        raise BenchError(f"front_divider: pll_div.spice is not as expected (X2..X4 {cells} of 3, "
                         f"X1 {first}, cut wires {wires} of 6, .subckt {heads}, .ends {ends})")
    path = env["dir"] / "pll_div_front.spice"
    path.write_text("* generated by benches/blocks.py from analog/pll_div.spice: X1 and the FB "
                    "inverters, X2..X4 as their load\n" + text)
    return path


def tuning_deck(env, title, runs, body=None, stem="tune", steps=STEPS):
    """The tuning deck. runs: list of runs, each a list of levels {code, vc, n, lo, hi}: code an
    int or a .control expression, lo / hi the guessed frequency's lower bound (sets the window) and
    upper bound (sets the step limit), numbers or expressions of earlier fm{i}. body, if given, is
    a function (runs -> .control lines) that replaces the plain sequence (the search uses it)."""
    vdd = env["vdd"]
    nlev = sum(len(r) for r in runs)
    names = ["ghm", "tmax", "tstop", "scode"] + [
        f"{p}{i}" for i in range(nlev) for p in ("gl", "gh", "cd", "ts", "tq", "te", "fm")] + [
        f"cb{b}_{i}" for i in range(nlev) for b in range(5)]
    declare = [f"let {n} = 0" for n in names]
    if body is None:
        lines, first = [], 0
        for r, levels in enumerate(runs):
            lines += _level_lines(levels, first, vdd, steps)
            lines += _measure_lines(first, len(levels), f"{stem}_r{r}.txt")
            first += len(levels)
    else:
        lines = body(runs)
    zero = "pwl(0 0)"
    return f"""{title}
{spicerun.includes(env)}
.include "{front_divider(env)}"
VDD vdd 0 {vdd}
VEN en 0 pwl(0 0 {EN_RISE:.6e} 0 {EN_RISE + EDGE:.6e} {vdd})
VVC vc 0 {zero}
VB4 b4 0 {zero}
VB3 b3 0 {zero}
VB2 b2 0 {zero}
VB1 b1 0 {zero}
VB0 b0 0 {zero}
VP3 p3 0 {zero}
VP2 p2 0 {zero}
VP1 p1 0 {zero}
VP0 p0 0 {zero}
Xvco vc b4 b3 b2 b1 b0 en out vdd 0 pll_vco
Xdiv out p3 p2 p1 p0 fb vdd 0 pll_div_front
Xbias en vpre vbn vdd 0 pll_bias
Xbuf out en vbn outp outn vdd 0 pll_outbuf
Cw_out out 0 {C_OUT_WIRE}
Cser_p outp 0 {C_SER}
Cser_n outn 0 {C_SER}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=15
* only what the measures and wrdata read is kept (less to store a time point; the same solution)
save v(out) v(fb) v(en)
let vsup = {vdd}
let vthr = {vdd / 2}
{chr(10).join(declare)}
{chr(10).join(lines)}
quit
.endc
.end
"""


def _collect(env, text, runs, files):
    """Levels measured by a tuning deck: the WIN lines and each run's waveform.
    Returns (levels, waves): levels a list of dicts (code, vc, n, f), waves a list of
    (t, out, fb) arrays per run."""
    vdd = env["vdd"]
    wins = spicerun.values(text, "WIN")
    nlev = sum(len(r) for r in runs)
    if [int(w[0]) for w in wins] != list(range(nlev)):
        raise BenchError(f"tuning: expected {nlev} WIN lines in order, got {len(wins)}")
    out, waves, i = [], [], 0
    for r, levels in enumerate(runs):
        w = pllmeas.read_wrdata(env["dir"] / files[r], ["v(out)", "v(fb)", "v(en)"])
        waves.append((w["time"], w["v(out)"], w["v(fb)"]))
        for lev in levels:
            _, code, t_q, t_e, _ = wins[i]
            f = level_frequency(w["time"], w["v(out)"], vdd / 2, t_q, t_e)
            out.append({"code": int(round(code)), "vc": float(lev["vc"]), "n": lev["n"], "f": f})
            i += 1
    return out, waves


def run_tuning(env, name, runs, steps=STEPS):
    """Run a plain tuning deck (time steps a period: steps): (levels, waves) as _collect gives them."""
    text = spicerun.run(env, name, tuning_deck(env, f"{name}: pll_vco tuning with its real loads", runs,
                                               stem=name, steps=steps))
    return _collect(env, text, runs, [f"{name}_r{r}.txt" for r in range(len(runs))])


def all_bands_runs(vcs, n, group=4, f_guess=300e6, spread=1.25):
    """Runs for every band at each of vcs, one control voltage after another and, at each, the
    bands from the slowest (31) to the fastest (0) in runs of `group` codes. First a probe: band 31
    at vcs[0] from f_guess (slower than any band), whose figure is dropped. Each later run's
    levels are all guessed from the level measured just before the run (a slower band, or at the
    first run of a new control voltage band 31 at the previous one, slower still): the window from
    that frequency, the step limit from `spread` times it (four adjacent codes span up to 20 %
    at tt: the ring bench's tuning table). vcs must rise."""
    if list(vcs) != sorted(vcs):
        raise ValueError("all_bands_runs: vcs must rise")
    runs = [[{"code": 31, "vc": vcs[0], "n": n, "lo": f"{f_guess:.6e}", "hi": f"{f_guess * 3:.6e}"}]]
    nxt, fastest, b31_prev = 1, 0, 0
    for vi, vc in enumerate(vcs):
        for gi, top in enumerate(range(31, -1, -group)):
            codes = list(range(top, max(top - group, -1), -1))
            ref, hi = (b31_prev, 2 * spread) if (gi == 0 and vi > 0) else (fastest, spread)
            runs.append([{"code": c, "vc": vc, "n": n, "lo": f"fm{ref}", "hi": f"{hi:g}*fm{ref}"}
                         for c in codes])
            if gi == 0:
                b31_this = nxt
            nxt += len(codes)
            fastest = nxt - 1
        b31_prev = b31_this
    return runs


def staircase_runs(points, max_levels=40, spread=1.15, lo=0.85, hi=1.1):
    """Runs for a list of points {code, vc, n, guess} whose frequencies are guessed: sorted by
    the guess and cut into runs of at most max_levels levels whose guesses lie within a factor
    `spread`, each level's window sized from lo x guess and the step limit from hi x guess."""
    pts = sorted(points, key=lambda p: p["guess"])
    runs, cur = [], []
    for p in pts:
        if cur and (len(cur) >= max_levels or p["guess"] > spread * cur[0]["guess"]):
            runs.append(cur)
            cur = []
        cur.append(p)
    if cur:
        runs.append(cur)
    return [[{"code": int(p["code"]), "vc": p["vc"], "n": p["n"], "lo": f"{lo * p['guess']:.6e}",
              "hi": f"{hi * p['guess']:.6e}"} for p in run] for run in runs]


def vco_start(env, waves):
    """Latest time from EN's mid-swing to the first rising crossing of VDD/2 at OUT, over runs."""
    vdd, latest = env["vdd"], None
    for t, out, _ in waves:
        r = pllmeas.crossings(t, out, vdd / 2, "rise")
        r = r[r > EN_RISE]
        if r.size == 0:
            raise ValueError("a tuning run's oscillator never started")
        d = float(r[0] - (EN_RISE + EDGE / 2))
        latest = d if latest is None else max(latest, d)
    if latest is None:
        raise ValueError("vco_start: no runs")
    return latest


def div_delay(env, waves):
    """Median divider delay over every FB rising edge of the runs (after the first two periods
    of the oscillator)."""
    vdd, d = env["vdd"], []
    for t, out, fb in waves:
        d += divider_delays(t, out, fb, vdd / 2, t_from=EN_RISE + 2e-9)
    if not d:
        raise ValueError("div_delay: no FB edge in the tuning runs")
    return float(np.median(d))


def curves(levels):
    """{code: (vc array, f array)} from measured levels, sorted by vc; a repeated (code, vc) is
    averaged only if both agree within 0.2 %, else ValueError."""
    by = {}
    for lev in levels:
        by.setdefault(lev["code"], {}).setdefault(round(lev["vc"], 6), []).append(lev["f"])
    out = {}
    for code, pts in by.items():
        vs = sorted(pts)
        fs = []
        for v in vs:
            f = pts[v]
            if max(f) > 1.002 * min(f):
                raise ValueError(f"band {code} at {v} V measured twice: {f}")
            fs.append(float(np.mean(f)))
        out[code] = (np.array(vs), np.array(fs))
    return out


def lock_point(vc, f, target):
    """(vlock, kvco) of a band's tuning points (vc rising) for a target frequency: the lock
    voltage where a local least-squares quadratic through the (up to) four points nearest the
    crossing equals the target, and its slope there (Hz/V). ValueError if the target lies
    outside the points, or the band does not rise there."""
    v = np.asarray(vc, dtype=float)
    fr = np.asarray(f, dtype=float)
    if v.size < 2 or v.size != fr.size or not np.all(np.isfinite(v)) or not np.all(np.isfinite(fr)):
        raise ValueError("lock_point: need at least two finite (vc, f) points")
    if np.any(np.diff(v) <= 0):
        raise ValueError("lock_point: vc must rise")
    target = _finite(target, "target")
    if not fr[0] <= target <= fr[-1]:
        raise ValueError(f"lock_point: {target:.6g} Hz outside {fr[0]:.6g}..{fr[-1]:.6g} Hz")
    k = int(np.searchsorted(fr, target))
    k = min(max(k, 1), v.size - 1)                  # crossing between k-1 and k
    if fr[k] <= fr[k - 1]:
        raise ValueError(f"lock_point: the band does not rise between {v[k - 1]} and {v[k]} V")
    lo, hi = max(0, k - 2), min(v.size, k + 2)
    vv, ff = v[lo:hi], fr[lo:hi]
    v_lin = v[k - 1] + (target - fr[k - 1]) * (v[k] - v[k - 1]) / (fr[k] - fr[k - 1])
    if vv.size < 3:
        return float(v_lin), float((fr[k] - fr[k - 1]) / (v[k] - v[k - 1]))
    c2, c1, c0 = np.polyfit(vv - v_lin, ff, 2)
    # root of c2 x^2 + c1 x + (c0 - target) nearest x = 0
    if abs(c2) < 1e-30:
        x = (target - c0) / c1
    else:
        disc = c1 * c1 - 4 * c2 * (c0 - target)
        if disc < 0:
            raise ValueError("lock_point: the local fit does not reach the target")
        roots = [(-c1 + s * math.sqrt(disc)) / (2 * c2) for s in (1, -1)]
        x = min(roots, key=abs)
    if abs(x) > (v[k] - v[k - 1]):
        raise ValueError("lock_point: the local fit strays from the bracketing points")
    slope = 2 * c2 * x + c1
    if slope <= 0:
        raise ValueError("lock_point: the band's slope at the lock point is not positive")
    return float(v_lin + x), float(slope)


def lock_points(tuning, targets, lo=V_LO, hi=V_HI):
    """[(code, n, vlock, kvco)] for every band and every N whose target the band holds between
    lo and hi V (its measured points at lo and hi bracket the target)."""
    out = []
    for code in sorted(tuning):
        v, f = tuning[code]
        if not (np.isclose(v[0], lo) and np.isclose(v[-1], hi)):
            raise ValueError(f"band {code}: tuning points do not span {lo}..{hi} V")
        for n, target in targets:
            if f[0] <= target <= f[-1]:
                vl, kv = lock_point(v, f, target)
                out.append((code, n, vl, kv))
    return out


def interp_f(vc, f, v):
    """The band's frequency at v by linear interpolation (v inside the points, else ValueError)."""
    vc = np.asarray(vc, dtype=float)
    if not vc[0] - 1e-9 <= v <= vc[-1] + 1e-9:
        raise ValueError(f"interp_f: {v} V outside {vc[0]}..{vc[-1]} V")
    return float(np.interp(v, vc, f))


# ---------------------------------------------------------------------------------------- (b) search

def search_band(freq_at_vpre, target):
    """The logic's binary search: code = 0; for bit 4..0 try code | bit and keep it while the
    oscillator still runs at or above target. freq_at_vpre(code) -> Hz. Returns (code, trials)
    with trials the list of (trial code, f, kept)."""
    target = _finite(target, "target")
    code, trials = 0, []
    for bit in (4, 3, 2, 1, 0):
        trial = code | (1 << bit)
        f = _finite(freq_at_vpre(trial), f"f(band {trial})")
        kept = f >= target
        trials.append((trial, f, kept))
        if kept:
            code = trial
    return code, trials


def search_deck_run(env, name, vpre, n, grid=None):
    """The search at VPRE in one ngspice process: five transients, each one level (trial band at
    vpre), with the keep-or-drop decision in the .control block; then, if grid is given (rising
    VCTRL values), one transient a value on the band found, each guessed from the one before.
    Returns (code, trials, levels, waves): levels the grid's measured levels."""
    target = n * F_REF
    # The first trial (band 16) is guessed within 0.55..1.8 of the target. A later trial is
    # slower than the one before if that was kept, faster if not (a higher code is slower): its
    # window from 0.6 or 0.98 of the one before, its step limit from 1.02 or 1.7 of it (eight codes
    # apart, the bands differ by 0.80 and 1.37 at VPRE: ring bench's tuning table, tt).
    trials_runs = [[{"code": "scode + 16", "vc": vpre, "n": n,
                     "lo": f"{0.55 * target:.6e}", "hi": f"{1.8 * target:.6e}"}]]
    for r, bit in enumerate((3, 2, 1, 0), 1):
        kept = f"(fm{r - 1} >= {target:.6e})"
        trials_runs.append([{"code": f"scode + {1 << bit}", "vc": vpre, "n": n,
                             "lo": f"fm{r - 1}*(0.6*{kept} + 0.98*(1 - {kept}))",
                             "hi": f"fm{r - 1}*(1.02*{kept} + 1.7*(1 - {kept}))"}])
    grid = list(grid or [])
    if grid != sorted(grid):
        raise ValueError("search_deck_run: grid must rise")
    grid_runs = []
    for k, v in enumerate(grid):
        if k == 0:
            lo, hi = f"{0.5 * target:.6e}", f"{1.3 * target:.6e}"
        else:
            lo, hi = f"0.97*fm{5 + k - 1}", f"1.15*fm{5 + k - 1}"
        grid_runs.append([{"code": "scode", "vc": v, "n": n, "lo": lo, "hi": hi}])
    runs = trials_runs + grid_runs

    def body(runs):
        lines, first = ["let scode = 0"], 0
        for r, levels in enumerate(runs):
            lines += _level_lines(levels, first, env["vdd"])
            lines += _measure_lines(first, 1, f"{name}_r{r}.txt")
            if r < 5:
                bit = 4 - r
                lines += [f"if fm{first} >= {target:.6e}", f"let scode = scode + {1 << bit}", "end"]
            first += 1
        lines.append('echo "BAND $&scode"')
        return lines

    text = spicerun.run(env, name, tuning_deck(env, f"{name}: band search at VPRE", runs, body))
    band = spicerun.values(text, "BAND")
    if len(band) != 1:
        raise BenchError("search: no BAND line")
    levels, waves = _collect(env, text, runs, [f"{name}_r{r}.txt" for r in range(len(runs))])
    trial_f = {lev["code"]: lev["f"] for lev in levels[:5]}
    code, trials = search_band(lambda c: trial_f[c], target)
    if code != int(round(band[0][0])):
        raise BenchError(f"search: the deck chose band {band[0][0]:g}, its waveforms say {code}")
    return code, trials, levels[5:], waves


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


def fb_high_times(t, v_fb, vth, t_from=0.0):
    """FB's high times (s): each rising crossing of vth after t_from to the falling one after it
    (a rise with no fall after it in the record is left out)."""
    r = pllmeas.crossings(t, v_fb, vth, "rise")
    f = pllmeas.crossings(t, v_fb, vth, "fall")
    out = []
    for tr in r[r > t_from]:
        k = np.searchsorted(f, tr, side="right")
        if k < f.size:
            out.append(float(f[k] - tr))
    return out


def fb_high_time(env, waves):
    """Median FB high time over every FB pulse of the tuning runs (after the first two periods of
    the oscillator): pll_div's FB is a pulse of one oscillator period (its front in these runs, X1
    and the FB inverters; the whole divider gives the same within 10 ps: scratch, tt, 1.0 GHz).
    ValueError without a pulse, or a median outside pumpdeck's range for FB's high time."""
    vdd, h = env["vdd"], []
    for t, _, fb in waves:
        h += fb_high_times(t, fb, vdd / 2, t_from=EN_RISE + 2e-9)
    if not h:
        raise ValueError("fb_high_time: no FB pulse in the tuning runs")
    return pumpdeck.check_fb_high(float(np.median(h)))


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


# ---------------------------------------------------------------------------------------- (d), (e)

AC_FMIN, AC_FMAX = 1e4, 1e8
T_EN_BIAS = 10e-9
PRESET_SKIP = 0.5e-9        # the preset fit starts this long after PRE rises (its edge)


def filter_deck(env, vc, t_pre, t_stop):
    """Two decks for (d) and (e), (ac, tran): an op + ac of the filter with its loads on VCTRL, and
    a transient of the bias block with the filter and its loads. They share no node, so each runs
    alone: the transient then carries none of the ac part's devices at each of its time steps (at
    ff, -40 C it took 55 of the one deck's 60 s).

    The pump's load on VCTRL is a whole pll_pfdcp, idle: EN low, REF and FB held low. EN low holds
    both flip-flops reset, so UP = DN = 0 and UPB = DNB = VDD, driven by the detector's output
    stages: S1 and S2 on (plates A at VDD, B at VSS), S3 and S4 off. VCTRL sees the two off
    transfer switches' drains (junctions, gate overlap to gates driven to a rail) and the wiring on
    their side: the switch states between pulses in the loop, where EN is high and both flops rest
    reset. (EN was high here until the flip-flops got their keeper, which holds either state at DC:
    the operating point of the extracted keeper's drawing at ss, 85 C then had the up flop set,
    S3 on and Cp on VCTRL, VCTRL at 0.55 V against the 0.9 V bias, and the fit of the filter failed
    with a worst error of 0.16: acquire bench, `signoff sim signoff/metxpll.toml acquire --corner
    ss` on the merge of the redrawn pll_pfdcp.)

    The ac filter's trim lines come from sources VTA2..VTA0, altered between the ac runs (one
    a code of TRIMS, each written to lpf_ac_tK.txt); the transient's filter has its trim lines
    at TRIM_PRESET."""
    vdd = env["vdd"]
    acs = []
    for code in TRIMS:
        acs += [f"alter vta{2 - i} dc = {vdd * b:g}" for i, b in enumerate(trim_lines(code))]
        acs += [f"ac dec 10 {AC_FMIN:g} {AC_FMAX:g}", "let zr = real(v(vca))",
                "let zi = imag(v(vca))", f"wrdata lpf_ac_t{code}.txt zr zi"]
    tpre = "\n".join(f"VTB{2 - i} tb{2 - i} 0 {vdd * b:g}"
                     for i, b in enumerate(trim_lines(TRIM_PRESET)))
    control = """.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=15
{}
quit
.endc
.end
"""
    ac = f"""lpf: the loop filter's impedance at each trim code
{spicerun.includes(env)}
VDD vdd 0 {vdd}
* the idle pump's enable, low: both flops held reset (filter_deck's docstring)
VENP enp 0 0
* ---- (d) pll_lpf, PRE low, VCTRL biased at vc through 1 Gohm, ac current into VCTRL
VPRA prea 0 0
VVPA vprea 0 {vc:.6g}
VBIAS vcb 0 {vc:.6g}
RBIAS vcb vca 1e9
IAC 0 vca dc 0 ac 1
VTA2 ta2 0 0
VTA1 ta1 0 0
VTA0 ta0 0 0
Xlpfa vca prea vprea ta2 ta1 ta0 0 pll_lpf
Cwa vca 0 {C_VCTRL_WIRE}
Xpfdcpa 0 0 enp vca vdd 0 pll_pfdcp
* the oscillator's gates, EN high
VENA ena 0 {vdd}
Xvcoa vca 0 0 0 0 0 ena outa vdd 0 pll_vco
Cwoa outa 0 {C_OUT_WIRE}
""" + control.format("op\n" + "\n".join(acs))
    tran = f"""lpf_preset: the preset from pll_bias through the loop filter
{spicerun.includes(env)}
VDD vdd 0 {vdd}
* the idle pump's enable, low: both flops held reset (filter_deck's docstring)
VENP enp 0 0
* ---- (e) pll_bias with EN rising, pll_lpf with its loads on VPRE, pll_outbuf on VBN
VENB enb 0 pwl(0 0 {T_EN_BIAS:.6e} 0 {T_EN_BIAS + EDGE:.6e} {vdd})
VPRB preb 0 pwl(0 0 {t_pre:.6e} 0 {t_pre + EDGE:.6e} {vdd})
Xbias enb vpreb vbnb vdd 0 pll_bias
{tpre}
Xlpfb vcb2 preb vpreb tb2 tb1 tb0 0 pll_lpf
Cwb vcb2 0 {C_VCTRL_WIRE}
Xpfdcpb 0 0 enp vcb2 vdd 0 pll_pfdcp
VINB inbs 0 0
RINB inbs inb 1k
Xbufb inb enb vbnb outpb outnb vdd 0 pll_outbuf
Cspb outpb 0 {C_SER}
Csnb outnb 0 {C_SER}
""" + control.format(f"tran 1n {t_stop:.6e} 0 4n\nwrdata lpf_tran.txt v(vpreb) v(vcb2) v(xlpfb.nz)")
    return ac, tran


def fit_filter(f, z):
    """(R, C1, C2, worst relative error) of Z(f) = 1 / (j w C2 + j w C1 / (1 + j w R C1)),
    least squares on log Z. ValueError on fewer than 8 points, non-finite values, a fit that does
    not converge, or a worst error above 5 %."""
    from scipy.optimize import least_squares
    f = np.asarray(f, dtype=float)
    z = np.asarray(z, dtype=complex)
    if f.size < 8 or f.size != z.size or not np.all(np.isfinite(f)) or not np.all(np.isfinite(z)):
        raise ValueError("fit_filter: need at least 8 finite points")
    if np.any(f <= 0) or np.any(np.diff(f) <= 0):
        raise ValueError("fit_filter: frequencies must be positive and rise")
    w = 2 * math.pi * f
    y = 1 / z
    c_tot = y[0].imag / w[0]
    c2 = y[-1].imag / w[-1]
    if not (c_tot > 0 and c2 > 0 and c_tot > c2):
        raise ValueError("fit_filter: the impedance is not that of a filter with C1 and C2")
    c1 = c_tot - c2
    mid = f.size // 2
    r0 = abs((1 / (y[mid] - 1j * w[mid] * c2)).real)
    r0 = r0 if r0 > 0 else 1e4

    def model(p):
        r, a, b = np.exp(p)
        return 1 / (1j * w * b + 1j * w * a / (1 + 1j * w * r * a))

    def resid(p):
        e = np.log(model(p) / z)
        return np.concatenate([e.real, e.imag])

    sol = least_squares(resid, np.log([r0, c1, c2]), xtol=1e-12, ftol=1e-12)
    if not sol.success:
        raise ValueError(f"fit_filter: {sol.message}")
    r, a, b = np.exp(sol.x)
    worst = float(np.max(np.abs(model(sol.x) / z - 1)))
    if worst > 0.05:
        raise ValueError(f"fit_filter: worst error {worst:.3g} of the fitted R, C1, C2")
    return float(r), float(a), float(b), worst


def rc_response(t, v0, v1_0, vs, r_pre, r, c1, c2):
    """VCTRL(t) of the filter (C2 at VCTRL, the series branch of C1 and R to VSS) charged from an
    ideal vs through r_pre, from VCTRL = v0 and C1's voltage v1_0 at t = 0 (pll_lpf puts C1 on
    VCTRL and R below it, so C1's voltage is VCTRL - NZ; the equations are those of R on top)."""
    a = np.array([[-(1 / r_pre + 1 / r) / c2, 1 / (r * c2)], [1 / (r * c1), -1 / (r * c1)]])
    lam, vec = np.linalg.eig(a)
    x0 = np.array([v0 - vs, v1_0 - vs])
    coef = np.linalg.solve(vec, x0)
    t = np.asarray(t, dtype=float)
    x = (vec[0, :][None, :] * coef[None, :] * np.exp(np.outer(t, lam))).sum(axis=1)
    return vs + x.real


PRESET_MISFIT = 0.15        # the preset fit may leave this much of the swing (rms)


def fit_preset(t, vctrl, v_c1, vs, r, c1, c2):
    """(r_pre, misfit): r_pre (ohm) that best fits VCTRL(t) (t from PRE's rise) with rc_response
    from the measured start (VCTRL and C1's voltage v_c1), and the rms misfit as a fraction of the
    swing. The preset switch is a
    transistor whose resistance grows as VCTRL nears VPRE, so one resistor fits only so well
    (misfit 0.065 at ss, -40 C; run of the loop bench): ValueError past PRESET_MISFIT or at the
    fit's bounds."""
    from scipy.optimize import minimize_scalar
    t = np.asarray(t, dtype=float)
    vctrl = np.asarray(vctrl, dtype=float)
    if t.size < 10 or t.size != vctrl.size or not np.all(np.isfinite(vctrl)):
        raise ValueError("fit_preset: need at least 10 finite points")
    swing = abs(vs - vctrl[0])
    if swing < 0.05:
        raise ValueError("fit_preset: VCTRL starts too near vpre to fit")

    def cost(lg):
        return float(np.mean((rc_response(t, vctrl[0], v_c1, vs, math.exp(lg), r, c1, c2) - vctrl) ** 2))

    lo, hi = math.log(1e2), math.log(1e8)
    sol = minimize_scalar(cost, bounds=(lo, hi), method="bounded", options={"xatol": 1e-6})
    if not sol.success or min(sol.x - lo, hi - sol.x) < 0.01:
        raise ValueError("fit_preset: no r_pre inside 100 ohm .. 100 Mohm fits")
    misfit = math.sqrt(sol.fun) / swing
    if misfit > PRESET_MISFIT:
        raise ValueError(f"fit_preset: rms misfit {math.sqrt(sol.fun):.3g} V of a {swing:.3g} V swing")
    return float(math.exp(sol.x)), float(misfit)


def rise_tau(t, v, t_start):
    """(final, tau): the final value (last point) and the time from t_start to 1 - 1/e of the
    rise from v(t_start) to it. ValueError if v does not rise, or was not settled at the end
    (the last tenth of the record moves by more than 0.2 % of the rise)."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.size < 4 or t.size != v.size:
        raise ValueError("rise_tau: too few points")
    v0 = float(np.interp(t_start, t, v))
    final = float(v[-1])
    if not final - v0 > 0:
        raise ValueError("rise_tau: the voltage does not rise")
    tail = t >= t[-1] - (t[-1] - t_start) / 10
    if np.ptp(v[tail]) > 2e-3 * (final - v0):
        raise ValueError("rise_tau: not settled at the end of the record")
    level = v0 + (1 - math.exp(-1)) * (final - v0)
    x = pllmeas.crossings(t, v, level, "rise")
    x = x[x >= t_start]
    if x.size == 0:
        raise ValueError("rise_tau: never reaches 1 - 1/e of its rise")
    return final, float(x[0] - t_start)


def filter_and_preset(env, name, vc=0.9, t_pre=1.5e-6, t_after=7e-6):
    """Measure (d) and (e). Returns dict lpf {code: (R, C1, C2)} for every code of TRIMS, fit_err
    {code: worst relative error of its fit}, vpre, tau_vpre, r_pre, preset_misfit.
    The ac runs' VCTRL sits at vc; VPRE must have settled before PRE rises at t_pre (rise_tau
    checks), and VCTRL must cover 1 - 1/e of its way to VPRE in the t_after that follow."""
    ac, tran = filter_deck(env, vc, t_pre, t_pre + t_after)
    spicerun.run(env, name, ac)
    spicerun.run(env, f"{name}_preset", tran)
    lpf, errs = {}, {}
    for code in TRIMS:
        names, ac = read_columns(env["dir"] / f"lpf_ac_t{code}.txt", "frequency")
        if names != ["frequency", "zr", "zi"]:
            raise BenchError(f"lpf: unexpected columns {names} at trim code {code}")
        r, c1, c2, errs[code] = fit_filter(ac[:, 0], ac[:, 1] + 1j * ac[:, 2])
        lpf[code] = (r, c1, c2)
    rs = [lpf[c][0] for c in TRIMS]
    if any(b <= a for a, b in zip(rs, rs[1:])):
        raise ValueError(f"lpf: R does not rise with the trim code: "
                         f"{', '.join(f'{x / 1e3:.2f}' for x in rs)} kohm")
    r, c1, c2 = lpf[TRIM_PRESET]
    w = pllmeas.read_wrdata(env["dir"] / "lpf_tran.txt", ["v(vpreb)", "v(vcb2)", "v(xlpfb.nz)"])
    t = w["time"]
    before = t <= t_pre
    vpre, tau = rise_tau(t[before], w["v(vpreb)"][before], T_EN_BIAS + EDGE / 2)
    # The fit starts as PRE's edge ends, from the measured VCTRL and C1's voltage (VCTRL - NZ):
    # with the follower's few kohm, C2 charges within a few ns, and a later start (50 ns, with the
    # earlier resistive preset) left VCTRL too near VPRE to fit (ff)
    after = t >= t_pre + PRESET_SKIP
    t1 = t[after] - t[after][0]
    v_c = w["v(vcb2)"][after]
    if abs(v_c[-1] - v_c[0]) < (1 - math.exp(-1)) * abs(vpre - v_c[0]):
        raise ValueError(f"preset: VCTRL covers less than 1 - 1/e of its way to VPRE in "
                         f"{t_after * 1e6:g} us: too slow to fit")
    v_c1 = float(v_c[0] - w["v(xlpfb.nz)"][after][0])
    r_pre, misfit = fit_preset(t1, v_c, v_c1, vpre, r, c1, c2)
    return {"lpf": lpf, "fit_err": errs, "vpre": vpre, "tau_vpre": tau, "r_pre": r_pre,
            "preset_misfit": misfit}


# ---------------------------------------------------------------------------------------- parameter file

SCALAR_KEYS = ("fref", "vdd", "vpre", "r_pre", "tau_vpre", "vco_start", "div_delay")


def write_params(path, comments, scalars, vco, cp, lpf):
    """Write the model parameter file. scalars: every key of SCALAR_KEYS; vco: {band: (vc, f)}
    with vc rising; cp: {vc: (d, q)} with d rising; lpf: {trim code: (R, C1, C2)} for every code
    of TRIMS. Raises ValueError on a missing or extra key or code, a non-finite or non-positive
    filter figure, a band outside 0..31 or points that do not rise."""
    missing = [k for k in SCALAR_KEYS if k not in scalars]
    extra = [k for k in scalars if k not in SCALAR_KEYS]
    if missing or extra:
        raise ValueError(f"write_params: missing {missing}, unknown {extra}")
    if not vco or not cp:
        raise ValueError("write_params: no vco_f or no cp_q records")
    if sorted(lpf) != list(TRIMS):
        raise ValueError(f"write_params: lpf_rc for codes {sorted(lpf)}, expected {list(TRIMS)}")
    lines = [f"# {c}" for c in comments]
    for k in SCALAR_KEYS:
        lines.append(f"{k} {_finite(scalars[k], k):.9g}")
    for code in TRIMS:
        vals = [_finite(x, f"lpf_rc {code}") for x in lpf[code]]
        if len(vals) != 3 or min(vals) <= 0:
            raise ValueError(f"write_params: lpf_rc {code}: R, C1, C2 must be three positive numbers")
        lines.append(f"lpf_rc {code} " + " ".join(f"{x:.9g}" for x in vals))
    for band in sorted(vco):
        band_bits(band)
        v, f = (np.asarray(x, dtype=float) for x in vco[band])
        if v.size < 1 or v.size != f.size or np.any(np.diff(v) <= 0) or not np.all(np.isfinite(f)):
            raise ValueError(f"write_params: band {band}: bad tuning points")
        lines.append(f"vco_f {band} {v.size} " + " ".join(f"{a:.6g} {b:.9g}" for a, b in zip(v, f)))
    for vc in sorted(cp):
        d, q = (np.asarray(x, dtype=float) for x in cp[vc])
        if d.size < 2 or d.size != q.size or np.any(np.diff(d) <= 0) or not np.all(np.isfinite(q)):
            raise ValueError(f"write_params: cp_q at {vc}: bad points")
        lines.append(f"cp_q {_finite(vc, 'vc'):.6g} {d.size} " +
                     " ".join(f"{a:.6g} {b:.6g}" for a, b in zip(d, q)))
    pathlib.Path(path).write_text("\n".join(lines) + "\n")


def read_params(text):
    """Parse a parameter file's text (Interface 1): (scalars, vco, cp, lpf) as write_params takes
    them. ValueError on an unknown key, a missing or repeated scalar or trim code, a record of the
    wrong length or a garbled number."""
    scalars, vco, cp, lpf = {}, {}, {}, {}
    for no, line in enumerate(text.splitlines(), 1):
        s = line.strip()
        if not s or s.startswith("#"):
            continue
        w = s.split()
        key = w[0]
        try:
            if key in SCALAR_KEYS:
                if len(w) != 2:
                    raise ValueError("one value expected")
                if key in scalars:
                    raise ValueError("repeated")
                scalars[key] = _finite(w[1], key)
            elif key == "lpf_rc":
                if len(w) != 5 or not re.fullmatch(r"[0-7]", w[1]):
                    raise ValueError("lpf_rc T R C1 C2 expected, T in 0..7")
                code = int(w[1])
                if code in lpf:
                    raise ValueError("repeated")
                vals = tuple(_finite(x, key) for x in w[2:])
                if min(vals) <= 0:
                    raise ValueError("R, C1 and C2 must be positive")
                lpf[code] = vals
            elif key in ("vco_f", "cp_q"):
                head = int(w[1]) if key == "vco_f" else _finite(w[1], "vc")
                k = int(w[2])
                nums = [_finite(x, key) for x in w[3:]]
                if k < 1 or len(nums) != 2 * k:
                    raise ValueError(f"{k} pairs announced, {len(nums) / 2:g} given")
                xs, ys = np.array(nums[0::2]), np.array(nums[1::2])
                if np.any(np.diff(xs) <= 0):
                    raise ValueError("abscissae do not rise")
                table = vco if key == "vco_f" else cp
                if head in table:
                    raise ValueError("repeated")
                table[head] = (xs, ys)
            else:
                raise ValueError("unknown key")
        except ValueError as exc:
            raise ValueError(f"line {no} ({key}): {exc}") from None
    missing = [k for k in SCALAR_KEYS if k not in scalars]
    codes = [c for c in TRIMS if c not in lpf]
    if missing or codes or not vco or not cp:
        raise ValueError(f"parameter file: missing {missing or ''}"
                         f"{f' lpf_rc {codes}' if codes else ''}{' vco_f' if not vco else ''}"
                         f"{' cp_q' if not cp else ''}")
    return scalars, vco, cp, lpf


# ---------------------------------------------------------------------------------------- model runs

MODEL = ROOT / "model"


def model_sources():
    """The model's source files in compile order (model/files.f), checked to exist."""
    listing = MODEL / "files.f"
    if not listing.is_file():
        raise BenchError(f"the real-number model is missing: no {listing}")
    files = []
    for line in listing.read_text().splitlines():
        s = line.split("//")[0].strip()
        if not s or s.startswith("#"):
            continue
        p = pathlib.Path(s) if os.path.isabs(s) else ROOT / s
        if not p.is_file():
            raise BenchError(f"model/files.f names a missing file: {s}")
        files.append(p)
    if not files:
        raise BenchError("model/files.f lists no file")
    return files


def build_model(env, tb):
    """Compile the model with its bench tb (model/tb_step.sv or model/tb_coldstart.sv): the
    executable's path."""
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise BenchError(f"{tool} is not on this machine")
    bench = MODEL / f"{tb}.sv"
    if not bench.is_file():
        raise BenchError(f"the model's bench is missing: {bench}")
    files = [f for f in model_sources() if f.resolve() != bench.resolve()]
    sim = env["dir"] / f"{tb}.vvp"
    done = subprocess.run(["iverilog", "-g2012", "-o", str(sim)] + [str(f) for f in files] + [str(bench)],
                          cwd=ROOT, capture_output=True, text=True)
    (env["dir"] / f"{tb}.build.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise BenchError(f"iverilog failed on {tb}: {(done.stdout + done.stderr).strip()[-400:]}")
    return sim


BEAT_SOURCES = ("pll_params.sv", "pll_pfd_model.sv", "tb_beat.sv")


def write_pump_params(path, comments, fref, vdd, tables):
    """A pump-only parameter file (pll_params::load_pump: fref, vdd and one cp_q record a table,
    {vc: (d, q)} with d rising) for model/tb_beat.sv. ValueError on bad points."""
    if not tables:
        raise ValueError("write_pump_params: no table")
    lines = [f"# {c}" for c in comments]
    lines += [f"fref {_finite(fref, 'fref'):.9g}", f"vdd {_finite(vdd, 'vdd'):.9g}"]
    for vc in sorted(tables):
        d, q = (np.asarray(x, dtype=float) for x in tables[vc])
        if d.size < 2 or d.size != q.size or np.any(np.diff(d) <= 0) or not np.all(np.isfinite(q)):
            raise ValueError(f"write_pump_params: cp_q at {vc}: bad points")
        lines.append(f"cp_q {_finite(vc, 'vc'):.6g} {d.size} " +
                     " ".join(f"{a:.6g} {b:.6g}" for a, b in zip(d, q)))
    pathlib.Path(path).write_text("\n".join(lines) + "\n")


def model_beats(env, params, vc, errors, beats, name="beat"):
    """{e: [charge of each beat]} (C): the model's detector and pump (model/tb_beat.sv, in Icarus)
    at each frequency error e with VCTRL held at vc, from a pump-only parameter file, over `beats`
    beats of the same edges as pumpdeck.beat_deck. BenchError on a failed compile or run, or an
    output that does not give every beat in order."""
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise BenchError(f"{tool} is not on this machine")
    files = [MODEL / f for f in BEAT_SOURCES]
    for f in files:
        if not f.is_file():
            raise BenchError(f"the beat bench needs {f}")
    d = pathlib.Path(env["dir"])
    sim = d / f"{name}.vvp"
    done = subprocess.run(["iverilog", "-g2012", "-s", "tb_beat", "-o", str(sim)] + [str(f) for f in files],
                          cwd=ROOT, capture_output=True, text=True)
    (d / f"{name}.build.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise BenchError(f"iverilog failed on tb_beat: {(done.stdout + done.stderr).strip()[-400:]}")
    out = {}
    for k, e in enumerate(errors):
        text = run_model(env, sim, f"{name}_{k}", params,
                         {"vc": f"{float(vc):.6g}", "error": f"{float(e):.6g}", "beats": int(beats)})
        rows = [ln.split() for ln in text.splitlines() if ln.strip()]
        if len(rows) != beats or any(len(r) != 4 or r[0] != "QBEAT" or r[1] != str(b)
                                     for b, r in enumerate(rows)):
            raise BenchError(f"tb_beat at e = {e:g}: expected {beats} QBEAT lines in order")
        out[e] = [_finite(r[2], "QBEAT") for r in rows]
    return out


RULE = ROOT / "logic" / "pll_ctrl_trim.sv"


def rule_trims(env, pairs, name="trim_rule"):
    """{(band, n): trim}: the loop-gain trim that the logic's own rule (logic/pll_ctrl_trim.sv)
    gives for each (band, n), run in Icarus by model/tb_trim.sv (never a copy of the rule here).
    pairs: (band 0..31, n 16..31) pairs. BenchError on a failed compile or run, a missing or
    garbled output or one that does not answer every pair in order."""
    pairs = [(int(b), int(n)) for b, n in pairs]
    if not pairs:
        raise ValueError("rule_trims: no (band, n) pair")
    for b, n in pairs:
        band_bits(b)
        p_bits(n)
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise BenchError(f"{tool} is not on this machine")
    bench = MODEL / "tb_trim.sv"
    for f in (RULE, bench):
        if not f.is_file():
            raise BenchError(f"the trim rule's bench needs {f}")
    d = pathlib.Path(env["dir"])
    sim, inp, out = d / f"{name}.vvp", d / f"{name}_in.txt", d / f"{name}_out.txt"
    done = subprocess.run(["iverilog", "-g2012", "-s", "tb_trim", "-o", str(sim), str(RULE),
                           str(bench)], cwd=ROOT, capture_output=True, text=True)
    (d / f"{name}.build.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise BenchError(f"iverilog failed on the trim rule: {(done.stdout + done.stderr).strip()[-400:]}")
    inp.write_text("".join(f"{b} {n - 16}\n" for b, n in pairs))
    if out.exists():
        out.unlink()
    done = subprocess.run(["vvp", "-n", str(sim), f"+in={inp}", f"+out={out}"], cwd=d,
                          capture_output=True, text=True)
    (d / f"{name}.log").write_text(done.stdout + done.stderr)
    check_model_output(done.stdout + done.stderr, done.returncode, name)
    if not out.is_file():
        raise BenchError(f"the trim rule's run wrote no {out.name}")
    rows = [ln.split() for ln in out.read_text().splitlines() if ln.strip()]
    if len(rows) != len(pairs):
        raise BenchError(f"the trim rule answered {len(rows)} of {len(pairs)} pairs")
    trims = {}
    for (b, n), row in zip(pairs, rows):
        if len(row) != 3 or not all(re.fullmatch(r"\d+", x) for x in row) or \
                (int(row[0]), int(row[1])) != (b, n - 16) or int(row[2]) > 7:
            raise BenchError(f"the trim rule's output {' '.join(row)!r} for band {b}, N {n}")
        trims[(b, n)] = int(row[2])
    return trims


def run_model(env, sim, name, params, plusargs, soft=False):
    """Run a compiled model: vvp -n SIM +params=FILE +out=FILE +k=v...; returns the +out file's
    text. Fails on a non-zero exit, a MODEL_ERROR line, no MODEL_DONE or no out file. With soft,
    the model's assertions only print (+soft_assert) and the run returns (text, the MODEL_ERROR
    lines): for a run whose failure to lock is a figure, not a broken run."""
    out = env["dir"] / f"{name}.out"
    if out.exists():
        out.unlink()
    args = ["vvp", "-n", str(sim), f"+params={params}", f"+out={out}"]
    args += [f"+{k}={v}" for k, v in plusargs.items()]
    if soft:
        args.append("+soft_assert")
    done = subprocess.run(args, cwd=env["dir"], capture_output=True, text=True)
    text = done.stdout + done.stderr
    (env["dir"] / f"{name}.log").write_text(" ".join(args) + "\n" + text)
    asserts = check_model_output(text, done.returncode, name, soft)
    if not out.is_file():
        raise BenchError(f"model run {name} wrote no {out.name}")
    return (out.read_text(), asserts) if soft else out.read_text()


def check_model_output(text, returncode, name="model", soft=False):
    """Raise BenchError unless a model run exited 0, printed MODEL_DONE and (unless soft) no
    MODEL_ERROR; returns the MODEL_ERROR lines (soft runs)."""
    errs = re.findall(r"(?m)^.*MODEL_ERROR.*$", text)
    if errs and not soft:
        raise BenchError(f"model run {name}: {errs[0].strip()}")
    if returncode != 0:
        raise BenchError(f"model run {name} exited {returncode}: {text.strip()[-300:]}")
    if not re.search(r"(?m)^\s*MODEL_DONE\b", text):
        raise BenchError(f"model run {name} ended without MODEL_DONE")
    return [e.strip() for e in errs]


def parse_step(text):
    """The phase-step run's lines 'k t_ref t_fb err' as arrays (k, t_ref, t_fb, err); k must count
    up from 0 and err equal t_fb - t_ref (to 1 fs). ValueError on a garbled or empty output."""
    rows = []
    for line in text.splitlines():
        s = line.strip()
        if not s or s.startswith("#"):
            continue
        w = s.split()
        if len(w) != 4:
            raise ValueError(f"phase-step output: {s!r}")
        try:
            rows.append([float(x) for x in w])
        except ValueError:
            raise ValueError(f"phase-step output: {s!r}") from None
    if not rows:
        raise ValueError("phase-step output: no lines")
    a = np.array(rows)
    if not np.all(np.isfinite(a)):
        raise ValueError("phase-step output: non-finite values")
    if not np.array_equal(a[:, 0], np.arange(len(rows))):
        raise ValueError("phase-step output: k does not count up from 0")
    if np.max(np.abs(a[:, 2] - a[:, 1] - a[:, 3])) > 1e-15:
        raise ValueError("phase-step output: err is not t_fb - t_ref")
    return a[:, 0].astype(int), a[:, 1], a[:, 2], a[:, 3]


COLD_KEYS = ("lock_time_s", "band", "trim", "bias_wait_s", "search_s", "settle_s", "locked",
             "vctrl_v")


def parse_coldstart(text):
    """The cold-start run's 'key value' lines: a dict of floats with every key of COLD_KEYS.
    ValueError on a missing, repeated, unknown or garbled line."""
    out = {}
    for line in text.splitlines():
        s = line.strip()
        if not s or s.startswith("#"):
            continue
        w = s.split()
        if len(w) != 2 or w[0] not in COLD_KEYS or w[0] in out:
            raise ValueError(f"cold-start output: {s!r}")
        if w[1] == "inf" and w[0] in ("lock_time_s", "settle_s"):
            out[w[0]] = math.inf             # no lock point in the run (tb_coldstart)
            continue
        out[w[0]] = _finite(w[1], w[0])
    missing = [k for k in COLD_KEYS if k not in out]
    if missing:
        raise ValueError(f"cold-start output: missing {missing}")
    return out


def model_error_pct(err_model, err_tr, step):
    """Largest |model - transistors| over the common edges, % of |step|; ValueError on empty or
    unequal records shorter than 10 edges or a zero step."""
    a = np.asarray(err_model, dtype=float)
    b = np.asarray(err_tr, dtype=float)
    n = min(a.size, b.size)
    if n < 10:
        raise ValueError(f"model_error_pct: {n} common edges, at least 10 needed")
    step = _finite(step, "step")
    if step == 0:
        raise ValueError("model_error_pct: zero step")
    return float(np.max(np.abs(a[:n] - b[:n])) / abs(step) * 100)
