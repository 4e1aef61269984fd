# Acquisition from the preset: from a runaway to a release in phase

Block: the whole loop (analog/pll_core.spice), in the way the product starts it: pll_ctrl_seq holds
PRE high (VCTRL tied to pll_bias's VPRE, every pll_lpf unit in: trim code 0) through the bias wait
and the band search, then holds the divider for two reference cycles (pll_divhold) and on one
reference edge drops PRE and HOLD and loads the rule's trim code (logic/pll_ctrl_trim.sv) for the
band found, and the loop acquires from there.

What was changed, and what each change did (each by the runs in its section below):

| change | runs | effect |
|---|---|---|
| the detector's keeper (pll_pfdcp holds a pending state until the other edge) | acquire bench at the five corners' worst N, 0df8565 | the runaway at tt gone: locked at four corners; ss missed, 29.68 ps over the last 50 of 150 cycles |
| the trim rule's TH2 (code 6 at every tt lock point) | acquire bench, tt, f084fee | tt locked again (0.34 ps) after the rule of 95fe337 had left it unlocked |
| the detector held idle under the preset (scratch copies) | acquire bench, ss, ff_hot, tt, 40589bd | mixed (ss 32.91 ps, tt 10.55 ps): not taken |
| the band nearest the target at VPRE (pll_ctrl_seq's step on c + 1) | loop sweep, d543087 | the largest release error 7.54 % -> 4.11 % (tt), 5.64 -> 3.57 % (ss), 6.53 -> 3.71 % (ss_cold): table below |
| the release in phase (pll_divhold: the divider stopped after an FB edge, restarted with the release) | loop sweep, d543087 | the first pairing within -0.49 to +1.49 ns of the reference edge, against up to a whole period; no cycle slip in any of the 35 runs |
| both together, judged over cycles 75 to 125 after the release | loop sweep, d543087 | 35 of 35 runs locked (33 of 35 before), lock time from the release 0.16 to 1.44 us, median 0.68 (0.56 to 3.0 us, median 1.16, before, nine runs over 1.5 us) |

The sections that follow are in the order the work was done: the runaway on the first drawing's
detector, the keeper, the row that was missed at ss, and the release in phase with the nearest
band, which meets it.

The first sections' runs are of the acquire bench (benches/acquire.py, since folded into the
loop bench): the blocks measured at the corner (VPRE, every band at VPRE, the band the logic's
search finds and the frequency error at the release for each N, the rule's trim), then pll_core on
transistors from its operating point under the preset, the reference free-running at its own
phase, PRE falling and the trim lines switching on the release edge, 150 reference cycles after
it; then the model (model/tb_step.sv with +trel) from the same start. Its row, "acquisition"
(acquire.locked at least 1 at every corner, judged over the last 50 of the 150 cycles), is retired
into lock_typical and lock_corners, which the loop bench now carries.

The runs of the symptom are `signoff sim signoff/metxpll.toml acquire --corner tt [--at n=N]
[--schematic] --out DIR` on commit 9534440 with the acquire bench (h-acq 08d9aed), step limit
20 ps: pll_pfdcp as the extraction of its first drawing (layout/pll_pfdcp.py as of 9534440,
`make layout`; capacitance only), every other block its schematic with junction areas and
estimated wire loads; the run named _schematic takes pll_pfdcp's schematic (the keeper) instead.
The runs on the keeper's drawing are in their own section below.

## Symptom

The frequency error at the release at tt (bands run: every band at VPRE = 0.8917 V, the band each
N's search ends on):

| N | 16 | 17 | 18 | 19 | 20 | 21 | 22 |
|---|---|---|---|---|---|---|---|
| band | 16 | 15 | 13 | 12 | 11 | 11 | 10 |
| error at the release, % | +1.334 | +1.371 | +2.841 | +0.926 | +7.540 | +2.419 | +1.663 |

N = 20 leaves the largest error: band 11 runs at 1075.4 MHz at VPRE against 1000 MHz (band 12
runs under 1 GHz there, at 959.0 MHz: the search keeps the slowest band still at or above the
target). The rule gives trim code 6 there.

Run tt_n20_extracted (`--corner tt`, the bench's own choice N = 20): not locked. From the release
(VCTRL 0.892 V, the feedback 5.60 ns behind the release edge) the loop slips cycles for 1.5 us
while VCTRL swings between 0.72 V (its least over the run) and 1.11 V at the reference edges
(1.35 V at most, between them, where a pump packet lands on C2), then settles briefly near 1.04 V (the error near -6.3 ns from
cycle 90 to 102), then climbs again, to 1.24 V at cycle 150, with the error slipping through
+-10 ns. It never comes near the lock voltage of band 11 at N = 20 (0.610 V, from the search deck's
tuning points). Figures: locked 0, lock_spread_ps 16182, vctrl_min_v 0.7215, vctrl_max_v 1.3471,
vctrl_end_v 1.2590, lock_time_us 3.0 (the last cycle, no lock). CPU 1088.8 s (18.1 min), of which
82 s the block measurements. The model from the same start (its ideal detector): locked, spread
1.40 ps, lock time 1.70 us; model_max_diff_ps 9822.8 (the two part at once and never meet).

Run tt_n22_extracted (`--corner tt --at n=22`): not locked either, from a release error of only
+1.663 % (band 10, 1118.3 MHz at VPRE against 1100 MHz; trim 6). The feedback starts 8.97 ns ahead
of the release edge; VCTRL swings between 0.82 and 1.09 V at the reference edges while the loop
slips cycles, stays near 0.98 V from cycle 85 to 105 (the error near -4.6 ns), then climbs to
1.233 V at cycle 150. The lock voltage of band 10 at N = 22 is 0.834 V. Figures: locked 0,
lock_spread_ps 16668, vctrl_min_v 0.7560, vctrl_max_v 1.3471, vctrl_end_v 1.2767. CPU 1200.1 s
(20.0 min). The model from the same start: locked, lock time 1.04 us, spread 0.01 ps.

For comparison, run tt_n20_schematic (`--corner tt --schematic`: pll_pfdcp's schematic on main,
with the keeper, instead of the first drawing's extraction; the other blocks as above): locked.
From the same release (band 11, trim 6, 7.540 % at VPRE) VCTRL falls to 0.45 V (an undershoot of
0.16 V under the lock voltage) by cycle 45, the error reaches -6.0 ns at cycle 25 and is back
inside 1 ns by cycle 50; lock_spread_ps 0.67, phase_error_ps -14.86, lock_time_us 1.62,
vctrl_end_v 0.6094 (the tuning's lock voltage 0.6099). The model: locked, lock time 1.68 us,
spread 0.06 ps; model_max_diff_ps 1912.5 (during the first 50 cycles). CPU 1141.1 s.

## Cause (as the review of the detector found it)

The first drawing's flip-flops each had a weak pull-up (a pfet gated by the flop's own clock in
series with an always-on 0.42/0.5 pfet) that held qb high while the clock was low, and so also
cleared a pending state when the flop's own clock fell. FB is a pulse one oscillator period wide
(pll_div), so a down state set by FB lasted about 1 ns instead of until the next reference edge.
With FB leading by more than 2 to 3 ns (the oscillator fast, as it is at the release: the search
leaves the band at or above the target), the reference edge then found no pending down state, set
up, and held it until REF fell (10 ns): the charge a cycle took the wrong sign (+33 fC with FB 5 ns
ahead, extracted, tt: pll_pfdcp's header), and a fast oscillator was pushed faster. In
tt_n20_extracted VCTRL rises from 0.89 V to 1.1..1.25 V, as the review measured (1.1 to 1.2 V at
tt for N = 20 band 11 and N = 22 band 10, not locked 3 us after the release). The model's detector
holds its state until the other edge and locks from the same start; so does the schematic with the
keeper (tt_n20_schematic).

## Runs on the keeper's drawing

The same bench after the merge of the redrawn pll_pfdcp (the keeper drawn, main's 0df8565) into
h-acq, `make layout`, each at the corner's worst N (the bench's own choice), pll_pfdcp extracted
(capacitance only), the other blocks schematic. At ss the first attempt failed in the block
measurement: with EN high, the idle detector beside the filter's ac deck rested at the operating
point with its up flop set (the keeper holds either state at DC), S3 on and Cp on VCTRL, and the
three-element fit failed (worst error 0.16); blocks.filter_deck now holds that detector's EN low
(h-acq 14fae24), and ss, ss_cold, ff_hot and the second tt and ff runs ran on that code (the first
ff run, before it, gave the same figures as the second).

| run | N | band | trim | error at release, % | locked | spread, ps | lock time, us | VCTRL min / end, V (lock voltage) | model: locked, lock time, us | CPU, s |
|---|---|---|---|---|---|---|---|---|---|---|
| tt_keeper | 20 | 11 | 6 | +7.540 | 1 | 0.34 | 1.60 | 0.449 / 0.610 (0.610) | 1, 1.66 | 738.5 |
| ss_keeper | 19 | 6 | 6 | +5.637 | **0** | **29.68** | (3.00) | 0.384 / 0.596 (0.595) | 1, 1.82 | 1062.3 |
| ff_keeper | 20 | 20 | 5 | +2.493 | 1 | 0.01 | 1.08 | 0.640 / 0.864 (0.864) | 1, 1.18 | 803.3 |
| ss_cold_keeper | 17 | 6 | 6 | +6.534 | 1 | 0.81 | 1.54 | 0.469 / 0.628 (0.629) | 1, 1.42 | 962.4 |
| ff_hot_keeper | 21 | 20 | 5 | +2.329 | 1 | 0.00 | 0.88 | 0.691 / 0.848 (0.846) | 1, 0.90 | 969.4 |

At ss the loop acquires (one cycle slip near cycle 40, VCTRL down to 0.384 V 1.06 us after the
release, 0.21 V under the lock voltage) but has not settled in 150 cycles: the phase error drifts from -103.1 ps
at cycle 110 to -78.2 ps at cycle 150, so the last 50 cycles span 29.68 ps against the row's
20 ps; the model from the same start settles to -62 ps with a 2.42 ps spread. The row is missed
at ss, met at the other four corners. (The CPU figures differ with the machine's load: tt and ff
ran with the machine nearly idle, the other three beside other simulations.)

## Fix

The detector's keeper (analog/pll_pfdcp.spice, header; design note on the detector's memory): each
flip-flop holds its state until the other edge, so the charge a cycle has the sign of the phase
error over the whole period (the model bench's whole-period tables and the pumpsweep bench's plots
`docs/plots/pump_charge_period_{tt,ss,ff}.png`), and the model's detector is built from those
measured tables (design note on the model's detector over the whole period). With it the loop
acquires from the preset at every corner's worst N (table above): at tt, ff, ss_cold and ff_hot
within 0.9 to 1.6 us of the release, with a last-50-cycle spread of 0.81 ps at most.

## The row at ss with the keeper: missed then

The sign-off run of `.ci/run` on a clean clone of 95fe337 (pll_ctrl_trim: code 6 below X = 408, 5
from it, 4 from 609; design note on the loop-gain trim, its last section) gave: tt (N = 20, band
11, now trim 5) not locked, 66.55 ps, the model from the same start not locked either; ss (trim 6)
29.68 ps as before; ff (trim 4) 0.02 ps, ss_cold 0.81 ps, ff_hot locked. The trim's TH2 is now
529 (design note on the loop-gain trim, its last section), which keeps every tt lock point at code
6: `signoff sim signoff/metxpll.toml acquire --corner tt` on f084fee (pll_pfdcp extracted) gives
N = 20, band 11, +7.54 % at the release, trim 6: locked, 0.34 ps over the last 50 cycles, lock
time 1.60 us, VCTRL 0.449..0.906 V and 0.6096 V at the end (the tuning's lock voltage 0.6099 V);
the model from the same start locked too (0.05 ps, 1.66 us); 866.2 CPU-s beside other runs. The
other corners' codes are as before, so the row is now missed at ss alone.

The release's phase: the product releases the preset wherever the free-running reference and the
oscillator stand, and the bench takes one such phase (the reference's first edge at REF_FIRST =
40 ns). Scratch copies of the tree at f084fee with only REF_FIRST changed, `signoff sim
signoff/metxpll.toml acquire --corner tt --at n=20` on each (the reference 5, 10 and 15 ns later
against the oscillator, which starts from the operating point as before):

| REF_FIRST | error at the release (in the run) | locked | last 50 cycles | lock time | VCTRL least | model |
|---|---|---|---|---|---|---|
| 40 ns (the bench) | +7.22 % | 1 | 0.34 ps | 1.60 us | 0.449 V | locked, 0.05 ps |
| 45 ns | +7.50 % | 1 | 1.62 ps | 1.64 us | 0.415 V | locked, 9.8 ps |
| 50 ns | +6.94 % | 1 | 5.22 ps | 1.90 us | 0.402 V | not locked, 59.65 ps |
| 55 ns | +6.79 % | 1 | 0.34 ps | 1.48 us | 0.516 V | locked, 0.27 ps |

So at tt the transistor loop locks at each of the four phases, with a spread of up to 5.22 ps
(against 20) where the phase leaves FB's advance to grow furthest; the model, from the same starts,
misses at one (it takes a cycle slip where the transistors do not, as at ss above). Those runs
took 1170 to 1211 CPU-s each with nine simulations on the eight cores. The error at the release
(the run's own ten oscillator periods before it) differs from the bands run's +7.54 % because the
detector and pump act under the preset too: their packets move VCTRL off VPRE (0.892 V) for some
ns around each reference edge, by an amount that goes with the phase (VCTRL at the release edge
0.894, 0.892, 0.866 and 0.894 V in the four runs).


At ss (1.71 V, 85 C, N = 19, band 6, +5.64 % at the release) the loop acquires and is still
settling at the end of the 150 cycles (29.68 ps over the last 50, against 20).
`docs/plots/acquire_ss.png` (from that sign-off run's acquire.csv: the phase error at each
reference edge, folded into +-10 ns, and VCTRL) shows how. Under the preset the oscillator ran
5.6 % fast, so the detector meets the release in its down state: FB 11.4 ns ahead of REF (folded:
+8.6 ns). It pumps down, and while VCTRL falls from 0.842 V to the lock voltage (0.597 V, some 20
cycles) FB's advance grows to 15.5 ns. To take that advance back the oscillator must run slow: VCTRL
goes on down to 0.384 V (cycle 52), then returns; the advance is gone by cycle 58 without a cycle
slip, and the phase error then overshoots by 1.8 ns (cycle 68) and creeps from -108 ps (cycle 105)
to -78 ps (cycle 150) on the filter zero's slow tail: the 29.68 ps. The model from the same start
takes the other way out: its advance grows to a whole period and it slips one cycle (cycle 25), after
which it is nearly in phase and locked by 1.82 us. The transistors' detector keeps the advance, as
the pfdsign tables say it should (the charge a cycle keeps the advance's sign out to 18 ns); what
sets the time is how far the advance grows while the frequency is pulled in, and so the pump's
charge a cycle at large leads (on the down side at most some 88 fC at 0.9 V and 101 fC at 1.5 V
at tt, 83 and 89 fC at ss at -40 C: pfdsign runs; the charge-transfer pump's packet, bounded by
Cp's swing) against the release error. The slow corner has the least
loop gain (the model bench's lowest crossover, 1.30 MHz, is at ss) and the largest release error
but for tt's. The row stays in signoff/pending with its best figure. The attempts at it:

1. The first drawing's detector (a pull-up that cleared a pending state when its clock fell): the
   loop ran away at tt (the symptom above), so the row failed at tt already.
2. The keeper (the fix above): met at four corners; at ss 29.68 ps (table above).
3. The release trim: the rule loads code 6 at ss, N = 19, band 6 (X = 323). A scratch run of the
   acquire bench at ss with the release code forced to 7 (a copy of the tree at 95fe337 whose
   benches/acquire.py sets the trim after the release to 7; the model's run and the pump tables
   still at code 6; `signoff sim signoff/metxpll.toml acquire --corner ss` on that copy): locked,
   4.62 ps over the last 50 cycles, lock time 1.86 us, VCTRL down to 0.389 V, 867.7 CPU-s. So a
   larger loop gain at the release meets the row at ss; but the rule can't give it there: its
   proxy X = N x (K0 + band) does not see temperature, and ss at -40 C has lock points at the
   same X (306..340) whose crossover at code 6 is already 3.6 to 3.80 MHz (model bench of the
   sign-off run of c08156c), so code 7 at X = 323 takes them past the specification's 4 MHz. A
   run with the code forced to 5 was started beside the sign-off run and stopped by the tool's
   30-minute time-out for a run (the machine was loaded), so gave no figure.
4. The detector held idle under the preset (scratch copies; the sweep's section below): ss
   32.91 ps, not taken.

### The sweep: every N at the five corners

`make loop-sweep JOBS=7` on a clean clone of f084fee (docs/loop-sweep.md, every run listed): 35
runs, 33 locked, none failed. Not locked: ss N = 19 (the row's run, 29.68 ps) and ff_hot N = 18
(+1.31 % at the release, 20.35 ps over the last 50 cycles against 20; lock time 2.08 us). Near
the band: ff_hot N = 22 (12.17 ps) and N = 16 (8.33 ps). The runs that settle slowest have one
thing in common, the phase at the release: in every one, FB's nearest edge comes after REF's at
the release (the folded phase error p0 at the first reference edge is positive: +8.64 ns at ss
N = 19, +3.36, +3.77 and +4.43 ns at ff_hot N = 18, 22 and 16), where the detector, in its down
state from the preset (the oscillator runs fast under it), takes the phase as FB leading by
T - p0 (11.4 to 16.6 ns), pumps down and must take that advance back. With p0 negative (FB's
nearest edge before REF's: 21 of the 35 runs) every run's last-50-cycle spread is under 1 ps and
its lock time at most 1.52 us (ss N = 16); with p0 positive the spread runs from 0.02 ps (ss_cold
N = 20) to 29.68 ps, and all five runs over 2 ps are among them. At
ff_hot N = 18 the release error is small (+1.31 %): the advance of 16.6 ns, not the frequency, sets
the transient, and the loop's least phase margin (46 deg, ff_hot) leaves the tail of the zero
ringing over the last 50 cycles (+9.2 to -12.9 ps). The row itself runs the N with the largest
release error at each corner (ff_hot: N = 21, p0 -1.68 ns, locked, 0.07 ps), so the sweep's miss
at ff_hot N = 18 is not the row's; it is recorded here and in the sweep's page.

A fourth attempt, in scratch copies only: the detector held idle (its EN low) under the preset
and enabled half a reference period before the release edge, so that its first pairing after
the release is that of the nearest edges, a phase error within +-T/2 (p0 itself), rather than
whatever state the preset left. A copy of the tree at 40589bd whose analog/pll_core.spice gives
pll_pfdcp's EN a net of its own (PFDEN, a .global of the deck) and whose benches/acquire.py drives
it from 0 to VDD with a 150 ps edge 10 ns before the release's mid-swing; `signoff sim
signoff/metxpll.toml acquire` on it, three at once on the machine:

| corner, N | as built | detector idle under the preset |
|---|---|---|
| ss, 19 | not locked, 29.68 ps | not locked, 32.91 ps (VCTRL least 0.413 V) |
| ff_hot, 18 | not locked, 20.35 ps | locked, 0.10 ps, 1.08 us |
| tt, 20 | locked, 0.34 ps | locked, 10.55 ps, 2.00 us |

Mixed, so not taken. With p0 positive the idle detector meets REF first and pumps up (at ss
VCTRL rose from 0.84 to 0.91 V in the first five cycles, the oscillator faster still), and the
advance then grows during the pull-in as before (past 10 ns at ss, cycles 25 to 35). What a start
needs is FB's first edge near REF's with no large phase error either way, which points back to
the release in phase below.

What would meet it, not tried here: a release in phase (the divider restarted on the reference
edge that drops PRE, so that the first FB edge comes one reference period less the release error,
about 1.1 ns, ahead of REF rather than wherever the preset left it: the advance would then grow by the
pull-in's 4 ns or so instead of from 11.4 ns; pll_div has no restart today), a higher code for the first part of the acquisition only
(a gear shift: the sequencer releases at code 7 and steps to the rule's code once locked, which
moves VCTRL by the charge the switched unit shares: pll_lpf's header), a rule whose proxy also sees
the temperature (the oscillator's gain falls steeply at the slow process's cold end), a band search that ends on the band nearest the target at
VPRE rather than on the slowest that still reaches it (at most half a band step, 3 %, at the
release; one more counting step, 1.3 us of lock time, in pll_ctrl_seq), or a loop-gain rule that
raises the gain at the slow process's lock points (the trim rule's proxy sees the process).

Since then pll_div has the release in phase: its hold cell pll_divhold (analog/pll_divhold.spice)
stops the divider just after an FB edge while HOLD is high and restarts it with the oscillator's
next whole pulse when HOLD falls on the release edge, the detector held reset meanwhile; the
divhold bench measures it on the chain at the five corners (the pll_divhold header: the first FB
edge N periods after the restart at every corner, the first pairing within 1.02 ns of the next
reference edge in the bands the search finds for N = 16, 20 and 22). The loop released in phase
runs in the loop bench (the section below).

## The release in phase and the nearest band (the loop bench from the preset)

Two of the steps named above are built: the band search ends on the band nearest the target at
VPRE (pll_ctrl_seq's step on c + 1, a 128-cycle count that keeps c + 1 where it runs nearer:
at most about half a band step at the release), and the release in phase (pll_divhold in
pll_div's clock path: HOLD high stops the divider just after its next FB edge and holds the
detector reset; on the release edge HOLD falls with PRE and the divider restarts with the
oscillator's next whole cycle, so the first FB edge comes about N oscillator periods later, next
to the reference's next edge). The loop bench now carries the rows from the preset (lock_typical
and lock_corners over cycles 75 to 125 after the release; the acquisition row is retired into
them), and the acquire bench is folded into it.

Runs: `make loop-sweep JOBS=7` on a clean copy of d543087 (pll_divhold in its 33-device drawing,
pll_pfdcp extracted, the other blocks schematic; seven runs at once on the 8-core machine), every
N from 16 to 22 at the five corners, 35 runs, every one listed in docs/loop-sweep.md. "Before" is
the acquire bench's sweep of f084fee (the slowest band still at or above the target, the
detector and the divider wherever the preset left them, judged over the last 50 of 150 cycles);
"after" is this sweep.

The frequency error at the release, %, f(band, VPRE) / (N x 50 MHz) - 1, with the band (bands run
of each run's block measurements):

| corner | N = 16 | N = 17 | N = 18 | N = 19 | N = 20 | N = 21 | N = 22 | largest |
|---|---|---|---|---|---|---|---|---|
| tt before | +1.33 (b16) | +1.37 (b15) | +2.84 (b13) | +0.93 (b12) | +7.54 (b11) | +2.42 (b11) | +1.66 (b10) | 7.54 |
| tt after | +1.35 (b16) | +1.36 (b15) | -0.90 (b14) | +0.93 (b12) | -4.11 (b12) | +2.41 (b11) | +1.67 (b10) | 4.11 |
| ss before | +3.98 (b10) | +0.49 (b9) | +3.81 (b7) | +5.64 (b6) | +0.35 (b6) | +0.83 (b5) | +3.56 (b4) | 5.64 |
| ss after | -0.72 (b11) | +0.49 (b9) | -0.55 (b8) | -1.65 (b7) | +0.36 (b6) | +0.84 (b5) | +3.56 (b4) | 3.56 |
| ff before | +0.12 (b29) | +0.28 (b27) | +0.88 (b24) | +2.05 (b22) | +2.49 (b20) | +0.77 (b19) | +1.89 (b17) | 2.49 |
| ff after | +0.12 (b29) | +0.28 (b27) | +0.88 (b24) | -0.47 (b23) | -0.12 (b21) | +0.76 (b19) | -1.33 (b18) | 1.33 |
| ss_cold before | +0.39 (b8) | +6.53 (b6) | +0.62 (b6) | +1.22 (b5) | +3.71 (b4) | +5.58 (b3) | +0.79 (b3) | 6.53 |
| ss_cold after | +0.42 (b8) | -0.69 (b7) | +0.61 (b6) | +1.25 (b5) | +3.66 (b4) | -1.28 (b4) | +0.78 (b3) | 3.66 |
| ff_hot before | +0.60 (b31) | +0.53 (b28) | +1.31 (b26) | +0.08 (b24) | +1.68 (b22) | +2.33 (b20) | +0.70 (b19) | 2.33 |
| ff_hot after | +0.60 (b31) | +0.53 (b28) | -0.57 (b27) | +0.08 (b24) | -0.82 (b23) | -0.23 (b21) | +0.70 (b19) | 0.82 |

The largest error falls from 7.54 to 4.11 % at tt, from 5.64 to 3.56 % at ss and from 6.53 to
3.66 % at ss_cold; at ff and ff_hot, where the bands lie closer together, from 2.49 to 1.33 % and
from 2.33 to 0.82 %. The errors left are about half the local band step, which is widest at tt N = 20
(band 12 at 959.0 MHz and band 11 at 1075.2 MHz at VPRE around the 1000 MHz target).

The first pairing, ps (the first FB edge after the release against the reference edge next to it,
FB after REF positive; with the divider held and restarted on the release edge it is the release
error's own phase, about N oscillator periods times the error, plus up to one oscillator period
of the restart's latency):

| corner | N = 16 | N = 17 | N = 18 | N = 19 | N = 20 | N = 21 | N = 22 |
|---|---|---|---|---|---|---|---|
| tt | -425.4 | 542.6 | 429.1 | 451.6 | 1486.0 | -116.3 | -70.0 |
| ss | 546.7 | 312.9 | 545.0 | 1283.0 | 489.6 | -70.7 | -489.3 |
| ff | -120.0 | -305.5 | -221.9 | 627.2 | -16.5 | 58.5 | 262.7 |
| ss_cold | -88.6 | 928.0 | 390.0 | 563.3 | 191.0 | 1150.3 | 97.8 |
| ff_hot | -344.8 | 124.6 | 703.9 | 648.3 | 208.7 | 419.2 | 365.1 |

Over the 35 runs the first pairing lies between -0.49 and +1.49 ns of its reference edge (median |0.39| ns), largest where the release error is largest: at tt N = 20 (-4.11 %, the oscillator slow) the first FB edge comes 21.49 ns after the release edge: 20 periods of 1.043 ns (0.86 ns after the reference's next edge from the error alone) and the restart's wait for the next whole oscillator pulse (21 oscillator edges from HOLD's fall). The acquire bench's runs met the release with FB up to a whole period away (11.4
ns ahead at ss N = 19, in the detector's down state from the preset). Every run's hold stopped
the divider after one FB edge (hold_fb_edges = 1) and restarted it on the release: the first FB
edge 19.5 to 21.5 ns after the release edge, N or N + 1 oscillator edges after HOLD's fall (N + 1
where the restart waits for the next whole oscillator pulse).

The time to lock from the release, us (to the last reference edge whose phase error lies outside
the locked mean +- 10 ps; "before" through cycle 150, "after" through cycle 125):

| corner | N = 16 | N = 17 | N = 18 | N = 19 | N = 20 | N = 21 | N = 22 | range |
|---|---|---|---|---|---|---|---|---|
| tt before | 0.82 | 0.86 | 1.06 | 0.92 | 1.60 | 1.06 | 1.02 | 0.82..1.60 |
| tt after | 0.68 | 0.74 | 0.58 | 0.70 | 1.02 | 0.70 | 0.72 | 0.58..1.02 |
| ss before | 1.52 | 1.06 | 1.50 | 3.00 (not locked) | 1.14 | 1.20 | 1.50 | 1.06..3.00 |
| ss after | 0.72 | 0.90 | 0.60 | 0.76 | 0.86 | 0.90 | 1.44 | 0.60..1.44 |
| ff before | 0.56 | 0.82 | 0.88 | 1.16 | 1.26 | 1.06 | 1.24 | 0.56..1.26 |
| ff after | 0.16 | 0.20 | 0.40 | 0.40 | 0.34 | 0.44 | 0.58 | 0.16..0.58 |
| ss_cold before | 1.20 | 1.54 | 1.02 | 1.10 | 0.82 | 1.34 | 1.04 | 0.82..1.54 |
| ss_cold after | 0.66 | 0.48 | 0.82 | 0.92 | 0.68 | 0.66 | 0.80 | 0.48..0.92 |
| ff_hot before | 1.98 | 1.86 | 2.08 (not locked) | 1.78 | 0.86 | 1.22 | 2.02 | 0.86..2.08 |
| ff_hot after | 0.66 | 0.66 | 0.66 | 0.56 | 0.76 | 0.54 | 0.76 | 0.54..0.76 |

Every run locks, the slowest 1.44 us after the release (ss N = 22, the largest error at the slow corner), against nine runs over 1.5 us and two not locked before (ss N = 19 and ff_hot N = 18); the spread over cycles 75 to 125 is 7.22 ps at most (ss N = 22) and under 0.7 ps in the other 34 runs. Spur -72.9 to -63.9 dBc, duty 49.24 to 50.23 %, power 1.140 to 2.130 mW, the model's step response within 0.79 to 2.44 % of the transistors' over the sweep (docs/loop-sweep.md). One run failed after its lock figures, ss_cold N = 19, at the measure of the output's edges (a record that began partway up a rising edge: a fault of the measurement, fixed in fa1b315 and with a test); its rerun on fa1b315 gave the same lock figures (locked, 0.63 ps, 0.92 us) and the rest (the sweep's page, its section of reruns).

The rows' runs (each corner's N with the largest |error| at the release, as signoff runs the
loop bench) are in the sweep: tt N = 20 (-4.11 %: locked, 0.29 ps, 1.02 us), ss N = 22 (+3.56 %: 7.22 ps, 1.44 us), ff N = 22 (-1.33 %: 0.01 ps, 0.58 us), ss_cold N = 20 (+3.66 %: 0.00 ps, 0.68 us) and ff_hot N = 20 (-0.82 %: 0.01 ps, 0.76 us). The slowest of them, ss N = 22 (band 4, +3.56 %), starts
with FB 0.49 ns ahead of REF; FB's advance grows to some 3 ns during the pull-in (VCTRL down to
0.567 V against the lock voltage 0.689 V) and comes back without a cycle slip; what is left over
cycles 75 to 125 (7.22 ps) is the phase error creeping on the filter zero's slow tail toward its
static -81 ps, the slow corner's low loop gain (`docs/plots/acquire_ss.png` from the sign-off run).
No run slipped a cycle (cycle_slips 0 in all 35), and the model from the same release locked in
every run.

The CPU of the runs: 1177 to 1641 CPU-s a run with seven at once on the 8 cores (ss least, ff most; the main transient 1092 to 1500 s of it), 27.4 CPU-minutes at most (design note on the sign-off's CPU, its last section).
