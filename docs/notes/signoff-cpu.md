# Sign-off CPU: where it goes, what was cut, what was tried and left

Benches: model, loop, ring, logic (benches/), schematic; `signoff sim signoff/metxpll.toml BENCH
--corner C` runs of 2026-12-19 on the 8-core machine, beside other workers' simulations. CPU
seconds from one run to the next moved by up to 30 % with the machine's load (the same pump deck
took 69.5 s and 50.3 s in two runs side by side), so each saving below is either a count (time
points, which ngspice's step limit fixes) or a pair of runs made side by side.

## Symptom
`.ci/run` on a clean clone of 4672446 printed 162.8 CPU-minutes against a budget of 150, with a
drawn block's configuration (about 12 CPU-minutes) still to come.

## Where the CPU goes (before the cuts)
- model bench, tt (880.7 s): tuning transients 610 s (tune_all 175, tune_coarse 200, tune_fine
  235: 240 levels, 100 k time points, every run limited by its step, 59 steps a cycle on average),
  pump tables 60 s, cold starts 149 s (7 Icarus runs of 30 us), jitter budget 113 s (two kicked
  ring runs at 200 steps a cycle, their .noise and .ac, divider and detector), filter 8 s, Python
  under 1 %. ss 603 s and ff 715 s (76 and 77 lock points against 101), the same shares. The
  planted filter fault reruns this bench at every corner, so it counts twice.
- loop bench, tt (996 s): the 2 us main transient 930 s (103 k points at 20 ps, 4.1 Newton
  iterations a point, three quarters of it in device evaluation), the band search and its 0.1 V
  grid 75 s (18 transients, 12.3 k points), probe 35 s, filter 9 s, pump 10 s, the two model runs
  1.7 s (the scaled one 0.5 s). ss and ff: 103.6 k and 103.7 k main points.
- ring bench, tt (about 630 s): 161 transients from zero, 125 k points; each ran 14 periods of
  the previous point's frequency, and the 10th rising crossing, its last measure, came after at
  most 9.2 of them (tt, ss, ff).
- logic bench (172 s in a pair with the new one): 11 Icarus cases around the model, the cold
  starts being most of it; its planted fault runs it once more.
- In an Icarus cold start some 80 % of the run went to pll_traj::vco_phase halving stretches on
  which VCTRL crosses a tuning point: each half evaluated VCTRL at both its ends and its middle,
  although its parent had already found the pieces at the ends.

## Cuts (every printed figure the same)
1. model/pll_traj.sv: each half is handed the pieces at its ends (one VCTRL evaluation a halving).
   Same arithmetic, so the same results: every cold start (N = 16..22 at tt, ss, ff) and the loop
   bench's phase-step runs wrote byte-equal outputs. Cold starts in pairs, old against new: tt
   132 -> 81 s, ss 88 -> 58 s, ff 172 -> 103 s; logic bench 172 -> 113 s.
2. ring bench: runs of 12 periods, not 14. The FREQ lines and every figure are equal at tt, ss
   and ff; 125.3 / 122.8 / 129.3 k points -> 109.1 / 106.7 / 113.2 k (-13 %).
3. loop bench: the second model run (tuning scaled by vco_scale) is gone; it was a diagnostic of
   the start before the loop started as the tuning runs do, and vco_scale is still printed.
4. Tuning decks and the loop's probe and main runs `save` only what their measures and wrdata read.
   The solution is the same (written vectors equal to the last digit); less to store a time point:
   4.6 % (tune_coarse, tt) and 2.4 % (400 ns of the ff main run) of the analysis time, each taken
   against the device evaluation time of the same run, which a solver option does not change.
   The whole main run at tt: 967 -> 232 MB of memory, 811 -> 736 s side by side (of which 2.6 %
   is the storing itself, taken against device evaluation; the rest may be the smaller memory's
   caches or core-to-core noise).
Model bench at tt, old and new side by side: 925.1 -> 814.9 s, every figure equal (the 101 bw_mhz
and pm_deg values, lock time, jitter and the block figures). Loop bench at tt, side by side:
912.4 -> 821.7 s, every figure equal, the main run's waveform file byte-equal.

## Tried and left
- KLU instead of Sparse for the loop's runs: waveforms equal to 1e-18 s at tt, ss, ff, but no
  gain once each run's time is taken against its own device evaluation time (factor and solve
  are about 15 % of the analysis either way); no faster on a tuning deck either.
- The loop's step limit at 1/50 of the output period (the kit notes' 50 steps a cycle): 21.0 ps
  at tt put 0.8 ps rms of cycle-to-cycle noise on the phase error (952.38 steps a reference
  period: the grid slips against REF and FB); 21.05 ps (950 steps) took that away, but against a
  run at 100 steps a cycle the response then differed by up to 56.8 ps (rms 15.3 ps), where 20 ps
  differs by 47.3 ps (rms 13.1 ps); at ff 25 ps moved the locked phase error from 7.88 to 2.73 ps,
  and at ss 18.18 ps moved the settling time from 0.18 to 0.42 us. The gain (5 % over the three
  corners, ss finer) is not worth that: 20 ps stays.
- `.option bypass=1`: 12 % less analysis time on the probe deck, but it changes the solution
  (ngspice leaves it off by default): not taken.
- Dropping the coarse 0.6 and 1.2 V points that lie more than 0.1 V from any lock point: Kvco
  moved by up to 67 % (the four-point fit then spans wide gaps).
- Merging the halving's pieces that lie on one tuning segment into one integral: 20 % more off a
  cold start, but not the same arithmetic; not taken.

## What is left, and what it would cost
About 14 to 17 CPU-minutes of the 40 wanted come from the cuts above (model bench 12 % a run,
counted six times with the fault; ring 13 %; logic 34 %, twice; loop 2.6 to 10 %). The rest lies in the tuning
transients, the loop's main run and the ring's transients, which are step-limited at the kit's
rate already; getting more out of them changes the figures:
- tuning windows and step margins (lo 0.85/0.93 and hi 1.1/1.06 of the guess against measured
  guesses within 0.92..1.013): about 7 % of the tuning points, with the divider pattern's 0.1 %
  scatter moving each Kvco by 1 to 2 %;
- SETTLE 1.5 -> 1.0 periods: about 8 % of the tuning points, not yet shown to settle;
- three measured periods a level -> two: 17 %, with more scatter;
- the divider's X2..X4 replaced by their load in the tuning decks: 90 of the decks' 199
  transistors, but not the real load (the pattern they set on X1 moves the frequency by up to
  0.1 %);
- fewer than 100 reference cycles in the loop's main run: it must still settle and hold 50.


## After the cuts, with the drawn block (sign-off runs of .ci/run on clean clones)
- b2b41da, with another worker's simulations on three of the eight cores for part of the run:
  197.4 CPU-minutes in 49.0 minutes (loop bench 52.0, model 43.2, the filter fault's model reruns
  36.5, the rest 65.7).
- 5346ab2, nothing else running: 178.6 CPU-minutes in 42.5 minutes (loop 44.0, model 36.8, the
  fault's reruns 35.5, the rest 62.3: ring, pfdcp in both configurations, logic and its fault,
  DRC, LVS, extraction, unit tests). Every figure equal between the two runs.
Still over the 150 budget; what is left is listed above.


## Second round (2026-12-19, evening): under the budget
The first round's cuts kept every figure and left the run at 178.6 CPU-minutes, with the flow and
a second circuit fault still to come. These changes move figures a little; each was run against
the code before it (`signoff sim signoff/metxpll.toml BENCH`, side by side on this machine):
1. Tuning decks (model bench, loop bench's search): the oscillator loads pll_div's front (X1 and
   the FB inverters, X2..X4 as 12 fF on ck1 and X1's MODIN held high, as the jitter budget's ring
   runs already did). X2..X4 were 90 of the decks' 195 transistors and, with their floating TSPC
   nodes, most of the solver's work: the model bench's block measurement at tt went from 634 to
   233 CPU-s, the whole bench to 308 / 265 / 330 CPU-s at tt / ss / ff. The 238 tuning points
   both decks measured agreed within 0.078 % rms, 0.51 % at most (three points near 960 MHz at
   N = 19); Kvco at the lock points within 2.0 % rms (14.6 % at one, where the curve bends);
   bandwidth 1.29..4.47 -> 1.31..4.50 MHz and least phase margin 52.34 -> 52.15 deg at tt. The
   loop bench at ff (the whole divider in its own run): locked, spread 2.69 ps (2.71 before), the
   model within 5.28 % of the step (3.62 before). The ring bench keeps the whole divider.
2. Ring bench: each control voltage over all codes, slowest first, at 0.3, 0.9 and 1.5 V (99
   transients, not 161): 1875 -> 1027 CPU-s for the three corners; the 96 common points within
   0.055 %, coverage and overlap within 0.016 points of %.
3. Pump deck (pfdcp bench, pump tables): reltol 1e-4 -> 3e-4: the 18 nominal zeros moved by 0.50 ps
   at most; 24 % less CPU.
4. The model's phase integral stops halving at 1 fs: every cold-start output the same, 41 % less
   run time (model bench, logic bench and its fault).

Tried and left:
- Tuning levels of two measured periods and one settling period (PERIODS 3 -> 2, SETTLE 1.5 ->
  1.0): 30 % less block measurement, but Kvco at the lock points moved by 3.2 % rms and 19 % at
  one, bandwidth by up to 13 %: the measurement's own scatter grows; not taken.
- Looser solver tolerances on the loop's probe deck (vntol 1e-5, abstol 1e-10; or reltol 2e-3):
  4.14 -> 4.00 Newton iterations a time point, 4 to 6 % less time, a different solution: not taken.


## Third round (2026-12-20): five corners and the fixed-zero filter
Symptom: `.ci/run` on a clean clone of the fixed-zero filter's merge (every row met at the five
corners, SIGNOFF PASS) printed 177.4 CPU-minutes in 42.0 minutes, against 170 and 40. By bench
(cpu_s of that run): loop 56.5 (640..740 s a corner), model 34.5 (356..506 s) and the filter
fault's reruns of it about as much again, ring 20.5 (233..260 s), flow 11.7 (705 s, of which
detailed routing 463 s and global routing 133 s), the pfdcp bench's 240 runs in both
configurations and the second circuit fault's 30 about 23, the rest (logic and its fault, DRC,
LVS, extraction, unit tests, set-up) a few. The fault's five model runs went two at a time, so
they set the sign-off's last 18 minutes.

Cuts, each taken against that run's figures:
1. Model bench cold starts of 1050 reference cycles (21 us) instead of 1500 (30 us). Every start
   locked at 14.67 us (the lock detector's eight windows end there at every N and corner), so 6.3
   us of lock stay under the model's assertions (more than one whole run of the lock detector);
   a start with no lock counts as 21 us, over the lock-time row's 20.
2. Model bench tuning runs at 40 time steps a period of their fastest level (TUNE_STEPS, as the
   ring bench's fine deck) instead of 50; the loop bench's search keeps 50. Model bench at tt, ff
   and ff_hot (`signoff sim signoff/metxpll.toml model --corner tt,ff,ff_hot`, beside the loop
   sweep on the same cores) against the sign-off run: Kvco at the lock points within 0.62..0.92 %
   rms (4.6 % at most, band 17 at N = 19, ff), lock voltages within 4.4 mV, crossover within
   0.55..0.78 % rms (3.6 % at most); bw 1.743..3.313 -> 1.768..3.310 MHz (tt), 2.205..3.910 ->
   2.145..3.922 (ff), 1.323..2.395 -> 1.327..2.401 (ff_hot); least phase margin 55.20 -> 55.33,
   52.12 -> 52.09, 46.73 -> 46.81 deg; jitter and lock time equal to the printed digits. The
   block measurement's CPU fell by 9..10 % at each corner and the bench's by 7..12 %.
3. The filter measurement (blocks.filter_and_preset, in the model and loop benches) as two decks,
   the ac runs and the preset's transient, which share no node: the transient no longer carries
   the ac part's pump, filter and oscillator at each of its steps. Scratch runs on the sign-off
   run's netlists: ff 60 -> 25 CPU-s, tt 17 -> 7; R, C1, C2 at the eight codes, VPRE and its time
   constant equal to the printed digits, the preset's fitted resistance 1230 -> 1207 ohm (ff) and
   1750 -> 1762 ohm (tt). The ac deck's oscillator enable is now a plain source at VDD (it had a
   PWL falling at 2 ps for the transient's sake).
The sign-off run after these cuts is the README's.

Result: `.ci/run` on a clean clone of 624186f (these cuts, ff's hardest N now 22) printed 176.9
CPU-minutes in 38.8 minutes, SIGNOFF PASS for both configurations. By bench: model 29.3 (was 34.5)
and the fault's reruns 25.6 (30.8), ring 20.8 (20.5), flow 11.7 (11.7), the rest 24.6 (23.4);
but the loop bench 64.9 (56.5): its runs at tt, ss, ss_cold and ff_hot, whose code and figures are
the same in both runs (ff ran N = 22 instead of 16), took 805 / 760 / 748 / 718 CPU-s against
676 / 679 / 654 / 640. The loop sweep's 35 runs of the same bench, seven at a time beside other
work, took 716 to 870 CPU-s. So on this machine (a shared virtual one) a bench's CPU seconds move
by 10 to 20 % between runs, and the 170 CPU-minute budget is missed by 6.9 (4 %): an open item.
What is left to cut, each with what it moves (scratch runs):
- the ring bench's fine deck at 30 time steps a period (from 40): 20 % of the bench (about 4
  CPU-minutes); coverage and overlap within 0.07 points of %, but the in-band Kvco / f spread read
  1.42 for 1.36 at tt and 1.51 for 1.48 at ss_cold (the measurement's own scatter): not taken;
- the jitter budget's kicks at 8 a node (from 12): about 3 CPU-minutes with the fault's reruns;
  the estimate fell by 2.5 % at ss (5.26 -> 5.13 ps) and rose by 3 % at tt, the impulse
  sensitivity less resolved: not taken;
- the pump tables at a 1 ns step limit (from 100 ps): 20 % of the tables (about 1.6
  CPU-minutes); charges within 0.094 fC, about 2 ps at the zero: not taken;
- the loop bench's main run (some 60 % of the whole count at the five corners, 100 cycles at a
  20 ps step) and the pfdcp bench's 240 runs (both configurations carry the same rows): the
  first would need a shorter settling (a smaller step, or a faster loop), the second a pfdcp run
  that searches in one simulator session;
- the flow's pin access, which the stock flow does twice (119 and 166 s of its 701).

A second run of the same benches: `.ci/run` on a clean clone of 8419040, which changes only
generated documents, plots and signoff/pending against 624186f, gave every row's figures equal to
the last digit and SIGNOFF PASS for both configurations, and printed 202.4 CPU-minutes in 44.1
minutes: loop bench 76.2 (against 64.9), model 32.7 (29.3) and its fault reruns 27.2 (25.6), ring
23.4 (20.8). The same code took 14 % more CPU and 14 % more time: the machine, not the design,
moved. The budget is missed in both runs; the item stays open.
In that run the longest bench run, the loop bench at ff (N = 22), took 1011 CPU-s (16.9
CPU-minutes), over the 15 that half the sign-off's 30-minute time-out for a run allows (863 s in
the run of 624186f); the other loop corners 873..912 s.

## With the acquire bench and the detector's fault (sign-off run of 95fe337)
`.ci/run` on a clean clone of 95fe337 printed 325.6 CPU-minutes in 58.9 minutes against a
budget of 300 (one scratch acquire run shared the machine for the first 20 minutes). New since the
last round: the acquire bench, 95.6 CPU-minutes over the five corners (1101 to 1206 CPU-s a
corner, the transistor loop's 150 cycles after the release at a 20 ps step limit, about 80 s of it
the block measurements), and fault_circuit_c's reruns of the model bench, 36.3; the model bench
itself rose to 35.6 (the whole-period pump tables, 62 to 75 s a run). The acquire bench's longest
run, ff, took 20.1 CPU-minutes, over the 20 a bench run may take. Not tried yet: the acquire and
loop benches share their block measurements' kind but not their runs (benches share no results);
a coarser step limit moved the acquire figures (benches/acquire.py's docstring); the fault's
model bench could drop its jitter budget only by a change to the bench, which the row it catches
does not need but every other row of it does.

## The detector's fault moved, the model bench's runs side by side (sign-off run of 4d9080e)
Two changes after the run of 95fe337:
- fault_circuit_c (the first drawing's clearing pull-up in place of the keeper) is aimed at the
  pfdsign bench's row detector_sign_span, a new bench of some 60 to 85 CPU-s a corner (the
  detector's steady charge a cycle out to +-18 ns at three control voltages), in place of the
  model bench's lock_time: its reruns cost 7.4 CPU-minutes against 36.3, and the bench adds 6.1
  to the spec stage.
- The model bench runs two simulations beside its own (benches/model.py, JOBS): the filter's deck
  beside the tuning, the whole-period pump deck and the budget's ring analyses beside the +-3 ns
  pump deck, the cold starts in two halves beside the rest of the budget. Every printed figure
  the same at tt (`signoff sim signoff/metxpll.toml model --corner tt`, before and after); its
  wall time 214 s against 285 there. The sign-off's fault stage took 737 s against 1278
  (fault_circuit_c no longer reruns the model bench; fault_circuit_a's reruns, two corners at a
  time, took 208 to 268 s of wall each).

`.ci/run` on a clean clone of 4d9080e (nothing else running) printed 337.8 CPU-minutes in 58.2
minutes: the wall time within the budget, the CPU over it by 37.8. By the benches' own cpu_s:
acquire 109.1 (1264.7 to 1371.5 CPU-s a run, every one over the 20 CPU-minutes a bench run may
take), loop 84.2, model 38.3 and fault_circuit_a's reruns 34.7, ring 17.2, flow 12.1, pfdsign
6.1 and fault_circuit_c's reruns 7.4; the rest (the pfdcp bench's 240 runs over both
configurations and fault_circuit_b, the logic bench twice, DRC, LVS, extraction, set-up, the
unit tests) about 29. The same runs took more CPU than in the run of 95fe337: the loop bench at
ss, whose inputs did not change, 988.3 CPU-s against 704.5; at ss_cold and ff_hot, which started
after the model bench's runs had ended, 982.6 and 973.2 against 746.5 and 749.9; the ring bench,
which ran before them, 17.2 CPU-minutes against 19.3. So the machine ran some 30 % slower over
the spec stage than in that run, and the loop's first three runs (tt, ss, ff: +42 %, +40 %, +35 %)
shared the cores with the model bench's extra simulations on top (up to 15 of them beside 3 loop
runs on 8 cores for some 7 minutes). The budget is missed; the item stays open.

What is left, each with what it would cost (none tried in this round):
- the acquire bench's main run, 150 cycles after the release at a 20 ps step limit on the whole
  core (155510 time points, 5 to 8 ms each): a 25 ps limit moved its figures (benches/acquire.py);
  device bypass (`.option bypass=1`, a scratch run of the first 300 ns of its tt deck) took 15 %
  less CPU but moved FB's edges by 2 ns in 300 ns (the ring some 0.7 % off): not taken; looser
  tolerances (`.option abstol=1e-10 vntol=1e-5`, the same scratch deck) kept FB's edges within
  0.17 ps but took only 2 % less CPU (73.5 against 75.1 s): each time point's cost is the
  devices' evaluation, not the Newton iterations, so neither is worth a change;
- the model bench's extra simulations at once could be kept to the fault stage only if the bench
  knew where it runs, which it does not; JOBS = 1 (two simulations at a time) would take back
  their share of the contention in the spec stage, and lengthen the fault stage by the reruns'
  longer wall time (three rounds of them).

## The same benches again (sign-off run of e259bc4)
`.ci/run` on a clean clone of e259bc4 (a refactor of the model bench's budget calls since
4d9080e, every printed figure the same to the last digit) printed 294.2 CPU-minutes in 47.5
minutes, within the budget of 300 and 60; the longest bench run, acquire at ff, took 1180.0 CPU-s
(19.7 CPU-minutes), under the 20 a run may take. By the benches' cpu_s: acquire 88.2 (897.8 to
1180.0 a run), loop 72.7, model 37.1 and fault_circuit_a's reruns 27.2, ring 18.5, flow 11.1,
pfdsign 6.2 and fault_circuit_c's reruns 5.6. Against the run of 4d9080e, the same decks took
some 13 % less CPU: the machine's speed moves the total by more than the margin to the budget,
which is thin (5.8 CPU-minutes, and 20 CPU-s on the longest run). The open item is closed on this
run; the next change that adds CPU has to bring its own cut.

## The loop bench from the preset (2026-12-21): one transistor run a corner for two
The loop bench now starts the loop as the product does (from the preset, the divider held two
reference cycles and released in phase), reads lock, spur, duty and power over cycles 75 to 125,
then takes the 2 ns phase step and 50 cycles of its response: one transistor run a corner in place
of the loop bench's run from the lock voltage (100 cycles, 103k time points, 640 to 1011 CPU-s a
corner in the runs above) and the acquire bench's (150 cycles, 155.5k points, 738 to 1240 s).
Runs: `signoff sim signoff/metxpll.toml loop --corner C` on clean copies of 255ad2c and f4af1bf
(the same decks; the second changes the model's start only), the real cells with pll_divhold,
pll_pfdcp extracted, two runs side by side beside other workers' simulations:

| corner | cpu_s (255ad2c, f4af1bf) | main run, s | blocks, s | Newton iterations a point |
|---|---|---|---|---|
| tt | 1088.4, 1136.6 | 1009.0, 1055.7 | 77.6, 78.0 | 4.35 |
| ss | 1039.1, 988.4 | 964.2, 905.9 | 72.8, 80.5 | 4.16 |
| ff | 1152.4, 1072.5 | 1044.6, 978.7 | 105.8, 92.0 | 4.85 |

Where it goes: the main run is 177660 time points at the 20 ps limit (3.55 us: 50 ns of preset
and hold, 125 cycles to the step, 50 after it, a quarter period), every step at the limit, three
quarters of its analysis the devices' evaluation (ngspice's rusage: at tt 742 of 1007 s load, 131
factor, 46 solve, 22 truncation), on 1724 equations (1448 before the hold cell's 50 devices). The
blocks: filter and preset 5 s (17 to 19 s at ff, where the preset's transient takes 14 Newton
iterations a point against 5 at tt), every band at VPRE 30 to 36 s, the search deck at N and the
band's tuning 25 to 29 s, the trim rule and the pump tables 16 to 21 s; the measures and the two
Icarus runs 2 to 3 s.

Cut (the rows' figures unchanged by each): one transistor run and one set of block measurements a
corner for two; the preset's start 50 ns (the reference's first edge at 10 ns, two cycles of hold)
against the acquire bench's 100 ns (40 ns and three cycles under the preset: 2500 points, 1.4 %);
50 cycles after the step (the row's least) against 100; the loop bench's 85 ns probe run (35 s) is
gone. Measured and left: keeping 5 vectors against 13 changes nothing (the analysis over the
devices' evaluation 1.3556 / 1.3559 with 13, 1.3610 / 1.3544 with 5, two pairs of 400 ns runs of
the tt deck, the same iterations); the four control sources' formulas (PRE, HOLD, two trim lines)
cost 3.2 % of a 300 ns run of the deck against constant sources, and the reference's 2.6 % of the
devices' time against a PULSE source, which stalled trap at a corner ("timestep too small"): their
edges shared through two formulas and linear sources would save some 2 %, not taken. What is left
is the run's length, which the rows set (125 cycles to the end of the window, 50 after the step),
at the 20 ps limit the figures need. The bench's `minutes` in signoff/metxpll.toml is 32: 1.6
times the longest run, 1152 s.

## The hold cell redrawn, and the loop bench with the machine full (sweep of d543087)
Change: pll_divhold in 33 devices for 50 (a stop flip-flop clocked by FB in place of the arm and
stop latches, the clock gate's latch a transmission gate with its keeper; design note on the clock
gate's latch, section 4), every divhold row still met at the five corners. On a 600 ns cut of the
loop bench's tt main deck (30010 time points at the 20 ps limit, one thread, scratch runs beside
other work): 152.8 to 162.7 s of analysis with the 50-device cell, 144.1 to 144.4 s with the
33-device cell, 127.2 to 127.3 s with a two-inverter buffer in its place: the cell's share of the
loop's devices fell from some 15 to 10 %, the run's time by 6 to 11 %.

Tried and left: KLU for Sparse 1.3 (`.options klu` on the same 600 ns deck, side by side with
the Sparse run while the sweep ran): 149.2 s against 154.8 s of analysis (the matrix's factor
19.7 against 20.5 s, its load 106.1 against 112.2 s, the runs' own spread): the matrix is a tenth
of the time; not taken.

The sweep (`make loop-sweep JOBS=7` on a clean copy of d543087: seven loop runs at once on the 8
cores; beside them two model bench runs one after the other over the first 15 minutes of tt's,
the KLU and Sparse 600 ns runs above at the start of ss's, and a rerun of ss_cold N = 19 over ff_hot's): every run's
main transient 177660 points, 4.1 to 4.8 Newton iterations a point (ss least, ff most), three
quarters of the analysis the devices' load; per run, cpu_s:

| corner | cpu_s over N = 16..22 | main run, s | iterations a point |
|---|---|---|---|
| tt | 1406 to 1464 | 1290 to 1355 | 4.14 to 4.37 |
| ss | 1177 to 1223 | 1092 to 1140 | 4.08 to 4.17 |
| ff | 1532 to 1641 | 1392 to 1500 | 4.44 to 4.75 |
| ss_cold | 1474 to 1499 (six runs; N = 19's rerun 1338.5) | 1376 to 1396 | 4.22 to 4.35 |
| ff_hot | 1344 to 1430 | 1269 to 1357 | 4.18 to 4.42 |

So with the machine full each run takes some 1.1 to 1.6 times what it took two or three at a time
(988 to 1152 s on f4af1bf with the 50-device cell), and the longest, ff at N = 22, 1641 s (27.4
CPU-minutes), is over the 20 CPU-minutes a bench run may take; the per-run limit holds only with
the machine lightly loaded. What is left is the same as before: the run's length, which the rows
set, at the 20 ps step limit the figures need, on some 280 devices; `minutes` for the loop bench
is 50 (twice the longest run with the machine full, so that a machine 1.6 times slower stays
inside it).

## The sign-off run of 14205cc: over the budget
`.ci/run` on a clean clone of 14205cc (this 8-core machine, nothing else running, CI=true, an
empty HOME; 2026-12-21, 11:36 to 12:36 UTC) exited 0 (SIGNOFF PASS for pll_pfdcp, SIGNOFF OPEN for
metxpll with the ten fractional rows open, faults 5 of 5 caught) and printed 290.0 CPU-minutes in
59.6 minutes, against the budget of 250 and 42. The spec stage took 2068 s, the fault stage
1396 s. signoff starts the runs in the locked limits' row order: the ring bench's five runs and
the pfdcp bench's first, then the model bench's five (each with two simulations of its own beside
it), the loop bench's tt run with them and its other four corners after them; the loop runs
(1425.8 to 1587.6 CPU-s, ff the longest) then set the stage's end. By the benches' cpu_s: loop
122.3 CPU-minutes, model 39.0 and fault_circuit_a's reruns 36.1, ring 24.8, flow 9.9, divhold 9.7
and fault_circuit_d's reruns 9.5, fault_circuit_c's reruns 5.2, pfdsign 4.6, the rest about 38.
The per-run limit of 20 CPU-minutes is missed by every loop run with the machine full, and the
whole run's budget by 40 CPU-minutes and 18 minutes; the item stands in signoff/pending
(ci_budget). What would cut it, none done here: a loop bench whose main run holds fewer devices
(only the product's cells are in it, so this means smaller cells), a step limit the figures do not
need (20 ps is the coarsest that kept them), or fewer reruns in the fault stage (fault_circuit_a
must move a model row, and the model bench is the row's only source).

A second `.ci/run`, on a clean clone of 39d402d (the same code as 14205cc; docs, the sweep
page's generator and the open items changed), exited 0, every figure the same, and printed 368.2
CPU-minutes in 76.4 minutes: the loop runs 1879.1 / 1860.5 / 2070.2 / 1837.4 / 1907.8 CPU-s at
tt / ss / ff / ss_cold / ff_hot, 1.2 to 1.3 times the first run's, the spec stage 2710 s. The
same machine, idle both times, ran the same decks that much slower: the loop bench's `minutes`
is 60 since (1.6 times 2070 s, 55 minutes, and a margin).

## Where the sign-off's minutes go, and the model bench's runs side by side (2026-12-21, later)
Read off the sign-off run of 14205cc (the run folders' file times, build/signoff/metxpll/):
- The spec stage is 8 runs at a time, started in the locked rows' order: the ring bench's five
  and the pfdcp bench's 120 short runs first (three at a time), the model bench's five when the
  pfdcp runs end (3.8 minutes), the loop bench's as slots free (tt, ss, ff at 5.2 to 5.4 minutes,
  ss_cold at 8.6 and ff_hot at 10.3, when the model runs at ss and tt ended); the loop runs then
  took 24.2 to 28.3 minutes each and ended the stage at 34.5 minutes. From 20.3 minutes only the
  five loop runs ran (three cores idle).
- The fault stage runs each fault's corners one after another (the next corner's folder is made
  when a run starts, its bench starts when that run ends): fault_circuit_a's five model bench
  runs, 217 to 351 s each (the bench's own wall), took the stage's 23.2 minutes; the other faults
  had ended by 9.6 minutes.
- In a model bench run alone (the fault stage's ff_hot, 299 s): the three tuning decks one after
  another, 196 s (tune_all 73, tune_coarse 42, tune_fine 81); the pump tables beside the ring
  analyses 52 s; the cold starts and the rest of the budget 51 s.

Measured on this machine (scratch runs, /tmp, of the sign-off run's decks):
- The loop's step limit, once more (the first 500 ns of the ff main deck, five runs at once):
  20 ps 25010 time points, 4.79 Newton iterations a point, 257.2 s; 25 ps 20011 points, 5.27
  iterations a point, 230.1 s (-10.5 %: the iterations a point rise as the points fall); 25 ps
  with trtol = 1 (the step set by the truncation error below the limit) 39792 points (10371
  rejected), 362.1 s; 40 ps with trtol = 1 382.6 s; 10 ps 50009 points, 3.90 iterations a point,
  426.8 s. A coarser limit buys a tenth at most; 20 ps stays.
- Runs at once (the first 150 ns of the same deck): alone 73.1 CPU-s; four at once 76.4 to 78.6;
  eight at once 78.5 to 83.7 (91 to 105 s of wall: the virtual machine's cores are not all ours);
  sixteen at once 89.7 CPU-s on average (202 s of wall). So the cores' sharing costs some 10 %
  of CPU a doubling; the rest of the spread between sign-off runs is the machine's speed at the
  hour: the same model bench's tune_all at tt took 59 s in the sign-off run of 14205cc (eight runs
  at once) and 93 s alone at 15:47 UTC the same day.

Change (benches/model.py, JOBS = 5 workers): the coarse and the fine tuning decks cut between
their runs into up to five parts side by side (each run is its own transient from zero, so each
part gives what one deck of every run gives); the +-3 ns and the whole-period pump tables one
control voltage a deck, and the budget's ring analyses one a ring group, all side by side; the
cold starts one N a process; the all-band tuning one deck a control voltage, each from its own
probe of band 31 (the 1.5 V deck's first levels were guessed from band 31 at 0.3 V). Runs
(`signoff sim signoff/metxpll.toml model --corner tt`, alone, on a clean tree against the sign-off
run of 14205cc): with the first cuts only (the all-band deck as before), all 156 printed figures
equal to the last digit, the bench's wall 255 s; with the all-band deck cut too, wall 178 s and
the 1.5 V points moved by up to 0.098 % (bands 28 to 31, the first run of that deck, which no
N's target lies in) and 0.02 % elsewhere: Kvco at the 48 lock points within 0.30 % (0.068 %
rms), bandwidths within 0.27 % (0.094 % rms; 2.049..3.7265 -> 2.0545..3.7286 MHz), least phase
margin 54.235 -> 54.228 deg, jitter 2.873 -> 2.872 ps, lock time 17.43 us as before, the pump's
seam 1.000 -> 0.914 fC (FB's high time moved below its printed 0.1 ps). The CPU is the same work
(634.8 CPU-s against 643.5 with the first cuts, both at this hour's speed).
At ff and ss_cold (`signoff sim signoff/metxpll.toml model --corner ff,ss_cold`, the two runs at
once): walls 241 and 194 s. The same 79 and 45 lock points; the 0.3 V points equal, the 1.5 V
points within 0.07 % (ff); the coarse and fine levels' guesses, and so their runs' step limits,
follow the curves, so their points moved by the measurement's own scatter, and with them Kvco at
the lock points next to the range's ends, where the local quadratic reaches the 0.3 or 1.5 V
point: 6.4 % at band 23, N = 16 (0.312 V, ff), 3.9 % at band 29, N = 19 (1.466 V), 2.6 % or less
elsewhere. ff: bandwidths 1.978..3.5102 -> 2.0563..3.5015 MHz, least phase margin 52.36 -> 52.815
deg; ss_cold: 1.527..3.8029 -> 1.5249..3.8002 MHz, 54.648 -> 54.659 deg; jitter (2.256, 2.96 ps),
lock time (17.43 us) and the assertions (0) as before. The sign-off run below gives every corner.

## The sign-off run of 0f8d798: the fault stage halved, the machine slower
`.ci/run` on a clean clone of 0f8d798 (the model bench's decks side by side; this 8-core machine,
nothing else running, CI=true, an empty HOME; 2026-12-21, 16:02 to 17:03 UTC) exited 0 (SIGNOFF
PASS for pll_pfdcp; SIGNOFF OPEN for metxpll with the ten fractional rows open; faults 5 of 5
caught) and printed 375.5 CPU-minutes in 60.6 minutes: spec stage 2747 s, fault stage 761 s
(1396 in the run of 14205cc). By the benches' cpu_s, against the run of 14205cc:

| bench | 0f8d798, CPU-minutes | 14205cc | ratio | decks changed |
|---|---|---|---|---|
| loop | 152.3 (1760.7 to 1966.2 s a run) | 122.3 (1425.8 to 1587.6) | 1.25 | no |
| model | 59.0 | 39.0 | 1.51 | its schedule |
| fault_circuit_a (model reruns) | 42.6 | 36.1 | 1.18 | its schedule |
| ring | 35.1 | 24.8 | 1.42 | no |
| flow | 13.8 | 9.9 | 1.39 | no |
| divhold | 12.5 | 9.7 | 1.29 | no |
| fault_circuit_d (divhold reruns) | 11.4 | 9.5 | 1.20 | no |
| pfdsign | 7.1 | 4.6 | 1.54 | no |
| fault_circuit_c (pfdsign reruns) | 6.1 | 5.2 | 1.17 | no |
| the rest | about 36 | about 38 | | no |

The benches whose decks did not change took 1.17 to 1.54 times their CPU of the morning's run:
the machine's speed at the hour (the loop bench's figures are equal to the last digit in both
runs, and so are the ring's, the divhold's and the pfdsign's). The schedule (run folders' times):
the ring runs took 7.7 to 10.3 minutes (4.7 to 5.4 in the morning), the model runs started at 4.9
to 8.3 minutes and ran 6 to 7.5 minutes each beside them, the loop runs started at 8.4 to 12.2
minutes and took 31 to 35.5 minutes each, the stage ending at 45.8. The fault stage: every fault's
first corner at once, fault_circuit_a's five model runs one after another in 138 to 166 s each
(217 to 351 s in the morning's run), the stage 12.7 minutes. The model bench's figures moved by
the tuning's scatter as measured above: least phase margin 54.228 / 57.343 / 52.815 / 54.659 /
45.754 deg at tt / ss / ff / ss_cold / ff_hot (54.235 / 57.362 / 52.360 / 54.648 / 46.329 in the
run of 14205cc); at ff_hot the least is band 22 at N = 18, lock voltage 0.302 V, at the range's
end, Kvco 165.0 -> 158.8 MHz/V (-3.8 %), crossover 1.265 -> 1.230 MHz. Jitter, lock time, the
assertions and every loop, ring, divhold and pfdsign figure as before.

The budget stays missed (ci_budget in signoff/pending): the loop runs alone are 152 CPU-minutes of
the 250 at this hour, each over the 20 a run may take, and they cannot start before the ring,
pfdcp and model runs that signoff places ahead of them. Attempts, each recorded above: one
transistor loop run a corner for two, a shorter start and 50 cycles after the step (the loop bench
from the preset); the hold cell in 33 devices for 50; the model bench's decks side by side (this
run: the fault stage 23.3 -> 12.7 minutes). Measured and left: a 25 ps step limit (a tenth less,
the figures moved), trtol-driven steps (more CPU), device bypass (FB's edges moved), looser
tolerances (2 %), KLU (3.6 %).

The same once more on the final code: `.ci/run` on a clean clone of 2e29c94 (the logic bench's
hold_restart check taking the register's delay at gate level, gatesim's wrapper, docs; 2026-12-21,
17:21 to 18:22 UTC, nothing else running) exited 0 with every figure of the table equal to the run
of 0f8d798's and printed 372.9 CPU-minutes in 60.4 minutes: spec stage 2698 s, fault stage 789 s;
loop 148.5 CPU-minutes (1707.1 to 1905.9 CPU-s a run), model 58.6 and fault_circuit_a's reruns
44.6 (142 to 166 s each), ring 36.5, flow 12.9, divhold 11.3 and fault_circuit_d's reruns 11.3,
pfdsign 6.5 and fault_circuit_c's reruns 6.7, the rest about 36.

And on main, 69f71a4 (the model bench's failure path for the budget's ring cases; 18:30 to 19:25
UTC, nothing else running): exit 0, every figure of the table equal, 341.4 CPU-minutes in 55.2
minutes, spec stage 2463 s, fault stage 718 s; loop 138.2 CPU-minutes (1601.3 to 1767.5 CPU-s a
run), model 50.5 and fault_circuit_a's reruns 39.3, ring 32.6 (against 36.5 an hour before: the
machine's speed again).

## The drawn oscillator in every bench

`.ci/run` on a clean clone of b30d1ac (pll_vco drawn and extracted in every bench that lists it, its
own configuration signoff/pll_vco.toml with the ring bench at the five corners; 2026-12-21, 22:31
to 23:42 UTC, nothing else running) exited 0 and printed 425.0 CPU-minutes in 71.0 minutes: spec
stage 2701 s, fault stage 972 s (metxpll's; pll_vco's configuration took its ring runs' 441 s of
wall before it, pll_pfdcp's 93 s). By the benches' cpu_s: loop 145.2 CPU-minutes (1663.8 to
1847.0 CPU-s a run; 1601.3 to 1767.5 on the oscillator's schematic in the run of 69f71a4: the
extraction's capacitors cost the loop runs some 4 %), model 63.1 (629 to
912 s a run; 50.5 before), the ring bench 39.2 in metxpll's configuration and 33.3 in pll_vco's
(440 to 499 and 371 to 436 s a run; 32.6 on the schematic, 187 s a run at tt: the extracted ring's
many coupling capacitors about double each ring deck), divhold 14.3 (11.3), flow 14.6, pfdsign
6.6. The ring bench runs twice on the same extraction because both locked files hold its two rows
(band_coverage and band_overlap: metxpll.limits.toml on the IP's configuration, pll_vco.limits.toml
on the drawn block's); no figure of one run feeds the other (signoff's benches share no results).
Not tried this time: any cut of the loop runs (the attempts above stand).

Once more on the code of main (f9dc7c9: b30d1ac with the two layout scripts sharing pll_pfdcp.py's
drawing helpers, both GDS unchanged; 23:47 to 00:53 UTC, nothing else running): exit 0, every figure
of the three tables equal, 392.9 CPU-minutes in 66.1 minutes, spec stage 2460 s, fault stage 872 s;
loop 119.8 CPU-minutes (1383.1 to 1508.5 CPU-s a run), model 67.1, ring 39.8 and 36.3 in the two
configurations, flow 13.4, divhold 10.9, pfdsign 6.6: the machine's speed at the hour again.

## The configurations side by side, the loop runs first (sign-off run of d2a24f3, 2026-12-22)
Symptom: the budget is stated in L, the loop bench's tt run's cpu_s in the same CI run (the
machines that run CI differ by up to 2.8 times): the whole run within 14 L of CPU and 2.2 L of
wall, no bench run over 1.2 L. A CI run of 0f75d10 took 15.2 L in 2.55 L of wall: the two
drawn blocks' configurations ran alone before metxpll's (4.0 minutes), metxpll's ring bench ran
the same extraction a second time for rows that now stand in pll_vco.limits.toml only, the loop
runs started some 5 minutes into the spec stage behind the ring and model runs, and for the fault
stage's last 3 minutes one fault's model runs ran alone.

Changes:
- The lock lists the loop bench's rows first; signoff starts a configuration's runs in its rows'
  order, so the five loop runs, the longest, start at once.
- metxpll's ring bench judged no row any more and is gone from metxpll.toml (`make ring` runs it
  in signoff/pll_vco.toml, whose rows it carries).
- `make signoff` (in `make test`, which `.ci/run` calls) starts the three configurations side by
  side: pll_pfdcp's and pll_vco's runs fill the cores beside metxpll's loop runs (their output goes
  to build/signoff-NAME.log and is printed when metxpll's run ends).
- `.ci/run` prints the CPU and wall in L and each bench's CPU in L (scripts/ci_cpu.py).

Run: `.ci/run` on a clean clone of d2a24f3 (06:01 to 06:58 UTC, CI=true, an empty HOME, nothing
else running on this 8-core machine): exit 0, **362.7 CPU-minutes in 56.4 minutes; L = 1677.0 s;
12.98 L of CPU (budget 14), 2.02 L of wall (budget 2.2); the longest run 1.07 L (the loop at ff,
1796.3 CPU-s)**. By the benches' cpu_s, in L: loop 5.12 (143.2 CPU-minutes, 1677.0..1796.3 CPU-s
a run), model 1.99 (55.7), fault_circuit_a's model reruns 1.41 (39.4), pll_vco's ring 1.34 (37.6),
divhold 0.62 (17.4), fault_circuit_d's divhold reruns 0.53 (14.7), flow 0.45 (12.6), pfdsign 0.19,
fault_circuit_c's pfdsign reruns 0.17; the pfdcp and logic benches print no cpu_s (their CPU is in
the whole run's figure only). This machine ran the loop alone at tt in 1377.7 CPU-s (`signoff sim
signoff/metxpll.toml loop --corner tt` on 0f75d10 at 04:08 UTC): the side-by-side start, some 24
processes on 8 cores for the first 20 minutes, costs the loop runs about 22 % of CPU.

Where the minutes went (the run folders' file times, minutes from the spec stage's start):
- 0 to 41: the five loop runs, all from the start, ending at 39.0 (tt, ss), 39.2 (ss_cold), 40.3
  (ff_hot) and 40.9 (ff); the spec stage ended with the last, 2454 s.
- 0 to 18.7: pll_vco's five ring runs and pll_pfdcp's pfdcp runs beside them (both drawn blocks'
  configurations ended SIGNOFF PASS by 20 minutes).
- 0 to 17.3: metxpll's five model runs (ss, tt, ff from the start, 9.2 to 11.1 minutes; ss_cold
  and ff_hot after them), with the pfdcp bench's 120 short runs.
- 20.0 to 33.1: logic, divhold (five corners one after another, 2.8 to 4.7 minutes each), flow
  (12.7 minutes), pfdsign (five, about 1 minute each). From 33 to 41 minutes only the loop runs
  ran (three cores idle).
- 41 to 56: the fault stage, 899 s: each fault's corners one after another, the faults side by
  side; fault_circuit_d's five divhold reruns (2.5 to 7.0 minutes each, 41.0 to 55.9) and
  fault_circuit_a's five model reruns (2.3 to 5.5 minutes each, 41.0 to 53.2) set its end.
What is left to pack: the eight idle minutes at the spec stage's end (nothing is left to start
then), and the fault stage, whose length is one fault's five corners in a row (signoff's order).

## The gain step's design (sign-off run of 960da94, 2026-12-22)
Run: `.ci/run` on a clean clone of 960da94 (11:09 to 12:13 UTC, CI=true, an empty HOME; this
8-core machine, with the held-out model run and two scratch flow runs beside its first minutes).
It exited non-zero: SIGNOFF FAIL for metxpll on flow_setup_slack (-0.84 ns; design note on the
gain step's counts, section 6). Its CPU:
- **429.9 CPU-minutes in 63.8 minutes; L = 1971.0 s; 13.09 L of CPU (budget 14), 1.94 L of wall
  (budget 2.2); the longest run 1.06 L (the loop at ff, 2080.7 CPU-s).**
- By the benches' cpu_s, in L: loop 5.11 (167.9 CPU-minutes, 1966.4..2080.7 CPU-s a run), model
  2.00 (65.6), fault_circuit_a's model reruns 1.40 (46.1), pll_vco's ring 1.38 (45.5), divhold 0.63
  (20.6), flow 0.57 (18.6), fault_circuit_d's divhold reruns 0.45 (14.9), pfdsign 0.18,
  fault_circuit_c's pfdsign reruns 0.15. The new fault fault_logic_gain's logic run prints no
  cpu_s.
- The spec stage took 2848 s and the fault stage 929 s.
- Against d2a24f3's run the same benches took 17 % more CPU-s a run (L 1971.0 against 1677.0 s).
  The loop's CPU-s went up with L; each bench's share in L moved by 0.04 at most (the ring 1.38
  against 1.34). The gain step's small deck adds 5 to 7 CPU-s to a loop run (the runs' own stage
  lines).


## Earlier CI runs, as the README recorded them

Moved here from the README (its release state and its "Two commands" section) on 2026-12-23,
verbatim, when the sign-off's corners changed (now tt, ss_rc_low, ff_rc_high, ss_cold, ff_hot):
every run below is of the earlier corners, tt, ss (85 C, high passives), ff (-40 C, low
passives), ss_cold and ff_hot. In them, "the table above" and "above" meant the README's table
of results and its release state, "its last section" of this note the section before this one,
and "the last `.ci/run`" the last one at the time each paragraph was written.

The table above and the datasheet are from the sign-off run of 960da94 (integer mode only).
In that run `signoff run signoff/metxpll.toml` ended `SIGNOFF FAIL` on flow_setup_slack
(-0.84 ns); the trim rule was then pipelined (d1d744a), and the landing's CI of d1d744a passed
(3639 s). `signoff run signoff/pll_pfdcp.toml` and `signoff run signoff/pll_vco.toml` ended
`SIGNOFF PASS`. The CI's budget was met in the run of 960da94: 13.09 L of CPU and 1.94 L of wall
(L = 1971.0 s, the loop bench's tt run); the longest run was 1.06 L.

The last `.ci/run`, on a clean clone of 960da94 (2026-12-22, 11:09 to 12:13 UTC, CI=true, an
empty HOME, this 8-core machine), exited non-zero and printed **429.9 CPU-minutes in 63.8
minutes, L = 1971.0 s: 13.09 L of CPU and 1.94 L of wall** (budget 14 and 2.2). The longest run
was 1.06 L (the loop at ff).
- SIGNOFF PASS for pll_pfdcp and for pll_vco.
- SIGNOFF FAIL for metxpll: 23 of 34 rows met. flow_setup_slack missed at -0.8419 ns (fixed
  since, checked by the flow bench alone; above), and the ten fractional rows are not built.
- Faults: 7 of 7 in metxpll's configuration, one in each drawn block's.
- The spec stage took 2848 s and the fault stage 929 s.
- By the benches' own cpu_s, in L: loop 5.11 (1966.4 to 2080.7 CPU-s a run), model 2.00, pll_vco's
  ring 1.38, divhold 0.63, flow 0.57, pfdsign 0.18; the faults' reruns 2.00 (fault_circuit_a's
  model runs 1.40).

A later `.ci/run`, on a clean clone of d1d744a (2026-12-22, 14:15 to 16:12 UTC), ran while other design runs loaded the machine (load average 13 to 23 on its 8 cores): the loop and ring benches reached their wall-clock time-outs and the run failed with no L; it gives no figure of the design. The landing's CI of d1d744a passed.

A `.ci/run` on a clean clone of c79ec3b (the fractional-N mode; 2026-12-22 from 17:30 UTC) failed: the loop bench's runs were stopped by the 76-minute time-out then set (now 150 minutes), and divhold_count was missed at ss (8). The landing's CI of 39ae184 ran every loop corner to its end (L = 3637.6 s; 104.0 minutes of wall, 10.95 L of CPU and 1.72 L of wall) and failed on divhold_count at ss alone. Its cause, the divider's P register coming up from a latch's power-up state, and its fix (the register open while EN is low) are in the design note on the divider's P window; the divhold bench then met its rows at the five corners.

The last `.ci/run`, on a clean clone of 83dd53a (2026-12-22, 22:59 UTC on, CI=true, an empty HOME, this machine), carried the DTC gain calibration's third version and failed on flow_setup_slack (-3.84 ns at the slow Liberty corner, its fb_clk requantizer path); that version is taken out again (bccc7af), so the product's logic is the second version's, whose flow rows the landing's CI of 39ae184 met. In that run divhold_count was met at the five corners (0), the loop's rows too (its five corners 4085 to 4618 CPU-s; L = 4385.0 s, the tt run), and every other row met or in `signoff/pending`. Its four logic faults failed because the logic bench already failed without them (the third version's frac_cal_low); with the second version the logic bench is back at 0 failures in 35 cases (`signoff sim signoff/metxpll.toml logic --corner tt` on bccc7af). pll_pfdcp and pll_vco: SIGNOFF PASS. It printed 802.8 CPU-minutes in 133.9 minutes, L = 4385.0 s: 10.98 L of CPU and 1.83 L of wall (budget 17 and 2.6), the longest run 1.05 L (the loop). Its last 45 minutes shared the machine with model bench runs of bccc7af (five to ten more processes), so its minutes are no measure of CI's 120; the landing's CI of 39ae184, alone, took 104.0. No `.ci/run` has been made of bccc7af or later.

Where the minutes go, and what was cut: `docs/notes/signoff-cpu.md`, its last section.
The loop bench's `minutes` is 150: in the `.ci/run` of c79ec3b its runs, with pll_dtc and pll_pden in the core, were stopped by the 76 minutes then set (signoff/pending, ci_loop_time).

## The loop runs given their cores, the DTC measured at code 0 (sign-off run of 34b8de6, 2026-12-23)
Symptom: the landing's CI of 39ae184 took 104.0 of CI's 120 minutes on this kind of machine (L =
3637.6 s, 1.72 L of wall), and the landing's CI of e4ee9ae 7181 s. The loop runs, then some 61 to 77
CPU-minutes each, were the critical path. For the first 20 minutes they shared the eight cores
with some 20 other processes: three model runs of five processes each (benches/model.py's JOBS)
and the two drawn blocks' configurations, started beside metxpll's.

Changes, none of which moves a figure:
- The drawn blocks' configurations run at nice 19 (`make signoff`), with patience 4 in
  signoff/pll_pfdcp.toml and signoff/pll_vco.toml, so that a run may wait for a core.
- The model bench lowers its own priority by 10 (benches/model.py, NICE). Its five processes take
  the cores the loop runs leave.
- The loop bench measures pll_dtc at code 0 alone, with its sampler: the integer-mode model's
  whole read. Its DTC stage fell from 106 to 24 CPU-s at tt (the design note on the CPU that
  pll_dtc and pll_pden cost the loop).

Run: `.ci/run` on a clean clone of 34b8de6 (09:16 to 10:01 UTC, CI=true, an empty HOME, nothing
else running on this 8-core machine). It exited 0:
- SIGNOFF OPEN for metxpll (everything that failed stands in signoff/pending). SIGNOFF PASS for
  pll_pfdcp and pll_vco.
- **259.0 CPU-minutes in 45.0 minutes. L = 1153.3 s: 13.48 L of CPU (budget 17), 2.34 L of wall
  (budget 2.6). The longest run was 1.07 L (the loop at ff_rc_high, 1238.0 CPU-s).**
- This machine ran the same decks about 2.9 times as fast as on 2026-12-22: the loop's main
  transient took 1148.7 s of analysis at tt, against 3296.7 s then, for the same 177660 points.
  So the 45.0 minutes are not comparable with the 104.0 minutes before. What the changes bought
  is in the schedule below, in L.
- By the benches' cpu_s, in L:

  | bench | L | CPU-minutes | per run |
  |---|---|---|---|
  | loop | 5.01 | 96.3 | 1106.8 to 1238.0 CPU-s |
  | model | 2.20 | 42.4 | |
  | fault_circuit_a's model reruns | 2.03 | 39.1 | |
  | pll_vco's ring | 0.75 | 14.4 | |
  | flow | 0.72 | 13.8 | |
  | fault_circuit_d's divhold reruns | 0.49 | 9.5 | |
  | divhold | 0.44 | 8.5 | |
  | pfdsign | 0.14 | 2.8 | |
  | fault_circuit_c's pfdsign reruns | 0.15 | 3.0 | |

  The pfdcp and logic benches print no cpu_s.

Where the minutes went, from the run folders' file times (each run's command.log.cmd written at its
start, its command.log at its end), in minutes from the sign-off's start:
- 0 to 20.9: the five loop runs, from the start, each at 99 % of a core throughout (`ps`: the
  model's ngspice processes at nice 10 took 16 to 22 % each, the drawn blocks' at nice 19 some 3 %).
- 0 to 19.7: metxpll's five model runs, three at once and then two.
- 0 to 23.4: pll_vco's five ring runs and pll_pfdcp's 90 pfdcp runs, in the cores left.
- 10.4 to 16.2: metxpll's 120 pfdcp runs. 16.2 to 19.0: the logic bench. 19.0 to 21.4: divhold and
  pfdsign.
- 18.6 to 32.5: the flow bench, which ends the spec stage (1954 s). From 21.4 to 32.5 minutes it
  ran alone, with seven cores idle. signoff starts the runs in the rows' order, and the flow's rows
  come after the pfdcp bench's 120 runs and the logic bench in the locked file.
- 32.6 to 44.6: the fault stage (725 s). fault_circuit_a's five model reruns, one after another,
  set its end (44.6); fault_circuit_d's five divhold reruns ended at 42.1, the four logic faults by
  38.7.

What is left to pack:
- The flow bench's late start: the spec stage could end by some 23 minutes if the flow started
  beside the loop runs. The order of the runs is the locked rows' order.
- The fault stage, whose length is one fault's five corners in a row, fault_circuit_a's.
  fault_circuit_a stands in signoff/pending while its row, phase_margin, fails without it at the
  new corners, and it is still planted and run.
- On a machine as slow as 2026-12-22's (L near 3640 s), the same 2.34 L of wall would be some
  140 minutes, over CI's 120. The loop runs alone would be some 65 minutes there, so the flow's
  tail and the fault stage, 0.58 L and 0.63 L here, are what the wall would need cut first.

## The filter with its series segments, on a slower machine (sign-off run of a4f710d, 2026-12-23)
Run: `.ci/run` on a clean clone of a4f710d (14:14 UTC on, CI=true, an empty HOME, nothing else
running on this session's 8-core machine). It exited 1: SIGNOFF FAIL for metxpll on flow_setup_slack
(-0.1861 ns, not in signoff/pending then; every other failed row was), faults 8 of 8; SIGNOFF PASS
for pll_pfdcp and pll_vco.
- **590.5 CPU-minutes in 96.6 minutes. L = 3116.1 s: 11.37 L of CPU (budget 17), 1.86 L of wall
  (budget 2.6). The longest run was 1.04 L (the loop at ff_rc_high, 3252.5 CPU-s).**
- By the benches' cpu_s, in L: loop 4.98 (258.8 CPU-minutes), model 1.77, fault_circuit_a's model
  reruns 1.48, flow 0.65, pll_vco's ring 0.50, fault_circuit_d's divhold reruns 0.39, divhold 0.38,
  fault_circuit_c's pfdsign reruns 0.10, pfdsign 0.09.

This machine ran the loop at tt in 3116.1 CPU-s in this run (L), against 1153.3 s in the run of
34b8de6 on the session before's machine: the same decks some 2.7 times as slowly (a first run of
83c6fe1 here, with the five model runs beside the loop runs, was stopped when those model runs
passed their 40 minutes; patience = 2 in signoff/metxpll.toml now doubles every time-out).

Where the minutes went, from the run folders' file times (each run's command.log.cmd written at its
start, its command.log at its end), in minutes from the sign-off's start (14:15:06):
- 0 to 49.8..54.7: the five loop runs, 2962.0 to 3252.5 CPU-s each.
- 0 to 22.1: three of metxpll's model runs; 21.6 to 43.1: the other two (1028.4 to 1185.1 CPU-s
  each).
- 0 to 56.5: pll_vco's five ring runs, at nice 19.
- 22.1 to 32.8: metxpll's 120 pfdcp runs. 32.8 to 37.8: the logic bench. 42.6 to 53.3: divhold;
  51.1 to 53.1: pfdsign.
- 37.8 to 71.7: the flow bench (2019.7 CPU-s, 2035.6 s of wall), which ends the spec stage: from
  54.7 minutes on it ran alone, with seven cores idle, for 17 minutes.
- 71.8 to some 95: the fault stage (1438 s): fault_circuit_a's five model reruns, 15:26 to 15:54,
  two or three at once, each stopped early on its failed row, set its end.
- The 96.6 minutes are over the project's 80 on this machine: 1.86 L of wall, against 2.34 L in
  the run of 34b8de6.

What the wall needs cut, in this order (signoff/pending, ci_loop_time): the loop runs (some 52
minutes here, the phase step and its model comparison could run as a second ngspice run beside the
main one), the flow's late start (the locked rows' order starts it after the pfdcp bench's runs and
the logic bench), and the fault stage.

## The trim rule derived anew, on a faster machine (sign-off run of 77bb059, 2026-12-24)
Run: `.ci/run` on a clean clone of 77bb059 (08:29 UTC on, CI=true, an empty HOME, the shared lock
beside the clone, nothing else running on this session's 8-core machine). It exited 0: SIGNOFF OPEN
for metxpll (every failed row in signoff/pending), faults 8 of 8; SIGNOFF PASS for pll_pfdcp and
pll_vco.
- **320.7 CPU-minutes in 55.9 minutes. L = 1462.2 s: 13.16 L of CPU (budget 17), 2.29 L of wall
  (budget 2.6). The longest run was 1.07 L (the loop at ff_rc_high, 1558.0 CPU-s).**
- By the benches' cpu_s, in L: loop 4.89 (119.1 CPU-minutes), model 2.14, fault_circuit_a's model
  reruns 1.87, flow 0.79, pll_vco's ring 0.65, divhold 0.43, fault_circuit_d's divhold reruns
  0.42, fault_circuit_c's pfdsign reruns 0.16, pfdsign 0.15.

Where the minutes went, from the run folders' file times (each run's command.log.cmd written at its
start, its command.log at its end), from the sign-off's start (08:30):
- 08:30 to 08:52..08:56: the five loop runs, 1344.4 to 1558.0 CPU-s each.
- 08:30 to 08:43: three of the model runs; 08:42 to 08:54: the other two (554.1 to 705.9 CPU-s
  each).
- 08:52 to 09:12: the flow bench (1159.3 CPU-s), which ends the spec stage; from 08:56 on it ran
  alone for 16 minutes.
- 09:12 to 09:25: the fault stage (787 s).
- The 55.9 minutes are inside the project's 80 on this machine. On one 1.6 times slower they would
  be about 89: signoff/pending, ci_loop_time. The flow's late start (the locked rows' order) and the
  fault stage are about half of the wall here (29 of its 56 minutes).
