"""divhold bench: the release in phase, the divider's clock held and restarted by pll_divhold.

The product releases the loop from its preset on a reference edge: pll_ctrl raises HOLD on one
reference edge, two reference edges before the release, and drops it on the release edge with PRE.
pll_divhold (in pll_div's clock path, between the oscillator's OUT and the first 2/3 cell X1) stops
the divider's clock low just after the next rising edge of FB, holds it while HOLD is high, keeps
the detector reset meanwhile (DEN low) and restarts the clock with CKIN's next whole pulse once HOLD
falls, so that the first FB edge after the release comes N oscillator periods later, and the
detector, enabled while REF is still high after the release edge, pairs that FB edge with the next
reference edge (analog/pll_divhold.spice, its header).

The real chain at the corner ($SIGNOFF_HEADER, the cells of $SIGNOFF_NETLIST): pll_vco at a band,
its VCTRL held at VPRE by a bench source, OUT loaded by pll_div (with its hold) and pll_outbuf
(serializer load 40 fF on each output) and pll_core's 5 fF of wire; FB loaded by pll_pfdcp (the
extraction of its drawing, as the configuration gives it) and pll_div's own wire; DEN into
pll_pfdcp's EN through pll_core's wire (C_DEN); pll_pfdcp's output through a 0 V ammeter into
pll_lpf with PRE high and the trim at code 0 (the preset, as at the release), VPRE from pll_bias.
The hold cell has a supply of its own (VDDH, a copy of pll_div with only that instance's VDD
renamed: meter_divider), for its power. REF is a 50 MHz clock from a bench source through 1 kohm
with 150 ps raised-cosine edges (a formula of time: no breakpoint, design note on the loop bench's
reference source), its first rising mid-swing at REF_FIRST; HOLD comes from a bench source through
1 kohm with the same edges, each 150 ps after REF's (HOLD_LAG), rising on the reference edge at
REF_FIRST and falling two reference edges later (the release edge). EN rises at 0.5 ns from the
operating point (EN low: the ring stopped, OUT low).

First an operating point of pll_bias with pll_lpf under the preset gives VPRE and VBN (bias_point).
Then every band at VPRE in one tuning deck (loop.bands_at, the loop bench's), and on those
frequencies the logic's search (loop.release_points: blocks.search_band, the binary search and the
nearer of c and c + 1) gives the band of each N of CASE_NS (case_bands): the cases are found at run
time, at this corner, on the oscillator the configuration gives (bands_retries: 1 where the deck ran
again at BANDS_RETRY_STEPS after trap's step control stalled, vpre_bands). Then, in one ngspice process, one
transient for each case (the bands for N = 16, 20 and 22, near 0.8, 1.0 and 1.1 GHz, and band 0
at N = 22, the fastest band the search can visit: pll_ctrl_seq tries code 0 when no bit was kept), to
CASE_STOP, step limit CASE_STEP (FAST_STEP for band 0). Then the sweep (sweep_deck): the same
oscillator (band of the 1 GHz case, VCTRL at VPRE) into the same divider at N = SWEEP_N, with
pll_outbuf and pll_pfdcp as their input loads only (the devices whose gates are OUT, FB and EN,
with the wiring there: input_load) and without pll_lpf, pll_bias and REF, which the sweep does not
read; this runs some 20 % faster at ff (scratch runs of the deck) and leaves the ring's edges
those of the 1 GHz case (OUT is an output stage behind the ring), whose rising OUT crossings,
fitted, place every sweep edge (plan_sweep). HOLD is a train of pulses: a first stop ("sync"),
then HOLD's rise at the offsets SWEEP_FINE from an FB rising edge (first, while the prediction is
nearest) and at SWEEP_COARSE phases spread over one FB period; each stop is held HOLD_AFTER past
its FB edge (the last one, at corners of RETENTION_TEMP and hotter, RETENTION more: the divider's
TSPC nodes are dynamic while its clock is stopped low) and released at a phase of CKIN
(RELEASE_PHASES, a fraction of the oscillator period after a rising OUT edge) that varies from
step to step. The step limits: 40 ps near 1 GHz keeps the sweep's edges within 7 to 16 ps of the
case's at the five corners (sweep_ckin_drift_ps; 50 ps let them drift 63 ps at tt and 178 ps at ff,
and read CKOUT's 10-90 % edges some 10 ps slower than at 40 ps, scratch runs at tt and ff); the
NR iterations, not the step count, set the CPU (about the same from 25 to 50 ps, ff). CPU 151 to
192 s a corner with the bands deck and the restart's window (the pll_divhold header).

Then the restart's setup window (blocks.restart_setup, the deck that the model and loop benches
run too: pll_vco in the 1 GHz case's band at VPRE into pll_divhold alone, FB and HOLD bench trains
that stop the clock and release it STEPS = 32 times, HOLD's fall moving by a 32nd of the measured
oscillator period from one release to the next): restart_setup_ps, the window before a rising
CKIN crossing inside which a fall of HOLD (mid-swing) misses that edge, so that the first FB edge
comes N + 1 oscillator edges after the fall in place of N (the mean of restart_miss_lead_max_ps,
the misses' largest lead, and restart_pass_lead_min_ps, the passes' least), restart_period_ps,
restart_missed (releases that missed an edge), restart_runts (CKOUT runts over those releases,
counted in ckout_runts too), restart_window_read (1; 0 where the releases do not bracket a window,
as with a latch that passes every edge: then no restart_setup_ps and the reason on stderr, while the
rows' figures stand; no row reads the window here, and the model and loop benches, which use it,
measure it themselves and fail without it); each figure but restart_setup_ps and restart_runts with the case's
name as suffix (RESTART_CASES: the 1 GHz case's band only, to keep the CPU; with more cases also
restart_setup_spread_ps, the spread of their windows); band_NAME, the band of each case.
Measured on each case (analyse_case), OUT = CKIN of the cell, CKOUT its output (pll_div's ck0):
  while open (from RELEASE_SETTLE after the release to the run's end): delay_rise_ps,
      delay_fall_ps (CKIN's crossing of VDD/2 to CKOUT's, rising and falling: gate_delays),
      ckout_rise_ps, ckout_fall_ps (CKOUT's 10-90 % edges, medians: transition_times),
      fb_rise_ps (FB's 10-90 % rise, the stop edge's and the first after the release),
      f_mhz (the oscillator), freq_error_pct (against N x 50 MHz), power_open_uw (the hold
      cell's supply over whole oscillator periods);
  the stop (stop_figures): the stop edge, the first FB rising edge after HOLD's rise; held_edges,
      CKOUT rising edges from it to HOLD's fall (must be 0); ckout_held_max_mv, CKOUT's highest
      level once its last pulse has fallen; fb_held_min_v, FB's least level while held (FB stays
      high); held_ns, how long the clock stood;
  the restart (restart_figures): restart_delay_ps, HOLD's falling mid-swing to the first CKOUT
      rise; edges_to_fb, CKOUT rises from HOLD's fall to the first FB rise after it, and
      count_error, |edges_to_fb - N|;
  the detector (detector_figures): release_charge_fc, the charge into VCTRL from the release's
      reference edge to the first FB edge after it (the release edge is not paired: near zero);
      upb_min_v and dn_max_v over that interval (neither pump switch turned on); the first
      pairing: first_pair_down 1 when that FB edge came first and set DN, which the next
      reference edge ended (-1: REF first, UPB set, ended by FB; 0: neither, and the next three
      are not printed for that case), dn_set_ps (the state's start after the first edge) and
      dn_end_ps (its end after the second), first_pair_charge_fc; first_pair_ns, the
      first FB edge less the next reference edge, against ideal_pair_ns = N T_osc - T_ref (the
      oscillator's error alone), and pair_offset_ps, their difference (the release's latency).
  Each case's figures print with its name (n16, n20, n22, fast) as suffix; power_static_nw is the
  hold cell's supply at the operating point (EN low, CKIN low, HOLD low) of the first case.
The sweep (analyse_sweep): each step's HOLD rise against the FB edges (lead_ps: the stop edge less
HOLD's rise; the phase since the FB edge before it) and where the clock stopped: held_edges, CKOUT
rising edges after the last FB edge before HOLD's fall (0: just after an FB edge; 1: one oscillator
edge later), and each restart's count. Prints sweep_steps, sweep_phase_gap_ns (the widest gap
between the phases read, over the period), sweep_fine_sides (on how many sides of an FB edge the
fine steps landed) with sweep_fine_lead_min_ps and sweep_fine_lag_min_ps (the HOLD rises nearest
an FB edge on either side that were read), late_steps and late_window_ps (the span of the phases
at which the stop landed one edge later, 0 when none did), sweep_held_max_ns (the longest stand of
the clock) with its restart's count error and FB's least level, at the 85 C corners retention_ns
and retention_count_error (the last stop, planned to stand RETENTION), sweep_ckin_drift_ps (the
sweep's OUT edges against the prediction from the 1 GHz case), sweep_runts; held_max_ns, the
longest stand over the cases and the sweep.
Rows (signoff/metxpll.toml, the project's own): count_error_edges, the largest |edges_to_fb - N|
over every release of the cases and the sweep (max 0), and held_edges, the most CKOUT rising
edges after a stop edge while HOLD was high, over every hold (max 0). ckout_runts counts CKOUT
pulses narrower than RUNT_FRACTION of the oscillator's half period or excursions that cross
10 % of VDD without reaching 90 % (runts), over every run. cpu_s: the bench's CPU time.
Writes divhold_sweep.csv (step, kind, phase and lead, outcome, count) in $SIGNOFF_DIR. A failed
simulation, a missing or garbled waveform or an edge that is not where a figure needs it exits 1.
"""

import math
import os
import pathlib
import re
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import blocks  # noqa: E402
import loop  # noqa: E402
import pllmeas  # noqa: E402
import spicerun  # noqa: E402

ROOT = spicerun.ROOT
F_REF = 50e6
PERIOD = 1 / F_REF
EDGE = 150e-12              # bench source edges, rail to rail (raised cosine)
HOLD_LAG = 150e-12          # HOLD's edges after REF's, as a register's output after its clock
EN_RISE = 0.5e-9            # EN's edge starts here (150 ps), from the operating point
REF_FIRST = 5e-9            # REF's first rising mid-swing; HOLD rises on it
HOLD_CYCLES = 2             # HOLD falls this many reference edges later (the release edge)
CASE_STOP = REF_FIRST + (HOLD_CYCLES + 1) * PERIOD + 8e-9   # past the first pairing's end: the
                            # first FB edge after the release comes N oscillator periods after it,
                            # 20.6 ns for a band 3 % slow at VPRE; 3 ns past the pairing's
                            # reference edge cut off that FB edge of a band 14 % slow (the old
                            # bands on an earlier drawing of the oscillator)
CASE_STEP = "40p"           # step limit of the cases near 1 GHz (25 steps an oscillator period)
FAST_STEP = "20p"           # and of band 0 (up to about 3 GHz at ff)
RELEASE_SETTLE = 2e-9       # open figures from this long after HOLD's fall
C_OUT_WIRE = "5f"           # OUT to the divider and the buffer (pll_core's estimate)
C_SER = "40f"               # the serializer on each of OUTP and OUTN
C_VCTRL_WIRE = "10f"        # VCTRL (pll_core's estimate)
C_DEN = "5f"                # DEN from the divider to the detector (pll_core's estimate)
SET_WITHIN = 1.5e-9          # the first pairing's pump state must follow its first edge this soon
HELD_SETTLE = 0.5e-9        # CKOUT's level while held is read from this long after its last fall
RUNT_FRACTION = 0.5         # a CKOUT pulse narrower than this part of OUT's half period is a runt

# The cases: (name, N) with the band the logic's search ends on at VPRE for that N (case_bands, at
# run time), and band 0 at N = 22, the fastest band the search can visit.
CASE_NS = (("n16", 16), ("n20", 20), ("n22", 22))
FAST = ("fast", 22, 0)
BANDS_RETRY_STEPS = 40      # the bands deck's steps a period where the first stalls (the planted
                            # fault of the hold cell's latch at tt stalled it at 50, not at 40 or
                            # 60: scratch runs of the deck on that fault's netlist)
RESTART_CASES = ("n20",)   # the restart's setup window is read in these cases' bands: the 1 GHz
                           # case's (the window reads 344 / 357 / 355 ps in the bands of N = 20 /
                           # 16 / 22 at tt, the three in one run: 72 s of CPU against 24 for one)
SWEEP_CASE = "n20"          # the sweep runs this case's oscillator (band, VCTRL)
SWEEP_N = 16                # at this N (the shortest FB period)
SWEEP_STEP = "40p"
SYNC_RISE = 20e-9           # the sweep's first HOLD rise (after the divider's first FB edges)
RETENTION = 40e-9           # the last stop is held this long (the logic holds at most two periods)
RETENTION_TEMP = 80         # at corners this hot or hotter (85 C: ss, ff_hot), where the TSPC nodes leak most
SWEEP_COARSE = 8           # HOLD rises at (k + 1/2) / SWEEP_COARSE of an FB period after an FB edge
SWEEP_FINE = (-20e-12, 20e-12)   # and this far from an FB rising edge
RACE = 0.3e-9               # a HOLD rise this near an FB edge may stop at it or at the next
HOLD_AFTER = 2.0e-9         # each stop is held this long past its FB edge at least
LOW_MIN = 1.0e-9            # HOLD stays low at least this long between two pulses
RELEASE_PHASES = (0.1, 0.25, 0.4)    # HOLD's fall, as a part of OUT's period after its rise
SAVED = ["v(osc)", "v(xdiv.ck0)", "v(fb)", "v(hold)", "v(ref)", "v(den)", "i(vam)", "i(vddh)",
         "v(xpfd.dn)", "v(xpfd.upb)"]
SWEEP_SAVED = ["v(osc)", "v(xdiv.ck0)", "v(fb)", "v(hold)", "v(den)"]


# ---------------------------------------------------------------------------------------- sources

def smooth(x):
    """0 to 1 over x in -EDGE/2..EDGE/2 as a raised cosine (flat ends)."""
    return f"(0.5*(1+sin({np.pi:.15f}*max(-0.5,min(0.5,({x})/{EDGE:.6e})))))"


def clock_expression(vdd, first):
    """REF: a 50 % clock whose rising edges reach mid-swing at first + k PERIOD, as a formula of
    time (raised-cosine edges of EDGE), low before first - PERIOD / 4."""
    p = (f"((time-{first:.12e}+{PERIOD / 4:.6e})-{PERIOD:.6e}*floor((time-{first:.12e}+"
         f"{PERIOD / 4:.6e})/{PERIOD:.6e})-{PERIOD / 4:.6e})")
    return (f"{vdd:.6g}*{smooth(f'time-{first - PERIOD / 4:.12e}')}*{smooth(p)}*"
            f"{smooth(f'{PERIOD / 2:.6e}-{p}')}")


def pulses_expression(vdd, pulses):
    """HOLD: high between the mid-swings (rise, fall) of each pulse, as a formula of time. The
    pulses must be in order and apart by more than one edge."""
    if not pulses:
        raise ValueError("pulses_expression: no pulse")
    last = -math.inf
    for rise, fall in pulses:
        if not (rise - EDGE > last and fall - rise > EDGE):
            raise ValueError(f"pulses_expression: pulse ({rise:.4e}, {fall:.4e}) overlaps or is "
                             "shorter than an edge")
        last = fall
    terms = [f"{smooth(f'time-{a:.12e}')}*{smooth(f'{b:.12e}-time')}" for a, b in pulses]
    return f"{vdd:.6g}*(" + "+".join(terms) + ")"


def case_hold():
    """The cases' HOLD pulse: (rise, fall) mid-swings, HOLD_LAG after REF's edges."""
    return REF_FIRST + HOLD_LAG, REF_FIRST + HOLD_CYCLES * PERIOD + HOLD_LAG


# ---------------------------------------------------------------------------------------- decks

def meter_divider(env):
    """analog/pll_div.spice as subckt pll_div_meter with one more port, VDDH, the supply of its
    pll_divhold instance alone (so that the bench reads the hold cell's current); written into the
    run folder, its path returned. Anything but one such instance raises."""
    text = (ROOT / "analog" / "pll_div.spice").read_text()
    text, inst = re.subn(r"^(X\S+(?:\s+\S+){6}\s+)VDD(\s+VSS\s+pll_divhold\s*)$", r"\1VDDH\2", text,
                         flags=re.M | re.I)
    text, head = re.subn(r"^\.subckt\s+pll_div\s+(.*\S)\s*$", r".subckt pll_div_meter \1 VDDH", text,
                         flags=re.M)
    text, end = re.subn(r"^\.ends\s+pll_div\s*$", ".ends pll_div_meter", text, flags=re.M)
    if (inst, head, end) != (1, 1, 1):
        raise spicerun.BenchError(f"meter_divider: pll_div.spice is not as expected (pll_divhold "
                                  f"instances {inst} of 1, .subckt {head}, .ends {end})")
    path = env["dir"] / "pll_div_meter.spice"
    path.write_text("* generated by benches/divhold.py from analog/pll_div.spice: pll_divhold on "
                    "its own supply VDDH\n" + text)
    return path


input_load = blocks.input_load     # the input load of a cell on some pins (blocks.restart)


detector_inputs = blocks.detector_inputs   # pll_pfdcp's load on FB and EN: the sweep's FB and DEN
                                           # see it without the rest of the detector and its pump
buffer_input = blocks.buffer_input         # pll_outbuf's load on IN: the sweep's OUT sees it
                                           # without the buffer's switching (OUT is the ring's
                                           # output stage: its edges do not depend on it)


def vpre_bands(env, vpre):
    """(loop.bands_at's {band: Hz} at VPRE, retries): where trap's step control stalls on the deck
    ("timestep too small"), the deck once more at BANDS_RETRY_STEPS time steps a period (as
    spicerun.run_stepped does for the long runs); any other failure, or a second stall, raises."""
    try:
        return loop.bands_at(env, vpre), 0
    except spicerun.BenchError as error:
        if "timestep too small" not in str(error).lower():
            raise
        print(f"divhold: {error}; the bands deck again at {BANDS_RETRY_STEPS} steps a period",
              file=sys.stderr)
    return loop.bands_at(env, vpre, BANDS_RETRY_STEPS, "bands_retry"), 1


def case_bands(f_vpre, limits):
    """The cases [(name, N, band)]: for each N of CASE_NS the band the logic's search ends on at
    VPRE (loop.release_points on f_vpre, {band: Hz at VPRE} of every band, with the sequencer's
    limits), then FAST. BenchError where the search at such an N ends in a calibration failure."""
    points = loop.release_points(f_vpre, limits, [n for _, n in CASE_NS])
    for name, n in CASE_NS:
        if points[n]["fails"]:
            raise spicerun.BenchError(f"N {n}: the search at VPRE ends in a calibration failure")
    return [(name, n, points[n]["band"]) for name, n in CASE_NS] + [FAST]


def bits(value, width):
    """Bits of value, most significant first."""
    return [(int(value) >> b) & 1 for b in range(width - 1, -1, -1)]


def bias_deck(env):
    """pll_bias (EN high) with pll_lpf preset (PRE high, trim code 0): the operating point's VPRE
    and VBN, echoed as 'BIAS vpre vbn'."""
    vdd = env["vdd"]
    return f"""divhold: pll_bias and pll_lpf under the preset, operating point
{spicerun.includes(env)}
VDD vdd 0 {vdd}
Xbias vdd vpre vbn 0 vdd 0 pll_bias
Xlpf vctrl vdd vpre vdd vdd vdd 0 pll_lpf
Cw_vctrl vctrl 0 {C_VCTRL_WIRE}
.control
set num_threads=1
op
let a = v(vpre)
let b = v(vbn)
echo "BIAS $&a $&b"
quit
.endc
.end
"""


def bias_point(env):
    """(VPRE, VBN) in volts; a missing or implausible value raises."""
    text = spicerun.run(env, "bias", bias_deck(env))
    rows = spicerun.values(text, "BIAS")
    if len(rows) != 1 or len(rows[0]) != 2:
        raise spicerun.BenchError("bias: no 'BIAS vpre vbn' line")
    vpre, vbn = rows[0]
    vdd = env["vdd"]
    if not (0.2 * vdd < vpre < 0.8 * vdd and 0.2 * vdd < vbn < 0.8 * vdd):
        raise spicerun.BenchError(f"bias: VPRE {vpre:.4f} V, VBN {vbn:.4f} V are not near VDD/2")
    return vpre, vbn


def _chain(env, vpre, hold_expr, lean):
    """The chain's netlist lines: the oscillator (VCTRL held at vpre), pll_div_meter, pll_outbuf
    and pll_pfdcp with pll_bias and pll_lpf (preset); lean: pll_outbuf and pll_pfdcp as their input
    loads (buffer_input, detector_inputs), no bias, filter or reference."""
    vdd = env["vdd"]
    lines = [f"VDD vdd 0 {vdd}", f"VDDH vddh 0 {vdd}",
             f"VEN en 0 pwl(0 0 {EN_RISE:.6e} 0 {EN_RISE + EDGE:.6e} {vdd})",
             f"VVC vc 0 {vpre:.6f}"]
    lines += [f"VB{4 - i} b{4 - i} 0 0" for i in range(5)]
    lines += [f"VP{4 - i} p{4 - i} 0 0" for i in range(5)]
    if not lean:
        lines += [f"BREF refs 0 V={clock_expression(vdd, REF_FIRST)}", "RREF refs ref 1k"]
    lines += [f"BHOLD holds 0 V={hold_expr}", "RHOLD holds hold 1k",
              "Xvco vc b4 b3 b2 b1 b0 en osc vdd 0 pll_vco", f"Cw_osc osc 0 {C_OUT_WIRE}",
              "Xdiv osc p4 p3 p2 p1 p0 fb hold en den vdd 0 vddh pll_div_meter", f"Cw_den den 0 {C_DEN}"]
    if lean:
        lines += ["Xbuf osc vdd 0 pll_outbuf_inputs", "Xpfd fb den vdd 0 pll_pfdcp_inputs"]
    else:
        lines += ["Xbuf osc en vbn outp outn vdd 0 pll_outbuf",
                  f"Cser_p outp 0 {C_SER}", f"Cser_n outn 0 {C_SER}",
                  "Xpfd ref fb den vpump vdd 0 pll_pfdcp",
                  "Xbias vdd vpre vbn 0 vdd 0 pll_bias", f"VPRE pre 0 {vdd}",
                  f"VTN2 tn2 0 {vdd}", f"VTN1 tn1 0 {vdd}", f"VTN0 tn0 0 {vdd}",
                  "Xlpf vctrl pre vpre tn2 tn1 tn0 0 pll_lpf", f"Cw_vctrl vctrl 0 {C_VCTRL_WIRE}",
                  "Vam vpump vctrl 0"]
    return "\n".join(lines)


def _settings(vdd, n, band):
    """.control lines that set the band and P sources for (n, band)."""
    if not 16 <= n <= 31 or not 0 <= band <= 31:
        raise ValueError(f"N = {n}, band {band} out of range")
    out = [f"alter vb{4 - i} dc = {vdd * b:g}" for i, b in enumerate(bits(band, 5))]
    out += [f"alter vp{4 - i} dc = {vdd * b:g}" for i, b in enumerate(bits(n, 5))]
    return out


def cases_deck(env, vpre, cases):
    """All cases in one ngspice process: for each (name, n, band) the sources set, one transient
    from the operating point to CASE_STOP, its waveform written to case_NAME.txt."""
    vdd = env["vdd"]
    control = []
    for name, n, band in cases:
        step = FAST_STEP if band == 0 else CASE_STEP
        control += _settings(vdd, n, band)
        control += [f"tran 5p {CASE_STOP:.6e} 0 {step}", f"wrdata case_{name}.txt {' '.join(SAVED)}"]
    return f"""divhold: pll_vco into pll_div with its hold, FB into pll_pfdcp and pll_lpf preset
{spicerun.includes(env, parents=())}
.include "{meter_divider(env)}"
{_chain(env, vpre, pulses_expression(vdd, [case_hold()]), lean=False)}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=15
save {' '.join(SAVED)}
{chr(10).join(control)}
quit
.endc
.end
"""


def sweep_deck(env, vpre, band, pulses, stop):
    """The sweep: the lean chain at SWEEP_N with HOLD the planned pulses, one transient."""
    vdd = env["vdd"]
    control = _settings(vdd, SWEEP_N, band) + [f"tran 5p {stop:.6e} 0 {SWEEP_STEP}",
                                               f"wrdata sweep.txt {' '.join(SWEEP_SAVED)}"]
    return f"""divhold: the stop swept over an FB period (FB and DEN into the detector's inputs)
{spicerun.includes(env)}
.include "{meter_divider(env)}"
.include "{detector_inputs(env)}"
.include "{buffer_input(env)}"
{_chain(env, vpre, pulses_expression(vdd, pulses), lean=True)}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=15
save {' '.join(SWEEP_SAVED)}
{chr(10).join(control)}
quit
.endc
.end
"""


# ---------------------------------------------------------------------------------------- measurements

def _edges(t, v, vth, edge):
    return pllmeas.crossings(t, v, vth, edge)


def _window(times, t0, t1):
    times = np.asarray(times, dtype=float)
    return times[(times > t0) & (times <= t1)]


def gate_delays(t_in, t_out, t0, t1, longest):
    """Delays from each input crossing in (t0, t1] to the first output crossing after it (the
    same edge direction), each under `longest`; an input edge without its output edge raises."""
    t_in, t_out = np.asarray(t_in, dtype=float), np.asarray(t_out, dtype=float)
    d = []
    for x in _window(t_in, t0, t1):
        k = np.searchsorted(t_out, x, side="right")
        if k >= t_out.size or t_out[k] - x >= longest:
            raise ValueError(f"no output edge within {longest:.3e} s of the input edge at {x:.6e} s")
        d.append(float(t_out[k] - x))
    if not d:
        raise ValueError(f"gate_delays: no input edge in ({t0:.4e}, {t1:.4e}]")
    return np.array(d)


def transition_times(t, v, vdd, t0, t1, edge):
    """10-90 % times of each whole edge of v inside (t0, t1]: for a rise, from the last rising
    crossing of 10 % before each rising crossing of 90 % (a fall: 90 % to 10 %). No edge raises."""
    lo, hi = 0.1 * vdd, 0.9 * vdd
    if edge == "rise":
        ends, starts = _edges(t, v, hi, "rise"), _edges(t, v, lo, "rise")
    elif edge == "fall":
        ends, starts = _edges(t, v, lo, "fall"), _edges(t, v, hi, "fall")
    else:
        raise ValueError(f"edge must be 'rise' or 'fall', got {edge!r}")
    out = []
    for e in _window(ends, t0, t1):
        k = np.searchsorted(starts, e) - 1
        if k < 0 or starts[k] <= t0:
            continue
        out.append(float(e - starts[k]))
    if not out:
        raise ValueError(f"transition_times: no whole {edge} in ({t0:.4e}, {t1:.4e}]")
    return np.array(out)


runts = blocks.runts               # CKOUT's runts (blocks.restart)


def oscillator_period(t_rise, t0, t1):
    """The mean period of the rising crossings in (t0, t1] (a least-squares line through them) and
    the line's time at index 0 (the first crossing in the window): (period, first)."""
    r = _window(t_rise, t0, t1)
    if r.size < 4:
        raise ValueError(f"oscillator_period: {r.size} edges in ({t0:.4e}, {t1:.4e}], 4 needed")
    k = np.arange(r.size)
    slope, icpt = np.polyfit(k, r, 1)
    if slope <= 0:
        raise ValueError("oscillator_period: edges not in order")
    return float(slope), float(icpt)


def stop_figures(t, ckout, fb, vdd, t_rise, t_fall):
    """The stop of one hold (HOLD's rising and falling mid-swings t_rise, t_fall): the stop edge
    (the last FB rise before t_fall), the CKOUT rises from it to t_fall (0 when the clock stopped
    just after that FB edge), how long the clock then stood (from CKOUT's fall through 10 % of VDD
    after its last pulse to t_fall: 0 when it was still switching at t_fall), and CKOUT's highest
    and FB's least level while it stood, from HELD_SETTLE after that fall (their levels at t_fall
    when it stood for less). No FB rise while HOLD was high raises."""
    fbr = _edges(t, fb, vdd / 2, "rise")
    ckr = _edges(t, ckout, vdd / 2, "rise")
    inside = _window(fbr, t_rise - RACE, t_fall)
    if inside.size == 0:
        raise ValueError(f"stop: no FB rising edge while HOLD was high ({t_rise:.6e}..{t_fall:.6e})")
    stop = float(inside[-1])
    after = _window(ckr, stop, t_fall)
    low = _edges(t, ckout, 0.1 * vdd, "fall")
    low = low[low > (after[-1] if after.size else stop)]
    still = float(low[0]) if low.size and low[0] < t_fall else t_fall
    sel = (t > still + HELD_SETTLE) & (t < t_fall)
    if np.count_nonzero(sel) >= 2:
        ck_max, fb_min = float(ckout[sel].max()), float(fb[sel].min())
    else:
        ck_max, fb_min = float(np.interp(t_fall, t, ckout)), float(np.interp(t_fall, t, fb))
    return {"stop": stop, "held_edges": int(after.size), "ckout_held_max": ck_max,
            "fb_held_min": fb_min, "held": float(t_fall - still)}


def restart_figures(t, ckout, fb, vdd, t_fall, n):
    """The restart after HOLD's falling mid-swing t_fall: the first CKOUT rise after it (and its
    delay), the first FB rise after it, the CKOUT rises between them (must be N)."""
    ckr = _edges(t, ckout, vdd / 2, "rise")
    fbr = _edges(t, fb, vdd / 2, "rise")
    first = _window(ckr, t_fall, math.inf)
    fb1 = _window(fbr, t_fall, math.inf)
    if first.size == 0 or fb1.size == 0:
        raise ValueError(f"restart: no CKOUT or FB rising edge after HOLD's fall ({t_fall:.6e})")
    count = int(_window(ckr, t_fall, fb1[0]).size)
    return {"first_ckout": float(first[0]), "restart_delay": float(first[0] - t_fall),
            "fb1": float(fb1[0]), "edges_to_fb": count, "count_error": abs(count - int(n))}


def detector_figures(t, ref, fb, dn, upb, iam, vdd, t_release_ref, fb1):
    """The detector at the release. t_release_ref: REF's rising mid-swing of the release edge; fb1:
    the first FB rise after the release. The next reference edge is REF's first rise after
    t_release_ref + PERIOD / 2. first_pair_down: 1 when FB came first and set DN once within
    SET_WITHIN, ended by the reference edge; -1 when REF came first and set UPB low, ended by FB;
    0 when the first pairing was neither (then set_delay, end_delay and first_pair_charge are not
    given). Raises when an edge it needs is missing."""
    refr = _edges(t, ref, vdd / 2, "rise")
    nxt = _window(refr, t_release_ref + PERIOD / 2, math.inf)
    if nxt.size == 0:
        raise ValueError("detector: no reference edge after the release edge")
    ref_next = float(nxt[0])
    if not t_release_ref < fb1:
        raise ValueError("detector: the first FB edge comes before the release edge")
    t0, t1 = t_release_ref, min(fb1, ref_next)
    sel = (t >= t0) & (t <= t1)
    if np.count_nonzero(sel) < 2:
        raise ValueError("detector: no samples between the release edge and the first pairing")
    out = {"ref_next": ref_next, "first_pair": fb1 - ref_next,
           "release_charge": pllmeas.integrate(t, iam, t0, t1),
           "upb_min": float(upb[sel].min()), "dn_max": float(dn[sel].max())}
    dnr, dnf = _edges(t, dn, vdd / 2, "rise"), _edges(t, dn, vdd / 2, "fall")
    upf, upr = _edges(t, upb, vdd / 2, "fall"), _edges(t, upb, vdd / 2, "rise")
    first, second = (fb1, ref_next) if fb1 < ref_next else (ref_next, fb1)
    if fb1 < ref_next:           # FB first: down set by FB, ended by REF
        on, off = _window(dnr, first - 0.2e-9, first + SET_WITHIN), _window(dnf, second, second + PERIOD / 2)
        out["first_pair_down"] = 1
    else:                        # REF first: up (UPB low) set by REF, ended by FB
        on, off = _window(upf, first - 0.2e-9, first + SET_WITHIN), _window(upr, second, second + PERIOD / 2)
        out["first_pair_down"] = -1
    if on.size != 1 or off.size == 0:
        out["first_pair_down"] = 0           # neither: no pump state set once and ended so
        return out
    out["set_delay"] = float(on[0] - first)
    out["end_delay"] = float(off[0] - second)
    out["first_pair_charge"] = pllmeas.integrate(t, iam, first - 0.5e-9,
                                                 min(off[0] + 1.5e-9, t[-1]))
    return out


def supply_power(t, i_supply, vdd, t_rise, t0, t1):
    """Mean power of a supply (ngspice's current: negative when it delivers) over the whole
    oscillator periods between the first and last rising OUT crossings inside (t0, t1]."""
    r = _window(t_rise, t0, t1)
    if r.size < 3:
        raise ValueError("supply_power: fewer than three oscillator edges in the window")
    energy = -vdd * pllmeas.integrate(t, i_supply, r[0], r[-1])
    return energy / (r[-1] - r[0])


def analyse_case(w, vdd, n):
    """Every figure of one case's waveform w (read_wrdata of SAVED): dict."""
    t = w["time"]
    ckin, ckout, fb = w["v(osc)"], w["v(xdiv.ck0)"], w["v(fb)"]
    hold = w["v(hold)"]
    hr, hf = _edges(t, hold, vdd / 2, "rise"), _edges(t, hold, vdd / 2, "fall")
    if hr.size != 1 or hf.size != 1 or not hr[0] < hf[0]:
        raise ValueError(f"case: HOLD rose {hr.size} and fell {hf.size} times, once each expected")
    t_rise, t_fall = float(hr[0]), float(hf[0])
    out = stop_figures(t, ckout, fb, vdd, t_rise, t_fall)
    cin_r, cin_f = _edges(t, ckin, vdd / 2, "rise"), _edges(t, ckin, vdd / 2, "fall")
    t_osc, _ = oscillator_period(cin_r, t_fall + RELEASE_SETTLE, t[-1])
    out.update(restart_figures(t, ckout, fb, vdd, t_fall, n))
    refr = _edges(t, w["v(ref)"], vdd / 2, "rise")
    rel = _window(refr, t_fall - 2 * HOLD_LAG - EDGE, t_fall)
    if rel.size != 1:
        raise ValueError("case: no reference edge just before HOLD's fall (the release edge)")
    det = detector_figures(t, w["v(ref)"], fb, w["v(xpfd.dn)"], w["v(xpfd.upb)"], w["i(vam)"], vdd,
                           float(rel[0]), out["fb1"])
    out.update(det)
    t0, t1 = t_fall + RELEASE_SETTLE, t[-1]
    ckr, ckf = _edges(t, ckout, vdd / 2, "rise"), _edges(t, ckout, vdd / 2, "fall")
    out["delay_rise"] = float(np.median(gate_delays(cin_r, ckr, t0, t1 - t_osc, t_osc)))
    out["delay_fall"] = float(np.median(gate_delays(cin_f, ckf, t0, t1 - t_osc, t_osc)))
    out["ckout_rise"] = float(np.median(transition_times(t, ckout, vdd, t0, t1, "rise")))
    out["ckout_fall"] = float(np.median(transition_times(t, ckout, vdd, t0, t1, "fall")))
    out["fb_rise"] = float(np.median(transition_times(t, fb, vdd, out["stop"] - 1e-9, t1, "rise")))
    out["f"] = 1 / t_osc
    out["t_osc"] = t_osc
    out["freq_error"] = 1 / (t_osc * n * F_REF) - 1
    out["ideal_pair"] = n * t_osc - PERIOD
    out["pair_offset"] = out["first_pair"] - out["ideal_pair"]
    out["power_open"] = supply_power(t, w["i(vddh)"], vdd, cin_r, t0, t1)
    out["power_static"] = -vdd * float(w["i(vddh)"][0])
    out["runts"] = runts(t, ckout, vdd, EN_RISE + 2e-9, t[-1], RUNT_FRACTION * t_osc / 2)
    return out


def rise_to_fb_delay(t, ckin, fb, vdd, t0, t1, t_osc):
    """Median delay from OUT's rising crossing to each FB rise in (t0, t1] that it clocks (the last
    OUT rise before the FB rise); a delay outside (0, 0.9 T_osc) raises."""
    cin = _edges(t, ckin, vdd / 2, "rise")
    d = []
    for f in _window(_edges(t, fb, vdd / 2, "rise"), t0, t1):
        k = np.searchsorted(cin, f) - 1
        if k < 0:
            continue
        x = f - cin[k]
        if not 0 < x < 0.9 * t_osc:
            raise ValueError(f"FB edge at {f:.6e} s: {x:.3e} s after OUT's rise, not within a period")
        d.append(x)
    if not d:
        raise ValueError("rise_to_fb_delay: no FB rising edge in the window")
    return float(np.median(d))


# ---------------------------------------------------------------------------------------- the sweep

def plan_sweep(c0, t_osc, n, d_cf, coarse=SWEEP_COARSE, fine=SWEEP_FINE, retention=True):
    """The sweep's HOLD pulses, from the oscillator's rising edges c0 + j t_osc (the 1 GHz case's,
    fitted) and the delay d_cf from an OUT rise to the FB rise it clocks. Returns a list of steps
    {kind, target, rise, fall, expect} (HOLD's mid-swings, the FB edge expected to stop the clock)
    and the transient's end. The first step ("sync") stops at the first FB edge after SYNC_RISE;
    each release falls at a part RELEASE_PHASES[k % 3] of an oscillator period after a rise, so
    that the clock restarts on the next rise (index jr) and the first FB edge after it comes N
    periods later: FB1 = c0 + (jr + N - 1) t_osc + d_cf, the held state's FB edge one FB period
    earlier. Fine steps first (the prediction drifts from the case's edges as the run goes on):
    HOLD's rise offset d from FB1; then coarse steps: HOLD rises (k + 1/2) / coarse of an FB period
    after an FB edge of that train (the held state's, while that leaves HOLD low for LOW_MIN, else
    FB1), the last of them, with retention, held RETENTION + HOLD_AFTER past its stop (the clock
    stands at least RETENTION: the retention of the divider's state). A rise within RACE of an FB edge may stop at it or at the next one: such a pulse is
    held past the later."""
    for name, x in (("c0", c0), ("t_osc", t_osc), ("d_cf", d_cf)):
        if isinstance(x, bool) or not isinstance(x, (int, float)) or not math.isfinite(x):
            raise ValueError(f"plan_sweep: {name} is not a number")
    if t_osc <= 0 or not 0 < d_cf < t_osc or n < 2:
        raise ValueError("plan_sweep: t_osc, d_cf or n out of range")
    t_fb = n * t_osc

    def aligned(t, theta):
        j = math.ceil((t - c0) / t_osc - theta)
        return c0 + (j + theta) * t_osc, j           # the fall, and the rise index before it

    steps = []
    fall, j = aligned(SYNC_RISE + t_fb + 2 * HOLD_AFTER, RELEASE_PHASES[0])
    steps.append({"kind": "sync", "target": math.nan, "rise": SYNC_RISE, "fall": fall,
                  "expect": math.nan})
    # the fine steps first, while the prediction from the 1 GHz case's edges is closest
    targets = [("fine", float(d)) for d in fine]
    targets += [("coarse", (k + 0.5) / coarse * t_fb) for k in range(coarse)]
    for k, (kind, x) in enumerate(targets, 1):
        fb1 = c0 + (j + n) * t_osc + d_cf
        hold_for = RETENTION + HOLD_AFTER if retention and k == len(targets) else HOLD_AFTER
        if kind == "fine":
            rise = fb1 + x
            expect = fb1 if x < 0 else fb1 + t_fb
            latest = fb1 + t_fb
        else:
            rise = fb1 - t_fb + x
            if rise < fall + LOW_MIN:
                rise = fb1 + x
            expect = (fb1 - t_fb if rise < fb1 else fb1) + t_fb
            latest = expect + t_fb if expect - rise < RACE else expect
        if rise < fall + LOW_MIN:
            raise ValueError("plan_sweep: a pulse would follow the last one too closely")
        fall, j = aligned(latest + hold_for, RELEASE_PHASES[k % len(RELEASE_PHASES)])
        steps.append({"kind": kind, "target": x, "rise": rise, "fall": fall, "expect": expect})
    stop = c0 + (j + n) * t_osc + d_cf + 2e-9
    return steps, stop


def circular_gap(phases, period):
    """The widest gap between phases on a circle of the given period (a lone phase: the period)."""
    p = np.sort(np.mod(np.asarray(phases, dtype=float), period))
    if p.size == 0:
        raise ValueError("circular_gap: no phase")
    gaps = np.diff(np.concatenate((p, [p[0] + period])))
    return float(gaps.max())


def analyse_sweep(w, vdd, n, steps, c0, t_osc):
    """Every step of the sweep's waveform: a list of dicts (phase, lead, offset, outcome, count),
    and the OUT edges' largest deviation from c0 + j t_osc."""
    t = w["time"]
    ckout, fb, hold = w["v(xdiv.ck0)"], w["v(fb)"], w["v(hold)"]
    hr, hf = _edges(t, hold, vdd / 2, "rise"), _edges(t, hold, vdd / 2, "fall")
    if hr.size != len(steps) or hf.size != len(steps):
        raise ValueError(f"sweep: HOLD rose {hr.size} and fell {hf.size} times for {len(steps)} "
                         "planned pulses")
    t_fb = n * t_osc
    rows = []
    for k, (step, rise, fall) in enumerate(zip(steps, hr, hf)):
        if abs(rise - step["rise"]) > 20e-12 or abs(fall - step["fall"]) > 20e-12:
            raise ValueError(f"sweep: HOLD's pulse {k} is not where it was planned")
        st = stop_figures(t, ckout, fb, vdd, rise, fall)
        rs = restart_figures(t, ckout, fb, vdd, fall, n)
        lead = st["stop"] - rise
        if step["kind"] == "sync":
            phase = offset = math.nan     # the first stop: its FB edge may be the divider's first
        else:
            phase = float((t_fb - lead) % t_fb)
            offset = phase if phase < t_fb / 2 else phase - t_fb
        rows.append({"step": k, "kind": step["kind"], "target": step["target"],
                     "phase": phase, "offset": offset,
                     "lead": float(lead), "held_edges": st["held_edges"],
                     "held": st["held"], "fb_held_min": st["fb_held_min"],
                     "ckout_held_max": st["ckout_held_max"], "edges_to_fb": rs["edges_to_fb"],
                     "count_error": rs["count_error"], "restart_delay": rs["restart_delay"]})
    cin = _edges(t, w["v(osc)"], vdd / 2, "rise")
    cin = cin[cin > EN_RISE + 3e-9]
    if cin.size == 0:
        raise ValueError("sweep: the oscillator has no edge")
    j = np.round((cin - c0) / t_osc)
    drift = float(np.max(np.abs(cin - (c0 + j * t_osc))))
    count = runts(t, ckout, vdd, EN_RISE + 2e-9, t[-1], RUNT_FRACTION * t_osc / 2)
    return rows, drift, count


def sweep_summary(rows, t_fb, retention=True):
    """The sweep's printed figures from analyse_sweep's rows. sweep_fine_sides: on how many sides
    of an FB edge (0..2) the fine steps landed, each side's nearest offset printed as
    sweep_fine_lead_min_ps (HOLD before the edge) and sweep_fine_lag_min_ps (after it) where read.
    With retention: retention_ns, how long the last step's clock stood (RETENTION planned), and
    the count error of its restart."""
    if not rows:
        raise ValueError("sweep_summary: no step")
    read = [r for r in rows if r["kind"] in ("coarse", "fine")]
    if not read:
        raise ValueError("sweep_summary: no step but the first stop")
    longest = max(rows, key=lambda r: r["held"])
    late = [r for r in read if r["held_edges"] == 1]
    fine = [r["offset"] for r in read if r["kind"] == "fine"]
    out = {"sweep_steps": len(read),
           "sweep_phase_gap_ns": circular_gap([r["phase"] for r in read], t_fb) * 1e9,
           "late_steps": len(late),
           "late_window_ps": (max(r["phase"] for r in late) - min(r["phase"] for r in late)) * 1e12
           if late else 0.0,
           "sweep_held_edges": max(r["held_edges"] for r in rows),
           "sweep_count_error": max(r["count_error"] for r in rows),
           "sweep_held_max_ns": longest["held"] * 1e9,
           "sweep_held_max_count_error": longest["count_error"],
           "sweep_held_max_fb_min_v": longest["fb_held_min"]}
    ahead = [-x for x in fine if x < 0]
    behind = [x for x in fine if x >= 0]
    out["sweep_fine_sides"] = int(bool(ahead)) + int(bool(behind))
    if ahead:
        out["sweep_fine_lead_min_ps"] = min(ahead) * 1e12
    if behind:
        out["sweep_fine_lag_min_ps"] = min(behind) * 1e12
    if retention:
        out["retention_ns"] = rows[-1]["held"] * 1e9
        out["retention_count_error"] = rows[-1]["count_error"]
    return out


# ---------------------------------------------------------------------------------------- the bench

def print_figures(prefix_map):
    for name, value in prefix_map:
        if isinstance(value, (int, np.integer)):
            print(f"{name} = {int(value)}")
        else:
            if not math.isfinite(value):
                raise spicerun.BenchError(f"{name} is not finite")
            print(f"{name} = {value:.4f}")


CASE_PRINTS = (("f_mhz", "f", 1e-6), ("freq_error_pct", "freq_error", 100),
               ("delay_rise_ps", "delay_rise", 1e12), ("delay_fall_ps", "delay_fall", 1e12),
               ("ckout_rise_ps", "ckout_rise", 1e12), ("ckout_fall_ps", "ckout_fall", 1e12),
               ("fb_rise_ps", "fb_rise", 1e12), ("held_edges", "held_edges", None), ("ckout_held_max_mv", "ckout_held_max", 1e3),
               ("fb_held_min_v", "fb_held_min", 1), ("held_ns", "held", 1e9),
               ("restart_delay_ps", "restart_delay", 1e12), ("edges_to_fb", "edges_to_fb", None),
               ("count_error", "count_error", None), ("release_charge_fc", "release_charge", 1e15),
               ("upb_min_v", "upb_min", 1), ("dn_max_v", "dn_max", 1),
               ("first_pair_down", "first_pair_down", None), ("dn_set_ps", "set_delay", 1e12),
               ("dn_end_ps", "end_delay", 1e12), ("first_pair_charge_fc", "first_pair_charge", 1e15),
               ("first_pair_ns", "first_pair", 1e9), ("ideal_pair_ns", "ideal_pair", 1e9),
               ("pair_offset_ps", "pair_offset", 1e12), ("power_open_uw", "power_open", 1e6),
               ("runts", "runts", None))


PAIR_KEYS = ("set_delay", "end_delay", "first_pair_charge")


def main():
    env = spicerun.environment()
    t_start = spicerun.cpu_seconds()
    corner, vdd = env["corner"], env["vdd"]
    vpre, _ = bias_point(env)
    f_vpre, bands_retries = vpre_bands(env, vpre)
    print(f"bands_retries = {bands_retries}")
    cases = case_bands(f_vpre, blocks.search_limits())
    spicerun.run(env, "cases", cases_deck(env, vpre, cases))
    results = {}
    for name, n, band in cases:
        w = pllmeas.read_wrdata(env["dir"] / f"case_{name}.txt", SAVED)
        results[name] = analyse_case(w, vdd, n)
        if name == SWEEP_CASE:
            t = w["time"]
            cin = _edges(t, w["v(osc)"], vdd / 2, "rise")
            t_osc, c0 = oscillator_period(cin, EN_RISE + 3e-9, t[-1])
            d_cf = rise_to_fb_delay(t, w["v(osc)"], w["v(fb)"], vdd, EN_RISE + 3e-9, t[-1], t_osc)
            sweep_band = band
    print(f"vpre_v = {vpre:.4f}")
    for name, n, band in cases:
        r = results[name]
        figs = []
        for label, key, scale in CASE_PRINTS:
            if key in PAIR_KEYS and r["first_pair_down"] == 0:
                continue                     # no first pairing of either kind: first_pair_down 0
            figs.append((f"{label}_{name}", r[key] if scale is None else r[key] * scale))
        print_figures(figs)
    first_case = cases[0][0]
    print(f"power_static_nw = {results[first_case]['power_static'] * 1e9:.4f}")
    r1 = results[SWEEP_CASE]
    print(f"power_1ghz_uw = {r1['power_open'] * 1e6 * 1e9 / r1['f']:.4f}")
    retention = env["temp"] >= RETENTION_TEMP
    steps, stop = plan_sweep(c0, t_osc, SWEEP_N, d_cf, retention=retention)
    spicerun.run(env, "sweep", sweep_deck(env, vpre, sweep_band,
                                          [(s["rise"], s["fall"]) for s in steps], stop))
    w = pllmeas.read_wrdata(env["dir"] / "sweep.txt", SWEEP_SAVED)
    rows, drift, sweep_runts = analyse_sweep(w, vdd, SWEEP_N, steps, c0, t_osc)
    with open(env["dir"] / "divhold_sweep.csv", "w") as fh:
        fh.write("corner,step,kind,target_ps,phase_ps,offset_ps,lead_ps,held_edges,held_ns,"
                 "edges_to_fb,count_error\n")
        for r in rows:
            fh.write(f"{corner},{r['step']},{r['kind']},{r['target'] * 1e12:.1f},"
                     f"{r['phase'] * 1e12:.1f},{r['offset'] * 1e12:.1f},{r['lead'] * 1e12:.1f},"
                     f"{r['held_edges']},{r['held'] * 1e9:.3f},{r['edges_to_fb']},{r['count_error']}\n")
    summ = sweep_summary(rows, SWEEP_N * t_osc, retention)
    print_figures(list(summ.items()))
    print(f"sweep_ckin_drift_ps = {drift * 1e12:.2f}")
    print(f"sweep_runts = {sweep_runts}")
    speeds = [(name, band, 1 / f_vpre[band]) for name, _, band in cases if name in RESTART_CASES]
    waves = blocks.restart_waves(env, vpre, speeds)
    for name, _, band in cases:
        print(f"band_{name} = {band}")
    restart_runts = sum(blocks.restart_runts(w, t_r, vdd) for w, t_r in waves.values())
    print(f"restart_runts = {restart_runts}")
    restart, restart_error = {}, None
    try:              # no row reads the window here: the model and loop benches, which use it,
        for name, (w, t_r) in waves.items():        # measure it themselves and fail without it
            restart[name] = blocks.restart_window(w, t_r, vdd)
    except ValueError as error:
        restart_error = f"restart {name}: {error}"
    print(f"restart_window_read = {0 if restart_error else 1}")
    for name, r in restart.items():
        print(f"restart_setup_ps_{name} = {r['t_miss'] * 1e12:.1f}")
        print(f"restart_miss_lead_max_ps_{name} = {r['lo'] * 1e12:.1f}")
        print(f"restart_pass_lead_min_ps_{name} = {r['hi'] * 1e12:.1f}")
        print(f"restart_period_ps_{name} = {r['t_osc'] * 1e12:.1f}")
        print(f"restart_missed_{name} = {r['misses']}")
    if restart_error is None:
        print(f"restart_setup_ps = {restart[SWEEP_CASE]['t_miss'] * 1e12:.1f}")
        setups = [r["t_miss"] for r in restart.values()]
        if len(setups) > 1:
            print(f"restart_setup_spread_ps = {(max(setups) - min(setups)) * 1e12:.1f}")
    print(f"held_max_ns = {max([r['held'] for r in results.values()] + [summ['sweep_held_max_ns'] * 1e-9]) * 1e9:.3f}")
    count_error = max([r["count_error"] for r in results.values()] + [summ["sweep_count_error"]])
    held = max([r["held_edges"] for r in results.values()] + [summ["sweep_held_edges"]])
    print(f"count_error_edges = {count_error}")
    print(f"held_edges = {held}")
    print(f"ckout_runts = {sum(r['runts'] for r in results.values()) + sweep_runts + restart_runts}")
    print(f"cpu_s = {spicerun.cpu_seconds() - t_start:.1f}")
    if restart_error:
        print(f"divhold: the restart's window was not read ({restart_error}): "
              f"restart_window_read = 0, no restart_setup_ps", file=sys.stderr)


if __name__ == "__main__":
    try:
        main()
    except (spicerun.BenchError, ValueError) as error:
        print(f"divhold: {error}", file=sys.stderr)
        sys.exit(1)
