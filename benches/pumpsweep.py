"""pumpsweep bench: the pump's charge a cycle against the detector's input offset, Q(d), near
zero and over the whole period, and its mean at steady frequency errors, against the model's.

A design sweep, not a row of the specification: `signoff sim signoff/metxpll.toml pumpsweep
--corner tt` (or `make pumpsweep`) runs it through the sign-off tool, which supplies the corner's
models ($SIGNOFF_HEADER) and the cells pll_pfdcp and pll_lpf ($SIGNOFF_NETLIST). FB is driven as
the loop's divider gives it, a pulse one oscillator period wide; this bench has no oscillator in
its cells, so the pulse is one period at 1 GHz, 1.0 ns (pumpdeck.FB_BENCH), through 1 kohm with
150 ps edges, as REF, a 50 % 50 MHz clock. Every deck is pumpdeck's, in the order:

(a) near zero (pll_pfdcp into pll_lpf preset at vc, as in the pfdcp bench, one settling cycle and
    then one cycle for each offset, the charge of a cycle the integral of the current into the
    filter): one transient at each control voltage 0.3, 0.9 and 1.5 V with the offsets
    -160..+160 ps in 5 ps steps (65 cycles, in the order 0, +5, -5, +10, -10, ... so that the
    filter stays at vc), each in its own ngspice run, with the pfdcp bench's step limits. The span
    holds the extracted block's zeros (-130..+130 ps at the corners' ends of temperature).
(b) the whole period, as the model bench measures it (blocks.pump_tables, steady_tables and
    merge_tables; pll_lpf at the preset trim, pll_core's 10 fF on VCTRL) at 0.3, 0.9 and 1.5 V: the
    model's +-3 ns table (a cycle an offset) and the steady offsets +-3..+-18 ns in 1 ns steps
    (REF and FB periodic at the offset from the start, each offset its own transient),
    here with STEADY_CHECK = 4 cycles an offset, of which the table takes the second, as the model
    bench does (it runs two); steady_settle_fc is the largest change from that cycle to the last,
    the check that the second cycle is a steady one.
(c) steady frequency errors e = +-2, +-5 and +-10 % (FB's period T / (1 + e)) at 0.9 V, with
    VCTRL held there by a bench source (pumpdeck.beat_deck: the real filter would move by some
    0.5 V in three beats at 2 %), three beats of 1/|e| reference cycles each (150 cycles at 2 %),
    the mean charge a reference cycle over them. The same steady offsets as (b) are measured into
    the held source too (held_*), so that the model's prediction can be told apart from the
    difference that the filter makes.
(d) the model's prediction of (c): its detector and pump (model/tb_beat.sv, in Icarus: the ideal
    tri-state detector pll_pfd_model pairs the edges, pll_params::cp_charge gives each pair's
    charge) on the same edges, from the tables of (b) written as a pump-only parameter file
    (model_pump.txt), and from the held-source tables (model_pump_held.txt).

Prints for each control voltage of (a) (names start with vc03_, vc09_, vc15_):
  _zero_ps          offset at which Q rises through zero (linear in the bracketing 5 ps pair)
  _slope_lock_ua    slope of Q at the zero: least-squares over the offsets within +-10 ps of it
                    (4 or 5 points; a single pair carries the simulator's noise)
  _slope_50_ua      (Q(+50 ps) - Q(-50 ps)) / 100 ps
  _lock_to_50       slope_lock / slope_50 (1 for a straight characteristic)
  _monotonic        1 when every 5 ps step raises Q, else 0
  _min_step_ua      the least slope between neighbouring offsets
and monotonic (1 when all three are); for each control voltage of (b):
  _q_m18_fc, _q_m10_fc, _q_m1_fc, _q_p1_fc, _q_p10_fc, _q_p18_fc   Q at -18, -10, -1, +1, +10 and
                    +18 ns, fC
  _sign_span_ns     the offset up to which Q has the sign of d (blocks.sign_span: less than 18 ns
                    for a detector that loses a pending state)
and period_seam_fc (the +-3 ns charges of the two tables, blocks.merge_tables), steady_settle_fc;
for each error of (c), tags p02 m02 p05 m05 p10 m10 (+2 %, -2 %, ...), in fC a reference cycle:
  beat_TAG_fc             transistors, mean over the three beats
  beat_TAG_spread_fc      largest minus least of the three beats' means
  model_beat_TAG_fc       the model, from the tables of (b) (the filter's)
  model_held_beat_TAG_fc  the model, from the held-source tables
and model_beat_err_fc, model_held_beat_err_fc (the largest |model - transistors| over the six
errors), fb_high_ps (FB's high time used) and cpu_s (this bench's CPU, its ngspice and Icarus
children included). Writes pumpsweep.csv (corner, vc_v, offset_ps, charge_fc) from (a) and
pumpsweep_period.csv (corner, vc_v, offset_ns, charge_fc) from (b) in the run folder;
scripts/plot_pumpsweep.py draws both. Exits 1 when a simulation fails or a control voltage has no
rising zero within +-160 ps (after printing the rest).
"""

import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import blocks  # noqa: E402
import pfdcp  # noqa: E402
import pumpdeck  # noqa: E402
import spicerun  # noqa: E402

VCS = (0.3, 0.9, 1.5)
SPAN_PS = 160
STEP_PS = 5
FIT = 10e-12        # half width of the fit for the slope at the zero, s
WIDE = 50e-12       # the wide slope is read between -WIDE and +WIDE, s
PERIOD_VCS = (0.3, 0.9, 1.5)
STEADY_CHECK = 4    # cycles of each steady offset here (the model bench's table takes the second)
BEAT_VC = 0.9
ERRORS = (0.02, -0.02, 0.05, -0.05, 0.1, -0.1)
BEATS = 3
SHOWN = (-18e-9, -10e-9, -1e-9, 1e-9, 10e-9, 18e-9)   # offsets whose charges are printed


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


def tag(e):
    """p02 for +2 %, m10 for -10 %."""
    return f"{'p' if e > 0 else 'm'}{round(abs(e) * 100):02d}"


def shown_name(d):
    return f"q_{'p' if d > 0 else 'm'}{round(abs(d) * 1e9)}_fc"


def near_zero(env):
    """(a): the figures, the CSV rows and the control voltages with no rising zero."""
    order = offsets()
    rows, failed, monotonic = [], [], 1
    for vc in VCS:
        text, _ = spicerun.run_stepped(env, f"pumpsweep_{vc:g}",
                                       lambda step: pumpdeck.deck(env, [vc], order, step,
                                                                  fb_high=pumpdeck.FB_BENCH),
                                       pfdcp.MAX_STEPS)
        pairs = sorted(zip(order, pumpdeck.read_charges(text, [vc], len(order))[0]))
        ds, qs = [p[0] for p in pairs], [p[1] for p in pairs]
        rows += [(env["corner"], vc, d * 1e12, q * 1e15) for d, q in pairs]
        name = f"vc{round(vc * 10):02d}"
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
            print(f"{name}_{key} = {value}" if isinstance(value, int) else f"{name}_{key} = {value:.3f}")
    print(f"monotonic = {monotonic}")
    return rows, failed


def settle(every, cycle=blocks.STEADY_CYCLES - 1):
    """The largest |q[cycle] - q[last]| over every steady offset and control voltage (C)."""
    worst = 0.0
    for rows in every.values():
        for q in rows:
            if len(q) <= cycle:
                raise ValueError(f"settle: {len(q)} cycles, the table's cycle is {cycle}")
            worst = max(worst, abs(q[cycle] - q[-1]))
    return worst


def steady_at(every, offsets, cycle=blocks.STEADY_CYCLES - 1):
    """{vc: (d, q)} of the steady runs' cycle `cycle` (the model bench's), d sorted."""
    ds = np.array(sorted(offsets))
    return {vc: (ds, np.array([q[cycle] for q in rows])) for vc, rows in every.items()}


def value_at(d, q, x):
    k = np.flatnonzero(np.abs(np.asarray(d) - x) < 1e-15)
    if k.size != 1:
        raise ValueError(f"the table lacks the offset {x * 1e9:g} ns")
    return float(np.asarray(q)[k[0]])


def whole_period(env, name, vcs, hold):
    """(b) at vcs (or the held-source variant of it): (tables, seam, settle) as the model bench
    measures them, with STEADY_CHECK cycles an offset."""
    fine, _ = blocks.pump_tables(env, name, vcs, fb_high=pumpdeck.FB_BENCH, hold=hold)
    _, every, _ = blocks.steady_tables(env, f"{name}_period", vcs, fb_high=pumpdeck.FB_BENCH,
                                       cycles=STEADY_CHECK, hold=hold)
    tables, seam = blocks.merge_tables(fine, steady_at(every, blocks.WIDE))
    return tables, seam, settle(every)


def beats(env, tables, held):
    """(c) and (d): {e: (transistors, spread, model, model held)}, each in C a reference cycle."""
    out = {}
    for e in ERRORS:
        text, _ = spicerun.run_stepped(env, f"beat_{tag(e)}",
                                       lambda step: pumpdeck.beat_deck(env, BEAT_VC, e, BEATS, step,
                                                                       fb_high=pumpdeck.FB_BENCH),
                                       blocks.WIDE_STEPS)
        m = pumpdeck.beat_cycles(e)
        per = [q / m for q in pumpdeck.read_beats(text, BEAT_VC, BEATS)]
        out[e] = [float(np.mean(per)), max(per) - min(per)]
    for label, tabs in (("model_pump", tables), ("model_pump_held", held)):
        path = env["dir"] / f"{label}.txt"
        blocks.write_pump_params(path, [f"pump tables of the pumpsweep bench, corner {env['corner']}, "
                                        f"FB a {pumpdeck.FB_BENCH * 1e9:g} ns pulse"
                                        + (", VCTRL held by a bench source" if "held" in label else
                                           ", into pll_lpf")], blocks.F_REF, env["vdd"], tabs)
        model = blocks.model_beats(env, path, BEAT_VC, ERRORS, BEATS, name=label)
        for e in ERRORS:
            out[e].append(float(np.mean(model[e])) / pumpdeck.beat_cycles(e))
    return out


def main():
    env = spicerun.environment()
    t0 = spicerun.cpu_seconds()
    print(f"fb_high_ps = {pumpdeck.FB_BENCH * 1e12:.1f}")
    rows, failed = near_zero(env)
    with open(env["dir"] / "pumpsweep.csv", "w") as fh:
        fh.write("corner,vc_v,offset_ps,charge_fc\n")
        fh.writelines(f"{c},{vc:g},{d:.3f},{q:.6f}\n" for c, vc, d, q in rows)
    t1 = spicerun.cpu_seconds()
    tables, seam, drift = whole_period(env, "period", PERIOD_VCS, hold=False)
    with open(env["dir"] / "pumpsweep_period.csv", "w") as fh:
        fh.write("corner,vc_v,offset_ns,charge_fc\n")
        for vc, (d, q) in sorted(tables.items()):
            fh.writelines(f"{env['corner']},{vc:g},{x * 1e9:.4f},{y * 1e15:.4f}\n" for x, y in zip(d, q))
    for vc, (d, q) in sorted(tables.items()):
        name = f"vc{round(vc * 10):02d}"
        for x in SHOWN:
            print(f"{name}_{shown_name(x)} = {value_at(d, q, x) * 1e15:.2f}")
        print(f"{name}_sign_span_ns = {blocks.sign_span({vc: (d, q)}) * 1e9:.2f}")
    print(f"period_seam_fc = {seam * 1e15:.3f}")
    print(f"steady_settle_fc = {drift * 1e15:.3f}")
    t2 = spicerun.cpu_seconds()
    held, held_seam, held_drift = whole_period(env, "held", [BEAT_VC], hold=True)
    print(f"held_seam_fc = {held_seam * 1e15:.3f}")
    print(f"held_settle_fc = {held_drift * 1e15:.3f}")
    t3 = spicerun.cpu_seconds()
    result = beats(env, {vc: tables[vc] for vc in tables}, held)
    err = held_err = 0.0
    for e in ERRORS:
        q, spread, model, model_held = result[e]
        print(f"beat_{tag(e)}_fc = {q * 1e15:.2f}")
        print(f"beat_{tag(e)}_spread_fc = {spread * 1e15:.3f}")
        print(f"model_beat_{tag(e)}_fc = {model * 1e15:.2f}")
        print(f"model_held_beat_{tag(e)}_fc = {model_held * 1e15:.2f}")
        err, held_err = max(err, abs(model - q)), max(held_err, abs(model_held - q))
    print(f"model_beat_err_fc = {err * 1e15:.2f}")
    print(f"model_held_beat_err_fc = {held_err * 1e15:.2f}")
    t4 = spicerun.cpu_seconds()
    print(f"pumpsweep: CPU near zero {t1 - t0:.0f} s, whole period {t2 - t1:.0f} s, held {t3 - t2:.0f} s, "
          f"beats and the model {t4 - t3:.0f} s", file=sys.stderr)
    print(f"cpu_s = {t4 - t0:.1f}")
    if failed:
        raise spicerun.BenchError(f"no rising zero at vc = {', '.join(f'{v:g}' for v in failed)} V")


if __name__ == "__main__":
    try:
        main()
    except (spicerun.BenchError, ValueError) as error:
        print(f"pumpsweep: {error}", file=sys.stderr)
        sys.exit(1)
