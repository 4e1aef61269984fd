"""ring bench: the oscillator's tuning curves, every band at 0.3 to 1.5 V control, with its real loads.

pll_vco runs with EN high (after a start edge, below), the band code B4..B0 and the control voltage
VCTRL from sources (the bench holds the control voltage, as the loop filter does). OUT drives its real next stages: pll_div (four
pll_div23 cells, set to P = 4, N = 20), pll_outbuf with its tail bias from pll_bias, and a 5 fF wire;
OUTP and OUTN each drive the serializer's 40 fF. The oscillator, the divider, the buffer and the bias
each have their own supply source, so each block's current is measured apart.

One ngspice process runs a .control loop over VCTRL in {0.3, 0.9, 1.5} V and all 32 codes: for
each point it alters the sources and runs a transient. EN comes from a source that is low for
the first nanosecond (the ring held still, OUT low) and rises at 1 ns with a 150 ps edge, as the
logic starts the oscillator. The transients start from zero node voltages (uic) rather than from an
operating point: the divider's dynamic TSPC nodes float at DC, so ngspice's direct operating-point
solution fails there and its fallbacks print failures and cost about 0.4 s a point; the first
nanosecond with EN low sets every node before the ring starts. The EN-low state is checked once,
by an operating point at the start (code 0, VCTRL 0.3 V): OUT and the oscillator's supply current.
At each VCTRL, upwards, the codes go from the slowest (31) to the fastest (0), so every point is at
least as fast as the one before it, by the step of one code (some 5 %): the maximum time step,
1/(50 f) of the previous point's frequency f, gives at most 50 steps a cycle (about 48), and the
run length, 1.2 ns plus 12 periods of that f, holds the start and the measured cycles. At each
VCTRL the slowest point (code 31) is run once more first as a probe, from the frequency of code 31
at the VCTRL before (from a guess of 300 MHz, slower than any band at any corner, at 0.3 V), and
its figure is dropped, so that its measured run also gets 50 steps a cycle. (Until 2026-12-19 the
bench ran VCTRL in 0.3 V steps inside each code, each point from the point before it at 0.3 V
less, some 42 steps a cycle: 161 transients, where 99 now; the rows read only the 0.3 and 1.5 V
points, and the model bench measures the bands that hold an N on a finer grid. The 96 points
both orders measure agreed within 0.055 % (mean 0.013 %) at tt, ss and ff; coverage and overlap
moved by 0.016 points of % at most; CPU 1875 -> 1027 s for the three corners: `signoff sim
signoff/metxpll.toml ring`, old and new side by side.) The
frequency is 5 / (t10 - t5), from the 5th to the 10th rising crossing of VDD/2 at OUT after EN
rises: the oscillator's bias (PB, NB) settles within about four cycles of EN rising (to 0.1 % of
the final frequency at code 31, 0.3 V and code 0, 1.5 V at tt). A run that goes on past its last
measured crossing gives the same figures (runs of 14 periods printed the same FREQ lines as runs of
12 at the three corners), and one too short for its 10th crossing fails its measure, which voids
the bench. ngspice echoes
"FREQ code vc f_hz t_start_s i_vco_a i_div_a i_buf_a i_bias_a" for each point; a missing, repeated or garbled point, or a
failed measure (a band that does not oscillate), raises BenchError. For the one operating point,
.option itl1=1000 gminsteps=0 lets ngspice go from its direct solution straight to source
stepping, which converged at every corner.

Start-up from the EN-high operating point (the loop bench's start) is not checked here: the ring
grows from that point's numerical residue, so its start-up time is a property of the run as much as
of the circuit; the cell's header gives what was measured.

Prints (ring bench, transistors; frequencies of OUT):
  coverage_margin_pct   pllmeas.coverage_margin_pct over the 32 bands (f(0.3 V), f(1.5 V)) and the
                        targets 800 to 1100 MHz in 50 MHz steps: worst margin inside a band, % of target
  overlap_min_pct       pllmeas.overlap_min_pct: least overlap of adjacent codes, % of the narrower range
  f_max_ghz, f_min_ghz  fastest (code 0, 1.5 V) and slowest (code 31, 0.3 V) frequency measured
  kvco_bNN_mhz_per_v    for each code NN: oscillator gain at 0.9 V, the slope from 0.3 to 1.5 V
  nonmonotonic_bands    count of codes whose frequency does not rise at every VCTRL step
  startup_max_ns        latest first rising crossing of VDD/2 at OUT after EN rises, over all points
  off_current_ua        oscillator supply current with EN low (operating point), uA
  off_out_v             OUT with EN low (operating point)
  vco_power_mw_1ghz     the oscillator cell's own supply power at the point nearest 1 GHz
                        (mean over the 5 measured cycles)
  div_power_mw_1ghz, bias_power_mw_1ghz
                        the same for the divider (N = 20) and the bias block: each load has its own
                        supply source. The output buffer's is not printed: its duty-correction loop
                        takes about 0.25 us to settle, far longer than these runs, so its current
                        here is not its steady one (the loop bench's total includes it in lock)
and writes tuning.csv (code, vc, f_hz) into $SIGNOFF_DIR.
"""

import math
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import pllmeas  # noqa: E402
import spicerun  # noqa: E402

CODES = list(range(31, -1, -1))       # slowest first
VCS = [0.3, 0.9, 1.5]
TARGETS = [800e6 + 50e6 * k for k in range(7)]
F_GUESS = 300e6                        # first point's assumed frequency (below every band)
STEPS = 50                             # time steps a cycle, at most
PERIODS = 12                           # run length in periods of the previous point's frequency
RISE_A, RISE_B = 5, 10                 # the measured cycles: 5th to 10th rising crossing
EN_RISE = 1e-9                         # EN rises at 1 ns ...
EN_END = 1.15e-9                       # ... with a 150 ps edge

P_BITS = (0, 1, 0, 0)                  # pll_div P3..P0 for N = 20 (P = 4)
C_WIRE = "5f"                          # wire from OUT to the divider and the buffer
C_SER = "40f"                          # serializer load on each of OUTP and OUTN


def deck(env):
    vdd = env["vdd"]
    pset = "\n".join(f"VP{3 - i} p{3 - i} 0 {vdd * b}" for i, b in enumerate(P_BITS))
    codes = " ".join(str(c) for c in CODES)
    vcs = " ".join(f"{v:g}" for v in VCS)
    return f"""ring: pll_vco tuning curves with its real loads
{spicerun.includes(env, parents=["pll_div"])}
.option itl1=1000 gminsteps=0
VDD vdd 0 {vdd}
VDDV vddv 0 {vdd}
VDDD vddd 0 {vdd}
VDDB vddb 0 {vdd}
VDDI vddi 0 {vdd}
VEN en 0 pwl(0 0 {EN_RISE} 0 {EN_END} {vdd})
VVC vc 0 0.3
VB4 b4 0 0
VB3 b3 0 0
VB2 b2 0 0
VB1 b1 0 0
VB0 b0 0 0
{pset}
Xvco vc b4 b3 b2 b1 b0 en out vddv 0 pll_vco
Xdiv out p3 p2 p1 p0 fb vddd 0 pll_div
Xbias en vpre vbn vddi 0 pll_bias
Xbuf out en vbn outp outn vddb 0 pll_outbuf
Cw_out out 0 {C_WIRE}
Cser_p outp 0 {C_SER}
Cser_n outn 0 {C_SER}
.control
set num_threads=1
let vdd = {vdd}
let vth = vdd/2
let fprev = {F_GUESS}
op
let voff = v(out)
let ioff = i(vddv)
echo "OFF $&voff $&ioff"
save v(out) i(vddv) i(vddd) i(vddb) i(vddi)
foreach vcv {vcs}
  alter vvc dc = $vcv
  alter vb4 dc = $&vdd
  alter vb3 dc = $&vdd
  alter vb2 dc = $&vdd
  alter vb1 dc = $&vdd
  alter vb0 dc = $&vdd
  let tmax = 1/({STEPS}*fprev)
  let tstop = {EN_END + 50e-12:g} + {PERIODS}/fprev
  tran $&tmax $&tstop 0 $&tmax uic
  meas tran ta when v(out)=$&vth rise={RISE_A} td={EN_RISE:g}
  meas tran tb when v(out)=$&vth rise={RISE_B} td={EN_RISE:g}
  let fprev = {RISE_B - RISE_A}/(tb - ta)
  * code 31's frequency at this VCTRL, the next VCTRL's guess: a variable, since a vector made by
  * let belongs to the plot of the transient before it and is not seen after the next one
  set fvc = "$&fprev"
  foreach code {codes}
    let c = $code
    let v4 = vdd*floor(c/16)
    let v3 = vdd*(floor(c/8) - 2*floor(c/16))
    let v2 = vdd*(floor(c/4) - 2*floor(c/8))
    let v1 = vdd*(floor(c/2) - 2*floor(c/4))
    let v0 = vdd*(c - 2*floor(c/2))
    alter vb4 dc = $&v4
    alter vb3 dc = $&v3
    alter vb2 dc = $&v2
    alter vb1 dc = $&v1
    alter vb0 dc = $&v0
    let tmax = 1/({STEPS}*fprev)
    let tstop = {EN_END + 50e-12:g} + {PERIODS}/fprev
    tran $&tmax $&tstop 0 $&tmax uic
    meas tran tst when v(out)=$&vth rise=1 td={EN_RISE:g}
    meas tran ta when v(out)=$&vth rise={RISE_A} td={EN_RISE:g}
    meas tran tb when v(out)=$&vth rise={RISE_B} td={EN_RISE:g}
    meas tran iav avg i(vddv) from=ta to=tb
    meas tran idv avg i(vddd) from=ta to=tb
    meas tran ibf avg i(vddb) from=ta to=tb
    meas tran ibs avg i(vddi) from=ta to=tb
    let f = {RISE_B - RISE_A}/(tb - ta)
    echo "FREQ $code $vcv $&f $&tst $&iav $&idv $&ibf $&ibs"
    let fprev = f
  end
  let fprev = $fvc
end
quit
.endc
.end
"""


def main():
    env = spicerun.environment()
    text = spicerun.run(env, "ring", deck(env))
    rows = spicerun.values(text, "FREQ")
    table = {}
    for row in rows:
        if len(row) != 8:
            raise spicerun.BenchError(f"FREQ line with {len(row)} fields: {row}")
        code, vc, f, t_start, i_vdd, i_div, i_buf, i_bias = row
        key = (int(round(code)), round(vc, 3))
        if key in table:
            raise spicerun.BenchError(f"point code {key[0]} vc {key[1]} reported twice")
        if not (all(math.isfinite(x) for x in row) and f > 0):
            raise spicerun.BenchError(f"bad figures for code {key[0]} vc {key[1]}: {row}")
        table[key] = (f, t_start - EN_RISE, i_vdd, i_div, i_buf, i_bias)
    missing = [(c, v) for c in CODES for v in VCS if (c, round(v, 3)) not in table]
    if missing:
        raise spicerun.BenchError(f"{len(missing)} points missing, first: code {missing[0][0]} "
                                  f"vc {missing[0][1]}")

    curves = {c: [table[(c, round(v, 3))][0] for v in VCS] for c in CODES}
    bands = {c: (curves[c][0], curves[c][-1]) for c in CODES}
    nonmono = [c for c in CODES if any(b <= a for a, b in zip(curves[c][:-1], curves[c][1:]))]
    for c in CODES:
        if bands[c][1] <= bands[c][0]:
            raise spicerun.BenchError(f"code {c}: f(1.5 V) = {bands[c][1]:.6g} Hz is not above "
                                      f"f(0.3 V) = {bands[c][0]:.6g} Hz")
    margin, _ = pllmeas.coverage_margin_pct(bands, TARGETS)
    overlap, _ = pllmeas.overlap_min_pct(bands)
    mid = VCS.index(0.9)
    kv = {c: float(pllmeas.kvco(VCS, curves[c])[mid]) for c in CODES}
    near = min(table, key=lambda k: abs(table[k][0] - 1e9))
    power = -table[near][2] * env["vdd"]
    p_div, p_bias = (-table[near][k] * env["vdd"] for k in (3, 5))
    startup = max(row[1] for row in table.values())
    off = spicerun.values(text, "OFF")
    if len(off) != 1 or len(off[0]) != 2:
        raise spicerun.BenchError(f"expected one OFF line of 2 values, got {off}")
    off_out, off_current = off[0][0], abs(off[0][1])

    with open(env["dir"] / "tuning.csv", "w") as out:
        out.write("code,vc,f_hz\n")
        for c in sorted(CODES):
            for v, f in zip(VCS, curves[c]):
                out.write(f"{c},{v:g},{f:.6e}\n")

    print(f"coverage_margin_pct = {margin:.3f}")
    print(f"overlap_min_pct = {overlap:.3f}")
    print(f"f_max_ghz = {max(max(v) for v in curves.values()) / 1e9:.4f}")
    print(f"f_min_ghz = {min(min(v) for v in curves.values()) / 1e9:.4f}")
    for c in sorted(CODES):
        print(f"kvco_b{c:02d}_mhz_per_v = {kv[c] / 1e6:.2f}")
    print(f"nonmonotonic_bands = {len(nonmono)}")
    print(f"startup_max_ns = {startup * 1e9:.3f}")
    print(f"off_current_ua = {off_current * 1e6:.4f}")
    print(f"off_out_v = {off_out:.4f}")
    print(f"vco_power_mw_1ghz = {power * 1e3:.4f}")
    print(f"div_power_mw_1ghz = {p_div * 1e3:.4f}")
    print(f"bias_power_mw_1ghz = {p_bias * 1e3:.4f}")
    print(f"vco_power_point = code {near[0]} vc {near[1]:g} f {table[near][0] / 1e6:.1f} MHz",
          file=sys.stderr)


if __name__ == "__main__":
    try:
        main()
    except (spicerun.BenchError, ValueError) as error:
        print(f"ring: {error}", file=sys.stderr)
        sys.exit(1)
