"""acquire bench: the whole metxpll loop on transistors released from its preset in the band that
the logic's search finds, against the model on the same start.

The product's start: pll_ctrl_seq holds PRE high (VCTRL tied to pll_bias's VPRE through pll_lpf's
preset switch, the trim at code 0, every filter unit in) through the bias wait and the binary band
search; then, on one reference clock edge, PRE falls and the trim code of the rule
(logic/pll_ctrl_trim.sv) for the band found is loaded, and the loop must acquire from there, the
oscillator at VPRE in the searched band being up to one band step off N x 50 MHz.

The run, at one corner: every block is measured first (benches/blocks/; nothing is cached
between runs):
  lpf      the filter's R, C1, C2 at each trim code and the preset: VPRE, tau_vpre, r_pre
           (blocks.filter_and_preset)
  bands    every band at VCTRL = VPRE in one tuning deck (blocks.all_bands_runs, the divider's
           front at N = 20, pll_outbuf, pll_bias, the OUT wire and the serializer load: blocks (a));
           for each N of 16..22 the band the logic's search ends on at VPRE (blocks.search_band on
           those frequencies) and the frequency error at the release, f(band, VPRE) / (N x 50 MHz)
           - 1; the run's N is the one with the largest |error| (release_points, worst_n), or
           SIGNOFF_N when set (`--at n=...`, the loop sweep)
  search   the logic's search at VPRE with the divider at that N, then that band at 0.3..1.5 V in
           0.1 V steps (blocks.search_deck_run, as the loop bench: loop.blocks_at); the band it
           finds is the run's (the bands run's is printed beside it where they differ)
  trim     the rule's code for that band and N (blocks.rule_trims: the SystemVerilog in Icarus)
  pump     pll_pfdcp into pll_lpf at that trim: charge a cycle against offset at the lock voltage
           and at VPRE (the model's tables)
Then the whole transistor loop, pll_core (every block its transistor cell, pll_pfdcp as the
configuration gives it: the extraction of its drawing), from its operating point with EN high, the
band's and P's lines tied, PRE high and the trim at code 0: .ic puts VCTRL at VPRE and the inner
node of every filter unit (NZ, NZ0, NZ1, NZ2) at 0 V, so that every unit's capacitor holds VPRE as
under the sequencer's preset. The reference runs free from REF_FIRST (its own phase: no alignment
to FB) through 1 kohm with 150 ps edges (loop.ref_expression), and the detector and pump act on
the preset from its first edge, as they do through the search. The release is the reference edge
PRE_CYCLES after the first: there PRE falls, and the trim lines that the rule's code changes
switch to it, each from a bench source through 1 kohm with a 150 ps raised-cosine edge
(loop.step_expression) whose mid-swing lies one edge time (150 ps) after the reference's, as a
register's output moves after its clock. The run ends half a period after the CYCLES-th
reference edge after the release. Step limit 20 ps, 10 ps where trap's step control stalls
(loop.run_core, the loop bench's); the steps are all at the limit, so the main run's CPU goes with
its length over the limit. A coarser limit does not give the same result (the main deck of the tt
run at N = 20 with the keeper's schematic for pll_pfdcp, `--corner tt --schematic`, rerun with only
the limit changed): 25 ps locked with a spread of 19.1 ps over the last 50 cycles against 0.67 ps
at 20 ps (the error moved by up to 17 ps a cycle in lock); 40 ps locked with VCTRL at 0.6252 V
against 0.6095 V (the tuning runs' lock voltage 0.6099 V), the ring running some 0.4 % slow.
(A solver change gave nothing either: KLU took 72.7 s where the default took 64.8 s on the first
300 ns of that deck.) The bench's CPU at each corner's worst N on the keeper's drawing: 738.5 s
(tt) and 803.3 s (ff) with the machine nearly idle, 962.4 to 1276.7 s (ss, ss_cold, ff_hot, and
ff once) beside other simulations; the block measurements take about 80 s of it.
Then the model's run from the same start (model/tb_step.sv with +trel: the analog models with PRE
high and the trim at code 0 until the release, then PRE low and the rule's code), with the model
parameter file of the blocks measured above (tau_vpre written as 0: VPRE has settled long before
the release), started at the latest instant before the release at which an ideal tri-state
detector fed the transistor run's edges is at rest (pllmeas.pfd_resets), since the model's
detector starts at rest: from VCTRL and C1's voltage (VCTRL - NZ) read from the transistor run
there, the same reference edges, and the oscillator's phase set by the transistor run's next FB
edge (tb_step's start).

Prints (loop run, transistors, unless the name says model):
  locked          1 when the reference-to-feedback phase error stays within a 20 ps band (max -
                  min) over the last HOLD = 50 of the CYCLES = 150 reference cycles after the
                  release, else 0 (the row "acquisition")
  lock_spread_ps  that max - min
  phase_error_ps  the mean phase error over those cycles (positive: feedback lags)
  lock_time_us    from the release edge to the last reference edge whose phase error lies outside
                  the final mean +- 10 ps (after it every error stays inside; pllmeas.settle_time),
                  0 if none: a lock time only where locked = 1
  n, band, trim   the run's N, the band found at VPRE and the rule's code there
  vpre_v          the preset voltage (pll_bias into pll_lpf)
  freq_error_pct  the oscillator's frequency error at the release, f(band, VPRE) / (N x 50 MHz) - 1,
                  signed, from the bands run; freq_error_pct_nN the same for every N of 16..22
                  (each at the band its search finds)
  preset_freq_error_pct  the same error measured in the transistor run itself, from the
                  oscillator's last ten periods before the release
  vctrl_min_v, vctrl_max_v, vctrl_end_v   VCTRL over the whole run and at its end;
  vctrl_release_v VCTRL at the release edge (with any pump packet of that detector cycle on C2:
                  `signoff sim signoff/metxpll.toml acquire --corner ff_hot` on the keeper's
                  drawing, extracted: a down packet set by FB 1.7 ns before held VCTRL 72 mV under
                  VPRE for a few ns there); vc1_release_v  C1's voltage (VCTRL - NZ) there, the charge the
                  preset left in the filter, which the packets hardly move
  div_delay_ps    the divider's delay in the run (oscillator edge to FB edge, median)
  step_retries    reruns at the finer step limit (0 or 1)
  model_locked, model_lock_spread_ps, model_lock_time_us   the same figures of the model's run
  model_max_diff_ps  largest |phase error of the model - of the transistors| over the reference
                  edges from the release on, the difference folded into +-10 ns (a phase: a
                  cycle slipped a step apart counts as that step only)
  cpu_s           this bench's CPU time, its ngspice and Icarus children included
The phase error at each reference edge is the nearest FB edge's time minus the edge's, folded into
one reference period (pllmeas.wrapped_phase_errors: while the loop acquires it may slip cycles).
Writes acquire.csv in $SIGNOFF_DIR: k (reference edges from the release), t from the release,
both phase errors and VCTRL of the transistor run at each edge.
"""

import os
import re
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import blocks  # noqa: E402
import loop  # noqa: E402
import pllmeas  # noqa: E402
import spicerun  # noqa: E402

F_REF = blocks.F_REF
PERIOD = blocks.PERIOD
EDGE = blocks.EDGE
CYCLES = 150             # reference cycles after the release
HOLD = 50                # the last cycles over which lock is judged
BAND = 20e-12            # lock band (max - min of the phase error)
REF_FIRST = 40e-9        # the free-running reference's first edge (mid-swing); the divider's first
                         # edges from the operating point come before it (loop.SETTLED_NS)
PRE_CYCLES = 3           # reference edges under the preset before the release edge
N_BANDS = 20             # the divider's setting in the bands run (as the model bench's all-band run)
MAX_STEPS = loop.MAX_STEPS
NZ_NODES = ("nz", "nz0", "nz1", "nz2")     # pll_lpf's unit inner nodes (its header)
SAVED = ["v(ref)", "v(fb)", "v(xcore.vctrl)", "v(xcore.xlpf.nz)", "v(xcore.vco)"]
MODEL_MARGIN = 20e-12    # the model's first FB edge must come this long after div_delay
SEQ = spicerun.ROOT / "logic" / "pll_ctrl_seq.sv"


def search_limits(path=SEQ):
    """(W, PULL_MAX) of the sequencer (logic/pll_ctrl_seq.sv's localparams): the search's window
    and the counts by which the band found may run fast before calibration fails."""
    text = path.read_text()
    vals = {}
    for name in ("W", "PULL_MAX"):
        m = re.search(rf"localparam\s+int\s+{name}\s*=\s*(\d+)\s*;", text)
        if not m:
            raise spicerun.BenchError(f"{path.name}: no localparam {name}")
        vals[name] = int(m.group(1))
    return vals["W"], vals["PULL_MAX"]


def release_points(f_vpre, limits, ns=blocks.N_ALL):
    """{n: {band, error, fails}} for each N: the band the logic's search ends on at VPRE
    (blocks.search_band on f_vpre, {band: Hz at VPRE}, every code 0..31), the frequency error
    there f / (N x 50 MHz) - 1, and fails: True where the sequencer's calibration fails instead of
    releasing (code 0 slower than the target, or the band found faster by more than
    PULL_MAX / W). ValueError on a missing code or a frequency that is not a positive number."""
    if not isinstance(f_vpre, dict) or sorted(f_vpre) != list(range(32)):
        raise ValueError("release_points: need the frequency of every band 0..31 at VPRE")
    f = {c: pllmeas._scalar(v, f"band {c} at VPRE", positive=True) for c, v in f_vpre.items()}
    w, pull = limits
    out = {}
    for n in ns:
        target = n * F_REF
        code, _ = blocks.search_band(lambda c: f[c], target)
        err = f[code] / target - 1
        fails = f[code] < target or f[code] > target * (1 + pull / w)
        out[n] = {"band": code, "error": err, "fails": fails}
    return out


def worst_n(points):
    """The N of release_points' result with the largest |error| among those that release (the
    smaller N on a tie); ValueError when none releases."""
    errs = {n: p["error"] for n, p in points.items() if not p["fails"]}
    if not errs:
        raise ValueError("worst_n: calibration fails at every N")
    return pllmeas.largest_error(errs)[0]


def bands_at(env, vpre):
    """{band: Hz} of every band at VCTRL = vpre (one tuning deck, the probe level dropped)."""
    runs = blocks.all_bands_runs([round(vpre, 6)], N_BANDS)
    levels, _ = blocks.run_tuning(env, "bands", runs)
    levels = levels[len(runs[0]):]
    f = {}
    for lev in levels:
        if lev["code"] in f:
            raise spicerun.BenchError(f"bands: band {lev['code']} measured twice")
        f[lev["code"]] = lev["f"]
    return f


def release_controls(vdd, trim, t_mid):
    """The deck's lines for PRE and TN2..TN0: PRE from VDD to 0 and each trim line that code 0
    and `trim` set apart from code 0's level to trim's, each a bench source through 1 kohm with a
    150 ps edge whose mid-swing is t_mid; the lines the code leaves alone tied."""
    lines = [f"BPRE pres 0 V={loop.step_expression(vdd, 0.0, t_mid)}", "RPRE pres pre 1k"]
    for i, (a, b) in enumerate(zip(blocks.trim_lines(blocks.TRIM_PRESET), blocks.trim_lines(trim))):
        k = 2 - i
        if a == b:
            lines.append(f"VTN{k} tn{k} 0 {vdd * a:g}")
        else:
            lines += [f"BTN{k} tns{k} 0 V={loop.step_expression(vdd * a, vdd * b, t_mid)}",
                      f"RTN{k} tns{k} tn{k} 1k"]
    return "\n".join(lines)


def model_start(t_ref, t_fb, t_from, t_release, div_delay):
    """The model's start t0: just after (1 ps) the latest reset of an ideal detector fed these
    edges (pllmeas.pfd_resets) in t_from .. t_release (before the release edge), such that the
    next FB edge comes more than div_delay + MODEL_MARGIN after it (tb_step sets the oscillator's
    phase from that edge). ValueError when there is none."""
    resets = pllmeas.pfd_resets(t_ref, t_fb)
    fb = np.asarray(t_fb, dtype=float)
    for r in resets[::-1]:
        if not t_from <= r < t_release - 10e-12:
            continue
        t0 = r + 1e-12
        nxt = fb[fb > t0]
        if nxt.size and nxt[0] - t0 > div_delay + MODEL_MARGIN:
            return float(t0)
    raise ValueError("model_start: no instant before the release at which the detector rests "
                     "and the next FB edge is far enough")


def parse_model_edges(out_text, fbs_text):
    """(t_ref, t_fb) of a tb_step run: the reference edges from its +out lines 'k t_ref t_fb err'
    (k counting up from 0; t_fb and err may be nan) and every FB edge from its +fbs file, one time
    a line, rising. ValueError on a garbled or empty input."""
    refs = []
    for line in out_text.splitlines():
        w = line.split()
        if not w:
            continue
        if len(w) != 4 or w[0] != str(len(refs)):
            raise ValueError(f"model output: {line!r}")
        refs.append(pllmeas._scalar(w[1], "t_ref"))
    fbs = [pllmeas._scalar(w, "t_fb") for w in fbs_text.split()]
    if not refs or not fbs:
        raise ValueError("model output: no reference or no FB edge")
    r, b = np.array(refs), np.array(fbs)
    pllmeas._increasing(r, "t_ref")
    pllmeas._increasing(b, "t_fb")
    return r, b


def judge(times, errors, t_release):
    """(locked, spread, mean, lock time) of CYCLES + 1 phase errors from the release edge on."""
    spread = pllmeas.lock_spread(errors, HOLD)
    mean = float(np.mean(errors[-HOLD:]))
    when = pllmeas.settle_time(times, errors, BAND, t_release, HOLD)
    return (1 if spread <= BAND else 0), spread, mean, when


def model_run(env, b, n, pre, div_delay, wave, refx, fbx, t_release, t_mid):
    """The model's run from the preset: its phase errors at the reference edges from the release
    on (at most CYCLES + 1), as an array."""
    t = wave["time"]
    t0 = model_start(refx, fbx, REF_FIRST - EDGE, t_release, div_delay)
    v2 = float(np.interp(t0, t, wave["v(xcore.vctrl)"]))
    v1 = v2 - float(np.interp(t0, t, wave["v(xcore.xlpf.nz)"]))
    tref0 = float(refx[refx > t0][0] - t0)
    tfb0 = float(fbx[fbx > t0][0] - t0)
    k_rel = int(round((t_release - t0 - tref0) / PERIOD))
    params = env["dir"] / "model_params.txt"
    scalars = {"fref": F_REF, "vdd": env["vdd"], "vpre": pre["vpre"], "r_pre": pre["r_pre"],
               "tau_vpre": 0.0, "vco_start": b["vco_start"], "div_delay": div_delay}
    blocks.write_params(params, [f"model parameters from the acquire bench (benches/acquire.py), "
                                 f"corner {env['corner']}, {env['vdd']:g} V, {env['temp']:g} C, N {n}; "
                                 "tau_vpre 0: VPRE settled before the release"],
                        scalars, {b["code"]: (b["v"], b["f"])}, b["tables"], pre["lpf"])
    blocks.read_params(params.read_text())
    sim = blocks.build_model(env, "tb_step")
    fbs = env["dir"] / "acquire_model_fb.txt"
    out = blocks.run_model(env, sim, "acquire_model", params, {
        "band": b["code"], "n": n, "trim": b["trim"], "v2": f"{v2:.6f}", "v1": f"{v1:.6f}",
        "tref0": f"{tref0:.6e}", "tfb0": f"{tfb0:.6e}", "trel": f"{t_mid - t0:.6e}",
        "cycles": k_rel + CYCLES + 1, "fbs": fbs})
    mref, mfb = parse_model_edges(out, fbs.read_text())
    mref, mfb = mref + t0, mfb + t0
    if abs(mref[k_rel] - t_release) > 5e-12:
        raise ValueError(f"the model's release edge lies {abs(mref[k_rel] - t_release):.3g} s off the run's")
    print(f"acquire: model from {t0 * 1e9:.3f} ns, VCTRL {v2:.4f} V, C1 {v1:.4f} V", file=sys.stderr)
    return pllmeas.wrapped_phase_errors(mref[k_rel:k_rel + CYCLES + 1], mfb, PERIOD)


def main():
    env = spicerun.environment()
    t_cpu = spicerun.cpu_seconds()
    vdd = env["vdd"]
    pre = blocks.filter_and_preset(env, "lpf")
    vpre = pre["vpre"]
    f_vpre = bands_at(env, vpre)
    points = release_points(f_vpre, search_limits())
    for m, p in points.items():
        print(f"acquire: N {m}: band {p['band']} at VPRE {vpre:.4f} V runs {100 * p['error']:+.3f} % "
              f"off{' (calibration fails)' if p['fails'] else ''}", file=sys.stderr)
    n = loop.given_n()
    if n is None:
        n = worst_n(points)
    if points[n]["fails"]:
        raise spicerun.BenchError(f"N {n}: the search at VPRE ends in a calibration failure, "
                                  "not a release")
    b = loop.blocks_at(env, n, pre=pre, pump_vcs=(vpre,))
    code, trim = b["code"], b["trim"]
    if code != points[n]["band"]:
        print(f"acquire: the search deck at N {n} finds band {code}, the bands run "
              f"{points[n]['band']}; the run takes the search deck's", file=sys.stderr)
    f_err = f_vpre[code] / (n * F_REF) - 1
    print(f"acquire: blocks measured in {spicerun.cpu_seconds() - t_cpu:.0f} s CPU", file=sys.stderr)
    print(f"n = {n}")
    print(f"band = {code}")
    print(f"trim = {trim}")
    print(f"vpre_v = {vpre:.4f}")
    print(f"freq_error_pct = {100 * f_err:.3f}")
    for m, p in points.items():
        print(f"freq_error_pct_n{m} = {100 * p['error']:.3f}")
    print(f"vlock_v = {b['vlock']:.4f}")

    # the transistor loop from the preset
    t_release = REF_FIRST + PRE_CYCLES * PERIOD
    t_mid = t_release + EDGE
    stop = t_release + CYCLES * PERIOD + PERIOD / 2
    ref = loop.ref_expression(vdd, 1.0, REF_FIRST)          # no clearing pulse: free-running
    controls = release_controls(vdd, trim, t_mid)
    ic = f".ic v(xcore.vctrl)={vpre:.6f} " + " ".join(f"v(xcore.xlpf.{z})=0" for z in NZ_NODES)
    save = env["dir"] / "main.txt"
    retries = loop.run_core(env, "main", lambda s: loop.core_deck(
        env, "acquire: the loop released from the preset", code, n, trim, vpre, ref, stop, save, s,
        controls=controls, ic=ic, saved=SAVED), list(MAX_STEPS))
    wave = pllmeas.read_wrdata(save, SAVED)
    t, vc = wave["time"], wave["v(xcore.vctrl)"]
    print(f"vctrl_min_v = {float(np.min(vc)):.4f}")
    print(f"vctrl_max_v = {float(np.max(vc)):.4f}")
    print(f"vctrl_end_v = {float(vc[-1]):.4f}")
    print(f"vctrl_release_v = {float(np.interp(t_release, t, vc)):.4f}")
    print(f"vc1_release_v = {float(np.interp(t_release, t, vc - wave['v(xcore.xlpf.nz)'])):.4f}")
    print(f"step_retries = {retries}")
    refx = pllmeas.crossings(t, wave["v(ref)"], vdd / 2, "rise")
    fbx = pllmeas.crossings(t, wave["v(fb)"], vdd / 2, "rise")
    near = np.abs(refx - t_release)
    k0 = int(np.argmin(near))
    if near[k0] > EDGE:
        raise spicerun.BenchError("no reference edge at the release")
    edges = refx[k0:k0 + CYCLES + 1]
    if edges.size != CYCLES + 1:
        raise spicerun.BenchError(f"{edges.size - 1} reference cycles after the release, "
                                  f"{CYCLES} expected")
    vco_edges = pllmeas.crossings(t, wave["v(xcore.vco)"], vdd / 2, "rise")
    last = vco_edges[vco_edges < t_release]
    if last.size < 11:
        raise spicerun.BenchError("the oscillator has fewer than ten periods before the release")
    f_run = 10 / (last[-1] - last[-11])
    print(f"preset_freq_error_pct = {100 * (f_run / (n * F_REF) - 1):.3f}")
    div_delay = float(np.median(blocks.divider_delays(t, wave["v(xcore.vco)"], wave["v(fb)"],
                                                      vdd / 2, t_from=REF_FIRST - EDGE)))
    print(f"div_delay_ps = {div_delay * 1e12:.1f}")
    errors = pllmeas.wrapped_phase_errors(edges, fbx, PERIOD)
    locked, spread, mean, when = judge(edges, errors, edges[0])
    print(f"locked = {locked}")
    print(f"lock_spread_ps = {spread * 1e12:.2f}")
    print(f"phase_error_ps = {mean * 1e12:.2f}")
    print(f"lock_time_us = {when * 1e6:.4f}")

    failure, e_model = None, None
    try:
        e_model = model_run(env, b, n, pre, div_delay, wave, refx, fbx, edges[0], t_mid)
        if e_model.size != CYCLES + 1:
            raise ValueError(f"the model gave {e_model.size} of {CYCLES + 1} edges")
        m_locked, m_spread, _, m_when = judge(edges, e_model, edges[0])
        print(f"model_locked = {m_locked}")
        print(f"model_lock_spread_ps = {m_spread * 1e12:.2f}")
        print(f"model_lock_time_us = {m_when * 1e6:.4f}")
        print(f"model_max_diff_ps = {pllmeas.wrapped_difference(e_model, errors, PERIOD) * 1e12:.1f}")
    except (spicerun.BenchError, ValueError) as error:
        failure = f"model: {error}"
    with open(env["dir"] / "acquire.csv", "w") as fh:
        fh.write("k,t_s,phase_error_transistors_s,phase_error_model_s,vctrl_v\n")
        for j in range(edges.size):
            em = f"{e_model[j]:.6e}" if e_model is not None and j < e_model.size else ""
            fh.write(f"{j},{edges[j] - edges[0]:.6e},{errors[j]:.6e},{em},"
                     f"{float(np.interp(edges[j], t, vc)):.5f}\n")
    print(f"cpu_s = {spicerun.cpu_seconds() - t_cpu:.1f}")
    if failure:
        raise spicerun.BenchError(failure)


if __name__ == "__main__":
    try:
        main()
    except (spicerun.BenchError, ValueError) as error:
        print(f"acquire: {error}", file=sys.stderr)
        sys.exit(1)
