"""loop bench: the whole metxpll loop on transistors, started as the product starts it (from the
preset, in the band the logic's search finds, released in phase on a reference edge), locked over
reference cycles 75 to 125 after the release, then a reference phase step and the model's
comparison on its response.

The run, at one corner and one N. Every block is measured first (benches/blocks/; nothing is
cached between runs):
  lpf      the filter's R, C1, C2 at each trim code and the preset: pll_bias's VPRE, tau_vpre and
           r_pre, and VPRE with PSTEP high, vpre_lo (blocks.filter_and_preset)
  bands    every band at VCTRL = VPRE in one tuning deck (blocks.all_bands_runs; pll_vco with its
           real loads, pll_div's front at N = 20: blocks (a)); for each N of 16..22 the band the
           logic's search ends on at VPRE (blocks.search_band on those frequencies: the binary
           search, then the nearer of c and c + 1) and the frequency error it leaves at the
           release, f(band, VPRE) / (N x 50 MHz) - 1 (release_points). The run's N is the one with
           the largest |error| among those that release (worst_n), or SIGNOFF_N when set (`--at
           n=...`, the loop sweep); an N whose search ends in a calibration failure is an error
  search   the logic's search at VPRE with the divider at that N (blocks.search_deck_run: the five
           binary steps, code 0's or c + 1's step, the decisions in the deck), then that band at
           0.3 to 1.5 V in 0.1 V steps; the lock voltage and Kvco are interpolated there; the band
           it finds is the run's (the bands run's is printed beside it where they differ)
  trim     the rule's code for that band and N (logic/pll_ctrl_trim.sv in Icarus: blocks.rule_trims)
  restart  the hold cell's setup window in that band at VPRE (blocks.restart_setup: HOLD's fall swept
           over an oscillator period), the release model's restart_setup
  pump     pll_pfdcp into pll_lpf at that trim: charge a cycle against offset within +-3 ns at the
           lock voltage and at VPRE (the model's tables), FB a pulse of its high time in the
           search's run at the grid level nearest the lock voltage (blocks.fb_high_time)
Then the whole transistor loop, pll_core (every block its transistor cell, pll_pfdcp as the
configuration gives it: the extraction of its drawing), from its operating point under the preset:
EN high, the band's and P's lines tied, PRE high, HOLD low and the trim at code 0; .ic puts VCTRL
at VPRE and the inner node of every filter unit (NZ, NZ0, NZ1, NZ2) at 0 V, so that every unit's
capacitor holds VPRE as under the sequencer's preset, and pll_div's P register at the word
(register_ic), as EN low before every start in the product leaves it. The reference runs free (its own phase: no
alignment to FB) through 1 kohm with 150 ps raised-cosine edges (ref_expression) from its first
edge at REF_FIRST; HOLD rises 150 ps after that edge (a register's output), and on the reference
edge HOLD_CYCLES periods later (the sequencer's localparam, logic/pll_ctrl_seq.sv: 2), the
release, PRE and HOLD fall and the trim lines that the rule's code changes switch to it, each from
a bench source through 1 kohm with a 150 ps edge whose mid-swing lies 150 ps after the
reference's (release_controls), as pll_ctrl's registers move after their clock.
HOLD high stops pll_div just after its next FB rising edge and holds the
detector reset; HOLD falling restarts the divider with the oscillator's next whole cycle and
enables the detector just after the release's edge, so that the first pairing is the first FB
edge with the reference edge next to it (the release in phase). REF_FIRST = 10 ns keeps the
start short and sound: the ring runs from the operating point by then, and the divider's first FB
edge, which the hold stops it after, comes 12 ns or more inside the hold (REF_FIRST's comment;
hold_fb_edges counts them, and none is an error). After the release
edge k = 0, reference edge k at k periods: lock, spur, duty and power are read over reference
cycles 75 to 125 (WINDOW: the phase errors at edges 76..125, the others over the time from edge 75
to edge 125); then the reference takes a phase step of STEP = 2 ns between edges 125 and 126 (it
leads: every later edge comes 2 ns early, built into ref_expression's formula, which has no
breakpoint), and the run goes on for STEP_CYCLES = 50 cycles (to a quarter period after edge
175). Step limit 20 ps (1000 steps a reference period; 25 ps and coarser moved the figures, and 25
ps took only a tenth less CPU, its Newton iterations a point rising from 4.79 to 5.27 on the first
500 ns of the ff deck: design notes on signoff CPU and the loop's time step), 10 ps where trap's
step control stalls (spicerun.run_stepped);
the steps are all at the limit, so the run's CPU goes with its length; the run keeps only the
vectors it writes (SAVED).
CPU (`make loop-sweep JOBS=7` on a clean copy of d543087, every N at the five corners, seven runs
at once on the 8-core machine; docs/loop-sweep.md has each run's): 1406 to 1464 s a run at tt,
1177 to 1223 at ss, 1532 to 1641 at ff, 1474 to 1499 at ss_cold, 1344 to 1430 at ff_hot. The main
run is 177660 time points at the 20 ps limit, 4.1 (ss) to 4.8 (ff) Newton iterations each: 1092
to 1500 s, three quarters of it the devices' load (1626 equations; pll_divhold's 33 devices about
a tenth of the core's); the blocks 71 to 140 s (the filter and preset 5 to 34, every band at VPRE
27 to 50, the search deck at N and the band's tuning 22 to 42, the trim rule and the pump tables
16 to 30); the measures and the Icarus runs 2 to 5 s. With two or three runs at once the same
bench took 988 to 1152 s (on f4af1bf, with the 50-device hold cell): the machine's load moves a
run's CPU by a third.
Cut against the two benches this one replaces (the loop bench from the lock voltage and the
acquire bench, 640 to 1011 and 738 to 1240 s a corner): one transistor run a corner (177660
points against 103k + 155.5k), the preset's start 50 ns against 100 (REF_FIRST 10 ns against 40,
two cycles of hold against three under the preset: 2500 points), 50 cycles after the step
against 100, no probe run (35 s) and one set of block measurements. Measured and left: keeping 5
vectors for 13 changes nothing (the analysis over the devices' evaluation 1.355 and 1.356 against
1.361 and 1.354 in two pairs of 400 ns runs); the four control sources' formulas cost 3.2 % of a
300 ns deck against constant sources and the reference's 2.6 % of its device time against a
PULSE source (which stalled trap at a corner), so sharing their edges through linear sources would
save some 2 %; KLU for Sparse 1.3 took 3.6 % less on a 600 ns cut of the tt deck (the matrix is a
tenth of the time); not taken.
With pll_dtc and pll_pden in the core (39ae184, `signoff sim signoff/metxpll.toml loop --corner tt`,
this machine beside other work): 3670.0 CPU-s, the main run 3296.7 s on 2969 equations, still
177660 points at the 20 ps limit and 4.3 iterations a point; the two cells' 116 MOSFETs make each
iteration dearer, not the steps smaller, and the DTC's table took 233.3 s. The bench now measures
the DTC's code 0 alone (abd9127 with that change, tt, on a machine 2.9 times as fast: cpu_s
1244.6, the blocks 91.0 s, the DTC 25.9 s against 105.1 s for its whole table there; the same
figures: design note on the CPU that pll_dtc and pll_pden cost the loop's main transient, section
"Fix").
Then two model runs (model/tb_step.sv with +dtc=1, in Icarus, with the model parameter file of the
blocks measured above, the DTC's code 0 and sampler offset from blocks.measure_dtc at the corner
among them (codes=1: code 0 alone, not the other 127 codes, which the integer mode never reads;
the file says so by its record dtc_codes 1, and the model's fractional mode refuses it): the
model's reference is the run's REF, and its detector sees it through pll_dtc_model at code 0, as
the core's detector sees DREF):
  release  from the preset with the model's divider hold (tb_step with +thold and +trel:
           pll_divhold_model stops the model's divider after its first FB edge while HOLD is
           high and restarts it with the first rising oscillator edge at least restart_setup
           after HOLD falls with PRE and the trim: the hold cell's setup window, measured in
           the run's band at VPRE by blocks.restart_setup, printed as restart_setup_ps; the
           detector's enable through pll_pden_model, as pll_pden in the core: held reset from
           HOLD's rise and enabled again on DREF's first fall after HOLD's fall, so that the
           release edge's DREF, which comes after HOLD's fall, is not paired: design note on
           the model's slip at the release), from the run's start (T_START, before any edge:
           VCTRL and C1's voltage at VPRE, the model's detector at rest), the oscillator's phase
           set by the transistor run's first FB edge (release_model_start), HOLD's and the
           release's times and the reference edges the transistor run's, through edge 125
           after the release
  step     from T_LEAD = 1 ns before the step's first reference edge (126; the detector rests
           there, the pair of edge 125 long reset): VCTRL and C1's voltage there, the FB edge that
           pairs with edge 126, the same 50 reference edges
Prints (loop run, transistors, unless the name says model):
  n, band, trim   the run's N, the band the search deck finds at VPRE and the rule's code there
  vpre_v          the preset voltage (pll_bias into pll_lpf)
  vpre_lo_v       the preset voltage with pll_bias's PSTEP high (written into the model's file)
  restart_setup_ps  the hold cell's setup window in the run's band at VPRE (blocks.restart_setup),
                  the release model's restart_setup
  freq_error_pct  the oscillator's frequency error at the release, f(band, VPRE) / (N x 50 MHz) - 1,
                  signed, from the bands run; freq_error_pct_nN the same for every N of 16..22
                  (each at the band its search ends on)
  preset_freq_error_pct  the same error measured in the transistor run, from the oscillator's last
                  ten periods before the release;  vco_scale  that frequency over the band's
                  tuning points at the same VCTRL (a check of the start from the operating point)
  hold_fb_edges   FB's rising edges from HOLD's rise to the release edge (the divider stops after
                  the first: 1)
  first_fb_ns     from the release edge to the first FB edge after it;  first_fb_vco_edges  the
                  oscillator's rising edges from HOLD's fall to that FB edge (the restart's count:
                  about N)
  first_pairing_ps  the phase error of the first pairing: that FB edge against the reference
                  edge nearest it, FB - REF (positive: FB after REF);  first_pairing_k  that
                  reference edge's k (1 in phase)
  vctrl_release_v, vc1_release_v   VCTRL and C1's voltage (VCTRL - NZ) at the release edge
  vctrl_min_v, vctrl_max_v, vctrl_end_v   VCTRL over the whole run and at its end
  locked          1 when the reference-to-feedback phase error stays within a 20 ps band (max -
                  min) over reference cycles 75 to 125 after the release, else 0 (lock_typical,
                  lock_corners)
  lock_spread_ps  that max - min;  phase_error_ps  the mean phase error there (positive: FB lags)
  lock_time_us    from the release edge to the last reference edge (through 125) whose phase
                  error lies outside that mean +- 10 ps (pllmeas.settle_time), 0 if none: a lock
                  time only where locked = 1
  cycle_slips     reference edges 1..125 at which the folded phase error wraps (the feedback
                  gains or loses a cycle against the reference: cycle_slips)
  spur_dbc        reference spur of the differential output, from its edge times (cycles 75..125)
  duty_pct        duty cycle of OUTP - OUTN (the same cycles)
  power_mw        mean supply power over the same cycles, everything included
  dtc_delay_ps    pll_dtc's delay at code 0 in the run (REF to DREF, median over cycles 75..125);
                  model_dtc_delay_ps the model's (code 0's delay, blocks.measure_dtc at the
                  corner), and dtc_delay_diff_ps the run's less the model's; dtc_delay_spread_ps
                  the largest less the least of those delays (a run in lock whose spread passes
                  DTC_SPREAD exits non-zero; out of lock FB's edges move DREF's, and it is printed)
  power_BLOCK_mw  the same for each block (dtc, pfdcp, vco, div, bias, buf), each block's VDD pin
                  through a 0 V ammeter of the bench (metered_core; pll_lpf draws nothing from
                  VDD); power_blocks_sum_mw their sum, which is power_mw
  f_out_mhz       output frequency over the same cycles
  out_swing_diff_pp_v, out_cm_v, out_rise_ps, out_fall_ps
                  the output into the serializer load over the same cycles: OUTP - OUTN's
                  peak-to-peak swing (mean over cycles), the common mode (OUTP + OUTN) / 2 (time
                  average), and its 20-80 % rise and fall times (pllmeas.output_levels)
  lpf_r_kohm, lpf_c1_pf, lpf_c2_pf  the filter measured at the run's trim;  vlock_v,
                  kvco_mhz_per_v, icp_ua  the block figures at the lock point
  div_delay_ps    the divider's delay in the run (oscillator edge to FB edge, median after the
                  release)
  step_error_ps   the phase error at the step's first edge (126): the step the model is judged on
  settle_us       from that edge to the last edge of the response whose error lies outside the
                  locked mean (cycles 75..125) +- 10 ps (settle_to), 0 if none
  model_error_pct largest |phase error of the step model - of the transistors| over the 50 edges
                  of the response, % of step_error_ps (model against transistors; model_agreement)
  model_first_pairing_ps, model_first_pairing_k   the release model's first pairing (its own
                  hold's restart, against the transistors' first_pairing_ps)
  model_locked, model_lock_spread_ps, model_lock_time_us, model_cycle_slips   the release model's
                  figures, as the transistors' above
  model_max_diff_ps  largest |phase error of the release model - of the transistors| over edges
                  1..125, the difference folded into +-10 ns (a cycle slipped a step apart counts
                  as that step only)
  step_retries    reruns at the finer step limit (0 or 1)
  cpu_s           this bench's CPU time, its ngspice and Icarus children included
The phase error at each reference edge through 125 is the nearest FB edge's time minus the edge's,
folded into one reference period (pllmeas.wrapped_phase_errors: while the loop acquires it may slip
cycles); over the step's response each edge must have its own FB edge within half a period
(pllmeas.phase_errors). Writes loop.csv in $SIGNOFF_DIR: k (reference edges from the release, 1 to
175; edge 0, the release, pairs with no FB edge: the divider is held), t from the release, the
transistors' phase error, the model's (the release model's through edge 125, the step model's
after it) and VCTRL at each edge.
"""

import os
import re
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import blocks  # noqa: E402
import pllmeas  # noqa: E402
import spicerun  # noqa: E402

F_REF = blocks.F_REF
PERIOD = blocks.PERIOD
EDGE = blocks.EDGE
# The free-running reference's first edge (mid-swing), which clocks HOLD high. The ring starts from
# its operating point within 6 ns and the divider gives its first FB edge some 18 to 21 ns later,
# which the hold stops it after (the ring's first rising edge at 5.39 / 4.22 / 4.60 ns, that FB
# edge at 26.46 / 22.07 / 23.23 ns, tt / ss / ff: `signoff sim signoff/metxpll.toml loop` on a
# clean copy of f4af1bf), so from 10 ns the hold holds a running ring, and its FB edge comes 12 ns
# or more inside the hold's 40 ns (hold_fb_edges)
REF_FIRST = 10e-9
WINDOW = (75, 125)       # reference cycles after the release over which lock, spur, duty, power are read
STEP = 2e-9              # the reference's phase step after the window (it leads: its edges come early)
STEP_CYCLES = 50         # reference cycles of the step's response
STEP_AT = 0.7            # the step's time shift is applied 0.7 periods after edge WINDOW[1], with
STEP_RAMP = 1e-9         # the reference low there and over the shift's 1 ns ramp
BAND = 20e-12            # lock band (max - min of the phase error)
DTC_SPREAD = 3e-12       # pll_dtc's delay at its constant code (0) over cycles 74..125 may spread by
                         # this much in lock, where the model's constant delay stands for it; out of
                         # lock an FB edge some 100 to 200 ps before DREF's moves DREF's edge by up
                         # to 8 ps (ss_rc_low, unlocked in the window: design note on DREF's pull by
                         # FB), so there the spread is printed and the run goes on
N_BANDS = 20             # the divider's setting in the bands run (as the model bench's all-band run)
# 20 ps divides the reference period (1000 steps): in lock REF and FB cross mid-swing at one place
# in the step grid every cycle (21.0 ps, which does not, gave 0.8 ps rms of cycle-to-cycle noise
# in the phase error: tt run of the bench)
MAX_STEPS = ("20p", "10p")
GRID = tuple(round(0.3 + 0.1 * k, 3) for k in range(13))
T_START = 1e-12          # the release model starts here, before any edge of the run
MODEL_MARGIN = 20e-12    # the model's first FB edge must come this long after div_delay
T_LEAD = 1e-9            # the step model starts this long before the step's first reference edge
NZ_NODES = ("nz", "nz0", "nz1", "nz2")     # pll_lpf's unit inner nodes (its header)
# pll_div's P register, its slave latches: q{i} = NOT rs{i} (register_ic). In the product EN is
# low before every start (pll_ctrl_seq: OFF, en low after reset) and the register is open while EN
# is low (pll_div's header), so the chain starts from the word at the pins; the deck starts from
# an operating point with EN already high, where the latches hold whatever that solution gives
# (q4..q0 = 00000 at ss_rc_low for every N: the chain then ran as three cells and the hold stopped
# it before X4 had been clocked, the release counting 8..13 in place of N; design note
# div-restart-short-ss-rc-low)
REGISTER_BITS = (4, 3, 2, 1, 0)
# pll_core's blocks on the supply, each measured through a 0 V ammeter of the bench (metered_core)
METERED = ("xdtc", "xpden", "xpfdcp", "xvco", "xdiv", "xbias", "xbuf")
SAVED = ["v(ref)", "v(fb)", "v(outp)", "v(outn)", "i(vdd)", "v(xcore.vctrl)", "v(xcore.xlpf.nz)",
         "v(xcore.vco)", "v(xcore.dref)"] + [f"i(v.xcore.vm_{inst})" for inst in METERED]
# the deck's net for each of pll_core's ports (core_line)
PORT_NETS = {"REF": "ref", "EN": "en", "PRE": "pre", "B4": "b4", "B3": "b3", "B2": "b2",
             "B1": "b1", "B0": "b0", "P4": "p4", "P3": "p3", "P2": "p2", "P1": "p1", "P0": "p0", "FB": "fb",
             "OUTP": "outp", "OUTN": "outn", "TN2": "tn2", "TN1": "tn1", "TN0": "tn0",
             "HOLD": "hold", "PSTEP": "pstep", "VDD": "vdd", "VSS": "0",
             # the DTC's code tied low (integer mode: code 0, a constant delay of the reference);
             # EARLY into a logic input's capacitance (CEARLY)
             "D6": "0", "D5": "0", "D4": "0", "D3": "0", "D2": "0", "D1": "0", "D0": "0",
             "EARLY": "early"}


# ---------------------------------------------------------------------------------------- the case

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


def release_points(f_vpre, limits, ns=blocks.N_ALL):
    """{n: {band, error, fails}} for each N: the band the logic's search ends on at VPRE
    (blocks.search_band on f_vpre, {band: Hz at VPRE}, every code 0..31, with the sequencer's
    limits, blocks.search_limits' dict), the frequency error there f / (N x 50 MHz) - 1, and fails:
    True where the sequencer's calibration fails instead of releasing. ValueError on a missing code
    or a frequency that is not a positive number."""
    if not isinstance(f_vpre, dict) or sorted(f_vpre) != list(range(32)):
        raise ValueError("release_points: need the frequency of every band 0..31 at VPRE")
    f = {c: pllmeas._scalar(v, f"band {c} at VPRE", positive=True) for c, v in f_vpre.items()}
    out = {}
    for n in ns:
        target = n * F_REF
        code, _, fails = blocks.search_band(lambda c: f[c], target, limits)
        out[n] = {"band": code, "error": f[code] / target - 1, "fails": fails}
    return out


def worst_n(points):
    """The N of release_points' result with the largest |error| among those that release (the
    smaller N on a tie); ValueError when none releases."""
    errs = {n: p["error"] for n, p in points.items() if not p["fails"]}
    if not errs:
        raise ValueError("worst_n: calibration fails at every N")
    return pllmeas.largest_error(errs)[0]


def bands_at(env, vpre, steps=blocks.STEPS, name="bands"):
    """{band: Hz} of every band at VCTRL = vpre (one tuning deck NAME, `steps` time steps a period
    of its fastest level, the probe level dropped)."""
    runs = blocks.all_bands_runs([round(vpre, 6)], N_BANDS)
    levels, _ = blocks.run_tuning(env, name, runs, steps)
    levels = levels[len(runs[0]):]
    f = {}
    for lev in levels:
        if lev["code"] in f:
            raise spicerun.BenchError(f"bands: band {lev['code']} measured twice")
        f[lev["code"]] = lev["f"]
    return f


def gain_step(env, n, pre, trials, code):
    """The sequencer's gain step after the search (pll_ctrl_seq): its band m (blocks.gain_band of
    the search deck's steps) at VPRE and at VPRE_LO in one tuning deck (gain: two levels, the
    divider at N), and the counts it reads: dcnt and ecnt at the counts' expected values rounded
    (the run's reading, for the trim), and every reading the window's phase allows
    (blocks.gain_readings, with its frequency tolerance F_TOL, printed with the codes they give);
    where the search ends on c (code), not on m, ecnt from c's binary count (c's frequency in the
    search deck's step that kept it).
    dict: band, f_pre, f_step, dcnt, ecnt, readings."""
    m = blocks.gain_band(trials)
    guess = next((f for c, f, _ in trials if c == m), n * F_REF)
    runs = [[{"code": m, "vc": round(pre["vpre"], 6), "n": n, "lo": f"{0.8 * guess:.6e}",
              "hi": f"{1.25 * guess:.6e}"}],
            [{"code": m, "vc": round(pre["vpre_lo"], 6), "n": n, "lo": "0.6*fm0", "hi": "1.05*fm0"}]]
    levels, _ = blocks.run_tuning(env, "gain", runs)
    if len(levels) != 2:
        raise spicerun.BenchError(f"the gain step's deck gave {len(levels)} levels, not 2")
    f_pre, f_step = levels[0]["f"], levels[1]["f"]
    glim = blocks.gain_limits()
    f_end = None
    if code != m:
        kept = [f for c, f, k in trials if c == code and k]
        if not kept:
            raise spicerun.BenchError(f"the search deck ends on band {code}, which no step kept")
        f_end = kept[-1]
    dcnt, ecnt = blocks.gain_nominal(f_pre, f_step, n, glim, f_end)
    return {"band": m, "f_pre": f_pre, "f_step": f_step, "dcnt": dcnt, "ecnt": ecnt,
            "readings": sorted(set(blocks.gain_readings(f_pre, f_step, n, glim, f_end))
                               | {(dcnt, ecnt)})}


def blocks_at(env, n, pre, limits, pump_vcs=()):
    """The block figures of this run at N: dict. pre: filter_and_preset's figures; limits: the
    sequencer's (blocks.search_limits); pump_vcs: control voltages at which the pump's table is
    measured besides the lock voltage (tables holds them all; icp and zero are the lock
    voltage's)."""
    code, trials, fails, levels, waves = blocks.search_deck_run(env, "search", pre["vpre"], n, GRID,
                                                                limits)
    stage("the search deck at N and the band's tuning")
    for trial, f, kept in trials:
        print(f"loop: search: band {trial} at VPRE {pre['vpre']:.3f} V runs at {f / 1e6:.1f} MHz"
              f"{' (kept)' if kept else ''}", file=sys.stderr)
    if fails:
        raise spicerun.BenchError(f"N {n}: the search deck at VPRE ends in a calibration failure "
                                  f"(band {code}), not a release")
    tune = blocks.curves(levels)
    v, f = tune[code]
    target = n * F_REF
    if not f[0] <= target <= f[-1]:
        raise spicerun.BenchError(f"the searched band {code} runs at {f[0] / 1e6:.1f}.."
                                  f"{f[-1] / 1e6:.1f} MHz over 0.3..1.5 V: it does not hold "
                                  f"{target / 1e6:g} MHz")
    vlock, kvco = blocks.lock_point(v, f, target)
    gain = gain_step(env, n, pre, trials, code)
    stage("the gain step's band at VPRE and VPRE_LO")
    trims = blocks.rule_trims(env, [(code, n, dc, ec) for dc, ec in gain["readings"]])
    trim, bad = trims[(code, n, gain["dcnt"], gain["ecnt"])]
    if bad:
        raise spicerun.BenchError(f"N {n}: the gain step in band {gain['band']} reads dcnt = "
                                  f"{gain['dcnt']}: the rule flags a count that can't occur")
    gain["trims"] = sorted({t for t, _ in trims.values()})
    # FB's high time at the lock point: the grid level nearest the lock voltage (the search's
    # trial runs come first, then one run a grid level)
    if len(waves) != blocks.SEARCH_TRIALS + len(levels):
        raise spicerun.BenchError(f"the search gave {len(waves)} runs for {blocks.SEARCH_TRIALS} "
                                  f"trials and {len(levels)} levels")
    near = min(range(len(levels)), key=lambda k: abs(levels[k]["vc"] - vlock))
    vcs = sorted({round(vlock, 4)} | {round(float(x), 4) for x in pump_vcs})
    fb_high = blocks.fb_high_time(env, [waves[blocks.SEARCH_TRIALS + near]])
    tables, _ = blocks.pump_tables(env, "pump", vcs, trim=trim, fb_high=fb_high)
    zero, icp = blocks.pump_gain(*tables[round(vlock, 4)])
    return {"pre": pre, "code": code, "trim": trim, "gain": gain, "v": v, "f": f, "vlock": vlock,
            "kvco": kvco,
            "tables": tables, "icp": icp, "zero": zero, "vco_start": blocks.vco_start(env, waves)}


# ---------------------------------------------------------------------------------------- the deck

def metered_core(env):
    """analog/pll_core.spice with each block's VDD pin on a node of its own, joined to VDD through
    a 0 V source Vm_INSTANCE (an ammeter of the bench, not of the circuit: the same circuit, one
    more branch equation a block), written into the run folder; returns (its path, pll_core's
    ports in order). Every instance of METERED must have a VDD pin, and every instance with one
    must be in METERED."""
    src = (spicerun.ROOT / "analog" / "pll_core.spice").read_text().splitlines()
    out, inside, seen, ports = [], False, [], None
    for line in src:
        words = line.split()
        if words and words[0].lower() == ".subckt" and words[1].lower() == "pll_core":
            inside = True
            ports = words[2:]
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
    if ports is None:
        raise spicerun.BenchError("metered_core: analog/pll_core.spice has no .subckt pll_core")
    if sorted(seen) != sorted(METERED):
        raise spicerun.BenchError(f"metered_core: found {seen} in pll_core, expected {list(METERED)}")
    path = env["dir"] / "pll_core_metered.spice"
    path.write_text("* generated by benches/loop.py from analog/pll_core.spice: a 0 V ammeter in each "
                    "block's VDD\n" + "\n".join(out) + "\n")
    return path, ports


def register_ic(n, vdd, text=None):
    """The .ic terms that put pll_div's P register at the word of N (blocks.p_bits), as EN low
    before the start leaves it: q{i} at VDD x P{i}, rs{i} at its complement, for i = 4..0.
    BenchError when pll_div's netlist (text, default analog/pll_div.spice) has no inverter from
    rs{i} to q{i} (the slave latch's output stage), so that a renamed register is never
    initialised by a stale name."""
    if text is None:
        text = (spicerun.ROOT / "analog" / "pll_div.spice").read_text()
    devices = [line.split() for line in text.splitlines() if line[:1] in "Xx"]
    terms = []
    for i, bit in zip(REGISTER_BITS, blocks.p_bits(n)):
        if not any(len(d) > 4 and d[1] == f"q{i}" and d[2] == f"rs{i}" for d in devices):
            raise spicerun.BenchError(f"pll_div has no device from rs{i} to q{i}: the P register's "
                                      "slave latch is not where the bench's .ic puts the word")
        terms += [f"v(xcore.xdiv.q{i})={vdd * bit:g}", f"v(xcore.xdiv.rs{i})={vdd * (1 - bit):g}"]
    return terms


def core_line(ports):
    """The deck's pll_core instance from the cell's ports in order (PORT_NETS names each one's
    net): BenchError on a port the bench does not drive or a port of PORT_NETS the cell lacks
    (HOLD among them: the release in phase needs pll_div's hold; PSTEP, pll_bias's preset step,
    which core_deck ties low)."""
    upper = [p.upper() for p in ports]
    unknown = [p for p in upper if p not in PORT_NETS]
    missing = [p for p in PORT_NETS if p not in upper]
    if unknown or missing or len(set(upper)) != len(upper):
        raise spicerun.BenchError(f"pll_core's ports {' '.join(ports)}: unknown to the bench "
                                  f"{unknown}, missing {missing}")
    return "Xcore " + " ".join(PORT_NETS[p] for p in upper) + " pll_core"


def core_deck(env, title, code, n, ref_expr, controls, ic, stop, save, max_step, saved=SAVED):
    """The deck of a pll_core run (metered_core) with the band's and P's lines tied, EN high, PSTEP
    tied low, REF from ref_expr through 1 kohm; controls: the lines that drive PRE, HOLD and the trim lines
    TN2..TN0; ic: the .ic line; saved: the vectors kept and written (to save)."""
    vdd = env["vdd"]
    band = "\n".join(f"VB{4 - i} b{4 - i} 0 {vdd * b}" for i, b in enumerate(blocks.band_bits(code)))
    pset = "\n".join(f"VP{4 - i} p{4 - i} 0 {vdd * b}" for i, b in enumerate(blocks.p_bits(n)))
    core, ports = metered_core(env)
    return f"""{title}
{spicerun.includes(env, parents=("pll_div",))}
.include "{core}"
VDD vdd 0 {vdd}
VEN en 0 {vdd}
BREF refs 0 V={ref_expr}
RREF refs ref 1k
{band}
{pset}
* the preset step (pll_bias's PSTEP), low: the run starts at HOLD, after the logic's gain step
VSTEP pstep 0 0
{controls}
{core_line(ports)}
* the serializer's load
CLP outp 0 40f
CLN outn 0 40f
* EARLY into a logic input (a kit flip-flop's D) and its wire
CEARLY early 0 3f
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
rusage all
wrdata {save} {' '.join(saved)}
quit
.endc
.end
"""


def _smooth(x, width=EDGE):
    """0 to 1 over x in -width/2..width/2 as a raised cosine (flat ends: no corner anywhere)."""
    return f"(0.5*(1+sin({np.pi:.15f}*max(-0.5,min(0.5,({x})/{width:.6e})))))"


def step_expression(v0, v1, t_mid):
    """A source's voltage as an expression of time: v0, then one 150 ps raised-cosine edge whose
    mid-swing falls at t_mid, then v1 (a formula, no breakpoint: see ref_expression)."""
    return f"({v0:.6g}+({v1 - v0:.6g})*{_smooth(f'time-{t_mid:.12e}')})"


def pulse_expression(v, t_rise, t_fall):
    """0, then v from a 150 ps raised-cosine edge whose mid-swing is t_rise to one whose mid-swing
    is t_fall (t_fall at least one edge after t_rise), then 0: a formula, no breakpoint."""
    if not t_fall - t_rise >= EDGE:
        raise ValueError("pulse_expression: the pulse is shorter than its edges")
    return f"({v:.6g}*{_smooth(f'time-{t_rise:.12e}')}*{_smooth(f'{t_fall:.12e}-time')})"


def ref_expression(vdd, start, step_at=None, step=0.0):
    """The reference source's voltage as an expression of time: 0 V, then a periodic clock whose
    rising edges reach mid-swing at start + k PERIOD, every edge 150 ps from rail to rail, a raised
    cosine, the clock high for half a period; with step_at, from there on every edge comes `step`
    earlier (a phase step, the reference leading), the clock's time shifted over a raised-cosine
    ramp of STEP_RAMP centred on step_at, which must lie where the clock is low over the ramp and
    the shift (ValueError otherwise). As a formula it has no breakpoints: with a PWL source
    (straight or raised-cosine segments), trap's step control stalled at a segment's corner with a
    20 ps step limit (design note: the loop bench's reference source)."""
    tau = "time"
    if step_at is not None:
        # the clock is low from half a period plus the edge after a rising edge to the next one
        ph = (step_at - start) % PERIOD
        lo, hi = ph - STEP_RAMP / 2, ph + STEP_RAMP / 2 + step
        if step_at < start or not (PERIOD / 2 + EDGE <= lo and hi <= PERIOD - EDGE):
            raise ValueError("ref_expression: the phase step must fall where the clock is low")
        tau = f"(time+{step:.6e}*{_smooth(f'time-{step_at:.12e}', STEP_RAMP)})"
    p = (f"(({tau}-{start:.12e}+{PERIOD / 4:.6e})-{PERIOD:.6e}*floor(({tau}-{start:.12e}+"
         f"{PERIOD / 4:.6e})/{PERIOD:.6e})-{PERIOD / 4:.6e})")
    clock = f"{_smooth(f'{tau}-{start - PERIOD / 4:.12e}')}*{_smooth(p)}*{_smooth(f'{PERIOD / 2:.6e}-{p}')}"
    return f"{vdd:.6g}*({clock})"


def ref_edges(start, count, step_at=None, step=0.0):
    """The mid-swing times of ref_expression's first `count` rising edges."""
    t = start + PERIOD * np.arange(count)
    if step_at is not None:
        t = np.where(t > step_at, t - step, t)
    return t


def release_controls(vdd, trim, t_hold, t_mid):
    """The deck's lines for PRE, HOLD and TN2..TN0: HOLD from 0 to VDD with its mid-swing at
    t_hold and back at t_mid; PRE from VDD to 0 and each trim line that code 0 and `trim` set apart
    from code 0's level to trim's, with their mid-swing at t_mid; each a bench source through
    1 kohm with 150 ps edges; the trim lines the code leaves alone tied. Code 0 sets every trim
    line high, so a line the code changes falls from VDD to 0 at the release, as PRE does: it takes
    its own 1 kohm from PRE's source (one formula for them all: each formula is evaluated at every
    Newton iteration of the run)."""
    lines = [f"BPRE pres 0 V={step_expression(vdd, 0.0, t_mid)}", "RPRE pres pre 1k",
             f"BHOLD holds 0 V={pulse_expression(vdd, t_hold, t_mid)}", "RHOLD holds hold 1k"]
    for i, (a, b) in enumerate(zip(blocks.trim_lines(blocks.TRIM_PRESET), blocks.trim_lines(trim))):
        k = 2 - i
        if a == b:
            lines.append(f"VTN{k} tn{k} 0 {vdd * a:g}")
        elif (a, b) == (1, 0):
            lines.append(f"RTN{k} pres tn{k} 1k")
        else:
            raise ValueError(f"release_controls: trim line TN{k} would rise at the release")
    return "\n".join(lines)


RUSAGE = {"tranpoints": r"Transient timepoints\s*=\s*(\d+)",
          "rejected": r"Rejected timepoints\s*=\s*(\d+)",
          "traniter": r"Transient iterations\s*=\s*(\d+)",
          "trantime_s": r"Transient analysis time\s*=\s*([0-9.eE+-]+)",
          "loadtime_s": r"Transient load time\s*=\s*([0-9.eE+-]+)"}


def rusage(text):
    """ngspice's rusage lines of a run's log: {name: number} of those RUSAGE names found."""
    out = {}
    for key, pat in RUSAGE.items():
        m = re.search(pat, text)
        if m:
            out[key] = float(m.group(1))
    return out


# ---------------------------------------------------------------------------------------- measures

def release_edges(t_ref, t_release, count):
    """The reference edges from the release on: the measured rising crossing nearest t_release
    (within one edge time) and the count - 1 after it, as an array. BenchError when there is no
    edge at the release or fewer than count edges from it."""
    r = np.asarray(t_ref, dtype=float)
    if r.size == 0:
        raise spicerun.BenchError("no reference edge in the run")
    near = np.abs(r - t_release)
    k0 = int(np.argmin(near))
    if near[k0] > EDGE:
        raise spicerun.BenchError("no reference edge at the release")
    edges = r[k0:k0 + count]
    if edges.size != count:
        raise spicerun.BenchError(f"{edges.size - 1} reference edges after the release, "
                                  f"{count - 1} expected")
    return edges


def first_pairing(edges, t_fb):
    """(t, k, error) of the first pairing after the release: the first FB edge after edges[0] (the
    release edge), the k of the reference edge nearest it (edges[k]) and its phase error t -
    edges[k] (positive: FB after REF). ValueError without an FB edge after the release, or one that
    lies more than half a period past the last edge given."""
    r = pllmeas._vector(edges, "edges", 2)
    b = pllmeas._vector(t_fb, "t_fb", 1)
    pllmeas._increasing(r, "edges")
    pllmeas._increasing(b, "t_fb")
    after = b[b > r[0]]
    if after.size == 0:
        raise ValueError("first_pairing: no FB edge after the release")
    t = float(after[0])
    k = int(np.argmin(np.abs(r - t)))
    if abs(t - r[k]) > PERIOD / 2:
        raise ValueError("first_pairing: the first FB edge lies past the reference edges given")
    return t, k, t - float(r[k])


def count_between(times, t0, t1):
    """How many of times lie in (t0, t1]."""
    x = np.asarray(times, dtype=float)
    return int(np.count_nonzero((x > t0) & (x <= t1)))


def cycle_slips(errors, period=PERIOD):
    """The number of steps between successive folded phase errors (pllmeas.wrapped_phase_errors)
    larger than half a period: each is the feedback gaining or losing a cycle against the
    reference (the error wrapping from one end of +-period/2 to the other). ValueError on fewer
    than two errors or non-finite ones."""
    e = pllmeas._vector(errors, "errors", 2)
    return int(np.count_nonzero(np.abs(np.diff(e)) > period / 2))


def window_errors(errors, window=WINDOW):
    """The phase errors over reference cycles window[0]..window[1] after the release: those of
    edges window[0] + 1 .. window[1] from errors given for the edges 1, 2, ... (errors[k - 1] is
    edge k's). ValueError when errors stop short of window[1]."""
    e = pllmeas._vector(errors, "errors", 1)
    a, b = window
    if e.size < b:
        raise ValueError(f"window_errors: {e.size} edges' errors, cycles {a}..{b} need {b}")
    return e[a:b]


def judge(times, errors, t_release, window=WINDOW):
    """(locked, spread, mean, lock time) of phase errors at the edges 1, 2, ... after the release
    (times their edges): locked 1 when the errors over the window's cycles (window_errors) stay
    within BAND (max - min), their spread and mean, and the lock time from t_release to the last
    edge through window[1] outside that mean +- BAND / 2 (0 if none)."""
    t = pllmeas._vector(times, "times", 1)
    e = pllmeas._vector(errors, "errors", 1)
    if t.size != e.size:
        raise ValueError(f"judge: {t.size} times for {e.size} errors")
    w = window_errors(e, window)
    spread = float(np.max(w) - np.min(w))
    mean = float(np.mean(w))
    upto = window[1]
    when = pllmeas.settle_time(t[:upto], e[:upto], BAND, t_release, window[1] - window[0])
    return (1 if spread <= BAND else 0), spread, mean, when


def settle_to(times, errors, final, band, t_from):
    """From t_from to the last of times (at or after t_from) whose error lies outside final +-
    band / 2; 0.0 if none. ValueError on unequal or empty records or a band that is not positive."""
    t = pllmeas._vector(times, "times", 1)
    e = pllmeas._vector(errors, "errors", 1)
    if t.size != e.size:
        raise ValueError(f"settle_to: {t.size} times for {e.size} errors")
    pllmeas._increasing(t, "times")
    band = pllmeas._scalar(band, "band", positive=True)
    final = pllmeas._scalar(final, "final")
    late = np.nonzero((np.abs(e - final) > band / 2) & (t >= t_from))[0]
    return 0.0 if late.size == 0 else float(t[late[-1]] - t_from)


def step_response(edges, t_fb):
    """(times, errors) of the step's response: each reference edge of edges with its own FB edge
    within half a period (pllmeas.phase_errors); ValueError on a cycle slip or an edge (at either
    end, too) without its FB edge."""
    times, errors = pllmeas.phase_errors(edges, t_fb, PERIOD)
    if times.size != np.asarray(edges).size:
        raise ValueError(f"step_response: {times.size} of {np.asarray(edges).size} edges have an FB "
                         "edge within half a period")
    return times, errors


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


# ---------------------------------------------------------------------------------------- the model

def model_params(env, b, n, div_delay, dtc):
    """The model parameter file of this run's blocks (model_params.txt in the run folder), with the
    DTC's code 0 and sampler offset (dtc: blocks.measure_dtc's answer for code 0 alone, a table of
    blocks.INTEGER_DTC_CODES written with its record dtc_codes: the integer mode's file, which the
    model's fractional mode refuses): its path."""
    params = env["dir"] / "model_params.txt"
    pre = b["pre"]
    # tau_vpre 0: VPRE has settled long before the release (the bias wait), as tb_step's run from
    # the preset (+trel) needs; the step's run holds PRE low throughout, where VPRE plays no part
    scalars = {"fref": F_REF, "vdd": env["vdd"], "vpre": pre["vpre"], "vpre_lo": pre["vpre_lo"],
               "r_pre": pre["r_pre"], "tau_vpre": 0.0, "vco_start": b["vco_start"], "div_delay": div_delay,
               "restart_setup": b["restart"]["t_miss"], "dtc_early_offset": dtc["early_offset"]}
    blocks.write_params(params, [f"model parameters from the loop bench (benches/loop.py), corner "
                                 f"{env['corner']}, {env['vdd']:g} V, {env['temp']:g} C, N {n}, "
                                 "the blocks' transistor runs; tau_vpre 0: VPRE settled before the "
                                 "release",
                                 "dtc_delay: pll_dtc's code 0 alone (dtc_codes 1), the integer "
                                 "mode's"], scalars, {b["code"]: (b["v"], b["f"])},
                        b["tables"], pre["lpf"], dtc_delay=dtc["delay"],
                        dtc_codes=blocks.INTEGER_DTC_CODES)
    back = blocks.read_params(params.read_text(), require_dtc=True,
                              dtc_codes=blocks.INTEGER_DTC_CODES)[0]
    if "vpre_lo" not in back or abs(back["vpre_lo"] - scalars["vpre_lo"]) > 1e-8:
        raise spicerun.BenchError("model_params.txt: vpre_lo did not read back")
    return params


def model_run(env, sim, name, params, b, n, wave, t0, tref0, tfb0, cycles, extra=None):
    """A tb_step run started at t0 of the transistor run (VCTRL and C1's voltage, VCTRL - NZ, read
    there), its first reference edge tref0 and first FB edge tfb0 after t0, `cycles` reference
    edges; extra: more plusargs (times from t0, s). (reference edges, FB edges), both in the
    transistor run's time."""
    t = wave["time"]
    v2 = float(np.interp(t0, t, wave["v(xcore.vctrl)"]))
    v1 = v2 - float(np.interp(t0, t, wave["v(xcore.xlpf.nz)"]))
    fbs = env["dir"] / f"{name}_fb.txt"
    args = {"band": b["code"], "n": n, "trim": b["trim"], "v2": f"{v2:.6f}", "v1": f"{v1:.6f}",
            "tref0": f"{tref0:.6e}", "tfb0": f"{tfb0:.6e}", "cycles": cycles, "fbs": fbs, "dtc": 1}
    args.update({k: f"{v:.6e}" for k, v in (extra or {}).items()})
    out = blocks.run_model(env, sim, name, params, args)
    mref, mfb = parse_model_edges(out, fbs.read_text())
    print(f"loop: model {name} from {t0 * 1e9:.3f} ns, VCTRL {v2:.4f} V, C1 {v1:.4f} V", file=sys.stderr)
    return mref + t0, mfb + t0


def release_model_start(t_fb, div_delay, t0=T_START):
    """(t0, the first FB edge after it) of the release model: the run's start t0, before any edge
    (every node at its operating point, the model's detector at rest), with the divider's first FB
    edge, which sets the model oscillator's phase (tb_step), more than div_delay + MODEL_MARGIN
    after it. ValueError when there is no FB edge, or the first comes too soon."""
    b = pllmeas._vector(t_fb, "t_fb", 1)
    after = b[b > t0]
    if after.size == 0:
        raise ValueError("release_model_start: no FB edge in the run")
    if after[0] - t0 <= div_delay + MODEL_MARGIN:
        raise ValueError(f"release_model_start: the first FB edge at {after[0] * 1e9:.3f} ns comes "
                         "within the divider's delay of the start")
    return t0, float(after[0])


def dtc_delay(t, v_dref, vdd, edges):
    """pll_dtc's delay in the run: the median, over the reference edges `edges` (REF's rising
    crossings), of DREF's first rising crossing after each less the edge (s), printed beside the
    model's (the measured table's code 0, which the model's pll_dtc_model applies). ValueError where an edge has
    no DREF edge within half a period. Returns (median, spread: max - min); the caller judges the
    spread (DTC_SPREAD, in lock)."""
    d_edges = pllmeas.crossings(t, v_dref, vdd / 2, "rise")
    out = []
    for e in np.asarray(edges, dtype=float):
        k = np.searchsorted(d_edges, e)
        if k >= d_edges.size or not d_edges[k] - e < PERIOD / 2:
            raise ValueError(f"dtc_delay: no DREF edge within half a period of {e:.5e} s")
        out.append(d_edges[k] - e)
    if not out:
        raise ValueError("dtc_delay: no reference edge")
    return float(np.median(out)), float(max(out) - min(out))


def same_edges(model_ref, edges, what):
    """Raise ValueError unless the model's reference edges are the run's (within 5 ps each)."""
    m = np.asarray(model_ref, dtype=float)
    if m.size != np.asarray(edges).size or np.max(np.abs(m - edges)) > 5e-12:
        raise ValueError(f"the {what} model's reference edges are not the run's")


# ---------------------------------------------------------------------------------------- main

_CPU = []                # CPU seconds at the bench's start and at each stage's end (stage)


def output_window(t, vp, vn, t_a, t_b):
    """pllmeas.output_levels of the output over t_a..t_b, the record taken from the output's last
    falling zero crossing in the 3 ns before t_a, so that it holds the whole of the first rising
    edge (a record from a fixed time before t_a can start partway up that edge, which
    output_levels refuses); no such crossing is an error."""
    diff = vp - vn
    before = (t >= t_a - 3e-9) & (t <= t_a)
    falls = pllmeas.crossings(t[before], diff[before], 0.0, "fall")
    if falls.size == 0:
        raise ValueError("output_window: no falling zero crossing of the output in the 3 ns before the window")
    span = (t >= falls[-1]) & (t <= t_b)
    return pllmeas.output_levels(t[span], vp[span], vn[span])


def stage(what):
    """Print to stderr the CPU seconds of the stage just ended and since the bench started."""
    now = spicerun.cpu_seconds()
    if not _CPU:
        _CPU.append(now)
    print(f"loop: {what}: {now - _CPU[-1]:.1f} s CPU ({now - _CPU[0]:.1f} s in all)", file=sys.stderr)
    _CPU.append(now)


def main():
    env = spicerun.environment()
    t_cpu = spicerun.cpu_seconds()
    _CPU[:] = [t_cpu]
    vdd = env["vdd"]
    limits = blocks.search_limits()
    # HOLD high for the sequencer's HOLD_CYCLES reference periods before the release edge
    hold_cycles = blocks.sequencer_constants(["HOLD_CYCLES"])["HOLD_CYCLES"]
    if hold_cycles < 1:
        raise spicerun.BenchError(f"the sequencer's HOLD_CYCLES = {hold_cycles}: no hold")
    pre = blocks.filter_and_preset(env, "lpf")
    vpre = pre["vpre"]
    stage("filter and preset")
    f_vpre = bands_at(env, vpre)
    stage("every band at VPRE")
    points = release_points(f_vpre, limits)
    for m, p in points.items():
        print(f"loop: N {m}: band {p['band']} at VPRE {vpre:.4f} V runs {100 * p['error']:+.3f} % "
              f"off{' (calibration fails)' if p['fails'] else ''}", file=sys.stderr)
    n = given_n()
    if n is None:
        n = worst_n(points)
    if points[n]["fails"]:
        raise spicerun.BenchError(f"N {n}: the search at VPRE ends in a calibration failure, "
                                  "not a release")
    b = blocks_at(env, n, pre, limits, pump_vcs=(vpre,))
    code, trim, vlock = b["code"], b["trim"], b["vlock"]
    if code != points[n]["band"]:
        print(f"loop: the search deck at N {n} finds band {code}, the bands run "
              f"{points[n]['band']}; the run takes the search deck's", file=sys.stderr)
    f_err = f_vpre[code] / (n * F_REF) - 1
    stage("the trim rule and the pump tables")
    # the DTC at the corner for the model: code 0's delay and the sampler's offset, what the
    # integer-mode model reads (not the other 127 codes); a failure here fails the model's rows,
    # not the transistor run's
    dtc, dtc_error = None, None
    try:
        dtc = blocks.measure_dtc(env, codes=blocks.INTEGER_DTC_CODES)
    except (spicerun.BenchError, ValueError) as error:
        dtc_error = str(error)
        print(f"loop: the DTC's measurement failed: {error}", file=sys.stderr)
    stage("the DTC's code 0 and its sampler")
    # the hold cell's setup window in the run's band at VPRE, for the release model
    b["restart"] = blocks.restart_setup(env, vpre, [("run", code, 1 / f_vpre[code])])["run"]
    stage("the hold cell's setup window")
    print(f"n = {n}")
    print(f"band = {code}")
    print(f"trim = {trim}")
    g = b["gain"]
    print(f"gain_band = {g['band']}")
    print(f"gain_dcnt = {g['dcnt']}")
    print(f"gain_ecnt = {g['ecnt']}")
    print(f"vpre_lo_v = {pre['vpre_lo']:.4f}")
    print(f"loop: the gain step in band {g['band']}: {g['f_pre'] / 1e6:.2f} MHz at VPRE, "
          f"{g['f_step'] / 1e6:.2f} MHz at VPRE_LO; the readings the windows' phase allows "
          + ", ".join(f"({d}, {e})" for d, e in g["readings"]) + f" give the codes {g['trims']}; "
          f"the run takes ({g['dcnt']}, {g['ecnt']}), code {trim}", file=sys.stderr)
    r_t, c1_t, c2_t = pre["lpf"][trim]
    print(f"lpf_r_kohm = {r_t / 1e3:.3f}")
    print(f"lpf_c1_pf = {c1_t * 1e12:.4f}")
    print(f"lpf_c2_pf = {c2_t * 1e12:.4f}")
    print(f"vpre_v = {vpre:.4f}")
    print(f"vpre_lo_v = {pre['vpre_lo']:.4f}")
    print(f"freq_error_pct = {100 * f_err:.3f}")
    for m, p in points.items():
        print(f"freq_error_pct_n{m} = {100 * p['error']:.3f}")
    print(f"vlock_v = {vlock:.4f}")
    print(f"kvco_mhz_per_v = {b['kvco'] / 1e6:.2f}")
    print(f"icp_ua = {b['icp'] * 1e6:.3f}")
    print(f"restart_setup_ps = {b['restart']['t_miss'] * 1e12:.1f}")

    # the transistor loop from the preset, released in phase
    t_hold = REF_FIRST + EDGE                       # HOLD's rise (mid-swing)
    t_release = REF_FIRST + hold_cycles * PERIOD    # the release edge, k = 0
    t_mid = t_release + EDGE                        # PRE, HOLD and the trim lines switch
    k_end = WINDOW[1] + STEP_CYCLES                 # the response's last edge
    step_at = t_release + (WINDOW[1] + STEP_AT) * PERIOD
    stop = t_release + k_end * PERIOD - STEP + PERIOD / 4
    ref = ref_expression(vdd, REF_FIRST, step_at, STEP)
    controls = release_controls(vdd, trim, t_hold, t_mid)
    ic = (f".ic v(xcore.vctrl)={vpre:.6f} " + " ".join(f"v(xcore.xlpf.{z})=0" for z in NZ_NODES)
          + " " + " ".join(register_ic(n, vdd)))
    save = env["dir"] / "main.txt"
    log, retries = spicerun.run_stepped(env, "main", lambda s: core_deck(
        env, "loop: the loop from the preset, released in phase, then a phase step", code, n, ref,
        controls, ic, stop, save, s), list(MAX_STEPS))
    stage("the transistor loop (" + ", ".join(f"{k} {v:g}" for k, v in rusage(log).items())
          + ")")
    wave = pllmeas.read_wrdata(save, SAVED)
    t, vc = wave["time"], wave["v(xcore.vctrl)"]
    refx = pllmeas.crossings(t, wave["v(ref)"], vdd / 2, "rise")
    fbx = pllmeas.crossings(t, wave["v(fb)"], vdd / 2, "rise")
    vcox = pllmeas.crossings(t, wave["v(xcore.vco)"], vdd / 2, "rise")
    edges = release_edges(refx, t_release, k_end + 1)
    if np.max(np.abs(edges - ref_edges(t_release, k_end + 1, step_at, STEP))) > 50e-12:
        raise spicerun.BenchError("the run's reference edges are not the source's")
    print(f"vctrl_release_v = {float(np.interp(edges[0], t, vc)):.4f}")
    print(f"vc1_release_v = {float(np.interp(edges[0], t, vc - wave['v(xcore.xlpf.nz)'])):.4f}")
    print(f"vctrl_min_v = {float(np.min(vc)):.4f}")
    print(f"vctrl_max_v = {float(np.max(vc)):.4f}")
    print(f"vctrl_end_v = {float(vc[-1]):.4f}")
    print(f"step_retries = {retries}")
    last = vcox[vcox < edges[0]]
    if last.size < 11:
        raise spicerun.BenchError("the oscillator has fewer than ten periods before the release")
    f_run = 10 / (last[-1] - last[-11])
    print(f"preset_freq_error_pct = {100 * (f_run / (n * F_REF) - 1):.3f}")
    sel = (t >= last[-11]) & (t <= last[-1])
    print(f"vco_scale = {f_run / blocks.interp_f(b['v'], b['f'], float(np.mean(vc[sel]))):.5f}")
    held = count_between(fbx, t_hold, edges[0])
    print(f"hold_fb_edges = {held}")
    if held < 1:
        raise spicerun.BenchError("no FB edge while HOLD was high: the divider was not held")
    t_fb1, k_fb1, e_fb1 = first_pairing(edges, fbx)
    print(f"first_fb_ns = {(t_fb1 - edges[0]) * 1e9:.4f}")
    print(f"first_fb_vco_edges = {count_between(vcox, t_mid, t_fb1)}")
    print(f"first_pairing_k = {k_fb1}")
    print(f"first_pairing_ps = {e_fb1 * 1e12:.1f}")
    div_delay = float(np.median(blocks.divider_delays(t, wave["v(xcore.vco)"], wave["v(fb)"],
                                                      vdd / 2, t_from=t_fb1 - EDGE)))
    print(f"div_delay_ps = {div_delay * 1e12:.1f}")
    acq = edges[1:WINDOW[1] + 1]                    # edges 1..125
    errors = pllmeas.wrapped_phase_errors(acq, fbx, PERIOD)
    locked, spread, mean, when = judge(acq, errors, edges[0])
    print(f"locked = {locked}")
    print(f"lock_spread_ps = {spread * 1e12:.2f}")
    print(f"phase_error_ps = {mean * 1e12:.2f}")
    print(f"lock_time_us = {when * 1e6:.4f}")
    print(f"cycle_slips = {cycle_slips(errors)}")
    # pll_dtc at code 0 (integer mode): the detector's reference is DREF, a constant delay of REF;
    # the model's is code 0's, measured (blocks.measure_dtc)
    t_dtc, dtc_spread = dtc_delay(t, wave["v(xcore.dref)"], vdd, acq[WINDOW[0] - 1:])
    print(f"dtc_delay_ps = {t_dtc * 1e12:.2f}")
    print(f"dtc_delay_spread_ps = {dtc_spread * 1e12:.2f}")
    if locked and dtc_spread > DTC_SPREAD:
        raise spicerun.BenchError(f"dtc_delay: the DTC's delay spreads by {dtc_spread * 1e12:.2f} "
                                  "ps at a constant code in lock")
    if dtc is not None:
        print(f"model_dtc_delay_ps = {dtc['delay'][0] * 1e12:.2f}")
        print(f"dtc_delay_diff_ps = {(t_dtc - dtc['delay'][0]) * 1e12:.2f}")

    # spur, duty, power and the output over cycles 75..125
    t_a, t_b = edges[WINDOW[0]], edges[WINDOW[1]]
    inside = (t >= t_a) & (t <= t_b)
    diff = wave["v(outp)"] - wave["v(outn)"]
    out_edges = pllmeas.crossings(t[inside], diff[inside], 0.0, "rise")
    print(f"spur_dbc = {pllmeas.spur_dbc(out_edges, F_REF):.2f}")
    print(f"duty_pct = {pllmeas.duty_pct(t[inside], diff[inside], 0.0):.2f}")
    power = pllmeas.integrate(t, -wave["i(vdd)"] * vdd, t_a, t_b) / (t_b - t_a)
    print(f"power_mw = {power * 1e3:.3f}")
    print(f"f_out_mhz = {(out_edges.size - 1) / (out_edges[-1] - out_edges[0]) / 1e6:.2f}")
    block_mw = {inst: pllmeas.integrate(t, wave[f"i(v.xcore.vm_{inst})"] * vdd, t_a, t_b)
                / (t_b - t_a) * 1e3 for inst in METERED}
    for inst in METERED:
        print(f"power_{inst[1:]}_mw = {block_mw[inst]:.4f}")
    print(f"power_blocks_sum_mw = {sum(block_mw.values()):.4f}")
    out = output_window(t, wave["v(outp)"], wave["v(outn)"], t_a, t_b)
    print(f"out_swing_diff_pp_v = {out['swing_pp']:.4f}")
    print(f"out_cm_v = {out['cm']:.4f}")
    print(f"out_rise_ps = {out['rise'] * 1e12:.1f}")
    print(f"out_fall_ps = {out['fall'] * 1e12:.1f}")

    # the step's response: edges 126..175
    resp = edges[WINDOW[1] + 1:]
    _, e_step = step_response(resp, fbx)
    step_error = float(e_step[0])
    print(f"step_error_ps = {step_error * 1e12:.1f}")
    print(f"settle_us = {settle_to(resp, e_step, mean, BAND, resp[0]) * 1e6:.4f}")

    failures, e_rel, e_mstep = [], None, None
    try:
        if dtc is None:
            raise ValueError(f"the DTC's measurement failed: {dtc_error}")
        params = model_params(env, b, n, div_delay, dtc)
        sim = blocks.build_model(env, "tb_step")
    except (spicerun.BenchError, ValueError) as error:
        failures.append(f"model: {error}")
        sim = None
    if sim is not None:
        try:
            t0 = resp[0] - T_LEAD
            tfb0 = resp[0] + step_error
            mref, mfb = model_run(env, sim, "model_step", params, b, n, wave, t0, T_LEAD,
                                  tfb0 - t0, STEP_CYCLES)
            same_edges(mref, resp, "step")
            _, e_mstep = step_response(mref, mfb)
            print(f"model_error_pct = {blocks.model_error_pct(e_mstep, e_step, step_error):.2f}")
        except (spicerun.BenchError, ValueError) as error:
            failures.append(f"model (step): {error}")
        try:
            t0, fb0 = release_model_start(fbx, div_delay)
            k_rel = hold_cycles                      # the release edge's index from REF_FIRST's
            first = refx[refx > t0][0]              # the reference's first edge, as measured
            mref, mfb = model_run(env, sim, "model_release", params, b, n, wave, t0,
                                  first - t0, fb0 - t0, k_rel + WINDOW[1] + 1,
                                  {"thold": t_hold - t0, "trel": t_mid - t0})
            same_edges(mref[k_rel:], edges[:WINDOW[1] + 1], "release")
            _, mk, m_first = first_pairing(mref[k_rel:], mfb)
            print(f"model_first_pairing_k = {mk}")
            print(f"model_first_pairing_ps = {m_first * 1e12:.1f}")
            e_rel = pllmeas.wrapped_phase_errors(mref[k_rel + 1:], mfb, PERIOD)
            m_locked, m_spread, _, m_when = judge(acq, e_rel, edges[0])
            print(f"model_locked = {m_locked}")
            print(f"model_lock_spread_ps = {m_spread * 1e12:.2f}")
            print(f"model_lock_time_us = {m_when * 1e6:.4f}")
            print(f"model_cycle_slips = {cycle_slips(e_rel)}")
            print(f"model_max_diff_ps = {pllmeas.wrapped_difference(e_rel, errors, PERIOD) * 1e12:.1f}")
        except (spicerun.BenchError, ValueError) as error:
            failures.append(f"model (release): {error}")
            e_rel = None
    stage("the measures and the model runs")
    with open(env["dir"] / "loop.csv", "w") as fh:
        fh.write("k,t_s,phase_error_transistors_s,phase_error_model_s,vctrl_v\n")
        e_tr = np.concatenate([errors, e_step])
        for j in range(e_tr.size):
            k = j + 1
            em = e_rel if k <= WINDOW[1] else e_mstep
            jm = j if k <= WINDOW[1] else j - WINDOW[1]
            m = f"{em[jm]:.6e}" if em is not None and jm < len(em) else ""
            fh.write(f"{k},{edges[k] - edges[0]:.6e},{e_tr[j]:.6e},{m},"
                     f"{float(np.interp(edges[k], t, vc)):.5f}\n")
    print(f"cpu_s = {spicerun.cpu_seconds() - t_cpu:.1f}")
    if failures:
        raise spicerun.BenchError("; ".join(failures))


if __name__ == "__main__":
    try:
        main()
    except (spicerun.BenchError, ValueError) as error:
        print(f"loop: {error}", file=sys.stderr)
        sys.exit(1)
