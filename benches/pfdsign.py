"""pfdsign bench: the sign of the detector's charge a cycle over the whole period.

The detector must pump the way of the phase error at every phase error up to a full reference
period, with FB as the loop's divider gives it (a pulse one oscillator period wide) and REF as the
reference comes (a 50 % clock): with FB leading, down, with REF leading, up, in every cycle that
the loop stands at that phase, however far out. A detector that loses a pending state (the first
drawing of pll_pfdcp: a pull-up that cleared a flip-flop's state when its clock fell) pumps up for
an FB lead of more than 2 to 3 ns, and the loop released from the preset runs away (design note on
the detector's memory). This bench measures that characteristic alone, at every corner, so that
the row that guards it costs a fraction of the model bench (which measures the same tables at the
FB high time of its tuning runs, for the model's detector, and prints pump_sign_span_ns too).

The decks are pumpdeck's steady ones (blocks.steady_tables, pumpdeck.steady_deck): pll_pfdcp into
pll_lpf preset at vc (trim code 0, pll_core's 10 fF of wire on VCTRL), REF and FB from sources
through 1 kohm with 150 ps edges, both periodic at 50 MHz from the start, FB's every rise d after
REF's (d < 0: before it), each offset a transient of its own, the charge of the second of two
cycles (the first warms Cp and the detector's state; the second lay within 1.3 fC of the fourth at
every offset: pumpsweep bench, tt and ss) the integral of the current into the filter. This bench
has no oscillator, so FB's pulse is one period at 1 GHz, 1.0 ns (pumpdeck.FB_BENCH), as in the
pfdcp and pumpsweep benches. Offsets (OFFSETS): +-0.5 to +-2.5 ns in 0.5 ns steps (where the first
drawing's down charge turned over) and +-3 to +-18 ns in 1 ns steps, at 0.3, 0.9 and 1.5 V
(VCS: the ends and the middle of the control range). Not nearer to a period: there an edge comes
so soon after the other input's edge has reset the detector that the steady cycle is one of the
other pairing (blocks.WIDE's note). Step limits 1 ns, then 100 and 20 ps where trap's step control
stalls (blocks.WIDE_STEPS).

Prints:
  sign_span_ns      the offset up to which every table's charge has the sign of d (blocks.sign_span
                    from 0.5 ns: 18 when every point has it; the row "detector_sign_span")
  vcNN_sign_span_ns the same for each table alone (NN: 03, 09, 15 for 0.3, 0.9, 1.5 V)
  least_up_fc       the least charge over the offsets d > 0 (FB lagging: must be positive)
  least_dn_fc       the least of -charge over d < 0 (FB leading: must be positive)
  fb_high_ps        FB's high time used; step_retries  transients rerun at a finer step limit
  cpu_s             this bench's CPU time (its ngspice children included)
Writes pfdsign.csv (corner, vc_v, offset_ns, charge_fc) in $SIGNOFF_DIR. A failed simulation, a
missing charge or an unparsed line exits 1.
"""

import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import blocks  # noqa: E402
import pumpdeck  # noqa: E402
import spicerun  # noqa: E402

VCS = (0.3, 0.9, 1.5)
OFFSETS = tuple(sorted(s * d * 1e-9 for s in (-1, 1)
                       for d in (0.5, 1.0, 1.5, 2.0, 2.5) + tuple(range(3, 19))))


def least_margins(tables):
    """(least up, least down) over tables {vc: (d, q)}: min q over d > 0 and min -q over d < 0
    (C). Both positive for a detector that pumps the way of the offset everywhere. ValueError
    when no table holds offsets of both signs."""
    ups, dns = [], []
    for d, q in tables.values():
        d, q = np.asarray(d, dtype=float), np.asarray(q, dtype=float)
        if d.shape != q.shape:
            raise ValueError("least_margins: offsets and charges differ in length")
        ups += list(q[d > 0])
        dns += list(-q[d < 0])
    if not ups or not dns:
        raise ValueError("least_margins: need offsets of both signs")
    return min(ups), min(dns)


def main():
    env = spicerun.environment()
    t0 = spicerun.cpu_seconds()
    tables, _, retries = blocks.steady_tables(env, "sign", VCS, fb_high=pumpdeck.FB_BENCH,
                                              offsets=OFFSETS)
    with open(env["dir"] / "pfdsign.csv", "w") as fh:
        fh.write("corner,vc_v,offset_ns,charge_fc\n")
        for vc, (d, q) in sorted(tables.items()):
            fh.writelines(f"{env['corner']},{vc:g},{x * 1e9:.4f},{y * 1e15:.4f}\n" for x, y in zip(d, q))
    for vc, (d, q) in sorted(tables.items()):
        print(f"vc{round(vc * 10):02d}_sign_span_ns = {blocks.sign_span({vc: (d, q)}) * 1e9:.2f}")
    up, dn = least_margins(tables)
    print(f"least_up_fc = {up * 1e15:.3f}")
    print(f"least_dn_fc = {dn * 1e15:.3f}")
    print(f"sign_span_ns = {blocks.sign_span(tables) * 1e9:.2f}")
    print(f"fb_high_ps = {pumpdeck.FB_BENCH * 1e12:.1f}")
    print(f"step_retries = {retries}")
    print(f"cpu_s = {spicerun.cpu_seconds() - t0:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (spicerun.BenchError, ValueError) as error:
        print(f"pfdsign: {error}", file=sys.stderr)
        sys.exit(1)
