"""pfdcp bench: static phase error of pll_pfdcp, the phase detector and the charge-transfer pump.

The deck is pumpdeck's: pll_pfdcp into pll_lpf preset at the row's control voltage {vc} (EN low at
the operating point with VCTRL set by .ic, PRE held low, EN rising at 0.3 ns; VCTRL 1 ns before
the first edge more than 5 mV from vc is an error), REF (a 50 % clock) and FB from sources
through 1 kohm with 150 ps edges at 50 MHz, one settling cycle and then one cycle for each offset
d = t_FB - t_REF, the charge of a cycle the integral of the current into the filter (the cycles
are independent). FB is a pulse as the loop's divider gives it, one oscillator period wide; this
bench has no oscillator, so it is one period at 1 GHz, 1.0 ns (pumpdeck.FB_BENCH). Against FB as
a 50 % square wave (the bench before), the zeros moved by 1.14 ps at most at tt (85 C, 0.3 V:
88.46 -> 89.59 ps) and 0.25 ps at ss (the worst, 85 C, 0.3 V: 119.02 -> 119.27 ps) on the
keeper's drawing, and by 0.09 and 0.10 ps on the first drawing (130.69 -> 130.59 ps at ss): runs
of `signoff sim signoff/metxpll.toml pfdcp --samples 0 --corner tt` and ss, six a corner, side by
side with the bench before.

The static phase error is the offset at which that net charge Q(d) rises through zero (the loop's
stable point: a positive offset, FB lagging, must give a net up charge). Q(d) is monotonic (the
detector has no dead zone; see the header of pll_pfdcp), so the search is a grid and then
pllmeas.bracket_zero: nine offsets, -200..+200 ps in 50 ps steps (which holds the offsets that
the gains and the wide slope need); where the charge has one sign over all nine, the grid goes on
past the end the zero must lie beyond (all negative: above +200 ps, all positive: below -200 ps),
four more offsets 50 ps apart a transient, up to +-1000 ps (REACH), so that a mismatch sample or a
corner whose zero lies past +-200 ps still gives its figure; then five offsets over the
bracketing pair (12.5 ps apart, three of them new), and a linear interpolation in the last pair:
two transients run one after another, 12 offset cycles in all (and a settling cycle each), and
one more transient for each 200 ps that the grid goes on. On a hard 2:1 kink at the zero itself a 12.5 ps pair
would put the zero up to 2.2 ps off (tests/test_pfdcp.py); the extracted block's Q(d) bends over
some 50 ps (pumpsweep), and on it the zeros moved by at most 0.36 ps from those of the earlier
search, nine offsets in the second round 6.25 ps apart (16 offset cycles in all), at tt, ss and
ff and 0.3, 0.9 and 1.5 V; slope_lock, one pair's slope, moved by up to 17 % (comparison in the
design note on the first drawings of pll_pfdcp). A run costs about 6.6 CPU-seconds at reltol =
1e-4 (9 before), a quarter less at 3e-4.
A zero outside +-1000 ps, more than one sign change over the grid or in a round, or a zero
through which the charge falls is an error (exit status 1), never a figure.
Mismatch comes from the row's samples only (the header's seed); this script sets no seed.
Prints, in ps and uA:
  spe_ps            magnitude of the zero-charge offset (the row's figure)
  spe_signed_ps     the same with its sign (positive: the loop settles with FB lagging REF)
  gain_up_ua        (Q(+100 ps) - Q(0)) / 100 ps
  gain_dn_ua        (Q(0) - Q(-100 ps)) / 100 ps (positive for a working pump)
  slope_lock_ua     slope of Q over the last bracketing pair (12.5 ps wide), at the zero: one
                    pair's slope, which carries the simulator's noise (a diagnostic, no row)
  slope_50_ua       (Q(+50 ps) - Q(-50 ps)) / 100 ps
  step_retries      transients rerun with a smaller step limit (below)

Accuracy and cost. Each transient runs with pumpdeck's options (reltol = 3e-4) and a step limit
of 1 ns: trap's local error control takes the steps short through the edges and long through the
quiet 19 ns of each cycle, where nothing moves. Against a tight run (reltol = 1e-5, abstol = 1e-15,
chgtol = 1e-18, 10 ps limit) the figures at reltol = 1e-4 agreed within 0.1 ps (design note on the
detector's dead zone), and 3e-4 moved them by up to 0.5 ps from 1e-4 (pumpdeck). A transient where trap's step control stalls ("timestep too small") is run again with a
100 ps and then a 20 ps limit (spicerun.run_stepped); any other failure, or a stall at 20 ps, is
an error.
"""

import math
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import pllmeas  # noqa: E402
import pumpdeck  # noqa: E402
import spicerun  # noqa: E402

BOUND = 200e-12     # the first grid: +-BOUND
POINTS = (9, 5)     # offsets of the first grid and of each later round (whose ends are known)
REACH = 1000e-12    # the grid goes on past +-BOUND, where the zero lies there, up to +-REACH
EXTEND = 4          # offsets a transient as the grid goes on
PROBE = 100e-12     # offset at which the gains are read
WIDE = 50e-12       # half width of the wide slope
MAX_STEPS = ("1n", "100p", "20p")  # the transient's step limit, and the smaller ones it retries with


def figures(evaluate, bound=BOUND, points=POINTS, reach=REACH, extend=EXTEND):
    """The bench's figures (dict, SI units) from evaluate(offsets) -> charges, one call a round;
    points: the offsets of the first grid, over +-bound, and of each later round, over the pair
    that brackets the zero in the round before. Where the first grid's charges all have one sign,
    the grid goes on past the end the zero must lie beyond, `extend` offsets a call at the grid's
    spacing, up to +-reach.

    evaluate is called only with offsets not asked for before. Raises ValueError when the zero
    is outside +-reach, the grid or a round sees more than one sign change, the charge falls
    through the zero, a charge is not finite, or evaluate returns the wrong count.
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

    if not points:
        raise ValueError("figures: no round")
    if points[0] < 2 or not bound < reach or extend < 1:
        raise ValueError("figures: the grid needs two offsets, a reach past its bound and a step")
    step = 2 * bound / (points[0] - 1)
    grid = [-bound + k * step for k in range(points[0])]
    cached(grid)
    while True:
        xs = sorted(known)
        signs = [math.copysign(1, known[x]) if known[x] != 0 else 0 for x in xs]
        if 0 in signs or len(set(signs)) > 1:
            break
        side = 1 if signs[0] < 0 else -1           # all negative: the zero lies above the grid
        end = xs[-1] if side > 0 else xs[0]
        more = [end + side * step * (k + 1) for k in range(extend)]
        more = [x for x in more if abs(x) <= reach * (1 + 1e-9)]
        if not more:
            raise ValueError(f"no zero within +-{reach * 1e12:.0f} ps: the charge is "
                             f"{'negative' if side > 0 else 'positive'} over the whole grid")
        cached(more)
    xs = sorted(known)
    ys = [known[x] for x in xs]
    exact = [x for x, y in zip(xs, ys) if y == 0]
    changes = [k for k in range(len(xs) - 1) if ys[k] != 0 and ys[k + 1] != 0 and (ys[k] < 0) != (ys[k + 1] < 0)]
    if exact:
        zero = exact[0]
    elif len(changes) > 1:
        raise ValueError(f"the grid's charge changes sign {len(changes)} times (not monotonic)")
    else:
        lo, hi = xs[changes[0]], xs[changes[0] + 1]
        zero = None
        for count in points[1:]:
            zero = pllmeas.bracket_zero(cached, lo, hi, points=count, rounds=1)
            xs = sorted(known)
            below = [x for x in xs if lo <= x < zero]
            above = [x for x in xs if zero < x <= hi]
            if not below or not above:
                break              # an exact zero on a grid point: no pair to refine
            lo, hi = below[-1], above[0]
        if zero is None:           # no later round: interpolate in the grid's pair
            zero = lo - known[lo] * (hi - lo) / (known[hi] - known[lo])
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
                                             lambda step: pumpdeck.deck(env, [vc], offsets, step,
                                                                         fb_high=pumpdeck.FB_BENCH),
                                             MAX_STEPS)
        retries.append(retried)
        return pumpdeck.read_charges(text, [vc], len(offsets))[0]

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
