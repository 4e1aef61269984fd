"""dtc bench: the reference path's digital-to-time converter pll_dtc at the corner.

Runs (benches/blocks/dtc.py builds the decks: pll_dtc with REF through 1 kohm and 150 ps edges,
DREF with pll_core's 5 fF of wire into pll_pfdcp and the sampler, FB a one-period pulse through
1 kohm, EARLY into a logic input; the cell's own supply through a 0 V ammeter), one ngspice job at
a time:
  delay   one transient, the code stepped 0..127, one reference cycle a code (the code changes
          0.5 ns after REF's fall, as the logic may change it every cycle); each code's delay
          from REF's 50 % rising crossing at pll_dtc's input to DREF's at pll_pfdcp's input. INL and DNL by an endpoint fit (blocks.dtc.linearity; a code that does not
          add delay is an error: not monotonic). Writes dtc_table.txt (code, delay, INL, DNL).
  early   the sampler's decision point at codes 0 and 127: FB's rise swept against DREF, one
          offset a cycle, 25 ps steps over -400..+250 ps and then 2 ps steps across the flip
          (blocks.dtc.early_offset).
  supply  codes 127 (a run-in, not measured), 0 and 127, two cycles each, at VDD + 10 mV,
          VDD - 10 mV and VDD (three short transients): the delay's supply sensitivity, ps/mV; and
          the settling of the largest code changes (all seven bits, 127 to 0 and 0 to 127): the
          two cycles of each code within 0.5 ps. The run-in's first cycle follows the
          simulator's operating point, not a code change (it differs from its second by about
          0.5 ps whatever the reset: scratch, ss), so it is not judged.
  static  the cell at rest after activity (one transient, code 127: EN high with REF low, then
          REF high, then EN low): the cell's supply current, and DREF with EN low.
  noise   an estimate, not a noise simulation: the threshold stage's output t1 biased at VDD / 2
          (REF high, a bench current sink on the ramp node R set by a DC sweep so that t1 sits at
          VDD / 2, codes 0 and 127), .noise at t1 integrated from 1 MHz to 10 GHz gives sigma_v;
          the slope of t1 at its VDD / 2 crossing in the supply run's nominal transient (the
          same code); sigma_t = sigma_v / slope. The ramp lasts 0.5 to 8 ns, so the band starts
          at 1 MHz (flicker below it is a slow drift of the delay, which the loop tracks).
Prints (SI units in the names):
  t0_ps, step_ps, range_ps        code 0's delay, (delay(127) - delay(0)) / 127, and the range
  dnl_max_lsb, inl_max_lsb        the largest |DNL| and |INL| (endpoint fit), LSB; inl_max_ps too
  inl_smooth_ps                   the largest |INL| of a cubic fit to the INL against the code (its
                                  smooth part), ps; inl_rest_ps the largest residual of that fit
  monotonic                       1 (a table that is not raises)
  settle_ps                       the largest difference between the two cycles of code 0 or 127
                                  in the supply runs (after the changes 127 to 0 and 0 to 127)
  early_offset_ps_code0, early_offset_ps_code127   the model's dtc_early_offset at each code:
                                  EARLY = 1 when FB rises more than this before DREF; and
                                  early_resolution_ps, half the last pair's distance
  psr_ps_per_mv_code0, psr_ps_per_mv_code127       (delay(VDD + 10 mV) - delay(VDD - 10 mV)) / 20 mV
  power_uw_code0, power_uw_code127                 the cell's mean supply power over one reference
                                  cycle at that code (the delay run's last cycle of it)
  static_na_ref_low, static_na_ref_high, static_na_en_low   the cell's supply current at rest, nA
  dref_en_low_mv                  DREF with EN low
  jitter_fs_code0, jitter_fs_code127   the random jitter estimate (sigma_t), fs
  cpu_s                           CPU seconds of the whole bench
Any failure (a run, a missing edge, a table that is not monotonic, a sampler that never flips or
flips twice) exits 1.
"""

import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import blocks  # noqa: E402
import blocks.dtc as dtc  # noqa: E402
import pllmeas  # noqa: E402
import spicerun  # noqa: E402

CYCLES = 1              # reference cycles a code in the delay run (the logic may change the code
                        # every cycle; the supply runs check the settling of the largest change)
SUPPLY_STEP = 0.010     # V, each side of the corner's VDD
NOISE_BAND = (1e6, 1e10)
LEAD_CODE = 127         # the supply runs' run-in code: then 0 and 127, each a change of every bit


def inl_parts(inl_lsb, step):
    """(smooth, rest) in s: the largest |value| of a cubic least-squares fit to the INL against the
    code, and the largest |INL - fit|."""
    inl = np.asarray(inl_lsb, dtype=float) * step
    if inl.size < 5:
        raise ValueError("inl_parts: fewer than 5 codes")
    x = np.arange(inl.size, dtype=float)
    fit = np.polyval(np.polyfit(x, inl, 3), x)
    return float(np.max(np.abs(fit))), float(np.max(np.abs(inl - fit)))


def cycle_power(t, i_supply, vdd, t_from, t_to):
    """Mean power (W) drawn from the supply over [t_from, t_to] (i_supply the current into the
    cell's VDD pin, positive)."""
    return vdd * pllmeas.integrate(t, i_supply, t_from, t_to) / (t_to - t_from)


def supply_deck(env, name, vdd_run, codes):
    """A short delay transient at supply vdd_run (the cell and its loads on it), two cycles a code,
    saving the threshold stage's output t1 too."""
    e = dict(env, vdd=vdd_run)
    rises = None
    stop = dtc.T0 + 2 * len(codes) * blocks.PERIOD - 1e-9
    deck = dtc.dtc_deck(e, name, codes, 2, rises, "50p", stop)
    return deck.replace(f"wrdata {name}.txt {' '.join(dtc.SAVED)}",
                        f"wrdata {name}.txt {' '.join(dtc.SAVED)} v(xdtc.t1)")


def code_spread(pairs, n_codes, skip=1):
    """The largest difference between the two cycles of one code (pairs: the run's delays, two
    cycles a code, n_codes codes), over the codes after the first `skip` (the run-in: its first
    cycle follows the simulator's operating point, not a code change)."""
    per = np.asarray(pairs, dtype=float)
    if per.size != 2 * n_codes or n_codes <= skip:
        raise ValueError(f"code_spread: {per.size} delays for {n_codes} codes of two cycles")
    per = per.reshape(n_codes, 2)[skip:]
    return float(np.max(per.max(axis=1) - per.min(axis=1)))


def supply_run(env, name, vdd_run, codes):
    """supply_deck's run with LEAD_CODE first (two cycles, not measured: the transient starts at an
    operating point, whose first cycle is not a code change) and then codes: (delays of codes,
    time, t1, REF, the largest spread of a code's two cycles after the run-in); the two cycles of
    each of codes must agree within blocks.dtc.SETTLE_TOL (each follows a change of every bit)."""
    run_codes = [LEAD_CODE] + list(codes)
    spicerun.run(env, name, supply_deck(env, name, vdd_run, run_codes))
    names, data = blocks.read_columns(env["dir"] / f"{name}.txt", "time")
    data = dtc.distinct_times(data)
    col = {n: data[:, k] for k, n in enumerate(names)}
    t = col["time"]
    d = dtc.delays_from_waves(t, col["v(ref)"], col["v(dref)"], vdd_run, len(run_codes), 2,
                              settle_tol=float("inf"))
    _, pairs = dtc.edge_pairs(t, col["v(ref)"], col["v(dref)"], vdd_run / 2)
    spread = code_spread(pairs, len(run_codes))
    if spread > dtc.SETTLE_TOL:
        raise ValueError(f"{name}: the two cycles of a code differ by {spread * 1e12:.2f} ps after "
                         f"a change of every bit (more than {dtc.SETTLE_TOL * 1e12:.2f} ps: the "
                         f"code has not settled)")
    return d[1:], t, col["v(xdtc.t1)"], col["v(ref)"], spread


def t1_slopes(t, v_t1, v_ref, vdd, n):
    """The slope magnitude (V/s) of t1 at its first falling VDD / 2 crossing after each of the n x 2
    REF edges (t1 falls as the ramp passes the threshold), by a line over +-5 % of VDD around it."""
    edges = pllmeas.crossings(t, v_ref, vdd / 2, "rise")
    falls = pllmeas.crossings(t, v_t1, vdd / 2, "fall")
    out = []
    for ta in edges:
        k = np.searchsorted(falls, ta)
        if k >= falls.size:
            raise ValueError("t1_slopes: no fall of t1 after a REF edge")
        tc = falls[k]
        t_hi = pllmeas.crossings(t, v_t1, 0.55 * vdd, "fall")
        t_lo = pllmeas.crossings(t, v_t1, 0.45 * vdd, "fall")
        a = t_hi[t_hi <= tc][-1]
        b = t_lo[t_lo >= tc][0]
        out.append(0.1 * vdd / (b - a))
    return out


def static_deck(env, name):
    """The cell at rest after activity (a transient, so that the sampler's latches sit in a state,
    not at the balanced point an operating point can give them): code 127, EN high; REF rises at
    5 ns and falls at 15 ns (DREF clocks the sampler), low to 100 ns; REF high from 105 ns to the
    end; EN low from 200 ns. Echoes the cell's supply current and DREF, each the mean over the
    last 10 ns of its window (to 100, 195 and 295 ns)."""
    vdd = env["vdd"]
    bits = "\n".join(f"VD{6 - i} d{6 - i} 0 {vdd}" for i in range(7))
    e = blocks.EDGE
    windows = ((90e-9, 100e-9, 1), (185e-9, 195e-9, 2), (285e-9, 295e-9, 3))
    meas = "\n".join(f"meas tran i{k} avg i(vdtc) from={a:g} to={b:g}\n"
                     f"meas tran v{k} avg v(dref) from={a:g} to={b:g}\n"
                     f'echo "STATIC {k} $&i{k} $&v{k}"' for a, b, k in windows)
    return f"""* pll_dtc at rest
{spicerun.includes(env, schematics=("pll_dtc", "pll_pfdcp"))}
{dtc.OPTIONS}
VDD vdd 0 {vdd}
VDTC vdd vdtc 0
VEN en 0 PWL(0 {vdd} 200n {vdd} {200e-9 + e:.6g} 0)
VREF refs 0 PWL(0 0 5n 0 {5e-9 + e:.6g} {vdd} 15n {vdd} {15e-9 + e:.6g} 0 105n 0 {105e-9 + e:.6g} {vdd})
RREF refs ref 1k
VFB fb 0 0
VVC vc 0 {vdd / 2}
{bits}
Xdtc ref d6 d5 d4 d3 d2 d1 d0 en fb dref early vdtc 0 pll_dtc
Cw_dref dref 0 {dtc.C_DREF_WIRE}
Xpfdcp dref fb en vc vdd 0 pll_pfdcp
.control
tran 10p 300n 0 1n
{meas}
quit
.endc
.end
"""


def noise_deck(env, name, code):
    """The threshold stage's bias at VDD / 2 (see the module's docstring) and .noise at t1."""
    vdd = env["vdd"]
    bits = "\n".join(f"VD{6 - i} d{6 - i} 0 {vdd * b}" for i, b in enumerate(dtc.code_bits(code)))
    return f"""* pll_dtc noise at the threshold, code {code}
{spicerun.includes(env, schematics=("pll_dtc", "pll_pfdcp"))}
VDD vdd 0 {vdd}
VEN en 0 {vdd}
VREF ref 0 {vdd}
VFB fb 0 0
VVC vc 0 {vdd / 2}
{bits}
Xdtc ref d6 d5 d4 d3 d2 d1 d0 en fb dref early vdd 0 pll_dtc
Cw_dref dref 0 {dtc.C_DREF_WIRE}
Xpfdcp dref fb en vc vdd 0 pll_pfdcp
IX xdtc.r 0 dc 0 ac 0
.control
dc IX 0 2m 2u
meas dc ixm when v(xdtc.t1)={vdd / 2}
echo "IXM $&ixm"
alter IX dc = $&ixm
op
echo "BIAS $&v(xdtc.r) $&v(xdtc.t1)"
noise v(xdtc.t1) IX dec 20 {NOISE_BAND[0]:g} {NOISE_BAND[1]:g}
setplot noise2
echo "NOISE $&onoise_total"
quit
.endc
.end
"""


def noise_sigma(env, code):
    text = spicerun.run(env, f"noise_c{code}", noise_deck(env, f"noise_c{code}", code))
    rows = spicerun.values(text, "NOISE")
    bias = spicerun.values(text, "BIAS")
    if len(rows) != 1 or len(rows[0]) != 1 or len(bias) != 1:
        raise spicerun.BenchError(f"noise_c{code}: no integrated noise or bias in the output")
    if abs(bias[0][1] - env["vdd"] / 2) > 0.05 * env["vdd"]:
        raise ValueError(f"noise_c{code}: t1 at {bias[0][1]:.3f} V, not at VDD / 2")
    s = rows[0][0]
    if not s > 0:
        raise ValueError(f"noise_c{code}: integrated noise {s} V is not positive")
    return s


def main():
    env = spicerun.environment()
    vdd = env["vdd"]
    cpu0 = spicerun.cpu_seconds()

    # delay at every code
    codes = list(range(dtc.CODES))
    w = dtc.run_waves(env, "delay", codes, CYCLES, None)
    t = w["time"]
    delays = dtc.delays_from_waves(t, w["ref"], w["dref"], vdd, dtc.CODES, CYCLES)
    lin = dtc.linearity(delays)
    smooth, rest = inl_parts(lin["inl"], lin["step"])
    with open(env["dir"] / "dtc_table.txt", "w") as fh:
        fh.write(f"# pll_dtc at {env['corner']} ({vdd} V, {env['temp']} C): code, delay (s), "
                 f"INL (LSB), DNL to the next code (LSB); endpoint fit\n")
        for c in codes:
            dn = f"{lin['dnl'][c]:.4f}" if c < dtc.CODES - 1 else "-"
            fh.write(f"{c} {delays[c]:.6e} {lin['inl'][c]:.4f} {dn}\n")
    power = {}
    for c in (0, dtc.CODES - 1):
        a = dtc.T0 + (c * CYCLES + CYCLES - 1) * blocks.PERIOD - 1e-9
        power[c] = cycle_power(t, w["idtc"], vdd, a, a + blocks.PERIOD if c < dtc.CODES - 1
                               else t[-1])
    print(f"t0_ps = {lin['t0'] * 1e12:.2f}")
    print(f"step_ps = {lin['step'] * 1e12:.3f}")
    print(f"range_ps = {lin['range'] * 1e12:.1f}")
    print(f"dnl_max_lsb = {max(abs(x) for x in lin['dnl']):.3f}")
    print(f"dnl_min_signed_lsb = {min(lin['dnl']):.3f}")
    print(f"dnl_max_signed_lsb = {max(lin['dnl']):.3f}")
    print(f"inl_max_lsb = {max(abs(x) for x in lin['inl']):.3f}")
    print(f"inl_max_ps = {max(abs(x) for x in lin['inl']) * lin['step'] * 1e12:.2f}")
    print(f"inl_smooth_ps = {smooth * 1e12:.2f}")
    print(f"inl_rest_ps = {rest * 1e12:.2f}")
    print("monotonic = 1")
    for c in (0, dtc.CODES - 1):
        print(f"power_uw_code{c} = {power[c] * 1e6:.2f}")

    # the sampler's decision point
    for c in (0, dtc.CODES - 1):
        point, res, _ = dtc.early_offset(env, f"early_c{c}", c, delays[c])
        print(f"early_offset_ps_code{c} = {-point * 1e12:.2f}")
        print(f"early_resolution_ps_code{c} = {res * 1e12:.2f}")

    # supply sensitivity and the threshold stage's slope
    ends = [0, dtc.CODES - 1]
    hi, _, _, _, _ = supply_run(env, "supply_hi", vdd + SUPPLY_STEP, ends)
    lo, _, _, _, _ = supply_run(env, "supply_lo", vdd - SUPPLY_STEP, ends)
    nom, tn, t1, rf, settle = supply_run(env, "supply_nom", vdd, ends)
    print(f"settle_ps = {settle * 1e12:.3f}")
    slopes = t1_slopes(tn, t1, rf, vdd, len(ends) + 1)[2:]     # less the run-in's two
    for k, c in enumerate(ends):
        print(f"psr_ps_per_mv_code{c} = {(hi[k] - lo[k]) / (2 * SUPPLY_STEP * 1e3) * 1e12:.4f}")

    # at rest
    text = spicerun.run(env, "static", static_deck(env, "static"))
    rows = spicerun.values(text, "STATIC")
    if [r[0] for r in rows] != [1, 2, 3]:
        raise spicerun.BenchError("static: the three operating points were not all printed")
    print(f"static_na_ref_low = {abs(rows[0][1]) * 1e9:.3f}")
    print(f"static_na_ref_high = {abs(rows[1][1]) * 1e9:.3f}")
    print(f"static_na_en_low = {abs(rows[2][1]) * 1e9:.3f}")
    print(f"dref_en_low_mv = {abs(rows[2][2]) * 1e3:.3f}")

    # random jitter estimate
    for k, c in enumerate(ends):
        sigma_v = noise_sigma(env, c)
        slope = slopes[2 * k + 1]
        print(f"noise_uv_code{c} = {sigma_v * 1e6:.2f}")
        print(f"t1_slope_v_per_ns_code{c} = {slope * 1e-9:.3f}")
        print(f"jitter_fs_code{c} = {sigma_v / slope * 1e15:.1f}")
    print(f"cpu_s = {spicerun.cpu_seconds() - cpu0:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (spicerun.BenchError, ValueError) as error:
        print(f"dtc: {error}", file=sys.stderr)
        sys.exit(1)
