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
(its own design note and its open issue at ss, -40 C). A smaller C1 slews faster. Scratch cold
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

## The planted fault
tests/faults/lpf_resistor_length.patch draws the base piece RB 2.69 um long instead of 26.9 um.
On a patched copy, `signoff sim signoff/metxpll.toml model --corner ff`: R 1.28 kohm at code 0
and 4.05 kohm at code 1 (the code ff uses), crossover 0.97..1.68 MHz, phase margin 24.5..36.3 deg:
every one of the 77 lock points under 45 deg, row phase_margin missed.
