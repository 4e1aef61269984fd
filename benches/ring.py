"""ring bench: the oscillator's tuning curves, every band over 0.3 to 1.5 V control, with its real loads.

pll_vco runs with EN rising (below), the band code B4..B0 and the control voltage VCTRL from sources
(the bench holds or ramps the control voltage; VCTRL is a gate load only). OUT drives its real next
stages, pll_outbuf with its tail bias from pll_bias, a 5 fF wire and 40 fF of serializer on each of
OUTP and OUTN, and the divider: its front in the fine deck, the whole pll_div (N = 20) in the power
deck (both below). Two ngspice processes, one after the other:

fine deck (every figure but the power and the EN-low state). The divider is pll_div's front, the
  cells OUT drives (its hold cell pll_divhold, HOLD tied low, EN the deck's, DEN left open, then
  the first 2/3 cell X1 and the FB inverters, X2..X4 standing as their load: blocks.front_divider,
  the model bench's tuning load), one transient a band, from the slowest
  (31) to the fastest (0). Each starts from
  zero node voltages (uic) with EN low for 1 ns, EN rising at 1 ns (150 ps edge) and VCTRL at
  0.175 V; SETTLE_EN periods after EN, VCTRL ramps in 29 straight segments, segment j from
  FINE[j] - 0.025 V to FINE[j] + 0.025 V (FINE: 0.2 to 1.6 V in 0.05 V steps, two points beyond
  each end of the range), each SEG_PERIODS periods long (of a guess at or below the band's
  frequency there), then holds at 1.625 V for TAIL periods. The frequency at FINE[j] is the mean
  over its segment, pllmeas.window_frequencies (the clock's cycle count at the segment's two ends,
  linear between OUT's rising crossings of VDD/2, over the segment's length): no settling time is
  spent between points, and the front divider's divide-by-2 pattern on OUT cancels over two
  periods. Guesses: a probe of band 31 at 0.175 V first (from 200 MHz, slower than any band at any
  corner), then each band's segments from the band before it (a lower code is faster: its guess
  is low by one code's step, 2 to 9 %), measured in the .control block from the first period of
  each segment. Step limit 1/(FINE_STEPS f) of TOP times the guess at 1.6 V (the first band: twice
  the probe's frequency). Kvco / f at each grid point of GRID (0.3 to 1.5 V in 0.05 V steps) is
  pllmeas.kf_pct_per_v with half = 2: 100 x the least-squares slope of ln f over the five fine
  points centred on it (+-0.1 V), in %/V. How good it is (scratch runs of this deck for bands 31,
  16 and 0, the cell of the design note on the tuning shape, tt and ss_cold): against the same
  deck with 6-period segments and 80 steps a period, Kvco / f agreed within 0.4 to 1.8 % rms (5.4 %
  at most, band 0 at ss_cold), against the same deck started half a period later within 0.4 to
  1.7 % rms; the bands' max / min moved by 0.06 at most. The centred difference of the 0.05 V
  points (half = 1) was about twice as noisy.
  The rows (coverage and overlap) read each band's fine points at 0.3 and 1.5 V. Until 2026-12-20
  a row deck ran those 64 points again with the whole divider, each a transient held at its
  control voltage (5 / (t10 - t5) from the 5th to the 10th rising crossing after EN): at the five
  corners the fine points agreed with it within 0.05 to 0.09 % rms, 0.22 % at most (ss_cold,
  `signoff sim signoff/metxpll.toml ring --corner tt,ss,ff,ss_cold,ff_hot`), and it took 144 CPU-s
  of the bench's 348 at tt (the deck timed alone); the bench without it: 187 CPU-s at tt, coverage
  11.360 against 11.335 %, overlap 66.913 against 66.801 %.
power deck (the block powers and the EN-low state). The whole divider (N = 20, with its hold cell,
  HOLD tied low: the divider's power includes it); each load has its
  own supply source, so each block's current is measured apart. An operating point with EN low
  (code 0, VCTRL 0.3 V): OUT and the oscillator's supply current (.option itl1=1000 gminsteps=0:
  from the direct solution straight to source stepping, which converges at every corner; the
  divider's dynamic TSPC nodes float at DC). Then one transient at the row point (a band at 0.3 or
  1.5 V) whose fine frequency lies nearest 1 GHz: zero node voltages (uic), EN rising at 1 ns,
  the control voltage held, the frequency 5 / (t10 - t5) from the 5th to the 10th rising crossing
  of VDD/2 at OUT after EN rises (the cell settles within the first cycles: its header), each
  block's mean current over those cycles; its length and step limit (1/(ROW_STEPS f) of 1.03
  times the fine frequency) come from the fine deck.

(Until an earlier version the bench ran 99 transients, each from EN rising, at 0.3, 0.9 and 1.5 V
with up to 50 steps a period. On the earlier cell, at tt, the row deck gave coverage 18.683 % and
overlap 84.085 % against 18.7 and 84.1 %, f(code 0, 1.5 V) 2163.0 against 2163 MHz: the cell's
header and the design note on the tuning shape give both benches' figures.)

Any ngspice failure, a missing, repeated or garbled line, a failed measure (a band that does not
oscillate) or a window without its crossings raises BenchError or ValueError: the bench exits 1.

Prints (ring bench, transistors; frequencies of OUT):
  coverage_margin_pct   pllmeas.coverage_margin_pct over the 32 bands (the row points f(0.3 V),
                        f(1.5 V)) and the targets 800 to 1100 MHz in 50 MHz steps: worst margin
                        inside a band, % of target
  overlap_min_pct       pllmeas.overlap_min_pct: least overlap of adjacent codes, % of the narrower
                        range (row points)
  f_max_ghz, f_min_ghz  fastest (code 0, 1.5 V) and slowest (code 31, 0.3 V) row frequency
  kvco_bNN_mhz_per_v    for each code NN: the oscillator gain, the slope from 0.3 to 1.5 V (row)
  nonmonotonic_bands    count of codes whose frequency does not rise at every 0.05 V step
  kf_min_pct_per_v, kf_max_pct_per_v
                        least and greatest Kvco / f over every band and grid point (fine), %/V
  kf_spread             the largest in-band ratio: max / min of Kvco / f over one band's 25 grid
                        points (0.3 to 1.5 V), the worst band (fine); kf_spread_band its code
  kf_corner_spread      max / min of Kvco / f over every band and grid point together (fine)
  startup_max_ns        latest first rising crossing of VDD/2 at OUT after EN rises, both decks
                        (every band in the fine deck)
  off_current_ua        oscillator supply current with EN low (operating point), uA
  off_out_v             OUT with EN low (operating point)
  vco_power_mw_1ghz     the oscillator cell's own supply power at the row point nearest 1 GHz
                        (power deck, mean over its 5 measured cycles)
  div_power_mw_1ghz, bias_power_mw_1ghz
                        the same for the divider (N = 20) and the bias block. The output buffer's
                        is not printed: its duty-correction loop takes about 0.25 us to settle, far
                        longer than these runs (the loop bench's total includes it in lock)
  cpu_s                 this bench's CPU time, its ngspice children included
and writes tuning.csv (code, vc, f_hz: the row points, from the fine deck) and kf.csv (code, vc, f_hz, kf_pct_per_v:
the fine grid) into $SIGNOFF_DIR; stderr has each band's Kvco / f at the 25 grid points.
"""

import math
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import blocks  # noqa: E402
import pllmeas  # noqa: E402
import spicerun  # noqa: E402

# The cells OUT drives and the divider's, included as their schematics where the configuration's
# netlist lacks them (signoff/pll_vco.toml lists only the drawn oscillator).
LOADS = ("pll_div23", "pll_divhold", "pll_outbuf", "pll_bias")
CODES = list(range(31, -1, -1))       # slowest first
V_LO, V_HI = 0.3, 1.5
GRID_STEP = 0.05
GRID = [round(V_LO + GRID_STEP * k, 4) for k in range(25)]        # Kvco / f reported here
EXT = 2                                # fine points beyond each end (Kvco / f's five-point slope)
FINE = [round(V_LO + GRID_STEP * k, 4) for k in range(-EXT, 25 + EXT)]   # the ramp's points
TARGETS = [800e6 + 50e6 * k for k in range(7)]
EN_RISE = 1e-9                         # EN rises at 1 ns ...
EN_END = 1.15e-9                       # ... with a 150 ps edge
EDGE = EN_END - EN_RISE

# fine deck
F_PROBE = 200e6                        # the probe's assumed frequency (below every band)
PROBE_RISE = (3, 7)                    # the probe's measured crossings after EN rises
SETTLE_EN = 4                          # periods from EN rising to the ramp's start
SEG_PERIODS = 2                        # periods a 0.05 V segment
TAIL = 2                               # periods held at the ramp's end
FINE_STEPS = 40                        # time steps a period at 1.5 V, at most
MIN_CYCLES = 1.5                       # a segment holding fewer cycles voids the run
TOP = 1.1                              # the next band's top over this band's (one code faster)

# power deck
ROW_STEPS = 40                         # time steps a period, at most
RISE_A, RISE_B = 5, 10                 # 5th to 10th rising crossing after EN
MARGIN = 0.3                           # spare periods at the end of a run
GUESS_LO, GUESS_HI = 0.97, 1.03        # a row run's length and step from the fine deck's figure

P_BITS = (1, 0, 1, 0, 0)               # pll_div P4..P0 for N = 20 (the modulus in binary)
C_WIRE = "5f"                          # wire from OUT to the divider and the buffer
C_SER = "40f"                          # serializer load on each of OUTP and OUTN


def code_bits(code, vdd):
    """B4..B0 levels of a band code."""
    return [vdd * b for b in blocks.band_bits(code)]


def seg_levels():
    """The ramp's corner voltages: segment j runs from FINE[j] - step/2 to FINE[j] + step/2."""
    return [round(FINE[0] - GRID_STEP / 2 + GRID_STEP * k, 4) for k in range(len(FINE) + 1)]


def fine_deck(env):
    vdd = env["vdd"]
    ng = len(FINE)
    levels = seg_levels()
    names = ["tmax", "tstop", "gtop", "pa", "pb", "fp"] + [f"g{j}" for j in range(ng)] + \
        [f"t{j}" for j in range(ng + 1)] + [f"ta{j}" for j in range(ng)] + \
        [f"tb{j}" for j in range(ng)]
    lines = [f"let {n} = 0" for n in names]
    # probe: band 31 held at the ramp's first level
    lines += [f"alter vb{4 - i} dc = {b:.4g}" for i, b in enumerate(code_bits(31, vdd))]
    lines += [f"alter @vvc[pwl] = [ 0 {levels[0]} 1 {levels[0]} ]",
              f"let tmax = {1 / (FINE_STEPS * 3 * F_PROBE):.6e}",
              f"let tstop = {EN_END + (PROBE_RISE[1] + 1.5) / F_PROBE:.6e}",
              "tran $&tmax $&tstop 0 $&tmax uic",
              f"meas tran pa when v(out)=$&vthr rise={PROBE_RISE[0]} td={EN_RISE:g}",
              f"meas tran pb when v(out)=$&vthr rise={PROBE_RISE[1]} td={EN_RISE:g}",
              f"let fp = {PROBE_RISE[1] - PROBE_RISE[0]}/(pb - pa)",
              'echo "PROBE $&fp"']
    lines += [f"let g{j} = fp" for j in range(ng)] + ["let gtop = 2*fp"]
    for code in CODES:
        lines += [f"alter vb{4 - i} dc = {b:.4g}" for i, b in enumerate(code_bits(code, vdd))]
        lines.append(f"let t0 = {EN_END:.6e} + {SETTLE_EN}/g0")
        lines += [f"let t{j + 1} = t{j} + {SEG_PERIODS}/g{j}" for j in range(ng)]
        lines += [f"let tstop = t{ng} + {TAIL}/g{ng - 1}",
                  f"let tmax = 1/({FINE_STEPS}*gtop)"]
        pwl = " ".join(f"$&t{j} {levels[j]}" for j in range(ng + 1))
        lines += [f"alter @vvc[pwl] = [ 0 {levels[0]} {pwl} ]",
                  "tran $&tmax $&tstop 0 $&tmax uic"]
        for j in range(ng):
            lines += [f"meas tran ta{j} when v(out)=$&vthr rise=1 td=$&t{j}",
                      f"meas tran tb{j} when v(out)=$&vthr rise=2 td=$&t{j}",
                      f"let g{j} = 1/(tb{j} - ta{j})"]
        lines += [f"let gtop = {TOP}*g{ng - 1}",
                  f'echo "SEG {code} ' + " ".join(f"$&t{j}" for j in range(ng + 1)) + '"',
                  f"wrdata fine_c{code}.txt v(out)"]
    return f"""ring fine: pll_vco Kvco / f at 0.05 V steps, the divider's front as its load
{spicerun.includes(env, schematics=LOADS)}
.include "{blocks.front_divider(env)}"
VDD vdd 0 {vdd}
VEN en 0 pwl(0 0 {EN_RISE} 0 {EN_END} {vdd})
VVC vc 0 pwl(0 {levels[0]})
VB4 b4 0 0
VB3 b3 0 0
VB2 b2 0 0
VB1 b1 0 0
VB0 b0 0 0
VP4 p4 0 {vdd * P_BITS[0]}
VP3 p3 0 {vdd * P_BITS[1]}
VP2 p2 0 {vdd * P_BITS[2]}
VP1 p1 0 {vdd * P_BITS[3]}
VP0 p0 0 {vdd * P_BITS[4]}
Xvco vc b4 b3 b2 b1 b0 en out vdd 0 pll_vco
Xdiv out p4 p3 p2 p1 p0 fb 0 en den vdd 0 pll_div_front
Xbias en vpre vbn 0 vdd 0 pll_bias
Xbuf out en vbn outp outn vdd 0 pll_outbuf
Cw_out out 0 {C_WIRE}
Cser_p outp 0 {C_SER}
Cser_n outn 0 {C_SER}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=15
save v(out)
let vthr = {vdd / 2}
{chr(10).join(lines)}
quit
.endc
.end
"""


def read_fine(env, text):
    """{code: (f array over FINE, startup s)} from the fine deck's SEG lines and waveforms."""
    vdd = env["vdd"]
    segs = spicerun.values(text, "SEG")
    probe = spicerun.values(text, "PROBE")
    if len(probe) != 1 or len(probe[0]) != 1 or not probe[0][0] > 0:
        raise spicerun.BenchError(f"fine deck: expected one PROBE line, got {probe}")
    if [int(round(s[0])) for s in segs] != CODES or any(len(s) != len(FINE) + 2 for s in segs):
        raise spicerun.BenchError(f"fine deck: expected {len(CODES)} SEG lines of "
                                  f"{len(FINE) + 2} values in code order, got {len(segs)}")
    out = {}
    for s in segs:
        code = int(round(s[0]))
        w = pllmeas.read_wrdata(env["dir"] / f"fine_c{code}.txt", ["v(out)"])
        rises = pllmeas.crossings(w["time"], w["v(out)"], vdd / 2, "rise")
        after = rises[rises > EN_RISE]
        if after.size == 0:
            raise ValueError(f"fine deck: band {code} never starts")
        f = pllmeas.window_frequencies(rises, s[1:], MIN_CYCLES)
        out[code] = (f, float(after[0] - EN_RISE))
    return out


def power_deck(env, fine, points):
    """The power deck: the operating point with EN low, then one transient at each (code, vc) of
    points. fine: {code: f array over FINE}, which sizes the windows and the step limit."""
    vdd = env["vdd"]
    pset = "\n".join(f"VP{4 - i} p{4 - i} 0 {vdd * b}" for i, b in enumerate(P_BITS))
    lines = []
    for code, vc in points:
        lines += [f"alter vb{4 - i} dc = {b:.4g}" for i, b in enumerate(code_bits(code, vdd))]
        f_fine = fine[code][FINE.index(vc)]
        t_end = EN_END + (RISE_B + 1 + MARGIN) / (GUESS_LO * f_fine)
        tmax = 1 / (ROW_STEPS * GUESS_HI * f_fine)
        lines += [f"alter vvc dc = {vc:g}",
                  f"tran {tmax:.6e} {t_end:.6e} 0 {tmax:.6e} uic",
                  f"meas tran tst when v(out)=$&vth rise=1 td={EN_RISE:g}",
                  f"meas tran ta when v(out)=$&vth rise={RISE_A} td={EN_RISE:g}",
                  f"meas tran tb when v(out)=$&vth rise={RISE_B} td={EN_RISE:g}",
                  "meas tran iav avg i(vddv) from=ta to=tb",
                  "meas tran idv avg i(vddd) from=ta to=tb",
                  "meas tran ibf avg i(vddb) from=ta to=tb",
                  "meas tran ibs avg i(vddi) from=ta to=tb",
                  f"let f = {RISE_B - RISE_A}/(tb - ta)",
                  f'echo "ROW {code} {vc:g} $&f $&tst $&iav $&idv $&ibf $&ibs"']
    return f"""ring power: pll_vco with its real loads, each block on its own supply
{spicerun.includes(env, parents=["pll_div"], schematics=LOADS)}
.option itl1=1000 gminsteps=0
VDD vdd 0 {vdd}
VDDV vddv 0 {vdd}
VDDD vddd 0 {vdd}
VDDB vddb 0 {vdd}
VDDI vddi 0 {vdd}
VEN en 0 pwl(0 0 {EN_RISE} 0 {EN_END} {vdd})
VVC vc 0 {V_LO}
VB4 b4 0 0
VB3 b3 0 0
VB2 b2 0 0
VB1 b1 0 0
VB0 b0 0 0
{pset}
Xvco vc b4 b3 b2 b1 b0 en out vddv 0 pll_vco
Xdiv out p4 p3 p2 p1 p0 fb 0 en den vddd 0 pll_div
Xbias en vpre vbn 0 vddi 0 pll_bias
Xbuf out en vbn outp outn vddb 0 pll_outbuf
Cw_out out 0 {C_WIRE}
Cser_p outp 0 {C_SER}
Cser_n outn 0 {C_SER}
.control
set num_threads=1
let vdd = {vdd}
let vth = vdd/2
op
let voff = v(out)
let ioff = i(vddv)
echo "OFF $&voff $&ioff"
save v(out) i(vddv) i(vddd) i(vddb) i(vddi)
{chr(10).join(lines)}
quit
.endc
.end
"""


def read_rows(text, points):
    """{(code, vc): (f, startup s, i_vco, i_div, i_buf, i_bias)} from the power deck's ROW lines,
    one for each (code, vc) of points; a missing, repeated, unasked or garbled point raises."""
    table = {}
    for row in spicerun.values(text, "ROW"):
        if len(row) != 8:
            raise spicerun.BenchError(f"ROW line with {len(row)} fields: {row}")
        code, vc, f, t_start, i_vdd, i_div, i_buf, i_bias = row
        key = (int(round(code)), round(vc, 3))
        if key in table:
            raise spicerun.BenchError(f"point code {key[0]} vc {key[1]} reported twice")
        if not (all(math.isfinite(x) for x in row) and f > 0):
            raise spicerun.BenchError(f"bad figures for code {key[0]} vc {key[1]}: {row}")
        table[key] = (f, t_start - EN_RISE, i_vdd, i_div, i_buf, i_bias)
    asked = {(c, round(v, 3)) for c, v in points}
    missing = sorted(asked - set(table))
    if missing:
        raise spicerun.BenchError(f"{len(missing)} points missing, first: code {missing[0][0]} "
                                  f"vc {missing[0][1]}")
    extra = sorted(set(table) - asked)
    if extra:
        raise spicerun.BenchError(f"points not asked for: {extra[:3]}")
    return table


def main():
    env = spicerun.environment()
    t_cpu = spicerun.cpu_seconds()
    fine_run = read_fine(env, spicerun.run(env, "ring_fine", fine_deck(env)))
    fine = {c: fine_run[c][0] for c in CODES}
    bands = {c: (fine[c][FINE.index(V_LO)], fine[c][FINE.index(V_HI)]) for c in CODES}
    near = min(((c, v) for c in CODES for v in (V_LO, V_HI)),
               key=lambda k: abs(bands[k[0]][(V_LO, V_HI).index(k[1])] - 1e9))
    text = spicerun.run(env, "ring_power", power_deck(env, fine, [near]))
    table = read_rows(text, [near])
    near = (near[0], round(near[1], 3))
    for c in CODES:
        if bands[c][1] <= bands[c][0]:
            raise spicerun.BenchError(f"code {c}: f(1.5 V) = {bands[c][1]:.6g} Hz is not above "
                                      f"f(0.3 V) = {bands[c][0]:.6g} Hz")
    margin, _ = pllmeas.coverage_margin_pct(bands, TARGETS)
    overlap, _ = pllmeas.overlap_min_pct(bands)
    kv = {c: float(pllmeas.kvco([V_LO, V_HI], list(bands[c]))[0]) for c in CODES}
    inside = {c: fine[c][EXT:len(FINE) - EXT] for c in CODES}          # f over GRID
    nonmono = [c for c in CODES if np.any(np.diff(inside[c]) <= 0)]
    kf = {c: pllmeas.kf_pct_per_v(FINE, fine[c], half=EXT) for c in CODES}
    power = -table[near][2] * env["vdd"]
    p_div, p_bias = (-table[near][k] * env["vdd"] for k in (3, 5))
    startup = max(max(row[1] for row in table.values()), max(s for _, s in fine_run.values()))
    off = spicerun.values(text, "OFF")
    if len(off) != 1 or len(off[0]) != 2:
        raise spicerun.BenchError(f"expected one OFF line of 2 values, got {off}")
    off_out, off_current = off[0][0], abs(off[0][1])

    with open(env["dir"] / "tuning.csv", "w") as out:
        out.write("code,vc,f_hz\n")
        for c in sorted(CODES):
            for v, f in zip((V_LO, V_HI), bands[c]):
                out.write(f"{c},{v:g},{f:.6e}\n")
    with open(env["dir"] / "kf.csv", "w") as out:
        out.write("code,vc,f_hz,kf_pct_per_v\n")
        for c in sorted(CODES):
            for v, f, k in zip(GRID, inside[c], kf[c]):
                out.write(f"{c},{v:g},{f:.6e},{k:.4f}\n")
    for c in sorted(CODES):
        print(f"ring: band {c:2d} Kvco/f %/V at {V_LO:g}..{V_HI:g} V: "
              + " ".join(f"{k:.1f}" for k in kf[c]), file=sys.stderr)

    print(f"coverage_margin_pct = {margin:.3f}")
    print(f"overlap_min_pct = {overlap:.3f}")
    print(f"f_max_ghz = {max(max(b) for b in bands.values()) / 1e9:.4f}")
    print(f"f_min_ghz = {min(min(b) for b in bands.values()) / 1e9:.4f}")
    for c in sorted(CODES):
        print(f"kvco_b{c:02d}_mhz_per_v = {kv[c] / 1e6:.2f}")
    nonmono = sorted(set(nonmono))
    print(f"nonmonotonic_bands = {len(nonmono)}")
    failure = None
    try:
        spread = pllmeas.kf_spread(kf)
        print(f"kf_min_pct_per_v = {spread['min']:.3f}")
        print(f"kf_max_pct_per_v = {spread['max']:.3f}")
        print(f"kf_spread = {spread['band']:.4f}")
        print(f"kf_spread_band = {spread['band_code']}")
        print(f"kf_corner_spread = {spread['corner']:.4f}")
    except ValueError as error:
        failure = f"Kvco / f: {error} (non-monotonic bands: {nonmono})"
    print(f"startup_max_ns = {startup * 1e9:.3f}")
    print(f"off_current_ua = {off_current * 1e6:.4f}")
    print(f"off_out_v = {off_out:.4f}")
    print(f"vco_power_mw_1ghz = {power * 1e3:.4f}")
    print(f"div_power_mw_1ghz = {p_div * 1e3:.4f}")
    print(f"bias_power_mw_1ghz = {p_bias * 1e3:.4f}")
    print(f"cpu_s = {spicerun.cpu_seconds() - t_cpu:.1f}")
    print(f"vco_power_point = code {near[0]} vc {near[1]:g} f {table[near][0] / 1e6:.1f} MHz (fine "
          f"{bands[near[0]][(V_LO, V_HI).index(near[1])] / 1e6:.1f} MHz)", file=sys.stderr)
    if failure:
        raise spicerun.BenchError(failure)


if __name__ == "__main__":
    try:
        main()
    except (spicerun.BenchError, ValueError) as error:
        print(f"ring: {error}", file=sys.stderr)
        sys.exit(1)
