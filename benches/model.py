"""model bench: the loop's dynamics from block measurements at the corner, the model's cold start
and the jitter budget.

Every block is measured here as transistors at this run's corner (benches/blocks/; nothing is
cached between runs), in these decks (some cut into parts side by side: JOBS):
  lpf      the filter's R, C1, C2 at each of its eight trim codes (an ac run of pll_lpf a code, with
           the VCTRL wire, the idle pump's switches and the oscillator's gates) and the preset
           (pll_bias into pll_lpf at the logic's reset trim: vpre, tau_vpre, r_pre; then
           PSTEP high: vpre_lo)
  tune_all every band at 0.3 and 1.5 V control (pll_vco with pll_div's front at N = 20, pll_outbuf,
           pll_bias, the OUT wire and the serializer load: blocks (a)), slowest band first, one
           deck a control voltage (tune_all_0.3V, tune_all_1.5V), each from its own probe of band
           31 (blocks.all_bands_runs)
  tune_coarse every band that holds some N x 50 MHz (N = 16..22) between 0.3 and 1.5 V (the
           range's ends with blocks.F_TOL: lock points below), at 0.6,
           0.9 and 1.2 V, each level with the divider at the N whose target lies nearest
  tune_fine the same bands on the 0.1 V grid within 0.2 V of each lock point estimated from the
           coarse curves, so that the four points that give a lock point's Kvco lie within
           +-0.2 V of it (a 0.2 V grid gave Kvco up to 27 % off the 0.1 V one: scratch, tt; with
           points within 0.1 V the four could reach the coarse 0.3 V points, and Kvco lay up to
           7.3 % off the ring bench's 0.05 V curve inside 0.35..1.45 V, 3.0 % with 0.2 V:
           scripts/kvco_grid_check.py on the ring's and this bench's runs at the five corners,
           design note on the model bench's Kvco grid)
  pump     pll_pfdcp into pll_lpf (at the logic's reset trim, blocks.TRIM_PRESET), FB a pulse of
           its high time in the tune_coarse and tune_fine runs (pll_div's output is high for one
           oscillator period): charge per cycle against offset within +-3 ns at 0.3, 0.6, 0.9,
           1.2 and 1.5 V control, a cycle an offset
  pump_gain the same within +-200 ps at 1.35 and 1.45 V (blocks.OFFSETS), for the pump gain alone:
           near the top of the control range the up side's gain falls fastest (the transfer switch
           S3 has VDD - VCTRL across it) and the zero moves onto it, so the gain between the 1.2
           and 1.5 V tables is no straight line (`signoff sim signoff/metxpll.toml model --corner
           ss_rc_low`, the drawn block's extraction: 34.17, 31.78, 26.38 and 23.04 uA at 1.2,
           1.35, 1.45 and 1.5 V, where the 1.2 and 1.5 V tables alone give 28.61 and 24.90 uA at
           1.35 and 1.45 V); these tables give no cp_q record (the model's tables stay the five
           above)
  pump_period the same at 0.3, 0.9 and 1.5 V over the whole period, steady offsets of
           +-3..+-18 ns in 1 ns steps, each the second of two cycles at that offset (not
           nearer to a period: blocks.WIDE's note)
           (blocks.steady_tables), joined to the +-3 ns tables there (blocks.merge_tables), so that
           the model's detector gets the charge a cycle that the transistors give at any phase
           error, whether the detector holds a pending state or loses it (the model bench at tt on
           the first drawing's extraction: 89 s of CPU for this part, 59 s for the +-3 ns tables)
  restart  pll_divhold's setup window (blocks.restart_setup: pll_vco in the band the logic's search
           ends on for N = 20 at VPRE, on the tuning so far, into pll_divhold alone, HOLD's fall
           swept over an oscillator period in 32 releases; one small deck, queued after the
           budget's ring analyses): the model's restart_setup (24 s of CPU at tt)
  dtc      pll_dtc at the corner (blocks.dtc.measure_dtc): its delay at each code 0..127 and the
           sampler's decision offset, the parameter file's dtc_delay and dtc_early_offset; a table
           that does not rise is written as measured, with the reason in the file
The pump's fine tables take OFFSETS_FRAC (blocks.pump): the integer tables' offsets and 50 ps
steps from 250 ps to +-1 ns, then 1.5 and 2.5 ns, for the fractional mode's offsets (a few ps with
the DTC calibrated, up to two oscillator periods before).
Lock points: every band and every N whose target the band holds between 0.3 and 1.5 V; the lock
voltage and the oscillator gain Kvco from a local quadratic through the four grid points nearest
the target (blocks.lock_point). The range's ends are lock points too: a band whose 1.5 V (0.3 V)
point lies up to blocks.F_TOL (0.5 %) under (over) a target holds it at 1.5 V (0.3 V) on a ring
that much faster (slower) than this bench's, the chip's ring and loads against the decks', so such
a (band, N) is a lock point at that end, with the band's slope there (blocks.lock_points with tol:
the weakest loop gain a band gives, at the top, is judged whether or not a target falls inside
this run's points); such bands are measured as the others (tune_coarse, tune_fine). The pump gain Icp at the lock voltage: the slope of the charge at
its rising zero (blocks.pump_gain) at each table's control voltage (the five pump tables and the
two pump_gain ones), interpolated linearly.
The trim of each lock point is the one the logic's own rule (logic/pll_ctrl_trim.sv, run in
Icarus by model/tb_trim.sv: blocks.rule_trims) picks for its band and N; then
loopmath.crossover_pm (the linear loop with the sampling delay), with the filter's R, C1, C2
measured at that code, gives the crossover and the phase margin of each lock point.

The model (contract of the model parameter file and its runs): the parameter file model_params.txt
holds every block figure above (every band's tuning points, the five pump tables, three of them
over the whole period, the filter at each trim code); the cold-start run (model/tb_coldstart.sv, the real-number model around the real
logic, whose sequencer sets the trim by the same rule) at each N from 16 to 22 gives the lock
time. The jitter budget, budget.jitter.estimate(env, cases), gets one case per N: the band the
logic's search picks at VPRE (blocks.search_band on the measured tuning points) with its lock
point and the filter at the trim the rule picks there.

The fractional runs (model/tb_frac.sv, the model around the real logic, run beside the cold
starts on the pool, FRAC_CYCLES = 10300 reference cycles each, soft assertions): from a cold start
as the product starts (reset, the N, F and fractional-mode registers, spread spectrum on or off,
mode search) at the words of FRAC_WORDS: 20 + 2^-16, 20.25, 20.5, 21.9 (F = 58982), and spread
spectrum on at N.F = 16.0 and 22.0. Each run's log (benches/fracmeas.py) gives its lock point (the
first reference edge after which locked stays high and DREF - FB stays inside its steady envelope,
that of the last 2048 cycles widened by 10 ps each side, itself settled: search, gain step and the
DTC's calibration inside it), then over the last 2^13
cycles the phase error against the ideal clock of the commanded words (the pipeline delay and a
linear phase fitted), its spectrum (Hann, 50 MS/s, 6.1 kHz bins), the rms jitter 10 kHz..25 MHz and
the largest spur there; with the spread spectrum the output frequency over successive 1 us windows
from the lock point (its least and greatest over three periods, against N.F x 50 MHz, and the
triangle's rate). The random part of the jitter is the budget's at the integer N nearest the word
(of two equally near the larger). The equation's quantization jitter (budget/fracquant.py) takes
the DTC's step over the codes the word uses, the gain the calibration holds over the record, and
the linear loop at the word's lock point. The two agree where the DTC's rounding is close to white
(21.9; the near-integer word, whose gain error makes the figure), not at 1/4 and 1/2, whose rounding
errors are lines at fref / 4 and fref / 2 that the loop passes little (design note on the
fractional-N quantization jitter, the equation against the model's run). With the spread spectrum on,
the loop's lag behind the commanded triangle (a square wave of its period, the type-II loop's
constant lag behind a frequency ramp flipping at each corner) is fitted and removed before the
jitter and the spur (fracmeas.phase_error): it is neither quantization nor a block's nonlinearity,
and it is printed (frac_track_ps_TAG).

Prints (model; every value of bw_mhz, pm_deg and frac_pm_deg is a lock point and is judged):
  bw_mhz, pm_deg        crossover (MHz) and phase margin (deg) of each lock point, one pair a point,
                        at the trim the rule picks there
  lock_points           count of lock points;  bw_min_mhz, bw_max_mhz, pm_min_deg for the log;
  trim_min, trim_max    the least and greatest trim the rule picks over the lock points
  lock_time_us          cold start to lock, worst N (model around the real logic), with
  lock_worst_n, bias_wait_us, search_us, settle_us  its split at that N (an N that does not
                        lock in its 21 us run counts as 21 us, a lower bound, and has no settle_us)
  cold_start_assertions the model's assertion failures over the cold starts (listed on stderr);
  lock_worst_trim       the trim the logic set at the worst N (every N's on stderr)
  jitter_ps             the budget's worst N (an estimate, see the budget), jitter_worst_n
  vpre_v, r_pre_kohm, tau_vpre_ns, div_delay_ps, vco_start_ns
                        the measured block figures; restart_setup_ps, restart_band  the divider
                        hold's setup window (blocks.restart_setup: HOLD's fall swept over an
                        oscillator period in the band the search ends on for N = 20, VCTRL at
                        VPRE), the model's restart_setup; preset_misfit_pct  the rms misfit of the
                        one-resistor preset fit, % of VCTRL's swing
  vpre_lo_v, vctrl_lo_lag_mv, vctrl_back_lag_mv  VPRE with pll_bias's PSTEP high under the
                        preset (the file's vpre_lo, the preset stepped down), and VCTRL's mean error
                        against it over the gain count at VPRE_LO (24 to 152 reference cycles after
                        PSTEP rises), and against VPRE over the count at VPRE after PSTEP falls
                        (blocks.filter_and_preset; positive: VCTRL above the level)
  fb_high_ps            FB's high time in the tuning runs (median), the pump tables' FB pulse
  pump_seam_fc          the largest |charge of a cycle an offset - steady charge| at +-3 ns
  pump_sign_span_ns     the offset up to which every whole-period table's charge has the sign of d
                        (blocks.sign_span; less than 18 for a detector that loses a pending state)
  lpf_tK_r_kohm, lpf_tK_c1_pf, lpf_tK_c2_pf, lpf_tK_fit_pct   the filter at trim code K = 0..7
                        and the worst error of its three-element fit over 10 kHz..100 MHz, %
  lpf_r_kohm, lpf_c1_pf, lpf_c2_pf   the same at the preset trim (code 0, every unit in)
  frac_jitter_ps        the fractional runs' worst word: the model's quantization and
  frac_quant_ps,        nonlinearity (frac_quant_ps, the phase error's rms jitter) and the budget's
  frac_random_ps        random part at the nearest integer N (frac_random_ps), root sum of squares;
  frac_quant_eq_ps      the equation's quantization jitter at that word (budget/fracquant.py)
  frac_spur_dbc         the largest spur 10 kHz..25 MHz, worst word (no line above the floor: the
                        largest peak's power, a bound, said on stderr)
  frac_pm_deg           phase margin at each word's lock point (the band and trim of its run)
  frac_lock_time_us     cold start to the lock point, worst word (a word with no lock point: the
                        run's length, a lower bound)
  frac_assertions       the model's assertion failures over the fractional runs
  ssc_rate_khz, ssc_down_ppm, ssc_up_ppm   the spread spectrum's rate and its least and greatest
                        1 us frequency against N.F x 50 MHz: of N = 16 and 22 the value nearest its
                        limit; each N's as ssc_rate_khz_nN, ssc_down_ppm_nN, ssc_up_ppm_nN
  frac_*_TAG            each word's figures (TAG of FRAC_WORDS): frac_jitter_ps, frac_quant_ps,
                        frac_random_ps, frac_quant_eq_ps, frac_spur_dbc, frac_pm_deg, frac_bw_mhz,
                        frac_lock_time_us, frac_delay (the fitted pipeline delay, cycles),
                        frac_track_ps (the rms of the loop's fitted lag behind the spread spectrum's
                        commanded ramps, removed from the phase error before jitter and spur:
                        fracmeas.phase_error; 0 at a word without spread),
                        frac_d_min_ps / frac_d_max_ps (DREF - FB in lock), frac_g (the DTC gain,
                        codes a period, mean over the record), frac_g_span (its spread over the last
                        quarter), frac_gain_error_pct (against the DTC's step)
  cpu_s                 this bench's own CPU time (its ngspice and Icarus children included)
and writes lockpoints.csv (band, n, vlock, kvco, icp, trim, bw, pm), model_params.txt, each
fractional run's spectrum (frac_TAG_spectrum.csv) and the spread-spectrum profiles (ssc_TAG.csv)
in $SIGNOFF_DIR.
A missing model or budget, a failed run or a measurement that can't be made exits non-zero.
"""

import math
import os
import sys
import time
from concurrent.futures import ThreadPoolExecutor

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

import blocks  # noqa: E402
import fracmeas  # noqa: E402
import loopmath  # noqa: E402
import spicerun  # noqa: E402

N_TUNE = 20                       # the divider's setting for the all-band run (as the ring bench)
PUMP_VCS = (0.3, 0.6, 0.9, 1.2, 1.5)
GAIN_VCS = (1.35, 1.45)           # the pump_gain tables: the pump gain alone, no cp_q record
COARSE = (0.6, 0.9, 1.2)
FINE = tuple(round(0.4 + 0.1 * k, 3) for k in range(11))
FINE_SPAN = 0.2                   # fine points within this of each estimated lock point
COLD_CYCLES = 1050                # reference cycles of a cold-start run (21 us: past the lock-time
                                  # limit of 20 us, so that a start with no lock counts as over it)
FRAC_WORDS = (                    # the fractional runs: (tag, N register, F, spread spectrum)
    ("n20f1", 20, 1, 0),          # near-integer, 20 + 2^-16
    ("n20f16384", 20, 16384, 0),  # a quarter, 20.25
    ("n20f32768", 20, 32768, 0),  # a half, 20.5
    ("n21f58982", 21, 58982, 0),  # near the top, 21.9 (F = round(0.9 x 2^16))
    ("ssc16", 16, 0, 1),          # spread spectrum on at N.F = 16.0
    ("ssc22", 22, 0, 1))          # and at 22.0
FRAC_CYCLES = 10300               # reference cycles of a fractional run (206 us): 2^13 cycles for the
                                  # spectrum (6.1 kHz bins) after a lock point as late as 42 us (twice
                                  # the limit), the last 4096 the lock point's two steady envelopes;
                                  # three periods of the spread spectrum's triangle (95 us at 31.5 kHz)
                                  # lie inside them
G_SETTLED = 1.0                   # codes a period: the DTC gain's span over the record's last quarter
                                  # within which it is called settled (a code of g moves DREF by at
                                  # most one DTC step at e = 0 and two at e = 1)
SSC_LIMITS = {"rate": (30e3, 33e3), "down": (-5000.0, -4000.0), "up": (-250.0, 100.0)}
                                  # the specification's rows (ssc_rate, ssc_down, ssc_up): only to
                                  # pick the worst of N = 16 and 22, the value nearest its limit
TUNE_STEPS = 40                   # time steps a period of a tuning run's fastest level (as the ring
                                  # bench's fine deck; the loop bench's search keeps blocks.STEPS)
JOBS = 5                          # simulations at once at most, each on a worker of the pool: the
                                  # filter beside the all-band tuning; the coarse and the fine
                                  # tuning each in up to JOBS parts (their runs are independent
                                  # transients, cut between runs); the budget's ring analyses (one
                                  # a ring group), the whole-period pump tables and the +-3 ns ones
                                  # (one control voltage a process); the cold starts (one N a
                                  # process) and then the rest of the budget. The bench's own thread
                                  # waits, or compiles the model and runs the trim rule in Icarus (a
                                  # second or two). Each ngspice and vvp process has one thread,
                                  # and every deck and figure is that of the runs one after another
                                  # in one process: each transient starts from its own initial
                                  # state (`uic` from zero, or the operating point after `reset`).


def relevant(tune, targets):
    """Bands that hold some target between their 0.3 and 1.5 V points, with the ring up to
    blocks.F_TOL off (blocks.covers: the lock points at the range's ends)."""
    return [c for c, (v, f) in sorted(tune.items())
            if any(blocks.covers(f, t, blocks.F_TOL) for _, t in targets)]


def nearest_n(targets, f):
    return min(targets, key=lambda nt: abs(nt[1] - f))[0]


def coarse_points(tune, targets):
    """Pass A: 0.6, 0.9 and 1.2 V on every band that holds a target, guessed on the chord between
    its 0.3 and 1.5 V points (the tuning curves sag below it: windows from 0.85 of the guess)."""
    pts = []
    for code in relevant(tune, targets):
        v, f = tune[code]
        for vc in COARSE:
            guess = float(np.interp(vc, v, f))
            pts.append({"code": code, "vc": vc, "n": nearest_n(targets, guess), "guess": guess})
    if not pts:
        raise ValueError("no band holds any N x 50 MHz between 0.3 and 1.5 V")
    return pts


def fine_points(tune, targets):
    """Pass B: the 0.1 V grid points within FINE_SPAN of each lock point estimated from the coarse
    curves, not measured yet; guesses interpolated on the coarse curve (within a few %)."""
    pts = []
    for code in relevant(tune, targets):
        v, f = tune[code]
        have = set(np.round(v, 3))
        need = set()
        for _, _, vl, _ in blocks.lock_points({code: (v, f)}, targets, tol=blocks.F_TOL):
            need |= {g for g in FINE if abs(g - vl) <= FINE_SPAN and g not in have}
        for vc in sorted(need):
            guess = float(np.interp(vc, v, f))
            pts.append({"code": code, "vc": vc, "n": nearest_n(targets, guess), "guess": guess})
    return pts


def gather(futures):
    """The futures' results in their order, after every one has ended; the first failure (in that
    order) is raised then."""
    results, error = [], None
    for future in futures:
        try:
            results.append(future.result())
        except Exception as e:          # re-raised below, unchanged, once every job has ended
            error = error or e
    if error is not None:
        raise error
    return results


def parts(runs, count=JOBS):
    """The runs' indices dealt into at most count parts of about equal level counts (the longest
    run first, each to the part with the fewest levels so far), each part's indices rising; no part
    empty."""
    count = max(1, min(count, len(runs)))
    bins, load = [[] for _ in range(count)], [0] * count
    for i in sorted(range(len(runs)), key=lambda i: (-len(runs[i]), i)):
        k = min(range(count), key=lambda k: (load[k], k))
        bins[k].append(i)
        load[k] += len(runs[i])
    return [sorted(b) for b in bins if b]


def tuning_parts(env, pool, name, runs):
    """blocks.run_tuning of runs dealt into parts (decks NAME_pK, parts), side by side on pool:
    (levels, waves) in the runs' order, as one deck of every run gives them."""
    cut = parts(runs)
    done = gather([pool.submit(blocks.run_tuning, env, f"{name}_p{k}", [runs[i] for i in idx],
                               TUNE_STEPS) for k, idx in enumerate(cut)])
    per_run = {}
    for idx, (levels, waves) in zip(cut, done):
        if len(levels) != sum(len(runs[i]) for i in idx) or len(waves) != len(idx):
            raise ValueError(f"{name}: a part's deck gave {len(levels)} levels and {len(waves)} "
                             "waveforms, not its runs'")
        at = 0
        for i, wave in zip(idx, waves):
            per_run[i] = (levels[at:at + len(runs[i])], wave)
            at += len(runs[i])
    return ([lev for i in range(len(runs)) for lev in per_run[i][0]],
            [per_run[i][1] for i in range(len(runs))])


def measure(env, pool):
    """Every block figure the model needs: a dict. The filter's deck and the DTC's runs go beside the all-band
    tuning (a deck a control voltage), the coarse and fine tuning in parts side by side, then the budget's ring analyses and
    the pump tables (one control voltage a deck) all on pool; m["rings"] holds the ring analyses'
    cases and futures (budget_run waits for them), or (None, the error) where their cases or decks
    could not be made."""
    pre_job = pool.submit(blocks.filter_and_preset, env, "lpf")
    dtc_job = pool.submit(measure_dtc, env)      # beside the filter and the all-band tuning: it
                                                 # needs no other figure, and the model waits for it
    lv1, waves1 = [], []
    chains = [blocks.all_bands_runs([vc], N_TUNE) for vc in (blocks.V_LO, blocks.V_HI)]
    for runs, (lv, waves) in zip(chains, gather(
            [pool.submit(blocks.run_tuning, env, f"tune_all_{vc:g}V", runs, TUNE_STEPS)
             for vc, runs in zip((blocks.V_LO, blocks.V_HI), chains)])):
        lv1 += lv[len(runs[0]):]                          # each deck's probe run is dropped
        waves1 += waves[1:]
    tune = blocks.curves(lv1)
    targets = [(n, n * blocks.F_REF) for n in blocks.N_ALL]
    lv2, waves2 = tuning_parts(env, pool, "tune_coarse",
                               blocks.staircase_runs(coarse_points(tune, targets)))
    tune = blocks.curves(lv1 + lv2)
    fine = fine_points(tune, targets)
    lv3, waves3 = ([], []) if not fine else tuning_parts(
        env, pool, "tune_fine", blocks.staircase_runs(fine, lo=0.93, hi=1.06))
    tune = blocks.curves(lv1 + lv2 + lv3)
    fb_high = blocks.fb_high_time(env, waves2 + waves3)
    pre = pre_job.result()
    from budget import jitter
    try:
        cases = ring_cases(env, pre, tune, targets)
        rings = [pool.submit(job) for job in jitter.ring_jobs(env, cases)]  # the longest jobs first
    except (spicerun.BenchError, ValueError) as error:   # the budget's failure, said where it prints
        cases, rings = None, error
    # the hold cell's setup window at the band the search ends on for N = 20 (about 1 GHz), VCTRL
    # at VPRE: a small deck, queued after the ring analyses (blocks.restart_setup)
    n_restart = 20
    band_restart, _, _ = blocks.search_band(lambda c: blocks.interp_f(*tune[c], pre["vpre"]),
                                            n_restart * blocks.F_REF)
    f_restart = blocks.interp_f(*tune[band_restart], pre["vpre"])
    restart_job = pool.submit(blocks.restart_setup, env, pre["vpre"],
                              [(f"n{n_restart}", band_restart, 1 / f_restart)])
    t_pump = spicerun.cpu_seconds()
    wide_jobs = [pool.submit(blocks.steady_tables, env, f"pump_period_{vc:g}V", [vc], fb_high=fb_high)
                 for vc in blocks.WIDE_VCS]
    fine_jobs = [pool.submit(blocks.pump_tables, env, f"pump_{vc:g}V", [vc], fb_high=fb_high,
                             offsets=blocks.OFFSETS_FRAC)
                 for vc in PUMP_VCS]
    gain_jobs = [pool.submit(blocks.pump_tables, env, f"pump_gain_{vc:g}V", [vc], fb_high=fb_high,
                             offsets=blocks.OFFSETS)
                 for vc in GAIN_VCS]
    wide, wide_retries = {}, 0
    for tables, _, r in gather(wide_jobs):
        wide.update(tables)
        wide_retries += r
    fine, retries = {}, 0
    for tables, r in gather(fine_jobs):
        fine.update(tables)
        retries += r
    tables, seam = blocks.merge_tables(fine, wide)
    gains, zeros = {}, {}
    for vc, (d, q) in fine.items():
        zeros[vc], gains[vc] = blocks.pump_gain(d, q)
    for gtables, r in gather(gain_jobs):
        for vc, (d, q) in gtables.items():
            if vc in gains:
                raise ValueError(f"model: a pump_gain table at {vc:g} V beside a pump table there")
            zeros[vc], gains[vc] = blocks.pump_gain(d, q)
        retries += r
    t_done = spicerun.cpu_seconds()
    restart = restart_job.result()[f"n{n_restart}"]
    dtc = dtc_job.result()
    return {"pre": pre, "tune": tune, "targets": targets, "tables": tables, "wide": wide,
            "restart": restart, "dtc": dtc,
            "gains": gains, "zeros": zeros, "pump_retries": retries + wide_retries, "seam": seam,
            "fb_high": fb_high, "pump_cpu": t_done - t_pump,
            "levels": len(lv1) + len(lv2) + len(lv3), "vco_start": blocks.vco_start(env, waves1),
            "div_delay": blocks.div_delay(env, waves2 + waves3), "rings": (cases, rings)}


def measure_dtc(env):
    """The DTC at the corner (blocks.dtc.measure_dtc: its delay at each code 0..127 and the
    sampler's offset, on transistors): {"delay": array of 128 s, "early_offset": s, "why": the
    reason its delay does not rise where it does not, or None}. BenchError when the measurement
    is missing; ValueError on a table of the wrong size or with a bad delay."""
    try:
        from blocks import dtc as dtcmod
    except ImportError as error:
        raise spicerun.BenchError(f"the DTC's measurement (benches/blocks/dtc.py) is missing: "
                                  f"{error}") from None
    got = dtcmod.measure_dtc(env)
    delay = np.asarray(got["delay"], dtype=float)
    early = float(got["early_offset"])
    if not math.isfinite(early):
        raise ValueError(f"the DTC's early_offset is {got['early_offset']!r}")
    falls = blocks.dtc_falls(delay) if delay.size == blocks.DTC_CODES else []
    why = None
    if falls:
        why = ("measured so on transistors at this corner (the DTC's steps unequal there; the "
               "model takes the table as measured)")
        print("model: the DTC's delay does not rise at code(s) " + ", ".join(
            f"{k} ({x * 1e12:.2f} ps down)" for k, x in falls[:8]), file=sys.stderr)
    blocks.check_dtc(delay, why)
    return {"delay": delay, "early_offset": early, "why": why}


def write_params(env, m, path):
    pre = m["pre"]
    scalars = {"fref": blocks.F_REF, "vdd": env["vdd"], "vpre": pre["vpre"],
               "vpre_lo": pre["vpre_lo"], "r_pre": pre["r_pre"],
               "tau_vpre": pre["tau_vpre"], "vco_start": m["vco_start"], "div_delay": m["div_delay"],
               "restart_setup": m["restart"]["t_miss"], "dtc_early_offset": m["dtc"]["early_offset"]}
    comments = [f"model parameters from the model bench (benches/model.py), corner {env['corner']}, "
                f"{env['vdd']:g} V, {env['temp']:g} C",
                "every figure measured on the transistor blocks in this run (pll_pfdcp as the "
                "configuration gives it: its extraction where it has a layout)",
                f"pump tables: FB a {m['fb_high'] * 1e9:.4g} ns pulse (its high time in the tuning "
                f"runs); cp_q at {', '.join(f'{v:g}' for v in PUMP_VCS)} V over +-3 ns (a cycle "
                f"an offset), those at {', '.join(f'{v:g}' for v in blocks.WIDE_VCS)} V on to "
                "+-18 ns (steady offsets, the last of two cycles)"]
    comments.append("dtc_delay: pll_dtc's delay from REF's 50 % crossing at its input to DREF's at "
                    "pll_pfdcp's input at each code, measured on transistors at the corner "
                    "(blocks.dtc.measure_dtc)")
    blocks.write_params(path, comments, scalars, m["tune"], m["tables"], pre["lpf"],
                        dtc_delay=m["dtc"]["delay"], dtc_why=m["dtc"]["why"])
    back = blocks.read_params(path.read_text(), require_dtc=True)   # the file reads back (Interface 1)
    if "vpre_lo" not in back[0] or abs(back[0]["vpre_lo"] - scalars["vpre_lo"]) > 1e-8:
        raise spicerun.BenchError("model_params.txt: vpre_lo did not read back")
    if np.max(np.abs(back[4] / m["dtc"]["delay"] - 1)) > 1e-8:       # (nine digits written)
        raise spicerun.BenchError("model_params.txt: dtc_delay did not read back")


def start_cold(env, params, pool):
    """The cold starts for N = 16..22, the model compiled here once and each N run on pool
    (cold_runs); returns a callable that waits for them all and gives ({n: parsed cold-start
    output}, assertion lines in N order), or raises what the compilation or a run raised."""
    try:
        sim = blocks.build_model(env, "tb_coldstart")
    except (spicerun.BenchError, ValueError) as error:
        return deferred(error)
    jobs = [pool.submit(cold_runs, env, sim, params, [n]) for n in blocks.N_ALL]

    def result():
        out, asserts = {}, []
        for o, a in gather(jobs):          # in N order
            out.update(o)
            asserts += a
        return out, asserts
    return result


def deferred(error):
    """A callable that raises error."""
    def fail():
        raise error
    return fail


def cold_runs(env, sim, params, ns):
    """({n: parsed cold-start output}, assertion lines) for the N of ns. The model's assertions
    only print here (soft runs): a cold start that does not lock, or that trips an assertion on
    the way, is a result of the design. An N with no lock point in the run, or not locked at its
    end, gets the run's length as its lock time: a lower bound, which fails the row, and is said."""
    out, asserts = {}, []
    for n in ns:
        text, errs = blocks.run_model(env, sim, f"cold_n{n}", params,
                                      {"n": n, "cycles": COLD_CYCLES}, soft=True)
        out[n] = blocks.parse_coldstart(text)
        asserts += [f"N = {n}: {e}" for e in errs]
        if out[n]["trim"] != int(out[n]["trim"]) or not 0 <= out[n]["trim"] <= 7:
            raise ValueError(f"cold start N = {n}: trim {out[n]['trim']!r} is not a code 0..7")
        if out[n]["locked"] != 1 or not math.isfinite(out[n]["lock_time_s"]):
            print(f"model: no lock from a cold start at N = {n} within the run: its lock time is "
                  f"given as the run's length, {COLD_CYCLES / blocks.F_REF * 1e6:g} us, a lower bound",
                  file=sys.stderr)
            out[n]["lock_time_s"] = COLD_CYCLES / blocks.F_REF
            out[n]["settle_s"] = math.nan
    return out, asserts


def word_of(n, f16):
    """N.F of a word, oscillator periods a reference cycle."""
    return n + f16 / 65536


def start_frac(env, params, pool):
    """The fractional runs of FRAC_WORDS (model/tb_frac.sv, the model compiled here once, each
    word a run on pool, soft assertions); returns a callable that waits for them all and gives
    ({tag: parsed log (fracmeas.parse_frac)}, assertion lines in the words' order), or raises what
    the compilation or a run raised."""
    try:
        sim = blocks.build_model(env, "tb_frac")
    except (spicerun.BenchError, ValueError) as error:
        return deferred(error)

    def one(tag, n, f16, ssc):
        text, errs = blocks.run_model(env, sim, f"frac_{tag}", params,
                                      {"n": n, "f16": f16, "ssc": ssc, "cycles": FRAC_CYCLES},
                                      soft=True)
        return tag, fracmeas.parse_frac(text), [f"{tag}: {e}" for e in errs]
    jobs = [pool.submit(one, *w) for w in FRAC_WORDS]

    def result():
        logs, asserts = {}, []
        for tag, log, errs in gather(jobs):
            logs[tag] = log
            asserts += errs
        return logs, asserts
    return result


def nearest_n_random(per_n, word):
    """(N, ps): the budget's random jitter at the integer N nearest the word (of two equally near,
    the larger figure), N within 16..22."""
    lo, hi = math.floor(word), math.ceil(word)
    cands = [k for k in {lo, hi} if abs(k - word) <= 0.5 + 1e-12 and k in per_n]
    if not cands:
        raise ValueError(f"the budget has no N near {word:g}")
    best = min(abs(k - word) for k in cands)
    near = [k for k in cands if abs(abs(k - word) - best) < 1e-9]
    k = max(near, key=lambda k: (float(per_n[k]), k))
    return k, float(per_n[k])


def frac_lock_loop(m, band, trim, word):
    """(crossover Hz, phase margin deg, vlock, kvco, icp, (R, C1, C2)) of the linear loop at the
    word's lock point in the band the run ended on, with the trim code the logic set there
    (loopmath.crossover_pm, as the integer lock points)."""
    band, trim = int(band), int(trim)
    if band not in m["tune"]:
        raise ValueError(f"band {band} has no tuning points")
    v, f = m["tune"][band]
    target = word * blocks.F_REF
    if not f[0] <= target <= f[-1]:
        raise ValueError(f"band {band} does not hold {target / 1e6:.3f} MHz between "
                         f"{v[0]:g} and {v[-1]:g} V")
    vl, kv = blocks.lock_point(v, f, target)
    icp = blocks.gain_at(m["gains"], vl)
    rc = m["pre"]["lpf"][trim]
    fc, pm = loopmath.crossover_pm(icp, kv, word, *rc, blocks.F_REF)
    return fc, pm, vl, kv, icp, rc


def write_frac_outputs(env, tag, res, ssc):
    """The run's spectrum (frac_TAG_spectrum.csv: f, L = 10 log10(S / 2) dBc/Hz) and, with the
    spread spectrum, its 1 us profile (ssc_TAG.csv: t from the lock point, us; ppm) in the run
    folder, for the plots."""
    with open(env["dir"] / f"frac_{tag}_spectrum.csv", "w") as fh:
        fh.write(f"# model, fractional run {tag}: phase error against the ideal clock, Hann window, "
                 f"{res['cycles']} cycles at 50 MS/s\nf_hz,l_dbc_hz\n")
        for f, s in zip(res["f"], res["s"]):
            fh.write(f"{f:.6g},{10 * math.log10(max(s, 1e-300) / 2):.3f}\n")
    if ssc is not None:
        with open(env["dir"] / f"ssc_{tag}.csv", "w") as fh:
            fh.write(f"# model, spread spectrum {tag}: the output frequency over successive 1 us "
                     f"windows from the lock point, against N.F x 50 MHz\nt_us,ppm\n")
            for t, p in zip(ssc["t"], ssc["ppm"]):
                fh.write(f"{t * 1e6:.4f},{p:.2f}\n")


def report_frac(failures, env, m, frac_result, budget_result):
    """Print the fractional runs' figures (module docstring); what fails goes into failures."""
    try:
        logs, asserts = frac_result()
    except (spicerun.BenchError, ValueError) as error:
        failures.append(f"fractional runs: {error}")
        return
    print(f"frac_assertions = {len(asserts)}")
    for line in asserts[:20]:
        print(f"model: fractional run assertion: {line}", file=sys.stderr)
    try:
        per_n = budget_result()["per_n"]
    except Exception as error:      # the budget's own failure is reported by report()
        per_n = None
        failures.append(f"fractional jitter: no random part from the budget ({error})")
    from budget import fracquant
    totals, quants, randoms, spurs, locks, ssc, eqs = {}, {}, {}, {}, {}, {}, {}
    fine_edge = max(abs(x) for x in blocks.OFFSETS_FRAC if abs(x) <= 1e-9 + 1e-15)
    for tag, n, f16, on in FRAC_WORDS:
        log, word = logs[tag], word_of(n, f16)
        try:
            res = fracmeas.word_figures(log)
        except ValueError as error:
            failures.append(f"fractional run {tag} (N.F = {word:.6f}): {error}")
            locks[tag] = FRAC_CYCLES / blocks.F_REF
            print(f"model: fractional run {tag}: no figures ({error}); its lock time is given as "
                  f"the run's length, {locks[tag] * 1e6:g} us, a lower bound", file=sys.stderr)
            print(f"frac_lock_time_us_{tag} = {locks[tag] * 1e6:.3f}")
            continue
        if res["early_start"] and res["lock_k"] is not None:
            print(f"model: fractional run {tag}: its lock point comes fewer than "
                  f"{fracmeas.MIN_FFT} cycles before the run's end: its figures are those of the "
                  f"run's last {res['cycles']} cycles, which begin before the lock point",
                  file=sys.stderr)
        if res["lock_k"] is None:
            locks[tag] = FRAC_CYCLES / blocks.F_REF
            print(f"model: fractional run {tag}: no lock point (DREF - FB never settles inside its "
                  f"steady envelope with locked high): its lock time is given as the run's length, "
                  f"{locks[tag] * 1e6:g} us, a lower bound; its figures are those of the run's last "
                  f"{res['cycles']} cycles", file=sys.stderr)
        else:
            locks[tag] = res["lock_time_s"]
        quant = res["jitter_s"] * 1e12
        quants[tag], spurs[tag] = quant, res["spur_dbc"]
        print(f"frac_quant_ps_{tag} = {quant:.4f}")
        print(f"frac_spur_dbc_{tag} = {res['spur_dbc']:.2f}")
        print(f"frac_lock_time_us_{tag} = {locks[tag] * 1e6:.3f}")
        print(f"frac_delay_{tag} = {res['delay']}")
        print(f"frac_track_ps_{tag} = {res['track_s'] * 1e12:.4f}")
        print(f"frac_d_min_ps_{tag} = {res['d_min_s'] * 1e12:.2f}")
        print(f"frac_d_max_ps_{tag} = {res['d_max_s'] * 1e12:.2f}")
        g_tail = float(np.mean(log["g"][-res["cycles"]:]))
        g_last = log["g"][-res["cycles"] // 4:]
        print(f"frac_g_{tag} = {g_tail:.4f}")
        span = float(np.max(g_last) - np.min(g_last))
        print(f"frac_g_span_{tag} = {span:.4f}")
        print(f"model: fractional run {tag}: the DTC gain g (codes a period) every 1024 reference "
              f"cycles from the release: " + " ".join(f"{x:.2f}" for x in log["g"][::1024])
              + f"; {'settled' if span <= G_SETTLED else 'not settled'} over the last quarter "
              f"(span {span:.3f} codes, settled within {G_SETTLED:g})", file=sys.stderr)
        if max(abs(res["d_min_s"]), abs(res["d_max_s"])) > fine_edge:
            print(f"model: fractional run {tag}: the detector's offsets in lock reach "
                  f"{res['d_min_s'] * 1e12:.1f}..{res['d_max_s'] * 1e12:.1f} ps, beyond the pump "
                  f"tables' fine steps (+-{fine_edge * 1e12:.0f} ps)", file=sys.stderr)
        try:
            fc, pm, vl, kv, icp, rc = frac_lock_loop(m, log["band"], log["trim"], word)
            print(f"frac_pm_deg = {pm:.3f}")
            print(f"frac_pm_deg_{tag} = {pm:.3f}")
            print(f"frac_bw_mhz_{tag} = {fc / 1e6:.4f}")
            eq = fracquant.word_case(word, blocks.F_REF, m["dtc"]["delay"], g_tail, icp, kv, *rc)
            eqs[tag] = eq["jitter_s"] * 1e12
            print(f"frac_quant_eq_ps_{tag} = {eqs[tag]:.4f}")
            print(f"frac_gain_error_pct_{tag} = {eq['eps'] * 100:.3f}")
            print(f"model: fractional run {tag}: N.F {word:.6f}, band {log['band']:g}, trim "
                  f"{log['trim']:g}, vlock {vl:.3f} V, Kvco {kv / 1e6:.1f} MHz/V, Icp {icp * 1e6:.2f} "
                  f"uA, bw {fc / 1e6:.3f} MHz, pm {pm:.2f} deg; DTC step {eq['step'] * 1e12:.2f} ps, "
                  f"g {g_tail:.3f} against {eq['g_ideal']:.3f} codes a period; pipeline delay "
                  f"{res['delay']} cycles; spur at {res['spur_hz'] / 1e3:.1f} kHz"
                  f"{'' if res['spur_is_line'] else ' (no line above the floor: the largest peak)'}",
                  file=sys.stderr)
        except ValueError as error:
            failures.append(f"fractional run {tag}: lock point or equation: {error}")
        sres = None
        if on:
            try:
                k0 = res["start_k"]
                sres = fracmeas.ssc_figures(log["phi"][k0:], blocks.F_REF, word * blocks.F_REF)
                ssc[n] = sres
                print(f"ssc_rate_khz_n{n} = {sres['rate_hz'] / 1e3:.3f}")
                print(f"ssc_down_ppm_n{n} = {sres['down_ppm']:.1f}")
                print(f"ssc_up_ppm_n{n} = {sres['up_ppm']:.1f}")
            except ValueError as error:
                failures.append(f"spread spectrum at N = {n}: {error}")
        write_frac_outputs(env, tag, res, sres)
        if per_n is not None:
            try:
                k, rnd = nearest_n_random(per_n, word)
                randoms[tag] = rnd
                totals[tag] = fracmeas.rss(quant, rnd)
                print(f"frac_random_ps_{tag} = {rnd:.4f}")
                print(f"frac_jitter_ps_{tag} = {totals[tag]:.4f}")
            except ValueError as error:
                failures.append(f"fractional jitter {tag}: {error}")
    if locks:
        tag, t = fracmeas.worst(locks, limit_hi=20e-6)
        print(f"frac_lock_time_us = {t * 1e6:.3f}")
        print(f"model: fractional lock time worst: {tag}", file=sys.stderr)
    if totals:
        tag, j = fracmeas.worst(totals, limit_hi=15.0)
        print(f"frac_jitter_ps = {j:.4f}")
        print(f"frac_quant_ps = {quants[tag]:.4f}")
        print(f"frac_random_ps = {randoms[tag]:.4f}")
        if tag in eqs:
            print(f"frac_quant_eq_ps = {eqs[tag]:.4f}")
        print(f"model: fractional jitter worst: {tag}", file=sys.stderr)
    if spurs:
        tag, sp = fracmeas.worst(spurs, limit_hi=-40.0)
        print(f"frac_spur_dbc = {sp:.2f}")
        print(f"model: fractional spur worst: {tag}", file=sys.stderr)
    if ssc:
        for key, name, scale, unit in (("rate", "ssc_rate_khz", 1e-3, "rate_hz"),
                                        ("down", "ssc_down_ppm", 1, "down_ppm"),
                                        ("up", "ssc_up_ppm", 1, "up_ppm")):
            lo, hi = SSC_LIMITS[key]
            n, v = fracmeas.worst({k: r[unit] for k, r in ssc.items()}, lo, hi)
            print(f"{name} = {v * scale:.3f}")
            print(f"model: {name} worst at N = {n}", file=sys.stderr)
    missing = [w[0] for w in FRAC_WORDS if w[0] not in totals]
    if missing:
        failures.append(f"fractional jitter: no figure for {', '.join(missing)}")


def ring_cases(env, pre, tune, targets):
    """One case a N for the budget's ring analyses: the band the logic's search picks at VPRE and
    its lock point (n, band, vlock, kvco_hz_per_v, fref, vdd)."""
    cases = []
    for n, target in targets:
        code, _, fails = blocks.search_band(lambda c: blocks.interp_f(*tune[c], pre["vpre"]), target)
        if fails:
            raise ValueError(f"N = {n}: the search at VPRE ends in a calibration failure")
        v, f = tune[code]
        if not f[0] <= target <= f[-1]:
            raise ValueError(f"N = {n}: the search's band {code} does not hold {target / 1e6:g} MHz")
        vl, kv = blocks.lock_point(v, f, target)
        cases.append({"n": n, "band": code, "vlock": vl, "kvco_hz_per_v": kv, "fref": blocks.F_REF,
                      "vdd": env["vdd"]})
    return cases


def lock_point_readings(tune, pre, lps, limits=None):
    """The lock points as the logic reads them (scripts/trim_rule.py's items): for each lock point
    (band, n, vlock, kvco) of lps, every (dcnt, ecnt) the sequencer's gain step can read
    (blocks.gain_readings, with the oscillator up to blocks.F_TOL faster or slower than its
    tuning here) in hold band (the gain step in the band itself) and, where the band is
    the one the logic's search ends on at VPRE for that N, in search (the gain step in band m =
    blocks.gain_band of the search's steps): a list of dicts band, n, vlock, kvco, mode, m, dcnt,
    ecnt. The frequencies at VPRE and VPRE_LO are the tuning's, interpolated (as the model's
    oscillator takes them: both levels lie within 0.05 V of a grid point, 0.6 or 0.9 V, where the
    linear interpolation's error is under 0.1 % of f, a tenth of a count); a band read with no
    tuning point within 0.1 V of a level is an error."""
    limits = blocks.search_limits() if limits is None else limits
    glim = blocks.gain_limits()
    vp, vs = pre["vpre"], pre["vpre_lo"]
    search = {}
    for n in blocks.N_ALL:
        code, trials, fails = blocks.search_band(lambda c: blocks.interp_f(*tune[c], vp),
                                                 n * blocks.F_REF, limits)
        if not fails:
            search[n] = (code, blocks.gain_band(trials))
    out = []
    for code, n, vl, kv in lps:
        modes = [("hold", code)]
        if search.get(n, (None,))[0] == code:
            modes.append(("search", search[n][1]))
        for mode, mb in modes:
            grid = np.asarray(tune[mb][0], dtype=float)
            for level in (vp, vs):
                if np.min(np.abs(grid - level)) > 0.1 + 1e-9:
                    raise ValueError(f"band {mb}: no tuning point within 0.1 V of {level:.3f} V")
            f_pre, f_step = blocks.interp_f(*tune[mb], vp), blocks.interp_f(*tune[mb], vs)
            # a search that ends on c, not on the band it counted: ecnt from c's binary count
            f_end = blocks.interp_f(*tune[code], vp) if mode == "search" and code != mb else None
            for dc, ec in blocks.gain_readings(f_pre, f_step, n, glim, f_end):
                out.append({"band": code, "n": n, "vlock": vl, "kvco": kv, "mode": mode, "m": mb,
                            "dcnt": dc, "ecnt": ec})
    return out


def search_reading(tune, pre, n, limits=None):
    """(band, dcnt, ecnt) of the logic's search at N on tuning at VPRE: the band it ends on, and
    the gain step's counts in its gain band at the counts' expected values rounded (the reading a
    run gives when each window starts half an FB period from an edge)."""
    limits = blocks.search_limits() if limits is None else limits
    glim = blocks.gain_limits()
    code, trials, fails = blocks.search_band(lambda c: blocks.interp_f(*tune[c], pre["vpre"]),
                                             n * blocks.F_REF, limits)
    if fails:
        raise ValueError(f"N = {n}: the search at VPRE ends in a calibration failure")
    mb = blocks.gain_band(trials)
    f_end = blocks.interp_f(*tune[code], pre["vpre"]) if code != mb else None
    dc, ec = blocks.gain_nominal(blocks.interp_f(*tune[mb], pre["vpre"]),
                                 blocks.interp_f(*tune[mb], pre["vpre_lo"]), n, glim, f_end)
    return code, dc, ec


def jitter_cases(env, m, rings):
    """One case a N: ring_cases' case (the band the logic's search picks at VPRE, its lock point)
    with the pump's gain there and the filter at the trim the logic's rule picks for that band
    and N."""
    pre = m["pre"]
    keys = []
    for c in rings:
        band, dc, ec = search_reading(m["tune"], pre, c["n"])
        if band != c["band"]:
            raise ValueError(f"N = {c['n']}: the search ends on band {band}, the ring case's is "
                             f"{c['band']}")
        keys.append((band, c["n"], dc, ec))
    trims = blocks.rule_trims(env, keys, "trim_rule_budget")
    cases = []
    for c, k in zip(rings, keys):
        code, n, vl = c["band"], c["n"], c["vlock"]
        trim = trims[k][0]
        r, c1, c2 = pre["lpf"][trim]
        cases.append(dict(c, icp_a=blocks.gain_at(m["gains"], vl), lpf_r=r, lpf_c1=c1, lpf_c2=c2))
        print(f"model: jitter case N {n}: band {code}, dcnt {k[2]}, ecnt {k[3]}, trim {trim}, R "
              f"{r / 1e3:.2f} kohm", file=sys.stderr)
    return cases


NICE = 10                         # the bench's scheduling priority, lowered by this much: its JOBS
                                  # processes would otherwise take the cores of the loop bench's
                                  # runs, which the sign-off starts beside it and which set the
                                  # sign-off's length (five loop runs and three model runs of five
                                  # processes each on eight cores); niced, the model runs take the
                                  # cores the loop runs leave. Priority moves no figure.


def main():
    os.nice(NICE)
    env = spicerun.environment()
    t0 = spicerun.cpu_seconds()
    wall = time.time()
    with ThreadPoolExecutor(JOBS) as pool:
        run(env, pool, t0, wall)


def run(env, pool, t0, wall):
    m = measure(env, pool)
    pre = m["pre"]
    lps = blocks.lock_points(m["tune"], m["targets"], tol=blocks.F_TOL)
    if not lps:
        raise ValueError("no lock point")
    cases = lock_point_readings(m["tune"], pre, lps)
    trims = blocks.rule_trims(env, [(c["band"], c["n"], c["dcnt"], c["ecnt"]) for c in cases])
    rows = []
    for c in cases:
        code, n, vl, kv = c["band"], c["n"], c["vlock"], c["kvco"]
        icp = blocks.gain_at(m["gains"], vl)
        trim, bad = trims[(code, n, c["dcnt"], c["ecnt"])]
        if bad:
            raise ValueError(f"band {c['m']} at N = {n} reads dcnt = {c['dcnt']}: the rule flags a "
                             "count that can't occur")
        r, c1, c2 = pre["lpf"][trim]
        fc, pm = loopmath.crossover_pm(icp, kv, n, r, c1, c2, blocks.F_REF)
        rows.append((code, n, vl, kv, icp, trim, fc, pm, c["mode"], c["m"], c["dcnt"], c["ecnt"]))
    with open(env["dir"] / "lockpoints.csv", "w") as fh:
        fh.write("band,n,vlock_v,kvco_hz_per_v,icp_a,trim,bw_hz,pm_deg,mode,gain_band,dcnt,ecnt\n")
        for r in rows:
            fh.write(f"{r[0]},{r[1]},{r[2]:.4f},{r[3]:.5e},{r[4]:.5e},{r[5]},{r[6]:.5e},{r[7]:.3f},"
                     f"{r[8]},{r[9]},{r[10]},{r[11]}\n")
    for r in rows:
        print(f"bw_mhz = {r[6] / 1e6:.4f}")
        print(f"pm_deg = {r[7]:.3f}")
    lo = min(rows, key=lambda r: r[6])
    hi = max(rows, key=lambda r: r[6])
    pmw = min(rows, key=lambda r: r[7])
    print(f"lock_points = {len({(r[0], r[1]) for r in rows})}")
    print(f"lock_point_readings = {len(rows)}")
    srch = [r for r in rows if r[8] == "search"]
    print(f"bw_search_min_mhz = {min(r[6] for r in srch) / 1e6:.4f}")
    print(f"bw_search_max_mhz = {max(r[6] for r in srch) / 1e6:.4f}")
    print(f"pm_search_min_deg = {min(r[7] for r in srch):.3f}")
    print(f"dcnt_search_min = {min(r[10] for r in srch)}")
    print(f"dcnt_search_max = {max(r[10] for r in srch)}")
    print(f"bw_min_mhz = {lo[6] / 1e6:.4f}")
    print(f"bw_max_mhz = {hi[6] / 1e6:.4f}")
    print(f"pm_min_deg = {pmw[7]:.3f}")
    print(f"trim_min = {min(r[5] for r in rows)}")
    print(f"trim_max = {max(r[5] for r in rows)}")
    for tag, r in (("lowest bandwidth", lo), ("highest bandwidth", hi), ("least phase margin", pmw)):
        print(f"model: {tag}: band {r[0]} N {r[1]} ({r[8]}: the gain step in band {r[9]}, dcnt "
              f"{r[10]}, ecnt {r[11]}) vlock {r[2]:.3f} V Kvco {r[3] / 1e6:.1f} MHz/V "
              f"Kvco/f {r[3] / (r[1] * blocks.F_REF):.3f} /V Icp {r[4] * 1e6:.2f} uA trim {r[5]} "
              f"R {pre['lpf'][r[5]][0] / 1e3:.2f} kohm bw {r[6] / 1e6:.3f} MHz pm {r[7]:.2f} deg",
              file=sys.stderr)
    print(f"vpre_v = {pre['vpre']:.4f}")
    print(f"vpre_lo_v = {pre['vpre_lo']:.4f}")
    print(f"vctrl_lo_lag_mv = {pre['vctrl_lo_lag'] * 1e3:.2f}")
    print(f"vctrl_back_lag_mv = {pre['vctrl_back_lag'] * 1e3:.2f}")
    print(f"r_pre_kohm = {pre['r_pre'] / 1e3:.2f}")
    print(f"tau_vpre_ns = {pre['tau_vpre'] * 1e9:.2f}")
    print(f"preset_misfit_pct = {pre['preset_misfit'] * 100:.2f}")
    for code in blocks.TRIMS:
        r, c1, c2 = pre["lpf"][code]
        print(f"lpf_t{code}_r_kohm = {r / 1e3:.3f}")
        print(f"lpf_t{code}_c1_pf = {c1 * 1e12:.4f}")
        print(f"lpf_t{code}_c2_pf = {c2 * 1e12:.4f}")
        print(f"lpf_t{code}_fit_pct = {pre['fit_err'][code] * 100:.3f}")
    r, c1, c2 = pre["lpf"][blocks.TRIM_PRESET]
    print(f"lpf_r_kohm = {r / 1e3:.3f}")
    print(f"lpf_c1_pf = {c1 * 1e12:.4f}")
    print(f"lpf_c2_pf = {c2 * 1e12:.4f}")
    print(f"div_delay_ps = {m['div_delay'] * 1e12:.1f}")
    print(f"fb_high_ps = {m['fb_high'] * 1e12:.1f}")
    print(f"pump_seam_fc = {m['seam'] * 1e15:.3f}")
    print(f"pump_sign_span_ns = {blocks.sign_span({vc: m['tables'][vc] for vc in m['wide']}) * 1e9:.2f}")
    print(f"model: pump tables {m['pump_cpu']:.0f} s CPU (+-3 ns, the whole period and the gain-only tables)", file=sys.stderr)
    for vc, (d, q) in sorted(m["wide"].items()):
        print(f"model: pump at {vc:g} V over the period: " + ", ".join(
            f"{x * 1e9:+g} ns {y * 1e15:+.1f} fC" for x, y in zip(d, q) if abs(abs(x) - 10e-9) < 1e-12
            or abs(abs(x) - 5e-9) < 1e-12 or abs(abs(x) - 18e-9) < 1e-12), file=sys.stderr)
    print(f"vco_start_ns = {m['vco_start'] * 1e9:.3f}")
    print(f"restart_setup_ps = {m['restart']['t_miss'] * 1e12:.1f}")
    print(f"restart_band = {m['restart']['band']}")
    for vc in sorted(m["gains"]):
        print(f"model: pump at {vc:g} V: zero {m['zeros'][vc] * 1e12:.1f} ps, gain "
              f"{m['gains'][vc] * 1e6:.2f} uA", file=sys.stderr)
    print(f"model: blocks measured in {spicerun.cpu_seconds() - t0:.0f} s CPU", file=sys.stderr)

    failures = []
    params = env["dir"] / "model_params.txt"
    write_params(env, m, params)
    cold = start_cold(env, params, pool)
    frac = start_frac(env, params, pool)             # beside the cold starts, on the same pool
    budget = pool.submit(budget_run, env, m)         # after the cold starts, on the same pool
    report(failures, cold, budget.result)
    report_frac(failures, env, m, frac, budget.result)
    print(f"cpu_s = {spicerun.cpu_seconds() - t0:.1f}")
    print(f"model: wall {time.time() - wall:.0f} s", file=sys.stderr)
    if failures:
        raise spicerun.BenchError("; ".join(failures))


def budget_run(env, m):
    """The jitter budget (budget/jitter.py) at the cases of jitter_cases, on the ring analyses
    that measure started."""
    from budget import jitter
    cases, futures = m["rings"]
    if isinstance(futures, Exception):
        raise futures
    return jitter.estimate(env, jitter_cases(env, m, cases), rings=gather(futures))


def report(failures, cold_result, budget_result):
    """Print the cold starts' and the budget's figures (in that order; each argument a callable
    that gives its result or raises); what fails goes into failures."""
    try:
        cold, asserts = cold_result()
        print(f"cold_start_assertions = {len(asserts)}")
        for line in asserts[:20]:
            print(f"model: cold start assertion: {line}", file=sys.stderr)
        worst = max(cold, key=lambda n: cold[n]["lock_time_s"])
        w = cold[worst]
        print(f"lock_time_us = {w['lock_time_s'] * 1e6:.3f}")
        print(f"lock_worst_n = {worst}")
        print(f"lock_worst_trim = {int(w['trim'])}")
        print(f"bias_wait_us = {w['bias_wait_s'] * 1e6:.3f}")
        print(f"search_us = {w['search_s'] * 1e6:.3f}")
        if math.isfinite(w["settle_s"]):
            print(f"settle_us = {w['settle_s'] * 1e6:.3f}")
        for n in sorted(cold):
            print(f"model: cold start N {n}: {cold[n]['lock_time_s'] * 1e6:.3f} us, band "
                  f"{cold[n]['band']:g}, trim {cold[n]['trim']:g}, dcnt {cold[n]['dcnt']:g}, ecnt "
                  f"{cold[n]['ecnt']:g}", file=sys.stderr)
    except (spicerun.BenchError, ValueError) as error:
        failures.append(f"cold start: {error}")
    try:
        result = budget_result()
        js = float(result["jitter_ps"])
        if not np.isfinite(js) or js <= 0:
            raise ValueError(f"the budget returned {result['jitter_ps']!r}")
        print(f"jitter_ps = {js:.3f}")
        print(f"jitter_worst_n = {int(result['worst_n'])}")
        for n, ps in sorted(result["per_n"].items()):
            print(f"model: jitter N {n}: {float(ps):.3f} ps", file=sys.stderr)
        top = sorted(result["sources_ps"].items(), key=lambda kv: -float(kv[1]))[:5]
        for name, ps in top:
            print(f"model: jitter source at N {int(result['worst_n'])}: {name} {float(ps):.3f} ps",
                  file=sys.stderr)
    except ImportError as error:
        failures.append(f"jitter budget missing: {error}")
    except (spicerun.BenchError, ValueError, KeyError, TypeError) as error:
        failures.append(f"jitter budget: {error}")


if __name__ == "__main__":
    try:
        main()
    except (spicerun.BenchError, ValueError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
