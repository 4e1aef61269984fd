"""loop bench: the whole metxpll loop on transistors after a reference phase step, against the model.

The run, at one corner and one N: the corner's hardest N (HARDEST: tt 20, ss 19, ff 22, ss_cold
21, ff_hot 16), or SIGNOFF_N when set (`--at n=...`, the loop sweep). Every block is measured first (benches/blocks/, as the model
bench does; nothing is cached between runs):
  lpf     the filter's R, C1, C2 at each trim code and the preset: pll_bias's VPRE, tau_vpre and
          r_pre
  search  the logic's binary band search at the measured VPRE (five transients of pll_vco with its
          real loads: pll_div's front at N (blocks (a)), pll_outbuf with pll_bias, 5 fF of wire,
          40 fF on OUTP and OUTN;
          a bit is kept while the oscillator still runs at or above N x 50 MHz), then that band at
          0.3 to 1.5 V in 0.1 V steps; the lock voltage and Kvco are interpolated there
  trim    the loop-gain trim the logic's own rule (logic/pll_ctrl_trim.sv, in Icarus:
          blocks.rule_trims) picks for that band and N
  pump    pll_pfdcp into pll_lpf at that trim, preset at the lock voltage: charge per cycle
          against offset within +-3 ns, FB a pulse of its high time in the search's run at the
          grid level nearest the lock voltage (blocks.fb_high_time; the pump gain is the slope at
          its rising zero)
Then the whole transistor loop, pll_core (every block its transistor cell; no logic acts: EN high,
PRE low, the band, P and the trim lines tied), started at the lock voltage from its operating
point: .ic puts VCTRL at the lock voltage and the filter's inner node NZ (between C1 and the
resistor) at 0 V for the operating point, so that C1 holds the lock voltage, and the ring starts
from it. (Until the band bank's off plates were tied, this start left the off plates at other
voltages than the tuning runs' and the oscillator ran 0.7 % (tt) and 1.7 % (ss) slower than its
tuning points, so the run started from zero node voltages with EN rising; design note on the
band bank's floating plates. vco_scale below checks the start.)
  probe   REF silent: tells where the feedback edges fall (t_f0, t_f1: the first two after 40 ns)
          and gives the divider's delay (oscillator edge to FB edge) in the loop
  main    identical until t_f0 + 2 ns, where one reference edge clears the detector's pending down
          state (the first FB edge of the run set it); the periodic 50 MHz reference then starts
          STEP = 2 ns before t_f1 (the reference leads: a phase step of 2 ns) and runs CYCLES
          cycles. REF comes through 1 kohm from a source with 150 ps edges (raised cosines, given
          as a formula of time: see ref_expression); OUTP and OUTN each drive 40 fF. Step limit
          20 ps (1000 steps a reference period), rerun with 10 ps where trap's step control stalls
          (as run_stepped does). Both runs keep only the vectors they write.
Then the model's phase-step run (the model parameter file from the figures above, band and N of
this run, VCTRL and C1's voltage (VCTRL - NZ) read from the main run 1 ns before the periodic
reference's first edge,
the main run's feedback edge that pairs with that reference edge, the same reference edges).

Prints (loop run, transistors; the model's figure says so):
  locked          1 when over the last 50 reference cycles the reference-to-feedback phase error
                  stays within a 20 ps band (max - min), else 0
  lock_spread_ps  that max - min
  phase_error_ps  mean phase error over those cycles (positive: feedback lags)
  settle_us       time from the periodic reference's first edge to the last cycle whose error lies
                  outside final +- 10 ps
  spur_dbc        reference spur of the differential output, from its edge times (last 50 cycles)
  duty_pct        duty cycle of OUTP - OUTN (last 50 cycles)
  power_mw        mean supply power over the last 50 cycles, everything included
  power_BLOCK_mw  the same for each block (pfdcp, vco, div, bias, buf), each block's VDD pin
                  through a 0 V ammeter of the bench (metered_core; pll_lpf draws nothing from
                  VDD); power_blocks_sum_mw their sum, which is power_mw
  out_swing_diff_pp_v, out_cm_v, out_rise_ps, out_fall_ps
                  the output into the serializer load over the same cycles: OUTP - OUTN's
                  peak-to-peak swing (mean over cycles), the common mode (OUTP + OUTN) / 2
                  (time average), and its 20-80 % rise and fall times (pllmeas.output_levels; the
                  edges interpolated between the run's time points, 20 ps apart at most)
  band, n         the searched band and this run's N;  f_out_mhz  output frequency in lock;
  trim            the trim the rule picks (the loop runs with it);  lpf_r_kohm, lpf_c1_pf,
                  lpf_c2_pf  the filter measured at that trim
  vctrl_v         control voltage at the end;  vlock_v, kvco_mhz_per_v, icp_ua  the block figures
  model_error_pct largest |phase error of the model - of the transistors| over the response, % of
                  the step (model against transistors)
  vco_scale       the oscillator's frequency in the probe run just before the reference starts
                  over its tuning points' at the same VCTRL (a check of the start: the loop starts
                  from its operating point, the tuning runs from EN rising)
  cpu_s           this bench's CPU time, its ngspice and Icarus children included
and writes phase_error.csv (k, t from the reference's first edge, both errors) in $SIGNOFF_DIR.
"""

import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import blocks  # noqa: E402
import pllmeas  # noqa: E402
import spicerun  # noqa: E402

F_REF = blocks.F_REF
PERIOD = blocks.PERIOD
EDGE = blocks.EDGE
# Each corner's hardest N: the one whose lock point (the band the logic's search finds at VPRE, at
# the trim its rule picks) has the lowest crossover of that corner, the slowest to settle after
# the step, which is what the lock test reads: the model bench at the five corners (sign-off run
# of `.ci/run` on a clean clone, fixed-zero filter; cold starts' bands, lockpoints.csv), crossover
# there 2.40 (tt, N 20, band 11, 0.609 V), 1.60 (ss, N 19, band 6, 0.594 V), 3.41 (ff, N 22, band
# 17, 0.882 V), 2.52 (ss_cold, N 21, band 3, 0.656 V) and 2.33 MHz (ff_hot, N 16, band 31,
# 0.921 V); the other N of each corner lie within 1.02x (ff_hot) to 1.33x (ss) above. Lowest loop
# gain of all: ss, then ff_hot. The highest crossover of each corner (the least phase margin) is
# run by the loop sweep (make loop-sweep: every N at every corner).
# The process's entry serves a corner not named here.
HARDEST = {"tt": 20, "ss": 19, "ff": 22, "ss_cold": 21, "ff_hot": 16}
STEP = 2e-9              # the reference leads the next feedback edge by this at its start
CYCLES = 100             # reference cycles of the main run
HOLD = 50                # cycles over which lock, spur, duty and power are judged
BAND = 20e-12            # lock band (max - min of the phase error)
PROBE_NS = 85            # length of the probe run
SETTLED_NS = 40          # feedback edges before this may come from the divider's start
# 20 ps divides the reference period (1000 steps): in lock REF and FB cross mid-swing at one place
# in the step grid every cycle (21.0 ps, which does not, gave 0.8 ps rms of cycle-to-cycle noise
# in the phase error: tt run of the bench)
MAX_STEPS = ("20p", "10p")
GRID = tuple(round(0.3 + 0.1 * k, 3) for k in range(13))
T_LEAD = 1e-9            # the model starts this long before the periodic reference's first edge
# pll_core's blocks on the supply, each measured through a 0 V ammeter of the bench (metered_core)
METERED = ("xpfdcp", "xvco", "xdiv", "xbias", "xbuf")
SAVED = ["v(ref)", "v(fb)", "v(outp)", "v(outn)", "i(vdd)", "v(xcore.vctrl)", "v(xcore.xlpf.nz)",
         "v(xcore.vco)"] + [f"i(v.xcore.vm_{inst})" for inst in METERED]


def given_n():
    """SIGNOFF_N (`--at n=...`) as an N of 16..22, or None when it is not set."""
    given = os.environ.get("SIGNOFF_N")
    if not given:
        return None
    try:
        n = int(float(given))
    except ValueError:
        raise spicerun.BenchError(f"SIGNOFF_N = {given!r} is not a number") from None
    if float(given) != n or n not in blocks.N_ALL:
        raise spicerun.BenchError(f"SIGNOFF_N = {given!r} is not an N of 16..22")
    return n


def choose_n(env):
    """SIGNOFF_N if set, else the corner's hardest N (by corner name, then by process)."""
    n = given_n()
    if n is not None:
        return n
    for key in (env["corner"], os.environ.get("SIGNOFF_PROCESS", "")):
        if key in HARDEST:
            return HARDEST[key]
    raise spicerun.BenchError(f"no hardest N for corner {env['corner']!r}; set SIGNOFF_N")


def metered_core(env):
    """analog/pll_core.spice with each block's VDD pin on a node of its own, joined to VDD through
    a 0 V source Vm_INSTANCE (an ammeter of the bench, not of the circuit: the same circuit, one
    more branch equation a block), written into the run folder; returns its path. Every instance of
    METERED must have a VDD pin, and every instance with one must be in METERED."""
    src = (spicerun.ROOT / "analog" / "pll_core.spice").read_text().splitlines()
    out, inside, seen = [], False, []
    for line in src:
        words = line.split()
        if words and words[0].lower() == ".subckt" and words[1].lower() == "pll_core":
            inside = True
        elif words and words[0].lower() == ".ends":
            inside = False
        elif inside and words and words[0][0] in "xX" and "VDD" in words[1:-1]:
            inst = words[0].lower()
            if inst not in METERED:
                raise spicerun.BenchError(f"metered_core: {inst} draws on VDD and has no ammeter")
            nodes = [f"VDD_{inst}" if w == "VDD" else w for w in words[1:-1]]
            out.append(f"Vm_{inst} VDD VDD_{inst} 0")
            line = " ".join([words[0]] + nodes + [words[-1]])
            seen.append(inst)
        out.append(line)
    if sorted(seen) != sorted(METERED):
        raise spicerun.BenchError(f"metered_core: found {seen} in pll_core, expected {list(METERED)}")
    path = env["dir"] / "pll_core_metered.spice"
    path.write_text("* generated by benches/loop.py from analog/pll_core.spice: a 0 V ammeter in each "
                    "block's VDD\n" + "\n".join(out) + "\n")
    return path


def core_deck(env, title, code, n, trim, vlock, ref_expr, stop, save, max_step, controls=None,
              ic=None, saved=SAVED):
    """The deck of a pll_core run (metered_core) with the band's and P's lines tied, EN high and
    REF from ref_expr through 1 kohm. controls: the lines that drive PRE and the trim lines TN2..TN0
    (default: PRE at 0 V and the trim lines tied at trim's levels); ic: the .ic line (default:
    VCTRL at vlock and the filter's inner node NZ at 0 V); saved: the vectors kept and written."""
    vdd = env["vdd"]
    band = "\n".join(f"VB{4 - i} b{4 - i} 0 {vdd * b}" for i, b in enumerate(blocks.band_bits(code)))
    vpre = ""
    if controls is None:
        vpre = "VPRE pre 0 0\n"
        controls = "\n".join(f"VTN{2 - i} tn{2 - i} 0 {vdd * b:g}"
                              for i, b in enumerate(blocks.trim_lines(trim)))
    if ic is None:
        ic = f".ic v(xcore.vctrl)={vlock:.6f} v(xcore.xlpf.nz)=0"
    pset = "\n".join(f"VP{3 - i} p{3 - i} 0 {vdd * b}" for i, b in enumerate(blocks.p_bits(n)))
    return f"""{title}
{spicerun.includes(env, parents=("pll_div",))}
.include "{metered_core(env)}"
VDD vdd 0 {vdd}
VEN en 0 {vdd}
{vpre}BREF refs 0 V={ref_expr}
RREF refs ref 1k
{band}
{pset}
{controls}
Xcore ref en pre b4 b3 b2 b1 b0 p3 p2 p1 p0 fb outp outn tn2 tn1 tn0 0 vdd 0 pll_core
* the serializer's load
CLP outp 0 40f
CLN outn 0 40f
{ic}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* 15 digits: with 8, two time points a few fs apart print as one
set numdgt=15
* only what wrdata writes is kept (less to store a time point; the same solution)
save {' '.join(saved)}
tran 5p {stop:.6e} 0 {max_step}
wrdata {save} {' '.join(saved)}
quit
.endc
.end
"""


def _smooth(x):
    """0 to 1 over x in -EDGE/2..EDGE/2 as a raised cosine (flat ends: no corner anywhere)."""
    return f"(0.5*(1+sin({np.pi:.15f}*max(-0.5,min(0.5,({x})/{EDGE:.6e})))))"


def step_expression(v0, v1, t_mid):
    """A source's voltage as an expression of time: v0, then one 150 ps raised-cosine edge whose
    mid-swing falls at t_mid, then v1 (a formula, no breakpoint: see ref_expression)."""
    return f"({v0:.6g}+({v1 - v0:.6g})*{_smooth(f'time-{t_mid:.12e}')})"


def ref_expression(vdd, t_clear, start):
    """The reference source's voltage as an expression of time: one pulse of half a period whose
    rising edge reaches mid-swing at t_clear, then a periodic clock whose rising edges reach
    mid-swing at start + k PERIOD; every edge 150 ps from rail to rail, a raised cosine. As a
    formula it has no breakpoints: with a PWL source (straight or raised-cosine segments), trap's
    step control stalled at a segment's corner with a 20 ps step limit (design note: the loop
    bench's reference source)."""
    p = f"((time-{start:.12e}+{PERIOD / 4:.6e})-{PERIOD:.6e}*floor((time-{start:.12e}+{PERIOD / 4:.6e})/{PERIOD:.6e})-{PERIOD / 4:.6e})"
    clear = f"{_smooth(f'time-{t_clear:.12e}')}*{_smooth(f'{t_clear + PERIOD / 2:.12e}-time')}"
    clock = f"{_smooth(f'time-{start - PERIOD / 4:.12e}')}*{_smooth(p)}*{_smooth(f'{PERIOD / 2:.6e}-{p}')}"
    return f"{vdd:.6g}*({clear}+{clock})"


BENIGN = "Warning: Dynamic gmin stepping failed"


def run_core(env, name, make_deck, steps):
    """spicerun.run_stepped, except that ngspice's warning that its dynamic gmin stepping failed
    on the way to the operating point (source stepping then converged: ff at 85 C) does not void
    the run; any other line that spicerun counts as fatal still does. Returns the retries."""
    for k, step in enumerate(steps):
        tag = name if k == 0 else f"{name}_step{step}"
        try:
            spicerun.run(env, tag, make_deck(step))
            return k
        except spicerun.BenchError as error:
            log = env["dir"] / f"{tag}.log"
            if BENIGN in str(error) and log.is_file():
                rest = "\n".join(l for l in log.read_text().splitlines() if BENIGN not in l)
                if not spicerun.FATAL.search(rest):
                    print(f"loop: {tag}: {BENIGN.lower()}; source stepping found the operating point",
                          file=sys.stderr)
                    return k
                error = spicerun.BenchError(f"ngspice on {tag}.sp: "
                                            f"{spicerun.FATAL.search(rest).group(0).strip()}")
            if "timestep too small" not in str(error).lower() or k == len(steps) - 1:
                raise error
            print(f"{name}: stalled with a {step} step limit; rerun with {steps[k + 1]}", file=sys.stderr)


def simulate(env, name, code, n, trim, vlock, t_clear, start, stop):
    """A run of pll_core; t_clear and start as ref_expression takes them (the probe passes times
    past its end: the reference stays at 0 V)."""
    ref = ref_expression(env["vdd"], t_clear, start)
    save = env["dir"] / f"{name}.txt"
    retries = run_core(env, name, lambda s: core_deck(env, f"loop: {name}", code, n, trim, vlock,
                                                      ref, stop, save, s), list(MAX_STEPS))
    return pllmeas.read_wrdata(save, SAVED), retries


def blocks_at(env, n, pre=None, pump_vcs=()):
    """The block figures of this run: dict. pre: filter_and_preset's figures when already
    measured; pump_vcs: control voltages at which the pump's table is measured besides the lock
    voltage (tables holds them all; icp and zero are the lock voltage's)."""
    if pre is None:
        pre = blocks.filter_and_preset(env, "lpf")
    code, trials, levels, waves = blocks.search_deck_run(env, "search", pre["vpre"], n, GRID)
    for trial, f, kept in trials:
        print(f"loop: search: band {trial} at VPRE {pre['vpre']:.3f} V runs at {f / 1e6:.1f} MHz"
              f"{' (kept)' if kept else ''}", file=sys.stderr)
    tune = blocks.curves(levels)
    v, f = tune[code]
    target = n * F_REF
    if not f[0] <= target <= f[-1]:
        raise spicerun.BenchError(f"the searched band {code} runs at {f[0] / 1e6:.1f}.."
                                  f"{f[-1] / 1e6:.1f} MHz over 0.3..1.5 V: it does not hold "
                                  f"{target / 1e6:g} MHz")
    vlock, kvco = blocks.lock_point(v, f, target)
    trim = blocks.rule_trims(env, [(code, n)])[(code, n)]
    # FB's high time at the lock point: the grid level nearest the lock voltage (the search's
    # five trial runs come first, then one run a grid level)
    if len(waves) != 5 + len(levels):
        raise spicerun.BenchError(f"the search gave {len(waves)} runs for 5 trials and {len(levels)} levels")
    near = min(range(len(levels)), key=lambda k: abs(levels[k]["vc"] - vlock))
    vcs = sorted({round(vlock, 4)} | {round(float(v), 4) for v in pump_vcs})
    tables, pump_retries = blocks.pump_tables(env, "pump", vcs, trim=trim,
                                              fb_high=blocks.fb_high_time(env, [waves[5 + near]]))
    zero, icp = blocks.pump_gain(*tables[round(vlock, 4)])
    return {"pre": pre, "code": code, "trim": trim, "v": v, "f": f, "vlock": vlock, "kvco": kvco,
            "tables": tables, "icp": icp, "zero": zero, "vco_start": blocks.vco_start(env, waves)}


def model_response(env, b, n, div_delay, v2, v1, tfb0, tref0):
    """The model's phase-step run: its errors per reference edge."""
    params = env["dir"] / "model_params.txt"
    pre = b["pre"]
    scalars = {"fref": F_REF, "vdd": env["vdd"], "vpre": pre["vpre"], "r_pre": pre["r_pre"],
               "tau_vpre": pre["tau_vpre"], "vco_start": b["vco_start"], "div_delay": div_delay}
    blocks.write_params(params, [f"model parameters from the loop bench (benches/loop.py), corner "
                                 f"{env['corner']}, {env['vdd']:g} V, {env['temp']:g} C, N {n}, "
                                 "schematic"], scalars, {b["code"]: (b["v"], b["f"])}, b["tables"],
                        pre["lpf"])
    blocks.read_params(params.read_text())
    sim = blocks.build_model(env, "tb_step")
    text = blocks.run_model(env, sim, "step", params, {
        "band": b["code"], "n": n, "trim": b["trim"], "v2": f"{v2:.6f}", "v1": f"{v1:.6f}", "tfb0": f"{tfb0:.6e}",
        "tref0": f"{tref0:.6e}", "step": f"{tfb0 - tref0:.6e}", "cycles": CYCLES})
    return blocks.parse_step(text)


def main():
    env = spicerun.environment()
    t_cpu = spicerun.cpu_seconds()
    vdd = env["vdd"]
    n = choose_n(env)
    b = blocks_at(env, n)
    code, vlock, trim = b["code"], b["vlock"], b["trim"]
    print(f"loop: blocks measured in {spicerun.cpu_seconds() - t_cpu:.0f} s CPU", file=sys.stderr)

    probe, r_probe = simulate(env, "probe", code, n, trim, vlock, 1.0, 1.0, PROBE_NS * 1e-9)
    tp = probe["time"]
    fb = pllmeas.crossings(tp, probe["v(fb)"], vdd / 2, "rise")
    fb = fb[fb > SETTLED_NS * 1e-9]
    if len(fb) < 2:
        raise spicerun.BenchError("the probe run gave fewer than two settled feedback edges")
    t_f0, t_f1 = fb[0], fb[1]
    div_delay = float(np.median(blocks.divider_delays(tp, probe["v(xcore.vco)"], probe["v(fb)"],
                                                      vdd / 2, t_from=SETTLED_NS * 1e-9)))
    start = t_f1 - STEP                        # mid-swing of the periodic reference's first edge
    stop = start + CYCLES * PERIOD + 2e-9
    wave, r_main = simulate(env, "main", code, n, trim, vlock, t_f0 + 2e-9, start, stop)
    t = wave["time"]
    refx = pllmeas.crossings(t, wave["v(ref)"], vdd / 2, "rise")
    fbx = pllmeas.crossings(t, wave["v(fb)"], vdd / 2, "rise")
    refx = refx[refx > start - PERIOD / 4]     # the periodic reference only
    fbx = fbx[fbx > start - PERIOD / 2]
    times, errors = pllmeas.phase_errors(refx, fbx, PERIOD)
    if abs(times[0] - refx[0]) > 1e-12:
        raise spicerun.BenchError("the periodic reference's first edge found no feedback edge")
    spread = pllmeas.lock_spread(errors, HOLD)
    settle = pllmeas.settle_time(times, errors, BAND, refx[0], HOLD)
    t_hold = times[-HOLD]
    hold = t >= t_hold
    diff = wave["v(outp)"] - wave["v(outn)"]
    out_edges = pllmeas.crossings(t[hold], diff[hold], 0.0, "rise")
    spur = pllmeas.spur_dbc(out_edges, F_REF)
    duty = pllmeas.duty_pct(t[hold], diff[hold], 0.0)
    t_end = t[-1]
    power = pllmeas.integrate(t, -wave["i(vdd)"] * vdd, t_hold, t_end) / (t_end - t_hold)
    block_mw = {inst: pllmeas.integrate(t, wave[f"i(v.xcore.vm_{inst})"] * vdd, t_hold, t_end)
                / (t_end - t_hold) * 1e3 for inst in METERED}
    edge_from = t >= t_hold - 2e-9                 # the first cycle's rising edge starts before t_hold
    out = pllmeas.output_levels(t[edge_from], wave["v(outp)"][edge_from], wave["v(outn)"][edge_from])
    f_out = (len(out_edges) - 1) / (out_edges[-1] - out_edges[0])
    print(f"band = {code}")
    print(f"n = {n}")
    print(f"trim = {trim}")
    r_t, c1_t, c2_t = b["pre"]["lpf"][trim]
    print(f"lpf_r_kohm = {r_t / 1e3:.3f}")
    print(f"lpf_c1_pf = {c1_t * 1e12:.4f}")
    print(f"lpf_c2_pf = {c2_t * 1e12:.4f}")
    print(f"locked = {1 if spread <= BAND else 0}")
    print(f"lock_spread_ps = {spread * 1e12:.2f}")
    print(f"phase_error_ps = {float(np.mean(errors[-HOLD:])) * 1e12:.2f}")
    print(f"settle_us = {settle * 1e6:.4f}")
    print(f"spur_dbc = {spur:.2f}")
    print(f"duty_pct = {duty:.2f}")
    print(f"power_mw = {power * 1e3:.3f}")
    print(f"f_out_mhz = {f_out / 1e6:.2f}")
    for inst in METERED:
        print(f"power_{inst[1:]}_mw = {block_mw[inst]:.4f}")
    print(f"power_blocks_sum_mw = {sum(block_mw.values()):.4f}")
    print(f"out_swing_diff_pp_v = {out['swing_pp']:.4f}")
    print(f"out_cm_v = {out['cm']:.4f}")
    print(f"out_rise_ps = {out['rise'] * 1e12:.1f}")
    print(f"out_fall_ps = {out['fall'] * 1e12:.1f}")
    print(f"vctrl_v = {float(wave['v(xcore.vctrl)'][-1]):.4f}")
    print(f"vlock_v = {vlock:.4f}")
    print(f"kvco_mhz_per_v = {b['kvco'] / 1e6:.2f}")
    print(f"icp_ua = {b['icp'] * 1e6:.3f}")
    print(f"div_delay_ps = {div_delay * 1e12:.1f}")
    print(f"step_retries = {r_probe + r_main}")

    t0 = refx[0] - T_LEAD
    v2 = float(np.interp(t0, t, wave["v(xcore.vctrl)"]))
    v1 = v2 - float(np.interp(t0, t, wave["v(xcore.xlpf.nz)"]))     # C1's voltage, VCTRL - NZ
    # The model starts from the main run itself: VCTRL and C1's voltage at t0, the periodic
    # reference's first edge, and the feedback edge that pairs with it (errors[0] after it). That
    # feedback edge has felt the first up pulse for the 2 ns before it (a VCTRL change of a few
    # mV, under 1 ps of phase), which the model then applies once more: a negligible double count.
    tfb0, tref0 = refx[0] + errors[0] - t0, refx[0] - t0
    # The oscillator's frequency in the loop before the reference starts, against its tuning
    # points at the same VCTRL: the loop starts from its operating point and the tuning runs from
    # EN rising, and this ratio, printed, shows that the two agree (with the bank's off plates
    # floating they did not: 0.993 at tt, design note on the band bank's floating plates).
    vp = pllmeas.crossings(tp, probe["v(xcore.vco)"], vdd / 2, "rise")
    win = vp[(vp > t0 - 10e-9) & (vp < t0)]
    if win.size < 4:
        raise spicerun.BenchError("the probe run has too few oscillator edges before the reference")
    f_probe = (win.size - 1) / (win[-1] - win[0])
    sel = (tp >= win[0]) & (tp <= win[-1])
    vco_scale = f_probe / blocks.interp_f(b["v"], b["f"], float(np.mean(probe["v(xcore.vctrl)"][sel])))
    print(f"vco_scale = {vco_scale:.5f}")
    failure = None
    e_model = None
    try:
        k, _, _, e_model = model_response(env, b, n, div_delay, v2, v1, tfb0, tref0)
        err_pct = blocks.model_error_pct(e_model, errors, tfb0 - tref0)
        print(f"model_error_pct = {err_pct:.2f}")
    except (spicerun.BenchError, ValueError) as error:
        failure = f"model: {error}"
    rows = len(errors) if e_model is None else min(len(errors), len(e_model))
    with open(env["dir"] / "phase_error.csv", "w") as fh:
        fh.write("k,t_s,phase_error_transistors_s,phase_error_model_s\n")
        for j in range(len(errors)):
            em = f"{e_model[j]:.6e}" if e_model is not None and j < len(e_model) else ""
            fh.write(f"{j},{times[j] - refx[0]:.6e},{errors[j]:.6e},{em}\n")
    print(f"cpu_s = {spicerun.cpu_seconds() - t_cpu:.1f}")
    if rows < len(errors):
        print(f"loop: the model gave {rows} of {len(errors)} edges", file=sys.stderr)
    if failure:
        raise spicerun.BenchError(failure)


if __name__ == "__main__":
    try:
        main()
    except (spicerun.BenchError, ValueError) as error:
        print(f"loop: {error}", file=sys.stderr)
        sys.exit(1)
