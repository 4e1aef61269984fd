# Loop: a loop-gain trim of the filter resistor, set by the logic's own rule

Rows: loop_bandwidth (model.bw_mhz, 1..4 MHz at every lock point), phase_margin (at least 45 deg);
the design's goal: crossover 1.4..2.9 MHz and phase margin at least 55 deg at every lock point of
the five corners. Figures are the model bench's on the schematic (`signoff sim
signoff/metxpll.toml model --corner C`, pll_pfdcp as its extracted layout, every other block its
schematic; the linear loop of benches/loopmath.py with the blocks measured at the corner) unless
said. "Before" is the untrimmed filter (R 18.7 kohm, C1 17.7 pF, C2 0.54 pF at tt; commit 660d9c1,
the same runs at all five corners); "after" is commit a80531d with the rule of 998c7b3 (the
same constants), the present oscillator in both.

## Why a trim
The loop gain goes with Icp x (Kvco / f) x R (N cancels: f = N x 50 MHz). Before the trim, over
the five corners' 407 lock points, the crossover spanned 0.83..5.01 MHz (6x), 70 lock points
outside 1..4 MHz and 51 under 55 deg. Two things spread it:

- the pump's gain at lock, a product of the four minimum switches' strength: 29..49 uA at tt,
  22..32 at ss, 23..36 at ss and -40 C, 41..70 at ff, 31..63 at ff and 85 C, about 3x over the
  corners; the filter resistor's own corner (x 1.16 at ss, x 0.84 at ff) takes up part of it:
  Icp x R (the gain without Kvco / f) spans 2.3x over all lock points;
- the oscillator's Kvco / f at lock, 0.14..0.71 /V with the present cell (5x), most of it
  within each corner (the tuning curve is flat low and steep near 0.9 V: design note on the
  oscillator's gain spread). A flatter oscillator (about 1.3..1.6x) is being drawn.

No fixed R holds both. A trim of R, set from what the logic knows, takes out the corner part.

## The cell (pll_lpf)
C1 sits on VCTRL (its bottom plate there) and R below it, so R's nodes rest at 0 V in lock and
three nfets (6/0.15, gates at TN2..TN0, the complement of the trim code) short its segments with
all of VDD on their gates; the impedance is that of R over C1. R = base + segments of 0.34, 0.80
and 1.86 x R0 (the least largest step, 1.343x, of any three segments with R7 / R0 = 4), so a
higher code is a larger R. Measured (the ac fit at each code, model bench, kohm; C1 and C2 of
code 4, pF; the fits' worst error 0.8..1.7 % over 1 kHz..100 MHz, most of it from the 1 Gohm bias
at 1 kHz):

| corner | code 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 | C1 | C2 (codes 0..7) |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 9.49 | 12.74 | 17.10 | 20.35 | 27.21 | 30.46 | 34.83 | 38.07 | 25.04 | 0.455..0.466 |
| ss | 11.11 | 14.85 | 19.93 | 23.68 | 31.71 | 35.46 | 40.54 | 44.29 | 28.11 | 0.484..0.496 |
| ff | 7.88 | 10.64 | 14.30 | 17.07 | 22.78 | 25.54 | 29.20 | 31.97 | 22.13 | 0.428..0.438 |
| ss, -40 C | 10.34 | 13.92 | 18.70 | 22.28 | 29.77 | 33.35 | 38.13 | 41.71 | 28.11 | 0.483..0.495 |
| ff, 85 C | 8.56 | 11.42 | 15.32 | 18.18 | 24.33 | 27.19 | 31.08 | 33.94 | 22.13 | 0.427..0.437 |

C2 is 0.22 pF drawn, 0.19 pF of C1's bottom plate to the substrate (an estimate from the kit's
met3 area and fringe coefficients: the kit's MIM model has none) and the loads on VCTRL. With the
bottom plate on VCTRL that parasitic joins C2 in one pole; on NZ it would make a second pole at
1/(2 pi R Cbp), 19 MHz at 44 kohm. The inner node NZ holds 22 fF at code 0 and 30 fF at code 7
(an ac of the cell at tt: NZ's share of a fast step at VCTRL, with the estimated 20 fF of met4 from
C1's top plates): the extra pole 1/(2 pi R C) lies at 140 MHz at code 7 and 770 MHz at code 0, more
than 40 times the highest crossover. The pole of C2 lies at 9 MHz at the largest R at tt, 7.5 MHz
at ss.

## The rule (pll_ctrl_trim)
The band the search finds for N tells the corner: the ring's frequency is its current over its
capacitance, so band b holds N x 50 MHz where the ring's current goes with X = N x (K0 + b), K0
the ring's own capacitance in band steps. A fast corner needs a higher band (more capacitance)
for the same N, so a larger X, and has the stronger pump: the code falls as X rises. trim = the
number of the thresholds TH1..TH7 that X lies below. X = N x (17 + band), thresholds 364, 364,
394, 400, 555, 574, 4095 (code 6 and code 0 unused with the present oscillator).

Derivation (scripts/trim_rule.py, on the five runs of commit a80531d):
- K0: in each run, at 0.3, 0.6, 0.9, 1.2 and 1.5 V, 1 / f(b) fitted as s (K0 + b) over the bands
  measured there: 13.6..20.4 (ss 14.0..17.6, ss at -40 C 13.6..16.4, tt 15.8..16.6, ff 16.6..18.8,
  ff at 85 C 17.0..20.4); the median, 16.6, rounded: 17.
- Thresholds: every lock point at every code gives the crossover and phase margin of the linear
  loop with its run's R, C1, C2 at that code. A code's error at a lock point is |ln(fc / 2 MHz)|
  plus one for each degree of phase margin under 55. Sorted by X, the codes may not rise; two
  dynamic-programming passes give the assignment with the least largest error, then among those
  the least sum of squares. Least largest error 0.848 (a factor 2.33 in crossover, no margin under
  55 deg). Each threshold lies halfway between the last X with a code and the first with a lower
  one.
- Target 2 MHz: the geometric centre of both 1..4 and 1.4..2.9 MHz.
- Runs at all five corners: tt's lock points lie, in X, between and among those of the slow and
  the fast corners; a rule derived from the four slow and fast corners alone left tt's high end at
  4.9 MHz (scratch, on the untrimmed runs with the trimmed filter's R scaled in).

To rerun (for instance once the new oscillator lands): the model bench at the five corners, each
with `--out DIR_C`, then `python3 scripts/trim_rule.py --write --source "WHAT" DIR_ss DIR_ss_cold
DIR_tt DIR_ff DIR_ff_hot` (writes the constants into logic/pll_ctrl_trim.sv between its markers,
prints each run's crossover range, least margin and codes), commit, and rerun the model bench,
whose figures then use the new rule (`--check` instead of `--write` confirms that the module holds
the constants and that its rule, run in Icarus, picks the derived code at every lock point). The
block measurements do not depend on the rule, so one round of runs suffices when the constants
come out unchanged.

In the logic: the sequencer loads the rule's code on every entry to TRACK (the end of a search,
from the code the search ends on; a restart or the bias wait's end into track or hold band, from
the band then in use); in hold band it follows the held band live; register 1 bit 2 enables the
override, register 2 bits 7:5 hold it (live), register 7 bits 5:3 read the trim in use; reset
code 4. The model bench and the loop bench take each lock point's code from the module itself
(model/tb_trim.sv in Icarus), never from a copy of the rule.

## C1: 35 pF first, then 25 pF
The first cut had C1 = 24 plates (35.4 pF) for 55 deg at code 0 at ff. Its model runs met the
phase-margin goal, but the cold start at tt (N = 20) and at ff (N = 16) each tripped the model's
assertion of one FB edge a reference cycle while locked, which no corner but ss at -40 C had
tripped before. Cause: after the band search VCTRL must slew from the preset to the lock voltage,
up to 0.3 V with this oscillator (a band step over its flat low end), at what a saturated pump
gives, about 3 uA: 80 mV/us with 35 pF at tt (model trace). During a slow slew the lock detector,
which accepts a run of about 2 % frequency error, rises while the loop still slips an odd cycle
(its own design note and its open item at ss, -40 C). A smaller C1 slews faster. Scratch cold
starts of the model on the runs' parameter files with C1 scaled and the rule derived anew for each
(for 24 plates, the runs themselves, with the rule of that time, which had no phase-margin term;
assertions over N = 16..22):

| C1 plates (pF at tt) | tt | ss | ff | ss, -40 C | ff, 85 C | least phase margin |
|---|---|---|---|---|---|---|
| 24 (35.4) | 1 | 0 | 1 | 1 | 0 | 55.7 |
| 20 (29.5) | 0 | 0 | 1 | 2 | 0 | 54.5 |
| 18 (26.5) | 0 | 0 | 1 | 2 | 0 | 56.5 |
| 17 (25.1) | 0 | 0 | 0 | 2 | 0 | 55.8 |
| 16 (23.6) | 0 | 0 | 0 | 2 | 0 | 55.2 |
| 15 (22.1) | 0 | 0 | 0 | 3 | 0 | 54.9 |
| 14 (20.6) | 0 | 0 | 0 | 2 | 0 | 54.7 |

17 plates is the largest C1 with no assertion but at ss, -40 C; the rule keeps every margin at
55 deg or more by taking code 1 (not 0) at ff. The ss, -40 C false locks come and go with any
change (1 to 3 for every C1 tried): they wait for the lock detector's own fix.

## Results (model bench, five corners)
Crossover (MHz) and phase margin (deg) at every lock point, the trim the rule picks:

| corner | lock points | before: crossover | pm | after: crossover | outside 1..4 | outside 1.4..2.9 | pm | codes |
|---|---|---|---|---|---|---|---|---|
| tt | 102 | 1.31..4.50 | 52.2..62.3 | 0.95..3.31 | 3 | 20 | 56.9..67.8 | 1..3 |
| ss | 76 | 0.92..3.66 | 54.6..64.0 | 1.07..4.00 | 0 | 47 | 56.0..69.9 | 2..7 |
| ff | 77 | 1.88..4.40 | 54.3..60.0 | 1.36..3.09 | 0 | 7 | 56.5..61.9 | 1 |
| ss, -40 C | 56 | 0.83..3.18 | 57.9..63.6 | 0.86..3.47 | 2 | 30 | 56.4..70.6 | 3..5 |
| ff, 85 C | 96 | 1.64..5.01 | 51.2..60.5 | 1.20..3.56 | 0 | 59 | 55.9..62.5 | 1 |

Before, 70 of the 407 lock points lay outside 1..4 MHz and 51 under 55 deg; after, 5 and none.
The lock points at the ends (lowest and highest crossover), with the rule's code:

| corner | lowest: band, N, code, Icp (uA), Kvco / f (/V), R (kohm), fc | highest: the same |
|---|---|---|
| tt | 23, 19, 1, 38.8, 0.218, 12.74, 0.950 | 13, 19, 2, 48.9, 0.509, 17.10, 3.306 |
| ss | 9, 22, 2, 25.0, 0.266, 19.93, 1.072 | 3, 22, 3, 31.6, 0.709, 23.68, 3.995 |
| ff | 26, 19, 1, 64.6, 0.227, 10.64, 1.358 | 23, 22, 1, 69.9, 0.522, 10.64, 3.092 |
| ss, -40 C | 8, 21, 3, 22.6, 0.209, 22.28, 0.857 | 5, 20, 3, 35.2, 0.580, 22.28, 3.468 |
| ff, 85 C | 14, 22, 1, 41.1, 0.289, 11.42, 1.197 | 20, 22, 1, 61.5, 0.644, 11.42, 3.563 |

At every corner the ends come at one code (or adjacent codes) and differ in Kvco / f by 2.2..2.8x:
what is left is the oscillator's spread within a corner, which no rule on band and N can take
out with codes that fall with X (the least largest error, 2.33x, says so: 1..4 MHz is 2x). The
goal of 1.4..2.9 MHz waits for the flatter oscillator; the rule is to be derived again on it.

Cold start (model around the real logic, worst N; bias wait 2.65 us and search 6.90 us at every
corner), the model's assertions and the jitter budget (an estimate, worst N):

| corner | lock time (us), N, code | settling (us) | assertions | jitter (ps), N | before: lock, assertions, jitter |
|---|---|---|---|---|---|
| tt | 11.55, 19, 2 | 2.00 | 0 | 6.96, 20 | 11.47, 0, 6.59 |
| ss | 12.51, 22, 3 | 2.96 | 0 | 5.89, 19 | 11.65, 0, 6.87 |
| ff | 15.19, 16, 1 | 5.64 | 0 | 6.83, 17 | 13.97, 0, 5.57 |
| ss, -40 C | 16.21, 20, 3 | 6.66 | 2 (N = 20, 21) | 9.51, 21 | 16.75, 1 (N = 21), 11.57 |
| ff, 85 C | 11.93, 16, 1 | 2.38 | 0 | 4.70, 16 | 11.91, 0, 4.02 |

The assertions at ss, -40 C are the false lock above ("0 FB edges in one reference cycle while
locked", at 11.64 and 13.02 us).

## The transistor loop and the logic's flow
`signoff sim signoff/metxpll.toml loop --corner tt` (commit 998c7b3; pll_core, every block its
transistor cell but pll_pfdcp extracted, from the lock voltage with C1 charged to it and NZ at
0 V): N = 19, band 13, the rule's code 2 (R 17.10 kohm, C1 25.03 pF, C2 0.463 pF measured there):
locked, last-50-cycle spread 4.06 ps, settling 0.64 us, spur -59.8 dBc, duty 49.70 %, power
1.42 mW, the model within 4.71 % of the 2 ns step (before: 2.14 ps, 0.54 us, -62.0 dBc, 49.69 %,
1.42 mW, 4.16 %); 542 CPU-s. Not run at the other corners.

`signoff sim signoff/metxpll.toml flow` (the same commit): 1301 cells (1141 before), setup slack
1.354 ns (slow corner), hold slack 0.143 ns (fast corner), no route or antenna violation, 546
CPU-s.

## The planted fault (on the first trimmed filter; replaced since, below)
tests/faults/lpf_resistor_length.patch draws the base piece RB 2.69 um long instead of 26.9 um.
On a patched copy, `signoff sim signoff/metxpll.toml model --corner ff`: R 1.28 kohm at code 0
and 4.05 kohm at code 1 (the code ff uses), crossover 0.97..1.68 MHz, phase margin 24.5..36.3 deg:
every one of the 77 lock points under 45 deg, row phase_margin missed.

## Second attempt: a zero that does not move with the code
Symptom (the lock test): the transistor loop (`signoff sim signoff/metxpll.toml loop --corner C`:
a 2 ns reference phase step, locked when the last 50 of 100 reference cycles stay within a 20 ps
band), with the filter above, its rule on the present oscillator (codes 2..4) and the cells of
commit c603102, at the five corners: lock spread 34.2 ps at tt, 38.9 at ss, 10.3 at ff (the only
corner locked), 20.9 at ss, -40 C, 28.5 at ff, 85 C; the model within 0.3..1.7 % of each run. The
model bench met the rows there (crossover 1.09..3.67 MHz, phase margin 59.7 deg at least).

Cause: the trim moved the zero 1 / (2 pi R C1) with R. At code 4 (27..32 kohm, C1 25..28 pF) it sat
at 0.18..0.23 MHz, and the loop's slow pole-zero tail (a time constant near R C1, 0.6..0.9 us) had
not settled within the 50 cycles (1 us) the lock test reads. Scratch model runs of the same starts
(model/tb_step.sv on the loop bench's own parameter files, R and C1 altered) settled every
corner's step to within 1..8 ps with a zero held near 0.6..0.8 MHz at every code.

Fix: pll_lpf's series branch became four parallel units, each a MIM capacitor from VCTRL and a
resistor below it, all with one R C1 (0.211 us at tt, 0.271 at ss, 0.160 at ff); the base unit
(10 plates) always in, three units (3, 7, 16 plates) each switched to VSS by one nfet whose gate is
its TN line. A higher code switches units out: a larger R, a smaller C1, the same zero. The codes'
R at tt run 10.6..38.2 kohm (steps 1.31x at most), C1 19.9..5.5 pF (the cell's header has every
size, its reason and the figures per code at the five corners). Around it:
- the trim under every preset is code 0, every unit in (pll_ctrl_seq's TRIM_RESET, loaded after
  reset and on every entry to BIAS; register 2's override field resets to 0; benches/blocks.py's
  TRIM_PRESET, which the preset fit and the pump tables use): every unit charges to the preset,
  and the rule's code on entering TRACK only switches units out, which keeps C1's voltage (the
  units in keep one voltage). The logic bench checks that the trim is 0 at every cycle the preset
  is on, from reset and after a restart from trim 1. The model (pll_lpf_model) carries both
  capacitors' voltages over a code change, which is exact for units switched out: a scratch
  transistor transient at tt (3 uA into VCTRL, code 0 to 6 while VCTRL rises) rose 330.5 mV in the
  0.7 us after the change, the model's equations with the fitted R, C1, C2 329.8 mV.
- an off unit floats on VCTRL with its charge: the three units out load VCTRL with 46 fF in all
  (0.4 of their share of the bottom plate's parasitic); a unit switched in while the loop tracks
  (the override, a held band changed live) steps VCTRL by charge sharing: +0.130 V for unit 2
  switched in 0.3 V off the others (a scratch transient at tt; the model does not hold this step).
- C2 drawn 5 um x 5 um (0.28..0.31 pF with the bottom plate and the loads, against 0.43..0.50 pF
  before): the zero now lies nearer the crossover, so the ripple pole must lie farther out.
- the filter's ac fit starts at 10 kHz (was 1 kHz): at code 7 C1 is 5.5 pF, whose 27 Mohm at
  1 kHz against the deck's 1 Gohm bias and the leakages on VCTRL left a fit error of 7.1 % at tt
  and 14 % at ff, 85 C (the fit allows 5 %); from 10 kHz the worst is 1.4 %. The loop's dynamics
  lie above 0.5 MHz.
- the rule (scripts/trim_rule.py) also counts the specification's rows: 100 for each unit of
  ln(fc) outside 1.05..3.8 MHz and each degree under 46 deg. Without it, the phase-margin term
  took ff's strongest lock points to code 6, 4.10 MHz (scratch, the same blocks); with it ff ends
  at 3.91 MHz.

Scratch choices (the linear loop and tb_step on the model bench's lock points of the earlier runs,
the filter's R, C1, C2 replaced, the rule derived anew for each): R C1 of 0.20, 0.21 and 0.22 us at
tt gave least margins of 45.9, 47.0 and 48.1 deg at ff, 85 C and worst step spreads at the
searched lock points of 8, 11 and 14 ps (ss); 0.20 us also a crossover of 4.04 MHz at ff. R7 of 38
and 40 kohm: the same margins within 0.6 deg, 40 kohm over 4 MHz at ff. C2 at 0.7 and 0.55 of the
earlier filter's: 46.1 and 47.0 deg at ff, 85 C. Range 3.6 (R0 10.6 kohm) against 2.9..3.0 (R0
12.7..13.2 kohm): the same within 1 deg; the wider one leaves codes 0..4 for an oscillator of
larger Kvco / f.

The rule on the model bench at the five corners (commit 363d5f9's cells, `--out` runs; `python3
scripts/trim_rule.py --write`): K0 11, thresholds 0, 609, 4095 x 5: code 6 for X < 609, else 5
(codes 0..4 and 7 unused with the present oscillator). Least largest error 8.67: the phase margin
at ff, 85 C's low-crossover lock points, 46.7 deg, 8.3 deg under the goal. No code holds 55 deg
at every lock point of ff (52.1 deg at least) and ff, 85 C (46.7): there the zero (0.94..1.0 MHz)
lies within 1.3..2.4x of the crossover, and a higher code, which would raise the ratio, takes
ff's strongest lock points over 4 MHz (one threshold serves both fast corners).

### Results (model bench, five corners)
After: commit 4817ea8 (the rule above); before: the earlier filter and its rule on the same
cells (commit c603102). Crossover and phase margin over every lock point with the rule's code,
the cold start's lock time (worst N), the model's assertions, the jitter budget (an estimate,
worst N):

| corner | lock points | before: crossover (MHz) | pm (deg) | codes | lock (us) | jitter (ps) | after: crossover | pm | codes | lock (us), N | assertions | jitter (ps), N |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 48 | 1.57..3.04 | 61.8 | 4 | 15.15 | 3.76 | 1.74..3.31 | 55.2 | 6 | 14.67, 16 | 0 | 3.44, 20 |
| ss | 35 | 1.19..2.03 | 66.9 | 4 | 16.57 | 5.77 | 1.33..2.19 | 56.7 | 6 | 14.67, 16 | 0 | 5.27, 19 |
| ff | 79 | 1.90..3.67 | 59.7 | 2..4 | 14.67 | 2.57 | 2.20..3.91 | 52.1 | 5, 6 | 14.67, 16 | 0 | 2.25, 20 |
| ss, -40 C | 45 | 1.51..3.02 | 60.7 | 4 | 15.41 | 3.63 | 1.65..3.24 | 56.9 | 6 | 14.67, 16 | 0 | 3.32, 21 |
| ff, 85 C | 57 | 1.09..1.76 | 62.1 | 2..4 | 14.67 | 3.71 | 1.32..2.40 | 46.7 | 5, 6 | 14.67, 16 | 0 | 3.11, 21 |

Every lock point lies within 1..4 MHz and over 45 deg (rows loop_bandwidth and phase_margin met,
263 values); the goal of 55 deg is missed at ff and ff, 85 C as said, and ff's highest crossover
(3.91 MHz) lies 2 % under the row's 4 MHz. The phase margin fell by 5..15 deg: the zero moved up
from 0.18..0.50 MHz (codes 2..4) to 0.59..1.0 MHz, which buys the settling below. The cold start locks at
14.67 us at every corner (bias wait 2.65, search 6.90, lock detector 5.12 us; no assertion).
Bench CPU 361..526 s a corner.

### Results (the transistor loop, five corners)
`signoff sim signoff/metxpll.toml loop --corner C` (pll_core, every block its transistor cell but
pll_pfdcp extracted; the corner's hardest N, benches/loop.py HARDEST; the trim the rule picks),
after on commit 4817ea8, before on commit c603102's cells (the earlier filter and rule):

| corner | band, N | before: trim | locked | spread (ps) | settle (us) | spur (dBc) | model error (%) | after: trim | locked | spread (ps) | settle (us) | spur (dBc) | model error (%) | CPU (s) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 11, 20 | 4 | no | 34.23 | 2.00 | -52.1 | 1.66 | 6 | yes | 1.24 | 0.72 | -57.8 | 1.42 | 766 |
| ss | 6, 19 | 4 | no | 38.94 | 2.00 | -53.2 | 0.79 | 6 | yes | 7.99 | 0.98 | -60.5 | 0.74 | 745 |
| ff | 29, 16 | 2 | yes | 10.27 | 0.94 | -58.0 | 0.27 | 5 | yes | 0.07 | 0.54 | -59.9 | 0.84 | 797 |
| ss, -40 C | 3, 21 | 4 | no | 20.90 | 1.10 | -53.8 | 1.12 | 6 | yes | 4.63 | 0.84 | -61.6 | 0.87 | 752 |
| ff, 85 C | 31, 16 | 2 | no | 28.45 | 1.14 | -57.3 | 1.55 | 5 | yes | 1.83 | 0.64 | -59.6 | 1.88 | 758 |

Every corner locks (rows lock_typical and lock_corners met); spur, duty (49.39..50.15 %), power
(1.14..1.91 mW) and the model's agreement (0.74..1.88 %) within their rows. ss keeps the largest
spread (7.99 ps of 20): its zero is the lowest (0.59 MHz) and its crossover at N = 19 among the
lowest. The smaller C2 did not raise the spur (-57.8..-61.6 dBc against -52.1..-58.0 before).

Not run: the loop with a unit switched in while it tracks (only the filter's step, above); the
logic's flow (`signoff sim signoff/metxpll.toml flow`) after the sequencer's change (a reset value
and two trim loads); the logic bench was run (14 cases, no failure).

### The planted fault, again
A slip in one unit's resistor no longer moves a row: on a patched copy with the new base piece RB
drawn 3.728 um long instead of 37.28 um, the base unit's R C1 fell to about 0.026 us while the
switched units kept 0.21 us, so at codes 0..6 the branch had two zeros; `signoff sim
signoff/metxpll.toml model --corner ff` stopped at the filter fit (worst error 10.6..28.3 % at
codes 0..6, 5 % allowed) and exited with an error. A bench that stops is no catch (the sign-off
wants a passing row turned into a failing one, and the specification wants a circuit fault that
moves a row of the model), so the filter's fault is now another slip:
tests/faults/lpf_ripple_cap_width.patch draws the ripple capacitor C2 50 um wide instead of 5 um.
The ripple capacitance rises from 0.29 to 0.76 pF at tt (0.69 at ff), the ripple pole at code 6
falls from 19.3 to 7.9 MHz (tt), and on a patched copy the model bench's least phase margin is
44.4 deg at tt and 42.2 deg at ff (`signoff sim signoff/metxpll.toml model --corner ff,tt` on the
copy; 55.2 and 52.1 deg without the slip): spec:phase_margin fails. It costs a whole model bench
at each corner in the sign-off's fault run.

## After the detector's keeper was drawn: the fast corner over 4 MHz

### Symptom
The sign-off run of `.ci/run` on a clean clone of c08156c (the keeper drawn in pll_pfdcp, the aU
inverter's nfet 0.25 um long, the pump tables with FB a pulse of its measured high time) failed
loop_bandwidth: 4.33 MHz at ff (10 lock points of 264 over 4 MHz, all at ff; crossover 1.41 MHz at
least, at ss). Under the first drawing the same rule gave 1.30..3.92 MHz.

### Cause
The redrawn detector's pump gain at the zero is larger: the model bench at tt gave 1.77..3.31
MHz on the first drawing and 2.05..3.73 MHz on the keeper's (design note on the model's detector
over the whole period, its table of model bench runs), and at ff the strongest lock points at
code 6 (X 588..608) and code 5 (X 630..684) crossed 4 MHz.

### Fix
New thresholds for pll_ctrl_trim: code 6 below X = 408, 5 from 408, 4 from 609. scripts/trim_rule.py
run on that sign-off run's model bench folders at the five corners gives code 5 below 609 and 4
from it (its minimax is set by ff_hot's phase margin, and its second pass then took code 5 at the
slow corners: ss 1.13..2.00 MHz). A scan of TH2 and TH3 over the same lock points (scratch: the
script's loop table, the linear loop of benches/loopmath.py with each run's measured R, C1 and C2
at every code), keeping every crossover within 1.05..3.9 MHz and every phase margin over 46 deg
and taking the largest least crossover, gave 408 and 609: 1.64..2.94 (tt), 1.41..2.54 (ss),
1.98..3.51 (ff), 1.51..3.80 (ss_cold) and 1.25..2.27 MHz (ff_hot), phase margin at least 46.1 deg
(ff_hot). The slow corners keep code 6, so their loop (and the acquisition at ss, the row still
missed there) is as before; tt's lock points from X = 408 move to code 5.

What it cost, in the sign-off run of `.ci/run` on a clean clone of 95fe337: the model rows as
the scan gave them (bandwidth 1.25..3.80 MHz over the five corners, phase margin at least 46.1
deg, ff_hot), the transistor loop locked at every corner, but the acquisition from the preset at
tt, which locked with code 6 (0.34 ps over the last 50 cycles, sign-off run of c08156c), is missed
with code 5: 66.55 ps, the loop slower by the lower gain (the model from the same start misses too,
2.64 us). The scan's objective (the largest least crossover over every corner) is flat in TH2
between 408 and 532, since the least crossover lies at ff_hot and ss; TH2 = 532 keeps every tt lock
point at code 6 (2.05..3.73 MHz, phase margin at least 54.2 deg, the same scan) and leaves the
other corners as they are here. It was found after that run began.

### TH2 = 529: tt back at code 6
The thresholds now are code 6 below X = 529, 5 from 529, 4 from 609. On the lock points of the
sign-off run of 95fe337 (its model bench folders, the same scan) tt's largest X is 525 (code 6
with TH2 = 408 only below 408) and ff's least is 532; 529 lies halfway, so that a lock point of
either corner that moves by a band keeps its code. It gives 2.05..3.73 MHz at tt (phase margin at
least 54.2 deg) and leaves ss (1.41..2.54), ff (1.98..3.51), ss_cold (1.51..3.80) and ff_hot
(1.25..2.27 MHz, 46.1 deg) as they were. The logic bench passed with it (14 cases, no failure:
`signoff sim signoff/metxpll.toml logic`); the acquisition at tt with code 6 again is in the design
note on the acquisition from the preset.

The logic bench (14 cases)
passed with the new constants (`signoff sim signoff/metxpll.toml logic`). The constants are set by
hand, and the module's comment says so: scripts/trim_rule.py --check would refuse them, since they
are not its own assignment.

## Every constant from the script, with the design's aims in its objective

### What was derived
scripts/trim_rule.py now derives every constant of pll_ctrl_trim (K0, TH1..TH7, and two new ones,
P_MAX and SAFE); none is set by hand, and `--check` passes on the runs below. One command
re-derives the rule on the blocks as they stand: `make trim-rule` (the model bench at the five
corners one after another into build/trim/C, then the script with `--write` on those runs and its
table of every band and N into build/trim/table.txt); on runs already made, `make trim-rule
TRIM_RUNS="DIR_tt DIR_ss DIR_ff DIR_ss_cold DIR_ff_hot"`; then `python3 scripts/trim_rule.py
--check DIR ...` (add `--hold` for the hold band figures below).

Runs: the model bench of commit 7cb99d8 (`signoff sim signoff/metxpll.toml model --corner C --out
DIR` at tt, ss, ff, ss_cold and ff_hot; pll_pfdcp and pll_vco extracted, the oscillator's sixth
drawing, the other blocks their schematics). Every figure of this section is the script's on those
five runs (model bench, linear loop) unless it says otherwise.

The objective, lexicographic (the module's header and the script's docstring have it whole):
1. the rows' guard first: the least largest miss of 1.05..3.8 MHz and 46 deg (ln of the crossover
   outside, plus degrees under);
2. then the search's lock points toward 1.6..2.5 MHz: the band the logic's search ends on for each
   N at the run's VPRE, computed in the script from the run's tuning points with
   benches/blocks/search.py's search_band (the sequencer's own window and pull limit);
3. then every lock point toward 1.4..2.9 MHz and 55 deg (a degree counts as ln 1.4 / 10, the aim's
   distance to the row in crossover over that in phase margin);
4. then the least sum of squares of 100 x (1) + 10 x ((2) + (3)) + |ln(fc / 2 MHz)|.
Each stage keeps its least largest miss as a bound on every lock point for the stages after it.

Result: K0 = 17 (the median of 25 values, 13.90..19.76 over the five runs at 0.3..1.5 V), code 6 below
X = 478, 5 from 478, 4 from 691 (TH1 = 0, TH2 = 478, TH3 = 691, TH4..TH7 = 4095); P_MAX = 6 and
SAFE = 5. The stages' least largest misses: rows' guard 0.0025 (ss_cold band 6, N = 17, code 6:
3.809 MHz, inside the 4 MHz row and 0.25 % over the 3.8 MHz guard), search's aim 0.413 (ss_cold
band 2, N = 21, code 6: 3.779 MHz), every point's aim 0.319 (ff_hot band 22, N = 17, code 5:
1.326 MHz, 47.13 deg).

An input the product never gives: p above 6 (N above 22). pll_ctrl_regs stores a larger p as 6,
so inside pll_ctrl the rule never sees one; the rule itself, driven alone, holds the trim at SAFE
there, the single code that serves every lock point of the runs best (the same stages with one
code for all), rather than extrapolate its thresholds to an N they never saw. Code 5 at every lock
point of the five runs gives 1.03..4.03 MHz with at least 47.13 deg (code 4 0.91..3.49 MHz and
45.21 deg, code 6 1.28..5.08 MHz): the nearest any single code comes to the 1..4 MHz row, 0.7 %
over it at ff's strongest point. No status bit: it
would always read 0 behind the register's clamp. The logic bench's new case trim_table drives the
rule alone with band 0 and 31 at N = 16, 22, 23 and 31, the (band, N) on each side of TH2 and TH3,
and checks each code against the one its constants give (benches/logic.py computes it with the
script's rule_code from the module's text; never a code typed by hand): `signoff sim
signoff/metxpll.toml logic --corner tt` 21 cases, failures 0, reset_unknown_outputs 0.

The single command checked end to end on a copy of the tree at commit 4a39d25 (`make
trim-rule`, 14.7 minutes of wall, 40.2 CPU-minutes): the model bench at the five corners with the
derived constants in the module, then the script on those runs: the same K0, thresholds, P_MAX and
SAFE (only the comment's free text differs), and `--check` passed on them. Those runs' figures
(model bench, the new constants): bw_min_mhz..bw_max_mhz and pm_min_deg 1.3168..2.8906 MHz, 52.335
deg (tt); 1.2755..2.5317, 56.075 (ss); 1.8347..3.4926, 51.791 (ff); 1.3265..3.8095, 54.157
(ss_cold); 1.3257..2.1859, 47.128 (ff_hot); lock_time_us 17.430 at every corner but ss_cold's
18.810; cold_start_assertions 0 at all five; jitter_ps 3.064 / 4.348 / 2.283 / 2.751 / 3.451; the
model bench's rows loop_bandwidth, phase_margin, jitter, lock_time and model_assertions met at all
five corners (the fractional rows, not built, not measured). The flow bench on the new rule
(`signoff sim signoff/metxpll.toml flow --corner tt`): 1645 cells, setup slack 1.356 ns (slow),
hold slack 0.193 ns (fast), no route or antenna violation; the logic bench's 21 cases on its routed
netlist (`python3 scripts/gatesim.py NETLIST OUT`): 0 failures, 0 unknown outputs after reset.

### Before and after, per corner
"Before" is the module as it was (K0 = 19, TH2 = 681, TH3 = 720 set by hand); "after" the derived
constants. Crossover range in MHz (spread, largest over least) and least phase margin in deg.

| corner | search's 7 lock points, before | after | every lock point, before | after | codes before / after |
|---|---|---|---|---|---|
| tt | 3.521..3.660 (1.04x), 54.03 | 2.782..2.891 (1.04x), 58.11 | 1.629..3.660 (2.25x), 54.03 (56 points) | 1.317..2.891 (2.20x), 52.33 | 6 / 5, 6 |
| ss | 2.095..2.495 (1.19x), 58.74 | the same | 1.276..2.532 (1.98x), 56.07 (39) | the same | 6 / 6 |
| ff | 3.418..3.456 (1.01x), 55.70 | the same | 1.835..3.493 (1.90x), 51.79 (89) | the same | 4, 5, 6 / 4, 5 |
| ss_cold | 3.442..3.779 (1.10x), 54.29 | the same | 1.326..3.809 (2.87x), 54.16 (52) | the same | 6 / 6 |
| ff_hot | 2.093..2.178 (1.04x), 54.58 | the same | 1.326..2.186 (1.65x), 47.13 (62) | the same | 4, 5 / 4, 5 |

The search's band and the code for each N (after; before, tt had code 6 at every N and the other
corners the codes here):

| N | tt | ss | ff | ss_cold | ff_hot |
|---|---|---|---|---|---|
| 16 | band 16, code 5 | 8, 6 | 30, 4 | 7, 6 | 30, 4 |
| 17 | 14, 5 | 7, 6 | 27, 4 | 5, 6 | 27, 4 |
| 18 | 12, 5 | 6, 6 | 24, 4 | 4, 6 | 25, 4 |
| 19 | 12, 5 | 4, 6 | 22, 4 | 3, 6 | 22, 4 |
| 20 | 11, 5 | 4, 6 | 20, 4 | 2, 6 | 20, 4 |
| 21 | 9, 5 | 3, 6 | 18, 4 | 2, 6 | 18, 4 |
| 22 | 8, 5 | 2, 6 | 16, 4 | 1, 6 | 16, 4 |

The model's cold starts (the same runs, around the real logic) end on another band at two N of
each corner but ff (tt N = 19 and 22 on 11 and 7; ss 19 and 22 on 5 and 1; ss_cold 17 and 21 on 6
and 1; ff_hot 19 and 20 on 23 and 21): the pump runs during the search and pulls VCTRL away from
the preset (the logic bench's header). At the cold starts' bands the crossover is, after: tt
2.43..2.88 MHz (before 3.08..3.65), ss 1.94..2.49, ff 3.42..3.46, ss_cold 3.36..3.81, ff_hot
2.09..2.18 (as before).

The model bench at tt with the new constants (`signoff sim signoff/metxpll.toml model --corner tt
--out /tmp/cal/tt`): bw_min_mhz 1.3168, bw_max_mhz 2.8906, pm_min_deg 52.335 (56 lock points, codes
5 and 6), lock_time_us 17.430 (worst N 16, trim 5), cold_start_assertions 0, jitter_ps 3.064
(2.767 with code 6 before); the rows loop_bandwidth, phase_margin, jitter, lock_time and
model_assertions met at tt. It agrees with the script's figures for tt above.

### What the best rule on band and N leaves against the aims
- Symptom: after the derivation, at the search's lock points tt runs 2.78..2.89 MHz (up to 16 %
  over 2.5), ff 3.42..3.46 (38 % over), ss_cold 3.44..3.78 (51 % over); ss (2.10..2.50) and ff_hot
  (2.09..2.18) meet 1.6..2.5. Over every lock point: tt 1.317..2.891 MHz with 52.33 deg, ss
  1.276..2.532 with 56.07, ff 1.835..3.493 with 51.79, ss_cold 1.326..3.809 with 54.16, ff_hot
  1.326..2.186 with 47.13 deg, against 1.4..2.9 MHz and 55 deg: no corner meets the every-point
  aim, and the rows' guard is left 0.25 % over at ss_cold.
- Cause: the rule's only inputs are the band and N, and the corners that need different codes
  find the same X. The rows alone pin four corners: ss's weakest lock points up to X = 476 (band 11,
  N = 17: 1.038 MHz at code 5) need code 6, so every X below (all of ss_cold's, 374..399) gets 6 or
  more, and ss_cold's search points land at 3.44..3.78 MHz; ff_hot's weak point at X = 828 (band
  29, N = 18: 45.5 deg at code 3) needs code 4 or more, so ff's search points (X = 726..752) get 4
  (3.42..3.46 MHz) where code 1 would give 2.21..2.24 and code 2 2.47..2.50. ff and ff_hot find the
  same bands for every N but N = 18 (24 and 25) and need codes 0 and 4 for 2 MHz (2.06..2.08 and
  2.09..2.18 MHz); ss_cold
  finds bands 1 or 2 below ss's (lower X) yet needs a lower code (4 against 5 or 6). At the
  search's lock points Icp and Kvco / f hardly move within a corner (the script's report): tt
  55.5..56.4 uA, 0.280..0.290 /V; ss 35.4..37.2 uA, 0.224..0.258; ff 77.5 uA, 0.336..0.340; ss_cold
  42.5..43.0 uA, 0.337..0.368; ff_hot 66.8..68.0 uA, 0.213..0.219 /V. Kvco / f at VPRE goes with
  1 / T (the starvers in weak inversion: ff 0.338 against ff_hot 0.216, 1.56x, the absolute
  temperatures' ratio 358 / 233 = 1.54), and the logic sees no temperature; the band and N tell
  the process and the supply, not the temperature.
- Fix (the design's next step): a measured Kvco / f, below. The rule on band and N is kept as
  derived: it holds the rows (but the 0.25 % of the guard) and moves tt's search points from
  3.52..3.66 to 2.78..2.89 MHz.

### Hold band: the lock point moves, the code does not
In hold band the band is the register's and N is fixed, so the rule's code stays while the lock
point moves with temperature; the trim follows the held band live (a write of the band register),
not the lock point. From the five runs (`python3 scripts/trim_rule.py --hold` on them; Kvco / f from
the tuning points of bands with five or more, adjacent points' slope over their mean frequency):
- Kvco / f inside one band over 0.3..1.5 V: tt 0.175..0.307 /V over its bands, up to 1.67x within
  band 16 (median 1.58x); ss 0.143..0.284, up to 1.88x (band 8, median 1.62x); ff 0.202..0.351, up to
  1.68x (band 22, median 1.63x); ss_cold 0.199..0.436, up to 2.14x (band 4, median 1.88x); ff_hot
  0.141..0.228, up to 1.59x (band 19, median 1.42x). The crossover over one band's lock points at
  the rule's code: up to 2.15x at tt (band 17, 1.32..2.83 MHz), 1.98x ss, 1.85x ff, 2.86x ss_cold
  (band 6, 1.33..3.81 MHz), 1.64x ff_hot.
- The same band and N from -40 to 85 C at its one code: ss_cold to ss, 37 (band, N) lock points at
  both, the crossover up to 2.03x apart (band 3, N = 19, code 6: 3.49 MHz at ss_cold, 1.72 at ss;
  median 1.42x); ff to ff_hot, 62 at both, up to 2.15x (band 22, N = 17, code 5: 2.85 MHz 54.8 deg
  at ff, 1.33 MHz 47.1 deg at ff_hot; median 1.71x). The rule's code holds the rows' guard at
  both temperatures for 36 of 37 (the one left is ss_cold's 3.809 MHz above) and 62 of 62, the
  every-point aim for 8 of 37 and 0 of 62; the best single code for each (band, N) would hold the
  guard for 37 of 37 and 62 of 62 and the aim for 24 of 37 and 0 of 62.
So one code serves the whole band over temperature for the rows (the rule's code, but for the
0.25 % of the guard at one point), not for the aims. The other way,
a trim that followed the lock point, would need the lock point's gain, which the logic does not
see; and each code that switches a unit in while the loop tracks steps VCTRL by charge sharing,
C1k (Vpre - Vlock) / (C1 + C2) (pll_lpf's header: +0.130 V for unit 2 at 0.3 V from the preset,
scratch transient at tt), a frequency step of Kvco / f x 0.13 V, 2.8..5.7 % at 0.213..0.436 /V,
the size of the release's own error from the preset (up to 4.61 %, which the transistor loop
locks from in 1.14 us with no cycle slip, loop bench at tt in the sign-off run of b30d1ac); not
run in the loop as a code change.

### Why the aims need a measured Kvco / f, and what it costs
The loop gain goes with Icp x (Kvco / f) x R; Icp and Kvco / f at the search's lock points are
near constant within a corner (above) but differ between corners that the band and N cannot tell
apart. Kvco / f can be measured where the loop starts: the FB counts over W reference cycles at
VPRE and at a second preset voltage, VPRE + dV, on the band the search found. The count resolves
one FB period in W reference cycles, so the two counts differ by W x (Kvco / f) x dV, and one count
in it is 1 / (W (Kvco / f) dV) of Kvco / f. The trim's codes step R by 1.09..1.31x (model bench,
tt: 10.61, 11.57, 13.17, 14.68, 19.11, 22.45, 29.40, 38.17 kohm), so Kvco / f to 5 % (about half of
the least step) at dV = 0.5 V needs W >= 40 / (Kvco / f): 143 cycles at tt (0.280 /V), 179 at ss
(0.224), 119 at ff (0.336) and ss_cold (0.337), 188 at ff_hot (0.213), the least Kvco / f of each
corner's search points. W = 128 (2.56 us) serves ff and ss_cold only; W = 192 (3.84 us) every
corner. With the preset's settling to the second voltage (R_pre 1.20..2.52 kohm into C1 + C2 of
17.8..22.8 pF at code 0, the five runs: a time constant of 21..57 ns, six of them some 0.35 us) one more window costs some 2.9 us at W = 128 and 4.2 us at
W = 192, if the count at VPRE comes from the search's own last window (the nearest-band step counts
c + 1 over 128 cycles, c itself over 64: where the search ends on c a further window at VPRE is
needed, 2.56 us more). Against the lock-time row (20 us): the cold start takes 17.43 us at every
corner's worst N but ss_cold's, 18.81 us there (model bench, the sign-off run of b30d1ac; 17.430 at
tt in the run above), a margin of 2.57 and 1.19 us, less than one window. So the measurement needs
time found elsewhere in the start (the lock detector's run of 5.12 us, the bias wait of 2.56 us)
before it can be added; and the rule then maps (band, N, measured Kvco / f) to the code, derived
by the same script from the same runs. This is the design's next step; nothing of it is built.

### On the redrawn band bank (the rule derived again)
The band bank was redrawn for even steps (design note on the band bank's uneven steps, drawing 4)
and the model's hold cell got the restart's setup window (design note on the model's restart).
The rule derived again on them: the model bench at the five corners (`signoff sim
signoff/metxpll.toml model --corner tt,ss,ff,ss_cold,ff_hot -j 5 --out DIR` on cdf5701), then
`make trim-rule TRIM_RUNS="DIR/spec/model/tt ..."` (`--check` passes): K0 = 17, code 6 below X =
442, 5 from 442, 4 from 676 (TH2 = 442, TH3 = 676; P_MAX 6, SAFE 5). The script's figures on those
runs (the linear loop with each run's measured blocks), before = the first table of this section
(the sixth drawing's bank, K0 19, TH2 681, TH3 720 by hand), after = this bank and rule:

| corner | search's lock points: before | after | every lock point: before | after | codes at the search's points |
|---|---|---|---|---|---|
| tt | 3.521..3.660 MHz, 54.03 deg | 2.632..2.910 (1.11x), 58.08 | 1.629..3.660 (2.25x), 54.03 | 1.301..2.943 (2.26x), 52.12 | 5 at every N (was 6) |
| ss | 2.095..2.495, 58.74 | 2.216..2.513 (1.13x), 58.69 | 1.276..2.532 (1.98x), 56.07 | 1.495..2.513 (1.68x), 57.75 | 6 |
| ff | 3.418..3.456, 55.70 | 3.408..3.460 (1.02x), 55.69 | 1.835..3.493 (1.90x), 51.79 | 1.704..3.475 (2.04x), 50.66 | 4 |
| ss_cold | 3.442..3.779, 54.29 | 3.432..3.798 (1.11x), 54.19 | 1.326..3.809 (2.87x), 54.16 | 1.181..3.798 (3.21x), 53.88 | 6 |
| ff_hot | 2.093..2.178, 54.58 | 2.125..2.199 (1.03x), 54.72 | 1.326..2.186 (1.65x), 47.13 | 1.342..2.203 (1.64x), 47.44 | 4 |

The search's band and code at each N (after): tt 15, 13, 12, 10, 9, 7, 7 at N = 16..22, code 5;
ss 7, 6, 5, 4, 3, 2, 1, code 6; ff 29, 26, 23, 21, 19, 17, 16, code 4; ss_cold 6, 5, 4, 3, 2, 1,
0, code 6; ff_hot 29, 26, 24, 21, 19, 17, 16, code 4. The model bench's rows on those runs:
loop_bandwidth 1.1813..3.7977 MHz (293 lock points; least at ss_cold, band 10, N = 16, locked near
1.45 V), phase_margin at least 47.445 deg (ff_hot), jitter 2.286..4.117 ps (an estimate), lock time
17.43 us (18.81 at ss and ss_cold, N = 22 and 21), no assertion. Against the aims: the search's
points meet 1.6..2.5 MHz at ss and ff_hot only (tt 16 % over, ff 38 %, ss_cold 52 %); no corner
meets 1.4..2.9 MHz with 55 deg at every lock point. The cause is the one above: the logic sees no
temperature, and the measured Kvco / f that would is not built.

A stronger ring would have given N = 22 more room at ss_cold (its fastest band at VPRE is 1103 MHz
on this bank, 0.24 % over the target), but with code 6 there its loop went under 1 MHz at one lock
point (0.959 MHz, drawing 6 of the band bank's note): with the rule on band and N, ss_cold's code
is pinned by ss, and the margin of the fastest band and the loop's bandwidth at ss_cold pull
against each other. A measured Kvco / f would free both.

## The gain step: Kvco / f and the lock point's offset measured at the start

### What was built
- **pll_bias** has a preset step, PSTEP (a port before the supplies). While PSTEP and EN are high
  it holds VPRE at VPRE_LO, about VDD / 3: 0.267 to 0.317 V under VPRE at the five corners. It was
  first an upward step; VCTRL did not follow that through pll_lpf's nfet preset switch (design note
  on the preset step for the gain count). pll_core and pll_ctrl carry the pin (pll_ctrl's pstep).
- **pll_ctrl_seq** runs a gain step after the binary search:
  - The binary steps now count W = 32 cycles (64 before). A step misjudged by the count's
    quantisation leaves c within 1/32 of the target, and the nearest-band decision still compares
    c with c + 1.
  - Then, in band m = min(c + 1, 31): pstep high, 24 cycles to settle, a count over W_GAIN = 128
    cycles (cnt_step); pstep low, 24 cycles, a count over W_NEAR = 128 at VPRE (cnt_pre, also the
    nearest-band count of c + 1).
  - dcnt = cnt_pre - cnt_step: about 128 x (Kvco / f) x 0.29 V, 6 to 13 counts over the search's
    lock points of the five corners.
  - ecnt is the band the loop runs, against the target at VPRE, in counts of 128: cnt_pre - 128,
    or 4 count(c) - 128 where the search ends on c.
  - Track and hold band run the same gain step in their band after the bias wait.
  - A dcnt <= 0 can't occur (a lower control voltage always slows the ring). The rule flags it:
    the search fails the calibration, and track and hold band release on SAFE with cal_fail set.
  - The cold start's least time goes from 17.34 to 17.60 us (880 reference cycles); the halved
    binary windows pay for all but 0.26 us of the gain step.
- **pll_ctrl_trim** scores S = WX x X + WD x dcnt + WE x ecnt + WA x |ecnt|, with
  X = N (K0 + band), and counts the thresholds S lies below.
- **scripts/trim_rule.py** derives every weight and threshold.
  - It reads every lock point as the logic would: in hold band (the gain step in the band itself),
    and at the search's band in search (the gain step in c + 1). Each count can be the floor or
    the ceiling of its window's share: up to six readings a point, 1269 readings of 294 lock
    points over the five corners.
  - It holds the rows at each reading carried to the other temperature (drift items: a loop
    released at -40 C keeps its code at 85 C, and the reverse). It then fits the weights to
    ln(Icp Kvco / f) by least squares and runs a pattern search against the staged objective.
- The model bench reads every lock point the same way (lockpoints.csv has a row a reading). The
  loop bench measures the gain step's band at both levels on transistors and takes the rounded
  reading.

### What the derivation gave
`python3 scripts/trim_rule.py --write --hold RUN...` on the model bench's five corners of the
blocks of 24067cc (`signoff sim signoff/metxpll.toml model --corner tt,ss,ff,ss_cold,ff_hot -j 5`,
schematic cells and the two extracted ones, the linear loop with each run's measured blocks):
- K0 17; WX 130, WD 0, WE -384, WA -4125; thresholds 5037, 28589, 71602, 74609 (codes 2..6 in use);
  SAFE 5.
- **The rule gives dcnt no weight.** The derivation weighs the measured Kvco / f against the rows
  held through the temperature drift, and at this resolution it loses:
  - dcnt spans 6..8 at ss, 7..9 at ff_hot, 7..11 at tt, 9..12 at ss_cold and 10..13 at ff, and each
    reading can be off by one count in either window.
  - The same derivation without the drift items (a scratch run of the script with them left out)
    gives WD = 17846. It brings every lock point's aim error from 0.292 to 0.214, but not the
    search's (1.524 MHz at ss either way).
  - That rule takes 30 of about 930 drift items out of the rows themselves: 0.947 MHz when read at
    -40 C and run at 85 C (ss, band 0, N = 22), 4.36 MHz and 44.3 deg elsewhere.
  - A loop calibrated once at start-up must hold the specification wherever the temperature goes
    after it, so the drift items stay in the objective, and the rule leaves Kvco / f out.
  - A step of 0.44 V (VPRE_LO near VDD / 4), replayed on the same runs' tuning (scratch), gave
    WD = 7734 with the drift items. It brought every lock point's aim error from 0.292 to 0.239,
    but the search's aim was no better. It was not built.
- What brings the search's lock points into the aim is ecnt, the lock point's offset from VPRE:
  - With it the rule tells the search's points (ecnt near 0) from hold band's far ones in the same
    band and N, which X alone could not.
  - The old rule, monotone in X, had to serve both with one code. At tt, ff and ss_cold the search's
    points ran 16 to 52 % over 2.5 MHz.

| corner | search's lock points: before | after | every lock point: before | after | codes at the search's points, after |
|---|---|---|---|---|---|
| tt | 2.632..2.910 MHz (1.11x), 58.08 deg | 2.285..2.522 (1.10x), 58.93 | 1.301..2.943 (2.26x), 52.12 | 1.301..2.741 (2.11x), 52.13 | 4 at every N (was 5) |
| ss | 2.216..2.513 (1.13x), 58.69 | 1.524..1.721 (1.13x), 59.85 | 1.495..2.513 (1.68x), 57.75 | 1.267..1.937 (1.53x), 57.02 | 4 (was 6) |
| ff | 3.408..3.460 (1.02x), 55.69 | 2.465..2.500 (1.01x), 56.23 | 1.704..3.475 (2.04x), 50.66 | 1.704..3.501 (2.06x), 50.66 | 2 (was 4) |
| ss_cold | 3.432..3.798 (1.11x), 54.19 | 2.341..2.583 (1.10x), 61.38 | 1.181..3.798 (3.21x), 53.88 | 1.181..3.589 (3.04x), 53.88 | 4 (was 6) |
| ff_hot | 2.125..2.199 (1.03x), 54.72 | 1.577..1.627 (1.03x), 51.61 | 1.342..2.203 (1.64x), 47.44 | 1.342..1.972 (1.47x), 47.44 | 2 (was 4) |

How to read the table:
- Before: the rule on band and N (section above), on the runs of cdf5701.
- After: this rule, on every reading of the runs of 24067cc (the "every lock point" columns take
  the hold band readings and the search's).
- The search's band at each N is unchanged: tt 15, 13, 12, 10, 9, 7, 7; ss 7, 6, 5, 4, 3, 2, 1;
  ff 29, 26, 23, 21, 19, 17, 16; ss_cold 6, 5, 4, 3, 2, 1, 0; ff_hot 29, 26, 24, 21, 19, 17, 16.

Against the aims:
- At the search's lock points, 1.6..2.5 MHz is met within 5 %. The misses are ss at 1.524 MHz
  (N = 17) and ss_cold at 2.583 MHz (N = 17).
- At every lock point, 1.4..2.9 MHz with 55 deg is not met. The worst is the phase margin at
  ff_hot, 47.44 deg at band 21, N = 17, where the loop's pole-zero spacing at the codes that hold
  the rows' guard leaves no more.
- The rows hold at every reading with their guard: 1.181..3.589 MHz and 47.44 deg at least.
- Drifted across the temperature range they hold without the guard: 1.170..3.706 MHz and
  47.44 deg at least over the drift items.

### Hold band
The gain step runs at every start from the preset, in hold band as in search, so the trim follows
where the held band's lock point lies at that start: ecnt reads it. While the loop tracks, the
code stays; the drift items hold the rows for the same (band, N) read at one end of the
temperature range and run at the other. The figures (`--hold`, same runs):
- ss_cold -> ss: 35 (band, N) pairs. Started at each temperature, the crossovers lie up to 1.90x
  apart, median 1.61x. The rows' guard holds at both for all 35, the every-point aim for 27.
  Drifted while locked, the guard holds for all 35, the aim for 19.
- ff -> ff_hot: 64 pairs. Started at each temperature, up to 2.16x apart, median 1.72x. The guard
  holds for all 64, the aim for none (ff_hot's phase margin). Drifted, the guard holds for all 64.
- So one code serves a held band through the drift for the rows, and it is re-read at every start.
  No unit is switched in while the loop tracks, except for a held band changed live (pll_lpf's
  header measures that step).

### Left open
- **Kvco / f counts too coarsely to be used.**
  - The count's resolution (one count in 6..13) against the drift's demand is the limit.
  - A longer count (W_GAIN 256) would cost 2.56 us of the lock-time row's 1.57 us margin (18.43 us
    at ss, model bench on 24067cc with the rule of the band and N).
  - A counter on the oscillator's own edges instead of FB's would resolve N times finer, but it
    needs a fast counter in the analog clock domain.
- **Fast devices with typical passives, held out:** see the next section.

### Fast devices with typical passives, held out (scratch)
This corner is not a sign-off corner. It was run on a copy of the project whose limits file
carries it as a sixth corner, ff_tp: ff devices, 1.89 V, -40 C, no res or cap key, so the kit's
typical passives. The run was `signoff sim signoff/metxpll.toml model --corner ff_tp` on that
copy of 8a7a7e5, with the rule above.

| figure | value |
|---|---|
| lock points | 89, 394 readings |
| crossover over every reading | 2.087..4.959 MHz; 199 readings of 53 lock points over 4 MHz |
| least phase margin | 48.54 deg (band 13, N = 19, a hold band reading at code 6) |
| search's readings | 3.09..3.17 MHz at code 2; 4.35..4.45 MHz at code 4 where the search ends on c and ecnt reads +4 (4 x 33 - 128) |
| lock time | 17.69 us at every N |
| jitter | 2.50 ps (an estimate) |

The review's run of the rule on band and N gave 2.03..6.33 MHz and 41.6 deg at fast devices with
typical passives. So loop_bandwidth still misses at this corner.

Cause:
- The rule reads the pump's strength from X. X follows the ring's capacitance, and here the
  passives do not follow the devices: the searches end on bands 23..12 (X about 640), where ff's
  end on 29..16 (X about 725).
- The pump is ff's (Icp 78.8 uA at the search's lock points), and Kvco / f is higher than ff's
  (0.37..0.38 against 0.34 /V). Its gain wants code 0 or 1, which the rule, derived on the five
  corners, never gives: its least code is 2.
- dcnt here reads 11..14, within ss_cold's 9..12 and ff's 10..13, so the counts cannot tell this
  corner's pump either.
- The script on the five runs and this one together (scratch) cannot hold even the rows' guard.
  Its least largest miss is 0.089: 0.961 MHz at ss_cold, band 10, N = 16. Nothing the logic counts
  today sees the pump's own strength.

A measure of the pump itself is the next step: for example, the charge of a known number of
packets into C1 under the preset, counted as a frequency step. It is not built.

## The top of the control range: a reading one count off, and the weights held to the rows first

### Symptom
- The gain step counts FB edges, so a chip whose ring runs a little faster or slower than the
  bench's tuning (its loads and preset against the decks') can read the count beside the one the
  bench expects. blocks.gain_readings now takes every reading with the oscillator up to F_TOL =
  0.5 % off, by the same factor at both levels.
- With those readings the model bench missed loop_bandwidth:
  - at ss_rc_low, 0.9137 MHz: band 16, N = 16, hold band, lock at 1.4625 V, Kvco 88 MHz/V,
    Icp 28.0 uA; readings dcnt 6 and 7 with ecnt -12 gave code 5 (R 32.9 kohm);
  - at ss_cold on the detector before its slow-corner mend, 0.8263 MHz: band 10, N = 16,
    1.4507 V, Icp 21.4 uA; readings (11, -22), (11, -21) and (10, -21) gave code 3.
  - Runs: `signoff sim signoff/metxpll.toml model --corner tt,ss_rc_low,ff_rc_high,ss_cold,ff_hot`
    (model; pll_pfdcp and pll_vco as their extractions, the other blocks as schematics).

### Cause
- Near 1.5 V the pump's up side runs out of headroom and the ring's gain falls: the loop gain
  there is far below what dcnt says. dcnt is read between VPRE_LO and VPRE, 0.57 to 0.84 V.
- Only ecnt tells such a point: its lock point lies far above VPRE, and ecnt reads negative.
- The weights came from least-squares fits of ln(Icp Kvco / f) over every reading, followed by a
  pattern search. A fit weighs the many middle points, not the few at the ends.
- The pattern search from those fits could not reach a rule that holds the rows there. Its best
  kept 0.914 MHz at ss_rc_low (largest miss of the rows' guard 0.139). That was the first attempt:
  additive steps (PATTERN_ADD) on top of the scale steps, so that ecnt's weight could grow from
  near 0. It also moved ff_rc_high and ss_cold to 4.3 MHz, so its constants were not kept; the
  steps stay in the pattern search, which every start runs.
- The form of the rule was not the limit. A linear-program check (scratch) on the same readings
  found weights and thresholds that hold 1..4 MHz and 45 deg at every reading of the five
  corners. The rows' guard (5 %, 1 deg) is beyond any weights; a guard of 2.7 % (0.56 deg) is
  within them.

### Fix
- scripts/trim_rule.py has a second start for its search, lp_weights. It holds each stage in
  turn at the least largest error that some weights can serve, by bisection over the errors'
  values. Each step is a linear program (lp_separable, HiGHS): weights and seven ordered
  thresholds that put every reading inside the span of codes still allowed to it, with a margin.
- The pattern search then runs from that start as from each fit's. The end with the least stage
  errors is kept.
- The range's ends are lock points too. A band whose 1.5 V (0.3 V) point lies within F_TOL
  under (over) a target holds it at that end on a ring 0.5 % faster (slower). The model bench now
  takes such a (band, N) as a lock point at that end, with the band's slope there
  (blocks.lock_points with tol). That added three lock points, all at 0.3 V (ss_rc_low band 2
  N = 21 and band 9 N = 16; ss_cold band 1 N = 17); no target fell just above a band's 1.5 V.

### A threshold that left the cold start's loop slow at ss_cold
- The first constants of this derivation gave ss_cold's search at N = 19 code 1:
  - band 3, the run's reading (11, -3): 1.54 MHz;
  - the rule before gave code 2 there, 2.06 MHz.
- The transistor loop from the preset there (`signoff sim signoff/metxpll.toml loop --corner
  ss_cold`) spread 219.66 ps over cycles 75 to 125, against 24.68 ps at code 2. Its spur was
  -46.77 dBc, against -57.0.
- Cause: the final least squares counted each reading once. About 440 search readings weigh
  little against about 6500 others. A threshold set by hold-band readings left that point 4 %
  under the search's aim, which the stages before allowed: their bound is tt's 3.772 MHz at
  N = 19.
- Fix: in the final sum a search reading counts W_SEARCH = 16 times, the heaviest of the fits'
  SEARCH_WEIGHTS. The search's lock point is where every cold start releases the loop.
  - The weights are the same (the pattern search compares the stages, not the final sum).
  - Two thresholds moved (TH3 and TH6).
  - ss_cold's N = 19 point is back at code 2.
  - The other corners' loop-bench points keep their codes (tt 3, ss_rc_low 6, ff_rc_high 0,
    ff_hot 3).
  - Scratch runs of the derivation with the factor 1 and 4 left code 1 there; 16 moved it.

### What the derivation gave
`python3 scripts/trim_rule.py --write --hold` on model bench runs of 0def2f8's blocks at the five
corners and the four drift partners:
- The constants: K0 17; WX 149, WD 29992, WE -105, WA -1412; TH2..TH7 273009, 277075, 302842,
  367568, 415712, 520480; SAFE 3.
  - TH1 is at the floor, so code 7 is not used.
  - The start kept is the fit with the search's items weighted 1. With the runs above it
    reaches the same least largest errors as the linear program's start, and less in the last
    stage.
- 6945 readings of 536 lock points.
- Least largest errors, stage by stage:
  - rows' guard 0.0240: tt band 11, N = 19, hold, 3.892 MHz. That is the best the rule's form
    allows on these readings: the linear-program check finds weights for a guard of 2.7 % at
    most, none for more.
  - drift's rows 11.71: below;
  - search's aim 0.4114 (tt N = 19, 3.772 MHz);
  - every point's aim 0.3403 (ss_rc_low band 16, N = 16, 1.175 MHz, 50.10 deg). With the rule
    before, 0.581.
- Every reading at each corner, from the script's report on those runs. --check ran the module's
  rule in Icarus on all 4611 distinct readings.

| corner | every reading | least phase margin | at the search's lock points | codes |
|---|---|---|---|---|
| tt | 1.097..3.892 MHz | 54.55 deg | 1.936..3.772 MHz | 1..5 |
| ss_rc_low | 1.175..2.625 MHz | 50.10 deg | 1.589..2.504 MHz | 4..6 |
| ff_rc_high | 1.489..3.805 MHz | 61.07 deg | 2.295..3.224 MHz | 0..2 |
| ss_cold | 1.067..3.259 MHz | 56.94 deg | 1.503..2.535 MHz | 1..5 |
| ff_hot | 1.131..3.541 MHz | 53.68 deg | 1.901..3.541 MHz | 2..4 |

- The two points of the symptom:
  - ss_cold, band 10, N = 16: 1.067 MHz at code 3 on the mended detector (Icp 28.75 uA at
    1.451 V).
  - ss_rc_low, band 16, N = 16: 1.175 MHz at code 6.

### Left open
- The top of the row keeps 2.7 % at tt: 3.892 MHz against 4 MHz, band 11, N = 19, in hold band.
  More margin needs a measure of the pump's own strength, which the logic does not count (the
  section on fast devices with typical passives).
- A loop that drifts across the temperature range while locked keeps its code. It can leave the
  rows. This is the drift's rows stage, which the derivation holds after the rows' guard:
  - 718 of the 4012 drift readings with these constants, 712 with the rule before, on the same
    runs (a scratch count on the derivation's items);
  - the worst is read at ss_hot_rc_high (band 5, N = 17, code 6) and run at ss_cold: 5.27 MHz,
    33.6 deg;
  - every drift reading has some code that holds the rows alone, but no one rule holds them all
    together with the guard at the starts.
  - The specification's rows are taken at a start at each corner, so this is no row's miss.
