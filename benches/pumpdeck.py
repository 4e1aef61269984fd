"""The pump deck: pll_pfdcp into pll_lpf preset at a control voltage, the charge a cycle against
the detector's input offset. One deck builder for the pfdcp bench (static phase error), the
pumpsweep bench (Q(d) over -160..+160 ps, over the whole period and at frequency errors) and
blocks.pump_tables and steady_tables (the model and loop benches).

pll_pfdcp (the phase detector and the charge-transfer pump, one leaf) has its output VCTRL run into
pll_lpf through a 0 V source Vam that measures the current (an ammeter of the bench, not of the
circuit). pll_lpf is preset to each control voltage vc: at the operating point EN is low (the
detector reset, the pump idle) and .ic sets VCTRL to vc; PRE is held low, so the preset switch
stays off (it is an nfet and can't pass much above 1.2 V: left to it, VCTRL sat at 1.17 to 1.19 V
in a "1.5 V" run; and its charge injection as it opens moves VCTRL by up to 5 mV for some 20 ns).
EN rises at 0.3 ns and the filter floats at vc, as in the loop after the preset. VCTRL 1 ns before
the first edge is echoed and must lie within START_TOL of vc (read_charges). With hold, VCTRL is
held at vc by a bench source in place of the filter (the beat runs, where the filter would drift).
REF and FB come from sources through 1 kohm with 150 ps edges, at 50 MHz: REF a 50 % clock, FB a
pulse of fb_high, as the loop's divider gives it (pll_div's output is high for one oscillator
period, 0.9 to 1.25 ns over N = 16..22), never a square wave: a flip-flop that cleared a pending
state when its own clock fell (the first drawing of pll_pfdcp) loses a down state after about
1 ns with the real FB, and not at all with a 50 % one. Every caller gives fb_high: the model and
loop benches the FB high time measured in their tuning runs (blocks.fb_high_time), the pfdcp and
pumpsweep benches, which have no oscillator, FB_BENCH = 1.0 ns, one period at 1 GHz.

deck (a cycle an offset, |d| up to 3 ns): the first reference cycle puts the detector in its
normal state; each later cycle k has its own feedback offset d_k = t_FB - t_REF, and the charge
that the pump puts into the filter in that cycle is the integral of the ammeter current from 4 ns
before to 12 ns after the cycle's reference edge (the cycles are independent: Cp recharges fully
in the 17 ns or more between them, and the filter's 20 pF moves by a few millivolts a cycle; the
steady offsets' charges at +-3 ns agree within 2.1 fC, blocks.merge_tables). The ammeter's current
flows from the pump's output into VCTRL, so a positive charge raises VCTRL.

steady_deck (the whole period, -T < d < T): one transient an offset, REF and FB periodic at that
offset from the first edge, so that a cycle finds Cp and the detector's state as the cycle before
left them (near +-T, Cp has T - |d| to recharge); the charge of each cycle over a window one
period long between the pulse pairs (steady_window). beat_deck: FB at (1 + e) x 50 MHz for whole
beats, the charge of each beat.

pll_lpf comes from the configuration's netlist, or as its schematic (analog/pll_lpf.spice) where
the configuration lists only the drawn block (signoff/pll_pfdcp.toml). Its loop-gain trim lines
TN2..TN0 are held at a trim code's levels (deck's trim, by default TRIM_DEFAULT = 4, a code
between the preset's 0 and the 5 or 6 that pll_ctrl's rule loads in lock, and the one at which the
pfdcp and pumpsweep benches measure): the trim switches C1 with R (pll_lpf's units), which the
pump's packet, landing on C2 within a nanosecond or two, hardly sees: the pump gain at tt, N = 20,
band 11 was 44.97 uA from the model bench's tables at code 0 and 45.47 uA from the loop bench's at
code 6, 1.1 % apart, at lock voltages 0.609 and 0.610 V (runs of
`signoff sim signoff/metxpll.toml model` and `loop --corner tt` on the fixed-zero filter).

One transient for each control voltage (deck) or each offset (steady_deck), in one ngspice
process: the first at the deck's .param, each later one after alterparam and reset. The
detector's inner nets keep the schematic's names (v(xdut.qbU), v(xdut.UPB)) under a layout's
extraction whose drawing matches the schematic. The PWL times keep femtosecond digits, so offsets
on a 2 ps or 6.25 ps grid are not rounded, and no two corners of the sources come within less
than a femtosecond of each other (a PULSE source's computed edges did, at 1 us of a beat run, and
trap's step control stalled there).
"""

import math
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import spicerun  # noqa: E402

PERIOD = 20e-9      # reference period, s
EDGE = 150e-12      # source edge time, s
T0 = 10e-9          # first reference edge (its source's start), s
START_TOL = 5e-3    # VCTRL 1 ns before the first edge must lie this near vc, V
# Against a tight run (reltol = 1e-5, abstol = 1e-15, chgtol = 1e-18, 10 ps limit) the pfdcp
# figures agreed within 0.1 ps (design note on the detector's dead zone), and the pump tables'
# charges within 0.002 fC of reltol = 1e-5 (scratch, tt): both on these devices as two cells
# with estimated wire loads, at reltol = 1e-4. At 3e-4 (trap's steps through the quiet part of
# each cycle longer) the 18 zeros of the nominal-device row on the extracted block (tt, ss, ff;
# -40 and 85 C; 0.3, 0.9, 1.5 V) moved by 0.50 ps at most (0.14 ps at tt, 85 C, 1.5 V), for 24 %
# less CPU (`signoff sim signoff/metxpll.toml pfdcp --samples 0`, side by side); 1e-3 moved that
# zero by 0.9 ps.
OPTIONS = ".option reltol=3e-4 abstol=1e-14 chgtol=1e-17"
TRIM_DEFAULT = 4    # pll_lpf's trim code in the deck unless one is given (a middle code: see above)
# The steady and beat decks (charges of some 10 to 100 fC over the whole period, no zero to find):
# reltol = 1e-3 moved the steady charges by 0.4 fC at most from 3e-4 (12 offsets from -19.5 to
# +19.5 ns at 0.9 V, tt, the keeper's schematic: scratch decks, side by side) for 13 % less CPU.
OPTIONS_STEADY = ".option reltol=1e-3 abstol=1e-14 chgtol=1e-17"
FB_HIGH_MIN, FB_HIGH_MAX = 0.3e-9, 3e-9   # FB's high time must lie in this range, s
FB_BENCH = 1.0e-9   # FB's high time in the pfdcp and pumpsweep benches, which have no oscillator in
                    # their cells: one period at 1 GHz (the loop's FB is one period of 0.8..1.1 GHz)


def clock(edges, vdd, high=PERIOD / 2):
    """A PWL clock with a rising edge starting at each time in edges and a falling one `high`
    later (each EDGE long), low at t = 0: REF's half period, or FB's pulse (fb_high). Each pulse
    must end before the next one rises (ValueError)."""
    high = float(high)
    if not EDGE < high < PERIOD - EDGE:
        raise ValueError(f"pumpdeck: a high time of {high:.4g} s is outside {EDGE:g}..{PERIOD - EDGE:g} s")
    edges = [float(e) for e in edges]
    if any(e < 0 for e in edges) or any(b < a + high + 2 * EDGE for a, b in zip(edges, edges[1:])):
        raise ValueError("pumpdeck: the clock's edges overlap (each pulse must end before the next "
                         "one rises)")
    points = [(0.0, 0.0)]
    for edge in edges:
        points += [(edge, 0.0), (edge + EDGE, vdd), (edge + high, vdd),
                   (edge + high + EDGE, 0.0)]
    return " ".join(f"{t:.9e} {v:.4g}" for t, v in points)


def check_fb_high(fb_high):
    """fb_high (s) as a float: FB's high time, a pulse of one oscillator period (0.3..3 ns);
    anything else raises ValueError (there is no default: each caller says which it uses)."""
    if isinstance(fb_high, bool) or not isinstance(fb_high, (int, float)) or \
            not math.isfinite(fb_high) or not FB_HIGH_MIN <= fb_high <= FB_HIGH_MAX:
        raise ValueError(f"pumpdeck: FB's high time {fb_high!r} s is not a pulse of "
                         f"{FB_HIGH_MIN:g}..{FB_HIGH_MAX:g} s")
    return float(fb_high)


def edges(order, fb_high):
    """(REF edges, FB edges, stop time): one settling cycle at offset 0, then one cycle an offset.
    Every FB pulse (fb_high wide) must end before the next one rises (ValueError)."""
    ref = [T0 + k * PERIOD for k in range(len(order) + 1)]
    fb = [ref[0]] + [ref[k + 1] + d for k, d in enumerate(order)]
    if any(b < a + fb_high + 2 * EDGE for a, b in zip(fb, fb[1:])):
        raise ValueError("pumpdeck: two FB pulses of the order overlap")
    return ref, fb, ref[-1] + PERIOD


def _netlist(env, title, vc0, ref_source, fb_source, wire, trim, hold, control, options=OPTIONS):
    """The deck around pll_pfdcp: REF and FB from the given source values through 1 kohm, the pump
    through the ammeter Vam into pll_lpf (preset at vcset by .ic) or, with hold, into VCTRL held at
    vcset by a bench source; the .control lines given."""
    if isinstance(trim, bool) or not isinstance(trim, int) or not 0 <= trim <= 7:
        raise ValueError(f"pumpdeck: trim code {trim!r} is outside 0..7")
    vdd = env["vdd"]
    if hold:
        load = "VHOLD vctrl 0 {vcset}\n"
        cells = spicerun.includes(env)
        body = ""
    else:
        load = f"Cw_vctrl vctrl 0 {wire}\n" if wire else ""
        cells = spicerun.includes(env, schematics=("pll_lpf",))
        tn = "\n".join(f"VTN{bit} tn{bit} 0 {vdd * (1 - ((trim >> bit) & 1)):g}" for bit in (2, 1, 0))
        body = f"""VVP vpre 0 {{vcset}}
VPRE pre 0 0
{tn}
Xlpf vctrl pre vpre tn2 tn1 tn0 0 pll_lpf
.ic v(vctrl)={{vcset}}
"""
    return f"""{title}
{cells}
{options}
.param vcset = {vc0:.6g}
VDD vdd 0 {vdd}
VEN en 0 pwl(0 0 0.3n 0 0.45n {vdd})
VREF refs 0 {ref_source}
RREF refs ref 1k
VFB fbs 0 {fb_source}
RFB fbs fb 1k
Xdut ref fb en vpump vdd 0 pll_pfdcp
Vam vpump vctrl 0
{body}{load}.control
set num_threads=1
{chr(10).join(control)}
quit
.endc
.end
"""


def deck(env, vcs, order, max_step, *, fb_high, wire=None, trim=TRIM_DEFAULT, hold=False):
    """The deck: at each control voltage of vcs (index j), one transient with a cycle for each
    offset of order (index k), echoing 'VSTART j v' and 'QCYC j k q'. fb_high: FB's high time, s
    (a pulse of one oscillator period, as pll_div gives it; no default). wire: a capacitance on
    VCTRL (a SPICE value such as "10f", pll_core's estimate of the control line), or None. trim:
    pll_lpf's trim code 0..7 (its TN lines are the code's complement). hold: VCTRL held at vc by a
    bench source in place of the filter (no wire then)."""
    fb_high = check_fb_high(fb_high)
    vcs = [float(v) for v in vcs]
    if not vcs or not order:
        raise ValueError("pumpdeck: no control voltage or no offset")
    vdd = env["vdd"]
    ref, fb, stop = edges(order, fb_high)
    lines = []
    for j, vc in enumerate(vcs):
        if j:
            lines += [f"alterparam vcset = {vc:.6g}", "reset"]
        lines += [f"tran 2p {stop:.9e} 0 {max_step}",
                  f"meas tran vstart find v(vctrl) at={T0 - 1e-9:.9e}",
                  f'echo "VSTART {j} $&vstart"']
        for k in range(len(order)):
            lines += [f"meas tran q{k} integ i(vam) from={ref[k + 1] - 4e-9:.9e} to={ref[k + 1] + 12e-9:.9e}",
                      f'echo "QCYC {j} {k} $&q{k}"']
    title = (f"pump: pll_pfdcp into {'VCTRL held' if hold else 'pll_lpf preset'} at vc = "
             f"{', '.join(f'{v:g}' for v in vcs)} V, charge a cycle against offset, FB a "
             f"{fb_high * 1e9:.4g} ns pulse")
    return _netlist(env, title, vcs[0], f"pwl({clock(ref, vdd)})", f"pwl({clock(fb, vdd, fb_high)})",
                    wire, trim, hold, lines)


def read_charges(text, vcs, count, tolerance=START_TOL):
    """[[q_0 .. q_count-1] for each vc] (C) from a deck's output: one 'VSTART j v' for each control
    voltage, within tolerance of it, and the charges 'QCYC j k q' in order, all finite. Anything
    else raises spicerun.BenchError."""
    vcs = [float(v) for v in vcs]
    starts = spicerun.values(text, "VSTART")
    if [len(r) for r in starts] != [2] * len(vcs) or [r[0] for r in starts] != list(range(len(vcs))):
        raise spicerun.BenchError(f"pump: expected {len(vcs)} starting control voltages VSTART 0.."
                                  f"{len(vcs) - 1}, got {len(starts)} lines")
    for (_, v), vc in zip(starts, vcs):
        if not abs(v - vc) <= tolerance:
            raise spicerun.BenchError(f"pump: VCTRL starts at {v:.4f} V, not at vc = {vc:g} V")
    rows = spicerun.values(text, "QCYC")
    want = [(j, k) for j in range(len(vcs)) for k in range(count)]
    if [len(r) for r in rows] != [3] * len(rows) or [(r[0], r[1]) for r in rows] != want:
        raise spicerun.BenchError(f"pump: expected {len(want)} charges QCYC j k in order, got "
                                  f"{len(rows)} lines")
    if not all(math.isfinite(r[2]) for r in rows):
        raise spicerun.BenchError("pump: a cycle's charge is not finite")
    return [[r[2] for r in rows[j * count:(j + 1) * count]] for j in range(len(vcs))]


# ---------------------------------------------------------------------------------------- steady offsets

def pwl_vector(edges, vdd, high):
    """clock()'s points as a .control vector, '[ t v t v ... ]', for alter @V[pwl]."""
    return "[ " + clock(edges, vdd, high) + " ]"


def steady_edges(d, cycles, start=T0):
    """(REF edges, FB edges) of a steady run at offset d: REF at start + max(0, -d) + k T and FB
    d after each (k = 0 .. cycles - 1), so that the first edge of the run comes at start."""
    t_ref = start + max(0.0, -d)
    ref = [t_ref + k * PERIOD for k in range(cycles)]
    return ref, [t + d for t in ref]


def steady_window(d, k, start=T0):
    """(from, to): the k-th cycle's window of a steady run at offset d (s), -T < d < T. The window
    is one period long, and each end lies in the middle of the cycle's quiet part (between one
    cycle's later edge and the next cycle's earlier edge), so consecutive windows tile the time
    and each holds one whole pulse pair of an ideal detector; what a real detector's pulses do
    across a window's end (a pending state held, or lost and set again by the other input) falls
    into the next window, which the cycle before it pays for in turn once the cycles are steady."""
    d = float(d)
    if not -PERIOD < d < PERIOD:
        raise ValueError(f"steady_window: offset {d:.4g} s is not within one period")
    t_ref = start + max(0.0, -d) + k * PERIOD
    gap = PERIOD - abs(d)
    return t_ref + min(0.0, d) - gap / 2, t_ref + max(0.0, d) + gap / 2


def steady_deck(env, vcs, offsets, cycles, max_step, *, fb_high, wire=None, trim=TRIM_DEFAULT,
                hold=False):
    """Steady offsets: at each control voltage of vcs (index j) and each offset of offsets (index
    i, -T < d < T) one transient, REF and FB both periodic at 50 MHz from the start, FB's every
    rise d after REF's (d < 0: before it), so that the detector meets the same pair of edges in
    every cycle and its state carries from one cycle into the next as in a loop that stands at
    that phase (steady_edges: the first edge, REF's for d >= 0, FB's for d < 0, comes at T0, with
    the detector enabled and idle before it). The edges are PWL points on a femtosecond grid, set
    for each transient by alter (so that no two sources' corners come within less than 1 fs of
    each other, where trap's step control stalls). The charge of each of `cycles` cycles is the
    integral of the ammeter current over steady_window; echoes 'SSTART j i v' (VCTRL 1 ns before
    the first edge) and 'QSTEADY j i c q'. cycles: a count for every offset, or a list of one
    count an offset. hold: VCTRL held at vc by a bench source in place of the filter."""
    fb_high = check_fb_high(fb_high)
    vcs = [float(v) for v in vcs]
    offsets = [float(d) for d in offsets]
    if not vcs or not offsets:
        raise ValueError("pumpdeck: no control voltage or no offset")
    counts = cycle_counts(cycles, len(offsets))
    for d in offsets:
        steady_window(d, 0)                     # -T < d < T, else ValueError
    vdd = env["vdd"]
    lines, first = [], True
    for j, vc in enumerate(vcs):
        for i, d in enumerate(offsets):
            ref, fb = steady_edges(d, counts[i])
            windows = [steady_window(d, c) for c in range(counts[i])]
            stop = windows[-1][1] + 0.5e-9
            if not first:
                lines += [f"alterparam vcset = {vc:.6g}", "reset"]
            first = False
            lines += [f"alter @vref[pwl] = {pwl_vector(ref, vdd, PERIOD / 2)}",
                      f"alter @vfb[pwl] = {pwl_vector(fb, vdd, fb_high)}",
                      f"tran 2p {stop:.9e} 0 {max_step}",
                      f"meas tran vstart find v(vctrl) at={T0 - 1e-9:.9e}",
                      f'echo "SSTART {j} {i} $&vstart"']
            for c, (lo, hi) in enumerate(windows):
                lines += [f"meas tran q{c} integ i(vam) from={lo:.9e} to={hi:.9e}",
                          f'echo "QSTEADY {j} {i} {c} $&q{c}"']
    title = (f"pump, steady offsets: pll_pfdcp into {'VCTRL held' if hold else 'pll_lpf preset'} at vc = "
             f"{', '.join(f'{v:g}' for v in vcs)} V, FB a {fb_high * 1e9:.4g} ns pulse")
    return _netlist(env, title, vcs[0], "pwl(0 0)", "pwl(0 0)", wire, trim, hold, lines,
                    OPTIONS_STEADY)


def cycle_counts(cycles, count):
    """[cycles of each of count offsets] from one count for all or a list of one an offset, each a
    whole number of at least 1 (ValueError)."""
    counts = [cycles] * count if not isinstance(cycles, (list, tuple)) else list(cycles)
    if len(counts) != count or any(isinstance(c, bool) or not isinstance(c, int) or c < 1
                                   for c in counts):
        raise ValueError(f"pumpdeck: {cycles!r} cycles for {count} offsets")
    return counts


def _starts(text, key, shape, vcs, tolerance):
    starts = spicerun.values(text, key)
    want = [tuple(ix) for ix in shape]
    if [len(r) for r in starts] != [len(want[0]) + 1] * len(starts) or \
            [tuple(int(x) for x in r[:-1]) for r in starts] != want:
        raise spicerun.BenchError(f"pump: expected {len(want)} starting control voltages {key}, got "
                                  f"{len(starts)} lines")
    for r in starts:
        vc = vcs[int(r[0])]
        if not abs(r[-1] - vc) <= tolerance:
            raise spicerun.BenchError(f"pump: VCTRL starts at {r[-1]:.4f} V, not at vc = {vc:g} V")


def read_steady(text, vcs, count, cycles, tolerance=START_TOL):
    """[[[q of each cycle] for each offset] for each vc] (C) from a steady deck's output: one
    'SSTART j i v' for each transient within tolerance of its vc, and 'QSTEADY j i c q' in order
    (cycles as steady_deck takes it), all finite; anything else raises spicerun.BenchError."""
    vcs = [float(v) for v in vcs]
    counts = cycle_counts(cycles, count)
    _starts(text, "SSTART", [(j, i) for j in range(len(vcs)) for i in range(count)], vcs, tolerance)
    rows = spicerun.values(text, "QSTEADY")
    want = [(j, i, c) for j in range(len(vcs)) for i in range(count) for c in range(counts[i])]
    if [len(r) for r in rows] != [4] * len(rows) or [tuple(int(x) for x in r[:3]) for r in rows] != want:
        raise spicerun.BenchError(f"pump: expected {len(want)} steady charges QSTEADY j i c in order, "
                                  f"got {len(rows)} lines")
    if not all(math.isfinite(r[3]) for r in rows):
        raise spicerun.BenchError("pump: a steady cycle's charge is not finite")
    out, k = [], 0
    for j in range(len(vcs)):
        out.append([])
        for i in range(count):
            out[j].append([r[3] for r in rows[k:k + counts[i]]])
            k += counts[i]
    return out


# ---------------------------------------------------------------------------------------- frequency error

def beat_cycles(error):
    """Reference cycles in one beat of a frequency error e (FB's period T / (1 + e)): 1 / |e|,
    which must be a whole number of at least 2 (ValueError)."""
    e = float(error)
    if not 0 < abs(e) <= 0.5:
        raise ValueError(f"beat_cycles: a frequency error of {error!r} is not within 0..50 %")
    m = round(1 / abs(e))
    if abs(m * abs(e) - 1) > 1e-9:
        raise ValueError(f"beat_cycles: 1 / {abs(e):g} is not a whole number of cycles")
    return m


def beat_start(error):
    """FB's first rise against REF's at T0, s: half a cycle's slip, -sign(e) |T - T_FB| / 2, so that
    the first pair of edges is the one a steady beat has at its smallest offset (FB just before
    REF for e > 0, where FB runs fast; just after it for e < 0), and no edge of the run meets
    another at the same instant."""
    e = float(error)
    beat_cycles(e)
    slip = abs(PERIOD - PERIOD / (1 + e))
    return -math.copysign(slip / 2, e)


def beat_window(error, b, start=T0):
    """(from, to) of beat b of a frequency-error run whose first REF edge is at start: from half
    a period after REF's edge b M to half a period after edge (b + 1) M, M the cycles of a beat
    (the first pair of edges, at start, is left out: the beats that follow are the steady ones).
    The input repeats every beat, so once the detector's state repeats too, every window of that
    length holds the same charge."""
    m = beat_cycles(error)
    return start + PERIOD / 2 + b * m * PERIOD, start + PERIOD / 2 + (b + 1) * m * PERIOD


def beat_edges(error, beats, start=T0):
    """(REF edges, FB edges) of a frequency-error run: REF at start + k T, FB at start +
    beat_start(e) + j T / (1 + e), each on a femtosecond grid, up to the end of the last beat."""
    end = beat_window(error, beats - 1, start)[1]
    tfb = PERIOD / (1 + float(error))
    s = beat_start(error)
    ref = [start + k * PERIOD for k in range(int((end - start) / PERIOD) + 1)]
    fb = [start + s + j * tfb for j in range(int((end - start - s) / tfb) + 1)]
    return [round(t, 15) for t in ref if t <= end], [round(t, 15) for t in fb if t <= end]


def beat_deck(env, vc, error, beats, max_step, *, fb_high, hold=True, wire=None, trim=TRIM_DEFAULT):
    """A steady frequency error e: one transient, REF at 50 MHz from T0 and FB at (1 + e) x 50 MHz
    from T0 + beat_start(e) (beat_edges: PWL points on a femtosecond grid), over `beats` beats of
    1/|e| reference cycles; the charge of each beat is the integral of the ammeter current over
    beat_window. Echoes 'BSTART 0 v' and 'QBEAT 0 b q'. hold (the default): VCTRL held at vc by
    a bench source (the real filter would move by some 0.5 V in three beats at 2 %)."""
    fb_high = check_fb_high(fb_high)
    e = float(error)
    beat_cycles(e)
    if isinstance(beats, bool) or not isinstance(beats, int) or beats < 1:
        raise ValueError(f"pumpdeck: {beats!r} beats")
    if PERIOD / (1 + e) < fb_high + 2 * EDGE + 1e-9:
        raise ValueError(f"pumpdeck: FB's period at e = {e:g} leaves its pulse no room")
    vdd = env["vdd"]
    ref, fb = beat_edges(e, beats)
    windows = [beat_window(e, b) for b in range(beats)]
    lines = [f"tran 2p {windows[-1][1] + 0.5e-9:.9e} 0 {max_step}",
             f"meas tran vstart find v(vctrl) at={T0 - 1e-9:.9e}",
             'echo "BSTART 0 $&vstart"']
    for b, (lo, hi) in enumerate(windows):
        lines += [f"meas tran q{b} integ i(vam) from={lo:.9e} to={hi:.9e}",
                  f'echo "QBEAT 0 {b} $&q{b}"']
    # (the title is echoed in the output, which spicerun scans for the word "error")
    title = (f"pump, FB at {1 + e:g} x 50 MHz: pll_pfdcp into {'VCTRL held' if hold else 'pll_lpf preset'} "
             f"at {float(vc):g} V, FB a {fb_high * 1e9:.4g} ns pulse")
    return _netlist(env, title, float(vc), f"pwl({clock(ref, vdd)})", f"pwl({clock(fb, vdd, fb_high)})",
                    wire, trim, hold, lines, OPTIONS_STEADY)


def read_beats(text, vc, beats, tolerance=START_TOL):
    """[q of each beat] (C) from a beat deck's output ('BSTART 0 v' within tolerance of vc,
    'QBEAT 0 b q' in order, finite); anything else raises spicerun.BenchError."""
    _starts(text, "BSTART", [(0,)], [float(vc)], tolerance)
    rows = spicerun.values(text, "QBEAT")
    want = [(0, b) for b in range(beats)]
    if [len(r) for r in rows] != [3] * len(rows) or [tuple(int(x) for x in r[:2]) for r in rows] != want:
        raise spicerun.BenchError(f"pump: expected {len(want)} beat charges QBEAT 0 b in order, got "
                                  f"{len(rows)} lines")
    if not all(math.isfinite(r[2]) for r in rows):
        raise spicerun.BenchError("pump: a beat's charge is not finite")
    return [r[2] for r in rows]
