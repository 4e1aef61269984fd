# Loop bench: the CPU that pll_dtc and pll_pden cost the main transient

Bench: loop (benches/loop.py), tt, schematic; pll_core with pll_dtc on the reference path (code 0)
and pll_pden on the detector's enable. Cells of commit 39ae184.

## Symptom
Since pll_dtc and pll_pden went into pll_core, the loop bench's tt run in CI took 3638 CPU-s
against about 1970 before (the main transient some 25 CPU-minutes a corner before, over 47 after),
and its longest corner became the critical path of CI's 120 minutes.

## What was measured
The bench itself, `signoff sim signoff/metxpll.toml loop --corner tt --out /tmp/loopcost/l0` on
39ae184 (this machine, 2026-12-22 21:20 to 22:24 UTC, beside other work): cpu_s 3670.0; the main
transient 177660 points (every one at the 20 ps limit), 0 rejected, 764657 Newton iterations,
3296.7 s of analysis (2433.2 s load); the blocks 369.3 s, of which the DTC's table 233.3 s and
the hold cell's setup window 18.3 s. Figures: locked 1, lock_spread_ps 0.37, lock_time_us 1.08,
cycle_slips 0, spur_dbc -67.75, duty_pct 49.47, power_mw 1.826 (dtc 0.0331, pden 0.0009),
model_error_pct 2.17, dtc_delay_ps 1124.15 (the model's 1116.83), settle_us 0.72.

Then scratch copies of the bench's own tt decks (its main transient, `tran 5p STOP 0 20p`, the
sign-off tool's header and cells, the same options), one ngspice thread each, two side by side on
this machine beside other work (load average 3 to 6), ngspice's `rusage all`:

| deck | stop | points | rejected | Newton iterations | equations | analysis, s | load, s |
|---|---|---|---|---|---|---|---|
| as built | 0.3 us | 15010 | 0 | 64021 | 2969 | 155.7 / 147.9 / 171.6 | 114.4 / 108.2 / 126.3 |
| pll_dtc and pll_pden out (DREF = REF, PDEN = DEN through 1 ohm; EARLY 1 kohm to VSS) | 0.3 us | 15010 | 0 | 63621 | 2348 | 117.2 | 86.9 |
| pll_pden out | 0.3 us | 15010 | 0 | 64263 | 2780 | 127.6 | 92.6 |
| pll_dtc out | 0.3 us | 15010 | 0 | 63710 | 2537 | 114.1 | 83.1 |
| as built | 1.5 us | 75010 | 0 | 322207 | 2969 | 749.4 | 549.0 |
| both out | 1.5 us | 75010 | 0 | 320994 | 2348 | 534.9 | 393.5 |
| as built, the 2 ns phase step moved to 1.3 us | 1.9 us | 95010 | 0 | 408396 | 2969 | 1311.8 | 983.6 |
| both out | 3.553 us (whole run) | 177660 | 0 | 761743 | 2348 | 1435.8 | 1057.0 |

These scratch runs were started without the sign-off tool's start-up file (ngspice's plain mode;
their waveforms match the bench's: FB's rising edges over the first 1.5 us within 10 fs, the
last ones equal to 0.1 fs). With that file (`set ngbehavior=hsa`, the tool's setting for this kit) the same 0.3 us
decks took 307.1 s as built (228.8 s load, 64022 iterations) and 201.4 s with both cells out
(151.3 s load, 63619 iterations): the kit's compatibility mode makes every iteration some 1.7 to
2 times as dear, and the cells' share larger (1.53 against 1.33 in plain mode, one run each). The
whole run without the cells in plain mode (table, last row) took 1435.8 s beside the bench's
3296.7 s in that mode: the two modes and the cells together.
(The three "as built" 0.3 us runs are one deck three times, the second with `.option bypass=0`,
the same iterations as the default: their spread, 148 to 172 s, is the machine's load, so only
the side-by-side 1.5 us pair is read as a ratio.) The 1.5 us runs cover the preset, the hold, the
release and some 60 reference cycles of the loop in lock: FB's rising edge 22.4 to 22.8 ps after
DREF's over the last ten cycles, EARLY low throughout; the run with the phase step moved into
its lock (1.3 us) keeps every point at the limit and 4.30 iterations a point through the step's
response (its dearer iterations, 2.41 against 1.70 ms of load, are the machine's load then).

## Cause
No node of either cell forces the step: every run, with the cells or without them, takes every
time point at the 20 ps limit (177660 points for the whole run, none rejected), and the Newton
iterations a point are the same (4.30 with the cells, 4.28 without, over 1.5 us): no ramp, floating
plate (the off units' K nodes at code 0), kit flip-flop edge or metastable sampler (FB 22 ps after
DREF in lock) shows in the step control or in the iterations. The cost is the devices' evaluation
and the larger matrix at every iteration: the two cells add 116 of the core's 524 MOSFETs (pll_dtc
80: its 24-device kit sampler, 28 code-buffer devices, 14 switch instances, 14 in the ramp and
threshold path; pll_pden 36, all kit cells) and 621 of its 2969 equations (every kit MOSFET
brings some five internal nodes: rbodymod 1 and the drain and source resistances), so in plain mode the main
transient costs 1.40 times as much (749.4 against 534.9 s over 1.5 us side by side; load 549.0
against 393.5 s, factor and solve 148.5 against 103.3 s), the load about proportional to the
MOSFETs (0.21 s each over 0.3 us, with or without the cells).
The rest of the loop bench's rise is the block measurement the DTC brought: blocks.measure_dtc's
full 128-code table and the sampler's two rounds, 165.7 CPU-s in the partial run of 39ae184's
decks and 233.3 CPU-s in the run below, where the model's integer-mode run reads code 0 and the
sampler's offset only. The machines' speed moves the rest (up to 2.8x between sessions): the CI
figures before and after the cells are from different runs.

Options tried on the 0.3 us deck: KLU for Sparse 1.3, 152.6 s (load 114.7, factor 19.2, solve
6.1): within the load's spread, no gain; `.option bypass=1`, 128.5 s, but 64130 iterations against
64021: it changes the solution (as the CPU note found for this bench: FB's edges moved), not taken.

## Fix
In the cells none: the main transient's cost follows their device count, and every device is the
cell's function (the sampler the logic's calibration needs, the code buffers and switches the
fractional mode's codes, pll_pden's flip-flop the release edge; a hand-made flip-flop for
pll_pden's kit cells would save some 8 of the 524 MOSFETs).

In the bench, done: the loop bench measures only what its model runs read. Its model runs
(model/tb_step.sv with +dtc=1, the integer mode) read pll_dtc_model at code 0 and nothing else of
the table, so benches/loop.py asks blocks.dtc.measure_dtc for code 0 alone (codes=1: one
reference cycle with the code lines held low, then the sampler's two rounds at code 0 as before)
and writes a parameter file of code 0 alone, declared by a new record, `dtc_codes 1` (the table
holds codes 0..K-1; without the record, all 128, so the model bench's files are unchanged). The
readers take it only when told: blocks.read_params refuses a table of another size than its
dtc_codes argument (128 unless told; the loop bench passes 1), and the model (model/pll_params.sv)
keeps the count, reads every code through dtc_delay_at, which stops the run (MODEL_ERROR and
$fatal, with +soft_assert too) on a code outside the table, and pll_top_model stops the run when
the fractional mode's bit is written with a table short of 128 codes (tb_frac's DTC step reads
codes 127 and 0 through dtc_delay_at). tests/test_dtc_codes.py holds a table of one code read
back (Python and the model: DREF 1.2345 ns after REF), its code 5 and the fractional mode (tb_frac)
refused, and the garbled or misplaced records. The model bench (benches/model.py) still measures
and writes the whole table.

Measured on abd9127 with the change, this machine, 2026-12-23, tt (the machine 2.9 times as
fast as in the run above: the main transient 1148.7 s of analysis against 3296.7 s, the same
177660 points):
- the DTC's measurement alone, one scratch bench run measuring both in turn (`signoff sim
  signoff/metxpll.toml loop --corner tt` on a copy whose loop.py ran blocks.dtc.measure_dtc with
  codes=1 and then with the whole table): 23.8 CPU-s against 106.2. Code 0's delay 1116.83433897210
  against 1116.83433897224 ps (the one-code transient takes its own time steps: a difference of
  1.4e-10 ps), the sampler's offset 29.7697801 ps both; the parameter file's dtc_delay 0 and
  dtc_early_offset records (nine digits) are the same;
- the bench's blocks to the end of the hold cell's window, copies of HEAD and of the change cut
  there (each writing its parameter file with one fixed div_delay), one after the other with the
  same command: 169.8 CPU-s on HEAD (the DTC's table 105.1), 94.1 with the change (the DTC 23.3).
  Every figure they print is the same, and the parameter files differ only in the 127 codes, the
  dtc_codes record and one comment line;
- the whole bench with the change (`signoff sim signoff/metxpll.toml loop --corner tt --out
  DIR`): cpu_s 1244.6, the blocks 91.0 s (the DTC 25.9), the main transient
  1151.3 s. Its figures are those of 39ae184's run above and of the landing's CI: locked 1,
  lock_spread_ps 0.37, lock_time_us 1.08, cycle_slips 0, spur_dbc -67.75, duty_pct 49.47, power_mw
  1.826 (dtc 0.0331, pden 0.0009), model_error_pct 2.17, dtc_delay_ps 1124.15 (the model's
  1116.83), settle_us 0.72. Both model runs of that run (step and release), rerun with HEAD's model
  on the same file with the whole table put back, give the same output files byte for byte.
So the saving is some 80 CPU-s a corner at tt on this machine; at the speed of the run above (its
DTC's table 233.3 s) the same ratio, 23.8 / 106.2, would make it some 180, 5 % of that bench. What
is left of the DTC's share is mostly the sampler's two rounds (22 reference cycles against the
delay's one).

What is left, with what it would save:
- the compatibility mode's cost: why `ngbehavior=hsa` makes each iteration 1.7 to 2 times as
  dear, and more so with the cells (the kit's standard cells' netlists among them), is not found;
  the mode is the sign-off tool's, so a bench cannot choose another;
- fewer MOSFETs in pll_dtc (e.g. one code-buffer inverter a bit with the logic's line on the
  nfet gates: 14 devices, about 3 % of the main transient), each a change of the block and its
  tables, re-measured at the five corners.
