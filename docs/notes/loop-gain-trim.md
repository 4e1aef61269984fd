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
