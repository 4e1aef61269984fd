"""pfdcp bench: static phase error of the phase detector and the charge-transfer pump.

pll_pfd drives pll_cp, whose output runs into pll_lpf through a 0 V source that measures the
current (an ammeter of the bench, not of the circuit). pll_lpf is preset to the row's control
voltage {vc}: at the operating point PRE is high and VPRE is a source at vc; PRE falls at 1 ns and
the filter then floats at vc, as in the loop. REF and FB come from sources through 1 kohm with
150 ps edges, at 50 MHz. The first reference cycle puts the detector in its normal state; each
later cycle k has its own feedback offset d_k = t_FB - t_REF, and the charge that the pump puts
into the filter in that cycle is the integral of the measured current over the cycle (the cycles
are independent, since Cp recharges fully in the 20 ns between them).

The static phase error is the offset at which that net charge is zero, where it rises through
zero as the offset grows (the loop's stable point: a positive offset, FB lagging, must give a
net up charge). A bounded search finds it in three transients run one after another: a coarse
grid of nine offsets over -1..+1 ns (250 ps apart), then seven offsets over the bracketing pair
(42 ps apart), then seven over the new pair (7 ps apart), and a linear interpolation in the last
pair. The ends of each new grid are the pair already simulated, so the later rounds simulate
five cycles each. The pump's charge is not monotonic inside the detector's small dead zone (a
plate of Cp floats there; see the header of pll_pfd): if a round finds more than one rising
crossing, the search follows the one farthest from zero, the worst lock point, and
spe_crossings says how many it saw. The two gain offsets (+-100 ps) ride in the first transient.
Mismatch comes from the row's samples only (the header's seed); this script sets no seed.
Prints, in ps and uA:
  spe_ps            magnitude of the zero-charge offset (the row's figure)
  spe_signed_ps     the same with its sign (positive: the loop settles with FB lagging REF)
  gain_up_ua        pump gain on the lagging side: (Q(+100 ps) - Q(0)) / 100 ps, in uA
  gain_dn_ua        on the leading side: (Q(0) - Q(-100 ps)) / 100 ps (positive for a working pump)
  spe_crossings     most rising zero crossings seen in one round (1 for a clean characteristic)
  step_retries      transients rerun with a smaller step limit (below)

Each transient runs with a 40 ps step limit (the figures agreed with 10 ps to 0.001 ps). Trap's
step control can stall at a source corner ("timestep too small": seen once in 108 sign-off runs,
tt, vc = 1.5 V, mismatch sample 7, where 30, 20 and 10 ps all went through); a transient that
stalls is run again with 20 ps, then 10 ps, and any other failure, or a stall at 10 ps, is an
error (design note on the loop bench's time step).
"""

import math
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import spicerun  # noqa: E402

PERIOD = 20e-9      # reference period, s
EDGE = 150e-12      # source edge time, s
T0 = 10e-9          # first reference edge, s
POINTS = (9, 7, 7)  # offsets a round: the first over +-BOUND, the later ones inside the last pair
BOUND = 1e-9        # the search looks for the zero within +-BOUND
PROBE = 100e-12     # offset at which the gains are read
MAX_STEPS = ("40p", "20p", "10p")  # the transient's step limit, and the smaller ones it retries with


def pwl(edges, vdd):
    """A PWL clock with a rising edge at each time in edges and a falling one half a period later."""
    points = [(0.0, 0.0)]
    for edge in edges:
        for t, v in ((edge, 0.0), (edge + EDGE, vdd), (edge + PERIOD / 2, vdd), (edge + PERIOD / 2 + EDGE, 0.0)):
            points.append((t, v))
    return " ".join(f"{t:.6e} {v:.4g}" for t, v in points)


def deck(env, vc, offsets, max_step=MAX_STEPS[0]):
    vdd = env["vdd"]
    # The source edge starts at the listed time; its mid-swing is half an edge later for both clocks.
    ref = [T0 + k * PERIOD for k in range(len(offsets) + 1)]
    fb = [ref[0]] + [ref[k + 1] + d for k, d in enumerate(offsets)]
    stop = ref[-1] + PERIOD
    measures = "\n".join(
        f"meas tran q{k} integ i(vam) from={ref[k + 1] - 4e-9:.6e} to={ref[k + 1] + 12e-9:.6e}\n"
        f'echo "QCYC {k} $&q{k}"' for k in range(len(offsets)))
    return f"""pfdcp: phase detector and charge-transfer pump into the loop filter at vc = {vc}
{spicerun.includes(env)}
.option reltol=1e-5 abstol=1e-15 chgtol=1e-18
VDD vdd 0 {vdd}
VEN en 0 {vdd}
VVP vpre 0 {vc}
VPRE pre 0 pwl(0 {vdd} 1n {vdd} 1.15n 0)
VREF refs 0 pwl({pwl(ref, vdd)})
RREF refs ref 1k
VFB fbs 0 pwl({pwl(fb, vdd)})
RFB fbs fb 1k
Xpfd ref fb en up upb dn dnb vdd 0 pll_pfd
Xcp up upb dn dnb vcp vdd 0 pll_cp
Vam vcp vctrl 0
Xlpf vctrl pre vpre 0 pll_lpf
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


def grid(lo, hi, points):
    """points offsets from lo to hi, both included, rounded to 0.01 ps so that ends repeat exactly."""
    return [round(lo + (hi - lo) * k / (points - 1), 14) for k in range(points)]


def search(evaluate):
    """(offset of zero net charge, most rising crossings seen in a round), see the docstring.

    Raises ValueError when the first round has no rising crossing (the zero is outside +-BOUND,
    or the pump's charge falls with the offset) or a charge is not finite.
    """
    lo, hi = -BOUND, BOUND
    most = 0
    for rnd, points in enumerate(POINTS):
        xs = grid(lo, hi, points)
        extra = [PROBE, -PROBE] if rnd == 0 else []
        ys = evaluate(xs + extra)[:points]
        if not all(math.isfinite(y) for y in ys):
            raise ValueError(f"non-finite charge in round {rnd + 1}")
        if 0.0 in ys:
            return xs[ys.index(0.0)], max(most, 1)
        rising = [k for k in range(points - 1) if ys[k] < 0.0 <= ys[k + 1]]
        if not rising:
            raise ValueError(f"no rising zero crossing in round {rnd + 1} over [{lo:.4g}, {hi:.4g}] s "
                             f"(charges {', '.join(f'{y:.3g}' for y in ys)} C)")
        most = max(most, len(rising))
        k = max(rising, key=lambda j: abs(xs[j] + xs[j + 1]))
        lo, hi, ylo, yhi = xs[k], xs[k + 1], ys[k], ys[k + 1]
    return lo - ylo * (hi - lo) / (yhi - ylo), most


def run_with_retries(env, name, vc, offsets):
    """(ngspice output, retries): one transient; if trap stalls ("timestep too small"), the same
    deck with the next smaller step. Any other failure, or a stall at the smallest step, raises.
    """
    for k, step in enumerate(MAX_STEPS):
        try:
            return spicerun.run(env, name if k == 0 else f"{name}_step{step}",
                                deck(env, vc, offsets, step)), k
        except spicerun.BenchError as error:
            if "timestep too small" not in str(error).lower() or k == len(MAX_STEPS) - 1:
                raise
            print(f"pfdcp: {name} stalled with a {step} step limit; rerun with {MAX_STEPS[k + 1]}",
                  file=sys.stderr)


def main():
    env = spicerun.environment()
    vc = os.environ.get("SIGNOFF_VC")
    if vc is None:
        raise spicerun.BenchError("SIGNOFF_VC unset: the row gives the control voltage")
    vc = float(vc)
    known = {}          # offset -> charge, of this run only (the cycles are independent)
    runs = []
    retries = []        # retries of each transient run

    def evaluate(offsets):
        new = [d for d in offsets if d not in known]
        if new:
            text, retried = run_with_retries(env, f"pfdcp_r{len(runs)}", vc, new)
            retries.append(retried)
            rows = spicerun.values(text, "QCYC")
            if [int(row[0]) for row in rows] != list(range(len(new))):
                raise spicerun.BenchError(f"expected {len(new)} charges, got {len(rows)}")
            known.update((d, row[1]) for d, row in zip(new, rows))
            runs.append(new)
        return [known[d] for d in offsets]

    zero, crossings = search(evaluate)
    q_up, q_0, q_dn = (known[d] for d in (PROBE, 0.0, -PROBE))
    print(f"spe_ps = {abs(zero) * 1e12:.3f}")
    print(f"spe_signed_ps = {zero * 1e12:.3f}")
    print(f"gain_up_ua = {(q_up - q_0) / PROBE * 1e6:.3f}")
    print(f"gain_dn_ua = {(q_0 - q_dn) / PROBE * 1e6:.3f}")
    print(f"spe_crossings = {crossings}")
    print(f"step_retries = {sum(retries)}")


if __name__ == "__main__":
    try:
        main()
    except (spicerun.BenchError, ValueError) as error:
        print(f"pfdcp: {error}", file=sys.stderr)
        sys.exit(1)
