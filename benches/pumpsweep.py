"""pumpsweep bench: the pump's charge a cycle against the detector's input offset, Q(d).

A design sweep, not a row of the specification: `signoff sim signoff/metxpll.toml pumpsweep
--corner tt` (or `make pumpsweep`) runs it through the sign-off tool, which supplies the corner's
models ($SIGNOFF_HEADER) and the cells pll_pfdcp and pll_lpf ($SIGNOFF_NETLIST). The deck is
pumpdeck's, as in the pfdcp bench (pll_pfdcp into pll_lpf preset at vc, REF and FB through 1 kohm
with 150 ps edges at 50 MHz, one settling cycle and then one cycle for each offset, the charge of
a cycle the integral of the current into the filter): one transient at each control voltage
0.3, 0.9 and 1.5 V with the offsets -160..+160 ps in 5 ps steps (65 cycles, in the order 0, +5,
-5, +10, -10, ... so that the filter stays at vc), each in its own ngspice run, with the pfdcp
bench's step limits. The span holds the extracted block's zeros (-130..+130 ps at the corners'
ends of temperature; it was +-50 ps for the schematic with estimated wire loads).

Prints for each control voltage (names start with vc03_, vc09_, vc15_):
  _zero_ps          offset at which Q rises through zero (linear in the bracketing 5 ps pair)
  _slope_lock_ua    slope of Q at the zero: least-squares over the offsets within +-10 ps of it
                    (4 or 5 points; a single pair carries the simulator's noise)
  _slope_50_ua      (Q(+50 ps) - Q(-50 ps)) / 100 ps
  _lock_to_50       slope_lock / slope_50 (1 for a straight characteristic)
  _monotonic        1 when every 5 ps step raises Q, else 0
  _min_step_ua      the least slope between neighbouring offsets
and monotonic (1 when all three are). Writes pumpsweep.csv (corner, vc_v, offset_ps, charge_fc)
in the run folder; scripts/plot_pumpsweep.py draws it. Exits 1 when a simulation fails or a
control voltage has no rising zero within +-160 ps (after printing the rest).
"""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import pfdcp  # noqa: E402
import pumpdeck  # noqa: E402
import spicerun  # noqa: E402

VCS = (0.3, 0.9, 1.5)
SPAN_PS = 160
STEP_PS = 5
FIT = 10e-12        # half width of the fit for the slope at the zero, s
WIDE = 50e-12       # the wide slope is read between -WIDE and +WIDE, s


def offsets():
    """Offsets in s, in the simulated order 0, +5, -5, +10, -10, ... ps."""
    order = [0]
    for k in range(STEP_PS, SPAN_PS + 1, STEP_PS):
        order += [k, -k]
    return [k * 1e-12 for k in order]


def analyse(ds, qs):
    """Figures of one sweep: ds ascending offsets (s), qs charges (C). Raises ValueError without
    a rising zero."""
    if len(ds) != len(qs) or len(ds) < 3 or any(b <= a for a, b in zip(ds, ds[1:])):
        raise ValueError("analyse: need at least 3 charges at rising offsets")
    steps = [(qs[k + 1] - qs[k]) / (ds[k + 1] - ds[k]) for k in range(len(ds) - 1)]
    rising = [k for k in range(len(ds) - 1) if qs[k] < 0.0 <= qs[k + 1]]
    if not rising:
        raise ValueError("no rising zero of Q within the sweep")
    k = max(rising, key=lambda j: abs(ds[j] + ds[j + 1]))
    zero = ds[k] - qs[k] * (ds[k + 1] - ds[k]) / (qs[k + 1] - qs[k])
    near = [(d, q) for d, q in zip(ds, qs) if abs(d - zero) <= FIT + 1e-18]
    if len(near) < 3:
        raise ValueError(f"fewer than 3 offsets within {FIT * 1e12:g} ps of the zero at {zero * 1e12:.2f} ps")
    md = sum(d for d, _ in near) / len(near)
    mq = sum(q for _, q in near) / len(near)
    slope = sum((d - md) * (q - mq) for d, q in near) / sum((d - md) ** 2 for d, _ in near)
    ends = [k for k, d in enumerate(ds) if abs(abs(d) - WIDE) < 1e-15]
    if len(ends) != 2:
        raise ValueError(f"the sweep lacks the offsets -{WIDE * 1e12:g} and +{WIDE * 1e12:g} ps")
    slope_50 = (qs[ends[1]] - qs[ends[0]]) / (ds[ends[1]] - ds[ends[0]])
    return {"zero_ps": zero * 1e12, "slope_lock_ua": slope * 1e6, "slope_50_ua": slope_50 * 1e6,
            "lock_to_50": slope / slope_50, "monotonic": int(all(s > 0 for s in steps)),
            "min_step_ua": min(steps) * 1e6, "rising_zeros": len(rising)}


def main():
    env = spicerun.environment()
    order = offsets()
    rows = []
    failed = []
    monotonic = 1
    for vc in VCS:
        text, _ = spicerun.run_stepped(env, f"pumpsweep_{vc:g}",
                                       lambda step: pumpdeck.deck(env, [vc], order, step), pfdcp.MAX_STEPS)
        pairs = sorted(zip(order, pumpdeck.read_charges(text, [vc], len(order))[0]))
        ds, qs = [p[0] for p in pairs], [p[1] for p in pairs]
        rows += [(env["corner"], vc, d * 1e12, q * 1e15) for d, q in pairs]
        tag = f"vc{round(vc * 10):02d}"
        try:
            f = analyse(ds, qs)
        except ValueError as error:
            print(f"pumpsweep: vc = {vc}: {error}", file=sys.stderr)
            failed.append(vc)
            monotonic = 0
            continue
        monotonic &= f["monotonic"]
        for key in ("zero_ps", "slope_lock_ua", "slope_50_ua", "lock_to_50", "monotonic", "min_step_ua"):
            value = f[key]
            print(f"{tag}_{key} = {value}" if isinstance(value, int) else f"{tag}_{key} = {value:.3f}")
    with open(env["dir"] / "pumpsweep.csv", "w") as fh:
        fh.write("corner,vc_v,offset_ps,charge_fc\n")
        fh.writelines(f"{c},{vc:g},{d:.3f},{q:.6f}\n" for c, vc, d, q in rows)
    print(f"monotonic = {monotonic}")
    if failed:
        raise spicerun.BenchError(f"no rising zero at vc = {', '.join(f'{v:g}' for v in failed)} V")


if __name__ == "__main__":
    try:
        main()
    except (spicerun.BenchError, ValueError) as error:
        print(f"pumpsweep: {error}", file=sys.stderr)
        sys.exit(1)
