"""The pump deck: pll_pfdcp into pll_lpf preset at a control voltage, the charge a cycle against
the detector's input offset. One deck builder for the pfdcp bench (static phase error), the
pumpsweep bench (Q(d) over -50..+50 ps) and blocks.pump_tables (the model and loop benches).

pll_pfdcp (the phase detector and the charge-transfer pump, one leaf) has its output VCTRL run into
pll_lpf through a 0 V source Vam that measures the current (an ammeter of the bench, not of the
circuit). pll_lpf is preset to each control voltage vc: at the operating point EN is low (the
detector reset, the pump idle) and .ic sets VCTRL to vc; PRE is held low, so the preset switch
stays off (it is an nfet and can't pass much above 1.2 V: left to it, VCTRL sat at 1.17 to 1.19 V
in a "1.5 V" run; and its charge injection as it opens moves VCTRL by up to 5 mV for some 20 ns).
EN rises at 0.3 ns and the filter floats at vc, as in the loop after the preset. VCTRL 1 ns before
the first edge is echoed and must lie within START_TOL of vc (read_charges). REF and FB come from
sources through 1 kohm with 150 ps edges, at 50 MHz. The first reference cycle puts the detector in
its normal state; each later cycle k has its own feedback offset d_k = t_FB - t_REF, and the charge
that the pump puts into the filter in that cycle is the integral of the ammeter current from 4 ns
before to 12 ns after the cycle's reference edge (the cycles are independent: Cp recharges fully
in the 20 ns between them, and the filter's 12 pF moves by well under a millivolt a cycle). The
ammeter's current flows from the pump's output into VCTRL, so a positive charge raises VCTRL.

pll_lpf comes from the configuration's netlist, or as its schematic (analog/pll_lpf.spice) where
the configuration lists only the drawn block (signoff/pll_pfdcp.toml). Its loop-gain trim lines
TN2..TN0 are held at a trim code's levels (deck's trim, by default TRIM_DEFAULT = 4, a code
between the preset's 0 and the 5 or 6 that pll_ctrl's rule loads in lock, and the one at which the
pfdcp and pumpsweep benches measure): the trim switches C1 with R (pll_lpf's units), which the
pump's packet, landing on C2 within a nanosecond or two, hardly sees: the pump gain at tt, N = 20,
band 11 was 44.97 uA from the model bench's tables at code 0 and 45.47 uA from the loop bench's at
code 6, 1.1 % apart, at lock voltages 0.609 and 0.610 V (runs of
`signoff sim signoff/metxpll.toml model` and `loop --corner tt` on the fixed-zero filter).

One transient for each control voltage, in one ngspice process: the first at the deck's .param,
each later one after alterparam and reset. The detector's inner nets keep the schematic's names
(v(xdut.qbU), v(xdut.UPB)), under the layout's extraction too. The PWL times keep femtosecond
digits, so offsets on a 2 ps or 6.25 ps grid are not rounded.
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


def clock(edges, vdd):
    """A PWL clock with a rising edge starting at each time in edges and a falling one half a period
    later (each EDGE long), low at t = 0."""
    points = [(0.0, 0.0)]
    for edge in edges:
        points += [(edge, 0.0), (edge + EDGE, vdd), (edge + PERIOD / 2, vdd),
                   (edge + PERIOD / 2 + EDGE, 0.0)]
    return " ".join(f"{t:.9e} {v:.4g}" for t, v in points)


def edges(order):
    """(REF edges, FB edges, stop time): one settling cycle at offset 0, then one cycle an offset."""
    ref = [T0 + k * PERIOD for k in range(len(order) + 1)]
    fb = [ref[0]] + [ref[k + 1] + d for k, d in enumerate(order)]
    return ref, fb, ref[-1] + PERIOD


def deck(env, vcs, order, max_step, wire=None, trim=TRIM_DEFAULT):
    """The deck: at each control voltage of vcs (index j), one transient with a cycle for each
    offset of order (index k), echoing 'VSTART j v' and 'QCYC j k q'. wire: a capacitance on VCTRL
    (a SPICE value such as "10f", pll_core's estimate of the control line), or None. trim:
    pll_lpf's trim code 0..7 (its TN lines are the code's complement)."""
    if isinstance(trim, bool) or not isinstance(trim, int) or not 0 <= trim <= 7:
        raise ValueError(f"pumpdeck: trim code {trim!r} is outside 0..7")
    vcs = [float(v) for v in vcs]
    if not vcs or not order:
        raise ValueError("pumpdeck: no control voltage or no offset")
    vdd = env["vdd"]
    ref, fb, stop = edges(order)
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
    load = f"Cw_vctrl vctrl 0 {wire}\n" if wire else ""
    tn = "\n".join(f"VTN{bit} tn{bit} 0 {vdd * (1 - ((trim >> bit) & 1)):g}" for bit in (2, 1, 0))
    return f"""pump: pll_pfdcp into pll_lpf preset at vc = {', '.join(f'{v:g}' for v in vcs)} V, charge a cycle against offset
{spicerun.includes(env, schematics=("pll_lpf",))}
{OPTIONS}
.param vcset = {vcs[0]:.6g}
VDD vdd 0 {vdd}
VEN en 0 pwl(0 0 0.3n 0 0.45n {vdd})
VVP vpre 0 {{vcset}}
VPRE pre 0 0
VREF refs 0 pwl({clock(ref, vdd)})
RREF refs ref 1k
VFB fbs 0 pwl({clock(fb, vdd)})
RFB fbs fb 1k
Xdut ref fb en vpump vdd 0 pll_pfdcp
Vam vpump vctrl 0
{tn}
Xlpf vctrl pre vpre tn2 tn1 tn0 0 pll_lpf
.ic v(vctrl)={{vcset}}
{load}.control
set num_threads=1
{chr(10).join(lines)}
quit
.endc
.end
"""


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
