# Oscillator: the tuning shape (Kvco / f over the control range)

Cell: pll_vco (analog/pll_vco.spice). Every figure is from the schematic (junction areas and
estimated wire loads). "Ring bench" is `signoff sim signoff/metxpll.toml ring --corner C` (C = tt,
ss, ff, ss_cold, ff_hot), "model bench" `signoff sim signoff/metxpll.toml model --corner C`, both
on the earlier cell ("before", the cell as it was before this note) and on the present one
("after"). "Scratch" runs are decks made from the benches' own code (benches/blocks.py's tuning
staircase or the ring bench's decks) with the sign-off tool's headers, for a few bands only. Jitter
figures are the budget's estimate (budget/jitter.py), not a noise simulation.

## Symptom
The loop bandwidth row (1..4 MHz at every lock point) was missed: the loop gain goes with
Icp x (Kvco / f) x R, and Kvco / f of the earlier cell varied 3x inside one band at tt and 16x at
ss, -40 C (ring bench, before: in-band max / min of Kvco / f at 0.05 V steps 3.47 at tt, 16.0 at
ss_cold). Model bench, before: crossover 1.31..4.50 MHz at tt (12 of 102 lock points above
4 MHz) and 0.83..3.18 MHz at ss_cold (4 of 56 outside), Kvco / f at the lock points 21.7..64.9 %/V
at tt and 13.8..58.0 %/V at ss_cold.

## Cause
The earlier cell controlled the pull-up through a pfet in the PB bias (MVP, off above about
0.9 V) and the pull-down through a standard nfet (MSV, on from about 0.5 V, later at -40 C). Between
the two both are weak: a flat spot at 0.5..0.8 V (Kvco / f 4 %/V at ss_cold), then MSV's hump at
0.9..1.2 V, then a fall at the top where the fixed pull-up limits. Kvco / f of each band has the
same shape (the bank scales f and Kvco alike), so the shape alone sets the spread.

## What was tried (scratch runs, band 16 unless said; window = max / min of Kvco / f at 0.1 V steps)
1. The native nfet (sky130_fd_pr__nfet_03v3_nvt) in each stage in place of MSV and another from
   PB to ground in place of MVP, the rest as before: no flat spot (monotonic from 0.3 V at every
   corner), but Kvco / f fell from 36 to 10 %/V over the range (window 3.7 at tt, 5.0 at ss_cold):
   the native's drain at PB (0.45 V) runs into its linear region, and a pull-down control against
   a fixed pull-up flattens at the top. The native from PB alone moved f by 3 % (PB collapses).
2. Control on both edges: the pull-up's pfet starvers (low-threshold pfets, so that PB sits near
   1 V and the native under it stays out of its linear region) mirrored from a PB diode fed by a
   resistor and a native V-to-I, the pull-down as in 3 below; a coordinate search over 18
   candidates and six hand-made ones: Kvco / f within 1.8..2.5 of itself, and PB needed 64..100 uA
   at tt for a usable shape (the smallest native, 0.42/0.5, gives 67 uA/V, and a 1.6 window needs a
   fixed current of about 1.7 times that per volt): twice the earlier bias's current. With the
   V-to-I alone in PB (6 uA at 0.3 V at tt) the first level after EN read high at the fast bands
   (Kvco / f 6..9 %/V on the first step, code 0 at ff and ff_hot): PB had not settled.
3. Pull-down control only, with the pull-up an inverter pfet that is not starved, and the
   pull-down's starvers in parallel: a fixed part, the native, and a low-threshold (lvt) nfet:
   a coordinate search over their sizes (72 candidates at tt, ss_cold and ff_hot) reached a
   window of 1.37 with wide inverters (MIN 5/0.15, MIP 10/0.15), but those inverters' capacitance
   cut the bank's ratio to 2.2, and the fastest band reached only 1241 MHz at ss. A larger bank
   and stronger starvers then met the range, but the cell took 0.69..0.97 mW at tt (0.45..0.64 before).
4. The same with a resistor as the fixed part (less corner spread of the slowest band), a bank 1.9
   to 2.5 times larger and inverters back near the earlier size: windows 1.45..1.6 at 0.1 V steps,
   but at the bench's 0.05 V grid the lvt variant gave 1.66 inside a band at ss_cold (ring bench):
   the lvt's gain peaks at 0.9 V and the top still falls.
5. The lvt nfet replaced by a standard nfet (threshold 0.5..0.7 V): its gain peaks later, where the
   native's falls; windows 1.30..1.45 at 0.1 V steps at all five corners, with inverters as small
   as MIP 5.2/0.15 and MIN 3.4/0.15. Taken, with the starvers trimmed to the least current that
   keeps 1650 MHz at ss and ss_cold (the cell's power goes with that current).

## The design
Each stage: MIP 5.2/0.15 (pull-up, not starved), MIN 3.4/0.15, and under MIN three starvers in
parallel: XRN (res_high_po 0.35 x 2.65 um, 3.6 kohm at tt: the fixed part), MNV (native nfet
0.58/0.5, gate VCTRL: conducts from VGS = 0, the gain over the lower half) and MSV (nfet 0.47/0.5,
gate VCTRL: its square law adds gain over the upper half). No bias circuit and no bias node: no
bias current, nothing to settle after EN, no bias flicker shared by the stages. The bank is 1.9 times
the earlier one (unit 1.723 um square; switches 1.3 times wider), since the per-band range is now
narrower (f(1.5 V) / f(0.3 V) 1.25..1.48), and each off plate is tied (design note: the band bank's
off plates tied). Sizes and their reasons are in the cell's header.

## Before and after, ring bench (every band, schematic)

| corner | f(code 0, 1.5 V) MHz | f(code 31, 0.3 V) MHz | coverage margin % | overlap min % | Kvco/f min..max %/V | spread in band / corner | VCO power near 1 GHz, mW (bench point) | EN-low current uA | extraction factor k down to |
|---|---|---|---|---|---|---|---|---|---|
| tt before | 2163.0 | 493.4 | 18.68 | 84.09 | 17.4..61.6 | 3.47 / 3.53 | 0.597 (code 21, 1.5 V) | 0.0158 | 0.51 |
| tt after | 2208.7 | 456.6 | 11.34 | 66.80 | 20.5..30.0 | 1.36 / 1.46 | 0.483 (code 9, 0.3 V) | 0.0162 | 0.50 |
| ss before | 1650.5 | 340.4 | 19.75 | 84.70 | 16.7..70.5 | 4.00 / 4.22 | 0.345 (code 1, 0.3 V) | 0.0167 | 0.67 |
| ss after | 1703.9 | 330.7 | 10.71 | 58.46 | 17.1..26.7 | 1.40 / 1.55 | 0.471 (code 9, 1.5 V) | 0.0168 | 0.65 |
| ff before | 2941.9 | 737.2 | 7.85 | 82.50 | 17.0..61.6 | 3.28 / 3.63 | 0.605 (code 18, 0.3 V) | 0.0157 | 0.37 |
| ff after | 2957.8 | 648.2 | 15.41 | 73.10 | 22.4..34.7 | 1.45 / 1.55 | 0.893 (code 27, 1.5 V) | 0.0164 | 0.37 |
| ss_cold before | 1600.7 | 343.6 | 16.62 | 82.92 | 3.9..63.8 | 16.03 / 16.49 | 0.402 (code 9, 1.5 V) | 0.0139 | 0.69 |
| ss_cold after | 1735.4 | 285.7 | 16.23 | 77.95 | 25.2..38.5 | 1.48 / 1.53 | 0.467 (code 8, 1.5 V) | 0.0145 | 0.63 |
| ff_hot before | 2730.8 | 689.9 | 13.76 | 85.07 | 19.5..61.6 | 2.98 / 3.16 | 0.636 (code 15, 0.3 V) | 0.310 | 0.40 |
| ff_hot after | 2788.5 | 712.6 | 10.89 | 55.08 | 15.1..23.3 | 1.40 / 1.55 | 0.711 (code 18, 0.3 V) | 0.243 | 0.39 |

Spread in band: the ring bench's kf_spread, the largest max / min of Kvco / f over one band's
0.3..1.5 V; corner: kf_corner_spread, over every band. The requirement (1.6 inside a band) is met
at every corner; the goal (1.3) is not: 1.36..1.48. Extraction factor: the least fraction k of the
schematic's speed at which the fastest band at 1.5 V still reaches 1100 MHz, 1100 / f(code 0,
1.5 V); the slowest band at 0.3 V only moves down with k, so 800 MHz stays covered, and a uniform
k keeps the overlap. The bench's power point moves with the grid (the point nearest 1 GHz of the
64 row points), so its figures compare different ends of different bands; at fixed points (scratch
runs of the row deck, tt) the present cell takes 0.481 mW at 967 MHz (code 10, 0.3 V) against
0.454 mW at 984 MHz (code 8, 0.3 V) before, and 0.645 mW at 1051 MHz (code 14, 1.5 V) against
0.596 mW at 1000 MHz (code 21, 1.5 V): about 0.03 mW more at the same frequency and end of a band.
The loop's own figure is below. Plots: docs/plots/kvco_f_{tt,ss,ff,ss_cold,ff_hot}.png
(scripts/plot_kf.py from the two runs' kf.csv).

The ring bench itself is new (the earlier one read three points a band): Kvco / f of every band at
0.05 V steps from a ramp of the control voltage (benches/ring.py's fine deck), the rows from the
whole divider at 0.3 and 1.5 V as before. On the earlier cell its rows gave coverage 18.683 % and
overlap 84.085 % at tt against 18.7 % and 84.1 % from the earlier bench. Its Kvco / f is good to
0.4..1.8 % rms (5.4 % at most, band 0 at ss_cold) against the same deck with three times longer
segments and twice the time steps, and against a start half a period later (scratch runs, bands
31, 16 and 0, tt and ss_cold); the in-band spread moved by 0.06 at most. CPU: 346..363 s a corner
(after) and 357..434 s (before), on a machine shared with other runs.

## Jitter budget (model bench, an estimate), worst N

| corner | before | after |
|---|---|---|
| tt | 6.594 ps at N = 20: vco xmin 3.78, xmsv 3.22, xmsn 2.82, xmsp 1.79, xmpd 1.66 ps | 4.416 ps at N = 20: vco xmin 3.36, xmip 1.68, xmnv 1.32, xrn 1.23, xmsv 1.11 ps |
| ss_cold | 11.567 ps at N = 21: vco xmin 7.29, xmpd 4.90, xmsn 4.60, xmsp 3.28, xmsv 3.06 ps | 4.288 ps at N = 21: vco xmin 3.25, xmip 1.51, xmnv 1.51, xrn 1.20, xmsv 0.92 ps |

The goal, 6 ps at every corner, is met at the two corners run (the other three were not run with
the model bench here). The bias sources are gone (xmpd, xmsp, xmsn); the inverter nfet MIN, at the
minimum length, leads. The budget's BIAS_NODES is empty for this cell.

### At the five corners, with the fixed-zero filter (the sign-off run)
The sign-off run of `.ci/run` on a clean clone of 6203ba5 (this cell, the fixed-zero filter and
its trim rule; every row met at the five corners): the budget's worst N and its five largest
sources (model bench, an estimate). Before: the earlier cell (the starved ring with its bias
block), in the sign-off run of `.ci/run` on a clean clone of d017f0a (tt, ss, ff; the page
docs/loop-dynamics.md as that run wrote it) and the model bench run above (ss_cold); ff_hot was
not run with the earlier cell's budget.

| corner | before: total at the worst N, five largest sources | after: total at the worst N, five largest sources |
|---|---|---|
| tt | 6.59 ps at N = 20: vco xmin 3.78, xmsv 3.22, xmsn 2.82, xmsp 1.79, xmpd 1.66 | 3.44 ps at N = 20: vco xmin 2.43, xmip 1.40, xmnv 1.06, xrn 1.05, xmsv 0.85 |
| ss | 6.87 ps at N = 19: vco xmsv 3.62, xmin 3.35, xmsn 3.22, xmsp 1.90, xmip 1.61 | 5.27 ps at N = 19: vco xmin 3.90, xmip 2.21, xrn 1.78, xmnv 1.61, filter R 0.88 |
| ff | 5.57 ps at N = 17: vco xmin 3.07, xmpd 2.48, xrf 1.87, xmsn 1.81, xmsp 1.79 | 2.25 ps at N = 20: vco xmin 1.46, xmip 0.84, xmsv 0.78, xmnv 0.66, filter R 0.63 |
| ss_cold | 11.57 ps at N = 21: vco xmin 7.29, xmpd 4.90, xmsn 4.60, xmsp 3.28, xmsv 3.06 | 3.32 ps at N = 21: vco xmin 2.32, xmip 1.23, xmnv 1.20, xrn 1.02, filter R 0.81 |
| ff_hot | not run | 3.11 ps at N = 21: vco xmin 2.07, xmip 1.43, xmsv 0.92, xrn 0.91, xmnv 0.85 |

The goal of 6 ps at every corner is met at the five (5.27 ps at ss, the worst). The bias block's
sources (xmpd, xmsp, xmsn) are gone with it; the ring's inverter devices (MIN, MIP at the minimum
length) lead everywhere, then the control devices and the fixed resistor, and at the slow and
cold corners the filter resistor's 4kTR (its R is larger there: code 6 of the trim).

## Model bench: the loop at the lock points (filter unchanged)

| corner | lock points | crossover MHz | phase margin deg | Kvco / f at the lock points %/V | lock time us |
|---|---|---|---|---|---|
| tt before | 102 | 1.307..4.500 (12 outside 1..4) | 52.2..62.3 | 21.7..64.9 (2.99x) | 11.47 |
| tt after | 48 | 1.160..2.138 (none outside) | 59.4..62.4 | 22.2..29.3 (1.32x) | 12.67 |
| ss_cold before | 56 | 0.827..3.182 (4 outside) | 57.9..63.6 | 13.8..58.0 (4.20x) | 16.75 |
| ss_cold after | 45 | 1.091..2.147 (none outside) | 61.8..63.8 | 27.8..38.3 (1.38x) | 11.91 |

The crossover's spread at one corner fell from 3.4x and 3.8x to 1.8x and 2.0x; what remains comes
from the pump's gain (23..49 uA over the lock voltages) and the filter, which this cell does not
set. ss_cold's model assertions: 1 before, 0 after. Fewer lock points: each band now covers a
narrower range. ss, ff and ff_hot were not run with the model bench here.

## The loop bench
`signoff sim signoff/metxpll.toml loop --corner tt` (pll_core on transistors, pll_pfdcp extracted,
N = 19, the searched band), after, started from its EN-high operating point (design note on the
band bank's off plates tied):

| figure | before (the last sign-off run's figures on the project's front page; loop started by EN from zero node voltages) | after (operating-point start) |
|---|---|---|
| band, lock voltage | not quoted there | band 12, 0.860 V, Kvco 264.6 MHz/V (27.9 %/V), Icp 49.2 uA |
| vco_scale (the loop's oscillator over its tuning points) | 0.993 with the operating-point start and floating plates (earlier note) | 0.99993 |
| locked, last-50-cycle spread | 1, 2.14 ps | 1, 17.35 ps |
| settle_us | 0.54 | 1.08 |
| spur, duty | -62.0 dBc, 49.69 % | -62.35 dBc, 49.58 % |
| power in lock, total / oscillator | 1.42 / 0.495 mW | 1.471 / 0.546 mW |
| model against transistors (2 ns step) | 4.16 % | 0.60 % |
| cpu_s | 11.2 CPU-minutes | 752.7 s (12.5 CPU-minutes, machine shared) |

It locks, and the oscillator's power in the loop rose by 0.051 mW (the total stays under 1.6 mW).
The spread over the last 50 cycles is the step's slow tail, not noise: the phase error falls from
-21 ps at cycle 50 to -2.6 ps at cycle 99, with the model within 4 ps all the way (the lower loop
gain at this lock point, Kvco / f 27.9 %/V, puts the crossover near 1.6 MHz, and the filter's zero
sets the tail). It stays inside the 20 ps band at tt with 2.65 ps to spare; the other corners were
not run here, and the filter's resistor trim, which sets the loop gain with Kvco / f, decides how
fast the tail goes. That trim (another change to pll_lpf) is not part of this design.
