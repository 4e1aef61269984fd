"""pfdcp bench: static phase error of the phase detector and the charge-transfer pump.

pll_pfd drives pll_cp, whose output runs into pll_lpf through a 0 V source that measures the
current (an ammeter of the bench, not of the circuit). pll_lpf is preset to the row's control
voltage {vc}: at the operating point EN is low (the detector reset, the pump idle) and .ic sets
VCTRL to vc; PRE is held low, so the preset switch stays off (it is an nfet and can't pass much
above 1.2 V: left to it, VCTRL sat at 1.17 to 1.19 V in a "1.5 V" run; and its charge injection
as it opens moves VCTRL by up to 5 mV for some 20 ns). EN rises at 0.3 ns and the filter floats at
vc, as in the loop after the preset. The run checks VCTRL 1 ns
before the first edge: more than 5 mV from vc is an error. REF and FB come from sources through
1 kohm with 150 ps edges, at 50 MHz. The first reference cycle puts the detector in its normal
state; each later cycle k has its own feedback offset d_k = t_FB - t_REF, and the charge that the
pump puts
into the filter in that cycle is the integral of the measured current over the cycle (the cycles
are independent: Cp recharges fully in the 20 ns between them, and the filter's 12 pF moves by
well under a millivolt a cycle).

The static phase error is the offset at which that net charge Q(d) rises through zero (the loop's
stable point: a positive offset, FB lagging, must give a net up charge). Q(d) is monotonic (the
detector has no dead zone; see the header of pll_pfd), so the search is pllmeas.bracket_zero with
two rounds of nine offsets: -200..+200 ps in 50 ps steps (which holds the offsets that the gains
and the wide slope need), then nine over the bracketing pair (6.25 ps apart, seven of them new),
and a linear interpolation in the last pair: two transients run one after another, 18 cycles in
all. A zero outside +-200 ps, more than one sign change in a round, or a zero through which the
charge falls is an error (exit status 1), never a figure.
Mismatch comes from the row's samples only (the header's seed); this script sets no seed.
Prints, in ps and uA:
  spe_ps            magnitude of the zero-charge offset (the row's figure)
  spe_signed_ps     the same with its sign (positive: the loop settles with FB lagging REF)
  gain_up_ua        (Q(+100 ps) - Q(0)) / 100 ps
  gain_dn_ua        (Q(0) - Q(-100 ps)) / 100 ps (positive for a working pump)
  slope_lock_ua     slope of Q over the last bracketing pair (6.25 ps wide), at the zero
  slope_50_ua       (Q(+50 ps) - Q(-50 ps)) / 100 ps
  step_retries      transients rerun with a smaller step limit (below)

Accuracy and cost. Each transient runs with reltol = 1e-4 and a step limit of 1 ns: trap's local
error control takes the steps short through the edges and long through the quiet 19 ns of each
cycle, where nothing moves. Against a tight run (reltol = 1e-5, abstol = 1e-15, chgtol = 1e-18,
10 ps limit) the figures agree within 0.1 ps (design note on the detector's dead zone). A
transient where trap's step control stalls ("timestep too small") is run again with a 100 ps and
then a 20 ps limit (spicerun.run_stepped); any other failure, or a stall at 20 ps, is an error.
"""

import math
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import pllmeas  # noqa: E402
import spicerun  # noqa: E402

PERIOD = 20e-9      # reference period, s
EDGE = 150e-12      # source edge time, s
T0 = 10e-9          # first reference edge, s
BOUND = 200e-12     # the search looks for the zero within +-BOUND
POINTS = 9          # offsets a round of the search
ROUNDS = 2
PROBE = 100e-12     # offset at which the gains are read
WIDE = 50e-12       # half width of the wide slope
OPTIONS = ".option reltol=1e-4 abstol=1e-14 chgtol=1e-17"
MAX_STEPS = ("1n", "100p", "20p")  # the transient's step limit, and the smaller ones it retries with


def pwl(edges, vdd):
    """A PWL clock with a rising edge at each time in edges and a falling one half a period later."""
    points = [(0.0, 0.0)]
    for edge in edges:
        for t, v in ((edge, 0.0), (edge + EDGE, vdd), (edge + PERIOD / 2, vdd), (edge + PERIOD / 2 + EDGE, 0.0)):
            points.append((t, v))
    return " ".join(f"{t:.9e} {v:.4g}" for t, v in points)


def deck(env, vc, offsets, max_step=MAX_STEPS[0], options=OPTIONS):
    """The deck: one settling cycle, then one cycle for each offset, each echoing 'QCYC k q'."""
    vdd = env["vdd"]
    # The source edge starts at the listed time; its mid-swing is half an edge later for both clocks.
    ref = [T0 + k * PERIOD for k in range(len(offsets) + 1)]
    fb = [ref[0]] + [ref[k + 1] + d for k, d in enumerate(offsets)]
    stop = ref[-1] + PERIOD
    measures = (f"meas tran vstart find v(vctrl) at={T0 - 1e-9:.6e}\n"
                'echo "VSTART $&vstart"\n')
    measures += "\n".join(
        f"meas tran q{k} integ i(vam) from={ref[k + 1] - 4e-9:.6e} to={ref[k + 1] + 12e-9:.6e}\n"
        f'echo "QCYC {k} $&q{k}"' for k in range(len(offsets)))
    return f"""pfdcp: phase detector and charge-transfer pump into the loop filter at vc = {vc}
{spicerun.includes(env)}
{options}
VDD vdd 0 {vdd}
VEN en 0 pwl(0 0 0.3n 0 0.45n {vdd})
VVP vpre 0 {vc}
VPRE pre 0 0
VREF refs 0 pwl({pwl(ref, vdd)})
RREF refs ref 1k
VFB fbs 0 pwl({pwl(fb, vdd)})
RFB fbs fb 1k
Xpfd ref fb en up upb dn dnb vdd 0 pll_pfd
Xcp up upb dn dnb vcp vdd 0 pll_cp
Vam vcp vctrl 0
Xlpf vctrl pre vpre 0 pll_lpf
.ic v(vctrl)={vc}
* estimated wire loads of the four gate lines, as in pll_core
Cw_up up 0 1f
Cw_upb upb 0 1f
Cw_dn dn 0 1f
Cw_dnb dnb 0 1f
.control
set num_threads=1
tran 2p {stop:.6e} 0 {max_step}
{measures}
quit
.endc
.end
"""


def charges(text, count):
    """The count charges (C) that a deck echoed as 'QCYC k q', in order; anything else raises."""
    rows = spicerun.values(text, "QCYC")
    if [len(row) for row in rows] != [2] * len(rows) or [row[0] for row in rows] != list(range(count)):
        raise spicerun.BenchError(f"expected {count} charges QCYC 0..{count - 1}, got {len(rows)} lines")
    q = [row[1] for row in rows]
    if not all(math.isfinite(x) for x in q):
        raise spicerun.BenchError("a cycle's charge is not finite")
    return q


def check_start(text, vc, tolerance=5e-3):
    """VCTRL before the first edge (the deck's 'VSTART v'), which must lie within tolerance of vc."""
    rows = spicerun.values(text, "VSTART")
    if len(rows) != 1 or len(rows[0]) != 1 or not math.isfinite(rows[0][0]):
        raise spicerun.BenchError(f"expected one VSTART value, got {rows}")
    if abs(rows[0][0] - vc) > tolerance:
        raise spicerun.BenchError(f"VCTRL starts at {rows[0][0]:.4f} V, not at vc = {vc} V")
    return rows[0][0]


def figures(evaluate, bound=BOUND, points=POINTS, rounds=ROUNDS):
    """The bench's figures (dict, SI units) from evaluate(offsets) -> charges, one call a round.

    evaluate is called only with offsets not asked for before. Raises ValueError when the zero
    is outside +-bound, a round sees more than one sign change, the charge falls through the
    zero, a charge is not finite, or evaluate returns the wrong count.
    """
    known = {}

    def cached(xs):
        new = [x for x in xs if x not in known]
        if new:
            ys = list(evaluate(new))
            if len(ys) != len(new):
                raise ValueError(f"evaluate returned {len(ys)} charges for {len(new)} offsets")
            if not all(isinstance(y, (int, float)) and math.isfinite(y) for y in ys):
                raise ValueError("a charge is not a finite number")
            known.update(zip(new, ys))
        return [known[x] for x in xs]

    zero = pllmeas.bracket_zero(cached, -bound, bound, points=points, rounds=rounds)
    xs = sorted(known)
    below = [x for x in xs if x < zero]
    above = [x for x in xs if x > zero]
    if not below or not above:
        raise ValueError(f"the zero {zero:.4g} s lies at an end of the searched range")
    lo, hi = below[-1], above[0]
    slope_lock = (known[hi] - known[lo]) / (hi - lo)
    if not slope_lock > 0:
        raise ValueError(f"the charge falls through its zero at {zero * 1e12:.2f} ps "
                         f"(Q({lo * 1e12:.2f} ps) = {known[lo]:.4g} C, Q({hi * 1e12:.2f} ps) = {known[hi]:.4g} C)")

    def at(d):
        """The charge at offset d, which the first round's grid holds (to 1 fs)."""
        near = min(xs, key=lambda x: abs(x - d))
        if abs(near - d) > 1e-15:
            raise ValueError(f"the search grid lacks the offset {d:.4g} s")
        return known[near]

    return {
        "zero": zero,
        "gain_up": (at(PROBE) - at(0.0)) / PROBE,
        "gain_dn": (at(0.0) - at(-PROBE)) / PROBE,
        "slope_lock": slope_lock,
        "slope_50": (at(WIDE) - at(-WIDE)) / (2 * WIDE),
        "charges": dict(known),
    }


def main():
    env = spicerun.environment()
    vc = os.environ.get("SIGNOFF_VC")
    if vc is None:
        raise spicerun.BenchError("SIGNOFF_VC unset: the row gives the control voltage")
    vc = float(vc)
    retries = []

    def evaluate(offsets):
        text, retried = spicerun.run_stepped(env, f"pfdcp_r{len(retries)}",
                                             lambda step: deck(env, vc, offsets, step), MAX_STEPS)
        retries.append(retried)
        check_start(text, vc)
        return charges(text, len(offsets))

    f = figures(evaluate)
    print(f"spe_ps = {abs(f['zero']) * 1e12:.3f}")
    print(f"spe_signed_ps = {f['zero'] * 1e12:.3f}")
    print(f"gain_up_ua = {f['gain_up'] * 1e6:.3f}")
    print(f"gain_dn_ua = {f['gain_dn'] * 1e6:.3f}")
    print(f"slope_lock_ua = {f['slope_lock'] * 1e6:.3f}")
    print(f"slope_50_ua = {f['slope_50'] * 1e6:.3f}")
    print(f"step_retries = {sum(retries)}")


if __name__ == "__main__":
    try:
        main()
    except (spicerun.BenchError, ValueError) as error:
        print(f"pfdcp: {error}", file=sys.stderr)
        sys.exit(1)
