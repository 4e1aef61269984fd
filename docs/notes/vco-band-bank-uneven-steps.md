# Oscillator: the band bank's uneven steps

Cell: pll_vco (analog/pll_vco.spice, drawn by layout/pll_vco.py), extracted (capacitance only).
"Ring bench" is `signoff sim signoff/pll_vco.toml ring --corner tt,ss,ff,ss_cold,ff_hot -j 4 --out
/tmp/bank/ringN` on the working tree of the drawing named; its kf.csv holds every band at 0.05 V
steps over 0.3..1.5 V, read here at 0.3 V and at the preset VPRE (0.8917 / 0.8446 / 0.9378 /
0.8344 / 0.9475 V at tt / ss / ff / ss_cold / ff_hot, the model bench's figures in the datasheet;
each band's frequency there interpolated in ln f between its two neighbouring 0.05 V points). A
step is f(k + 1) / f(k) - 1; "the ratio" of two adjacent steps is the larger over the smaller.
The release error of N is that of the band whose f(VPRE) is nearest N x 50 MHz. "Scratch" runs
are decks made of the ring bench's fine deck and loads with the corner's header, outside the
project.

## Symptom
Before this note the bank was B0 1 unit on A, B1 2 units on B, B2 4 on C, B3 4 on A and 4 on B,
B4 5 on A, 5 on B and 6 on C (unit 1.965 um square). Its steps were uneven at every corner: at
0.3 V, tt, step 11 -> 12 was -9.39 % against -2.72 and -2.55 % beside it (ratio 3.68), 3 -> 4
-5.36 % against -4.23 and -4.29, 15 -> 16 -4.56 % against -2.48 and -2.48, 27 -> 28 -4.18 %
against -1.57 and -1.50; the ratio of adjacent steps reached 3.39 (ss) to 4.82 (ff_hot), and the
nearest band at VPRE left N = 19 at tt 4.74 % off (full table below).

## Cause
1. A ring node's share of the period depends on the other nodes' loads. A scratch deck added 10 fF
   from A, B or C to VSS at codes 0, 4, 8, 12 and 31 (tt, ss_cold, ff_hot; the table is in the
   cell's header): with the three nodes loaded alike (codes 0, 12, 31) the shares agree within
   9 % (B the lowest, it also drives the output stage) and the period grows by the same ps per fF
   within 6 % from code 0 to 31. A node's share falls as its own load grows and rises with the
   others': at code 4 (4 units on C alone) C's share is 0.70 of A's; at code 8 (4 units on A and on
   B, none on C) 1.39 of A's. So a bit on one or two nodes weighs more or less as other bits come
   and go: B2 (4 units on C) weighed 154 ps at tt with B3 (A and B) out and 212 to 230 ps with B3
   in, and step 11 -> 12, where B3 stays in and B2 comes in, was the largest.
2. Every capacitor's off plate hangs its wiring on its node (the tie shorts the plate to it): 2 to
   4 fF a plate to VSS and to the bit lines' jumpers beside its riser (each bit's jumper stood at
   its switch's VSS lane, 0.6 to 0.8 um from its own riser and from the next switch's: 1.1 fF
   each). A bit's weight is its MIM less that load, and the kit's MIM corners move the MIM's area
   (sw_cap_mim_ca, 2.0 fF/um^2 +- 11 %) and its edge (sw_cap_mim_dw, 0.15 +- 0.095 um) but not the
   wiring: a bit of few capacitors against lower bits of more weighs the most where the MIM is
   low (ff, ff_hot). Step 15 -> 16 (B4, three capacitors, against five below it) was 1.27 times
   its larger neighbour at ss_cold and 2.67 at ff_hot.
3. Found on drawing 2's run (below): an off plate that faces another bit's plate, through the
   riser of the one passing under or beside the other, sees that coupling as load only while the
   other bit is in (its plate then at VSS), so the extracted plate-to-plate capacitance adds a
   term in (b_i xor b_j) to the period: B0's step fell by about 11 % whenever B3 came in.

## What was tried
Scratch runs on the extraction of the drawing before (its MIMs re-sized, moved between nodes or
added with a copy of a like capacitor's extracted wiring; every code at 0.3 V, f from OUT's 3rd to
11th rising crossing; the same deck with the bank unchanged gave f(code 0) 1327.7 against the ring
bench's 1323 MHz at tt and steps within 0.5 % of its):
- Every bit on A and C only, in halves (nine capacitors): worst ratio 2.87 (tt); the range
  f(0) / f(31) fell from 2.85 to 2.37. Not kept.
- B3 and B4 in three equal parts on A, B and C, B0..B2 as before (nine capacitors): worst ratio
  1.44 at tt with B3 trimmed, but B4's step 15 -> 16 went from 0.91 (ss_cold) to 2.21 (ff_hot) of
  its neighbours: the spread of cause 2, which no one size fits.
- The same with each of B4's thirds as two or three parallel MIMs on one switch (more edge, which
  the corners move as they move the small bits'): B4's excess over its place, in % of its weight,
  spread over the corners 7.7 points with one MIM, 2.5 points with three; B2 as two MIMs the
  same way. Kept, with B4 trimmed: worst ratio 1.23 (tt) to 1.50 (ss) in the scratch runs.

## Fix, drawing by drawing (ring bench at the five corners after each; DRC in KLayout and Magic
and LVS clean each time, `signoff run signoff/pll_vco.toml --only lock,drc,lvs,pex`)
1. B3 and B4 in three equal parts on A, B and C (a new capacitor XCB8 with switch XMBS8 and tie
   XMBT8 for B3 on C), B4's parts three MIMs each and B2 two, on one switch each
   (/tmp/bank/ring1): worst ratio 1.80 (ss_cold) .. 2.94 (ff_hot), still at 15 -> 16, and the
   fastest band at VPRE fell to 1081 MHz at ss_cold (1139 before), under the 1100 MHz that N = 22
   needs: the nodes' and plates' wiring to fixed nets rose from 44.4 to 50.3 fF (the new plate,
   the taller columns), with the new switch pair's junctions on top, where the scratch runs' copied
   wiring had said 2 %.
2. The bits' jumpers moved to MEN1's lanes at the cell's left end, far from every riser (B0's
   top track on a line of its own), C's switches reordered so that no riser stands beside another
   bit's jumper, and the MIMs trimmed on the first run (/tmp/bank/ring2): the wiring from the
   plates to the bit lines fell from 11.4 to 6.6 fF, the fastest band at VPRE rose to 1116 MHz at
   ss_cold and 1154 at ss; worst ratio 2.10 .. 2.65, with the trims falling short of the replay's
   1.43 through cause 3; and the smaller MIMs ran the slowest band at VPRE at 832 MHz at ff_hot
   (N = 16 4.05 % off).
3. Each capacitor's plate drawn to the left of its own riser, so that no riser of a capacitor
   above it in the column passes under it (C's column reordered XCB7, XCB8, XCB2 and its switches
   with it), the column's met4 strap carried sideways to the plates it misses; the MIMs trimmed
   on the second run for the plate couplings that remain (1.03..1.06 fF between B3's plate and
   B0's, B1's and B2's, 0.78 fF between B3's and B4's on each node: the risers of one column run
   side by side 1.14 um apart) and then all made 1.06 times larger in capacitance, for the slowest
   band at VPRE (/tmp/bank/ring3, four corners; ff_hot stopped for the next drawing): worst
   ratio 1.78 (ss) .. 2.22 (ff), releases within 2.98 %, but the fastest band at VPRE 1095 MHz at
   ss_cold (the larger MIMs and the carried straps, 1.3 fF more on the nodes).
4. The starvers 1.03 times wider (MNV 1.255/0.5, MSV 1.03/0.5, XRN 1.23 um) and the MIMs trimmed
   on the third run (B0 2.095 um, B1 2.92, B2 2 x 2.87, B3 3.28 a node, B4 3 x 2.57 a node)
   (/tmp/bank/ring4): this is the bank as it stands. The replay of this run's periods finds no
   set of MIM sizes that brings the worst ratio under 1.84.

## Drawings 6 and 7, not kept: the fastest band's margin at ss_cold
Why: on drawing 4 the fastest band at VPRE runs at 1103 MHz at ss_cold, 0.24 % over the 1100 MHz
that N = 22 needs. The logic's search fails the calibration when code 0 is still slower than the
target, so a few tenths of a percent of scatter or pull would keep N = 22 from starting at
ss_cold. Aim: at least 1.5 % (1117 MHz), with both rows held, the slowest band at VPRE at ff and
ff_hot at or under 800 MHz with about the margin it has (772 / 774 MHz), and the largest ratio of
adjacent steps about where it is (1.75..1.92).

Sizing: scratch runs on drawing 4's extraction (the starvers' widths, the resistors' length and the
MIMs' sides scaled in the extracted netlist; code 0 at VPRE at ss_cold and code 31 at VPRE at ff
and ff_hot, f from OUT's 4th to 12th rising crossing; the unscaled deck gave code 0 1105 MHz at
ss_cold against the ring bench's 1103): starvers 1.06 / 1.10 / 1.15 times wider ran code 0 at
1128 / 1143 / 1161 MHz at ss_cold, and 1.10 times wider ran code 31 at ff from 773 to 798 MHz;
1.07 times wider with every MIM 1.04 times larger in capacitance, 1131 MHz at ss_cold and 772 MHz
at ff_hot, code 31 at ff 776 / 766 MHz with the MIMs 1.03 / 1.05 times larger. Starver width buys
little at the fastest band (about 2 % for 7 %).

6. The starvers 1.07 times wider (MNV 1.345/0.5, MSV 1.10/0.5, XRN 1.15 um), every MIM 2 % larger
   in side (B0 2.135 um, B1 2.98, B2 2 x 2.925, B3 3.345 a node, B4 3 x 2.62 a node; cell 38.72 x
   51.51 um) (ring bench, /tmp/bank2/ring1; DRC in KLayout and Magic and LVS clean): the fastest
   band at VPRE 1502 / 1159 / 1959 / 1126 / 1905 MHz (tt / ss / ff / ss_cold / ff_hot), 2.35 % over
   N = 22's 1100 at ss_cold; the slowest 534 / 374 / 769 / 353 / 770 MHz; band_coverage 13.4 /
   10.5 / 16.1 / 16.4 / 9.7 %, band_overlap 82.6 / 77.7 / 85.4 / 84.4 / 76.2 %; the largest ratio
   of adjacent steps 1.89 / 1.92 / 1.84 / 1.90 / 1.89 at 0.3 V and 1.80 / 1.80 / 1.81 / 1.78 / 1.87
   at VPRE, at codes 4 and 8 as on drawing 4; releases within 2.24 / 2.21 / 1.04 / 2.35 / 1.05 %;
   Kvco / f 12.5..46.4 %/V, inside a band 1.62..2.62 times. Every row of the ring bench and every
   aim met, but the model bench at ss_cold (`signoff sim signoff/metxpll.toml model --corner
   ss_cold`) missed loop_bandwidth: 0.959 MHz, under its 1 MHz, at band 4 and N = 22, which band 4
   now just reaches at the top of the control range (f(1.5 V) 1102.5 MHz; the model's lock at
   1.477 V, where the pump's charge is least: Icp 19.5 uA, Kvco 188 MHz/V); the same bench on
   drawing 4 gave 1.181 MHz at worst. Symptom: a loop bandwidth under 1 MHz. Cause: the faster
   bands move a band's top edge onto N x 50 MHz at the corner where the pump is weakest near
   1.5 V. Not kept.
7. Drawing 6 with B2's two MIMs 3.02 um (band 4 1 % slower, off N = 22 at ss_cold and ss; cell
   38.72 x 51.70 um) (/tmp/bank2/ring2; DRC and LVS clean): the fastest band at VPRE 1501 / 1159 /
   1958 / 1125 / 1903 MHz, the slowest 531 / 371 / 765 / 350 / 766 MHz, band_coverage 9.9 % and
   band_overlap 77.6 % at worst, releases within 2.29 / 1.43 / 1.00 / 2.28 / 1.07 %; band 4 no longer
   reaches N = 22 at ss and ss_cold, and the model bench at ss_cold met loop_bandwidth (1.244 MHz
   at worst, band 10 at N = 16, lock at 1.428 V). But step 23 -> 24 (B3 in for B2, B1 and B0, B4
   in) fell to -1.27 % at ss_cold, 0.3 V (-1.96 on drawing 6) against -3.34 % before it:
   the largest ratio of adjacent steps 1.94 / 2.14 / 1.67 / 2.63 / 1.67 at 0.3 V and 1.84 / 2.10 /
   1.62 / 2.50 / 1.68 at VPRE, out of the aim. Not kept.
8. The starvers 1.06 times wider (MNV 1.33/0.5, MSV 1.09/0.5, XRN 1.16 um), every MIM 1.5 %
   larger in side (B0 2.125, B1 2.965, B2 2 x 2.915, B3 3.33, B4 3 x 2.61 um; cell 38.72 x 51.45
   um) (/tmp/bank2/ring3, ring bench only): the fastest band at VPRE 1498 / 1157 / 1955 / 1123 /
   1901 MHz, the slowest 536 / 374 / 771 / 353 / 772 MHz, band_coverage 9.8 % and band_overlap
   76.3 % at worst, the largest ratio of adjacent steps 1.86 / 1.90 / 1.85 / 1.86 / 1.92 at 0.3 V
   and 1.77 / 1.79 / 1.80 / 1.74 / 1.87 at VPRE, releases within 2.28 / 2.07 / 1.10 / 2.05 / 1.23 %;
   but band 4 still reaches N = 22 at the top of the control at ss_cold (f(1.5 V) 1101.2 MHz, lock
   near 1.49 V) and at ss (1103.2 MHz), the case that missed loop_bandwidth on drawing 6. The model
   bench was not run on it. Not kept.
The bank stays drawing 4. Left for this aim: a drawing whose fastest band at VPRE clears 1117 MHz
at ss_cold with no band's top edge within a few tenths of a percent above 1100 MHz at ss and
ss_cold (band 4 either 1 % slower at 1.5 V without moving step 23 -> 24, or clear of it), checked
on the ring bench and on the model bench at every corner.

## Before and after
The ring bench's rows on both (band_coverage at least 0 %, band_overlap at least 10 %): coverage
10.7 / 11.6 / 16.0 / 18.1 / 9.8 % before and 12.6 / 10.8 / 15.9 / 16.9 / 9.6 % after, overlap
70.8 / 63.5 / 76.3 / 81.1 / 58.1 % before and 83.1 / 78.2 / 85.8 / 84.9 / 76.6 % after (tt / ss /
ff / ss_cold / ff_hot). The fastest band at VPRE 1179 and 1139 MHz at ss and ss_cold before, 1139
and 1103 after (N = 22 needs 1100); the slowest at ff and ff_hot 788 and 791 before, 772 and 774
after. Kvco / f 12.8..45.1 %/V, inside a band 1.58..2.46 times (12.8..44.4 and 1.56..2.39
before); no band non-monotonic.

Band steps, f(k+1) / f(k) - 1 in %, before (the drawing before this note, /tmp/bank/ring0): at 0.3 V / at the preset VPRE

| step | tt | ss | ff | ss_cold | ff_hot |
|---|---|---|---|---|---|
| 0->1 | -4.19 / -3.99 | -4.69 / -4.44 | -3.61 / -3.44 | -5.65 / -5.43 | -3.06 / -2.91 |
| 1->2 | -4.33 / -4.03 | -4.45 / -4.16 | -4.10 / -3.82 | -5.32 / -5.09 | -3.45 / -3.21 |
| 2->3 | -4.23 / -4.14 | -4.83 / -4.67 | -3.59 / -3.54 | -5.46 / -5.35 | -3.17 / -3.07 |
| 3->4 | -5.36 / -5.37 | -5.62 / -5.71 | -5.25 / -5.21 | -5.17 / -5.33 | -5.41 / -5.35 |
| 4->5 | -4.29 / -4.18 | -4.90 / -4.75 | -3.66 / -3.57 | -5.32 / -5.22 | -3.32 / -3.22 |
| 5->6 | -4.41 / -4.30 | -4.66 / -4.58 | -4.16 / -4.04 | -4.97 / -4.87 | -3.82 / -3.69 |
| 6->7 | -4.30 / -4.20 | -4.98 / -4.88 | -3.63 / -3.50 | -5.09 / -5.05 | -3.37 / -3.31 |
| 7->8 | -3.49 / -3.42 | -3.55 / -3.52 | -3.45 / -3.33 | -3.89 / -3.87 | -3.17 / -2.97 |
| 8->9 | -2.75 / -2.75 | -3.24 / -3.21 | -2.28 / -2.32 | -3.52 / -3.52 | -2.10 / -2.12 |
| 9->10 | -2.50 / -2.37 | -2.46 / -2.37 | -2.43 / -2.28 | -2.93 / -2.80 | -2.21 / -2.09 |
| 10->11 | -2.72 / -2.78 | -3.24 / -3.25 | -2.25 / -2.34 | -3.39 / -3.45 | -2.12 / -2.14 |
| 11->12 | -9.39 / -9.44 | -10.05 / -10.17 | -8.93 / -8.85 | -8.44 / -8.51 | -9.61 / -9.59 |
| 12->13 | -2.55 / -2.55 | -2.96 / -2.98 | -2.10 / -2.16 | -3.10 / -3.11 | -1.99 / -2.05 |
| 13->14 | -2.96 / -2.89 | -3.14 / -3.06 | -2.81 / -2.68 | -3.26 / -3.19 | -2.70 / -2.60 |
| 14->15 | -2.48 / -2.51 | -2.90 / -2.92 | -2.04 / -2.13 | -2.99 / -3.02 | -1.96 / -2.03 |
| 15->16 | -4.56 / -4.65 | -4.38 / -4.46 | -4.85 / -4.85 | -3.79 / -3.84 | -5.23 / -5.24 |
| 16->17 | -2.48 / -2.41 | -2.74 / -2.80 | -2.02 / -2.07 | -2.88 / -2.90 | -1.87 / -1.94 |
| 17->18 | -2.91 / -2.90 | -3.12 / -3.03 | -2.83 / -2.73 | -3.16 / -3.11 | -2.82 / -2.68 |
| 18->19 | -2.35 / -2.40 | -2.74 / -2.75 | -1.94 / -2.04 | -2.79 / -2.81 | -1.86 / -1.96 |
| 19->20 | -2.40 / -2.32 | -2.23 / -2.20 | -2.57 / -2.45 | -2.28 / -2.23 | -2.63 / -2.54 |
| 20->21 | -2.39 / -2.40 | -2.79 / -2.74 | -1.99 / -2.05 | -2.73 / -2.78 | -1.90 / -1.98 |
| 21->22 | -2.89 / -2.84 | -2.91 / -2.96 | -2.76 / -2.69 | -2.98 / -2.91 | -2.81 / -2.70 |
| 22->23 | -2.27 / -2.33 | -2.64 / -2.72 | -1.94 / -2.00 | -2.58 / -2.69 | -1.89 / -1.92 |
| 23->24 | -3.46 / -3.39 | -3.43 / -3.38 | -3.46 / -3.34 | -3.29 / -3.27 | -3.53 / -3.45 |
| 24->25 | -1.59 / -1.66 | -1.92 / -1.94 | -1.30 / -1.39 | -2.00 / -2.03 | -1.21 / -1.30 |
| 25->26 | -2.15 / -2.07 | -2.20 / -2.16 | -2.08 / -1.99 | -2.29 / -2.22 | -2.06 / -1.97 |
| 26->27 | -1.57 / -1.63 | -1.88 / -1.93 | -1.27 / -1.36 | -1.95 / -1.98 | -1.19 / -1.28 |
| 27->28 | -4.18 / -4.16 | -4.07 / -4.12 | -4.24 / -4.17 | -3.61 / -3.64 | -4.57 / -4.53 |
| 28->29 | -1.50 / -1.58 | -1.90 / -1.84 | -1.25 / -1.33 | -1.92 / -1.87 | -1.19 / -1.25 |
| 29->30 | -2.20 / -2.11 | -2.19 / -2.20 | -2.06 / -2.00 | -2.22 / -2.21 | -2.11 / -2.02 |
| 30->31 | -1.47 / -1.52 | -1.73 / -1.73 | -1.22 / -1.26 | -1.78 / -1.80 | -1.11 / -1.15 |
| largest ratio of adjacent steps | 3.68 (12) / 3.70 (12) | 3.39 (12) / 3.41 (12) | 4.25 (12) / 4.09 (12) | 2.73 (12) / 2.73 (12) | 4.82 (12) / 4.69 (12) |

Nearest band at VPRE and its error |f / (N x 50 MHz) - 1|, before (the drawing before this note, /tmp/bank/ring0)

| N | tt | ss | ff | ss_cold | ff_hot |
|---|---|---|---|---|---|
| 16 | 16: -0.49 % | 8: +1.22 % | 30: -0.23 % | 7: -1.92 % | 30: +0.02 % |
| 17 | 14: +0.76 % | 7: -1.25 % | 27: +1.33 % | 5: +2.19 % | 27: +1.92 % |
| 18 | 12: +0.55 % | 6: -1.96 % | 24: +0.38 % | 4: +1.82 % | 25: -0.54 % |
| 19 | 12: -4.74 % | 4: +2.19 % | 22: +0.39 % | 3: +1.90 % | 22: +0.82 % |
| 20 | 11: -0.07 % | 4: -2.92 % | 20: +0.06 % | 2: +2.27 % | 20: +0.42 % |
| 21 | 9: +0.27 % | 3: -1.94 % | 18: -0.28 % | 2: -2.60 % | 18: +0.08 % |
| 22 | 8: -1.58 % | 2: -1.81 % | 16: -0.07 % | 1: -2.04 % | 16: +0.11 % |
| worst | 4.74 % | 2.92 % | 1.33 % | 2.60 % | 1.92 % |
| f(0), f(31) at VPRE, MHz | 1527, 554 | 1179, 393 | 1990, 788 | 1139, 370 | 1945, 791 |


Band steps, f(k+1) / f(k) - 1 in %, after (drawing 4, /tmp/bank/ring4): at 0.3 V / at the preset VPRE

| step | tt | ss | ff | ss_cold | ff_hot |
|---|---|---|---|---|---|
| 0->1 | -5.28 / -5.00 | -5.75 / -5.44 | -4.66 / -4.43 | -6.73 / -6.46 | -3.97 / -3.78 |
| 1->2 | -3.54 / -3.35 | -3.80 / -3.56 | -3.29 / -3.09 | -4.56 / -4.42 | -2.79 / -2.56 |
| 2->3 | -5.28 / -5.12 | -5.88 / -5.70 | -4.61 / -4.48 | -6.52 / -6.35 | -4.14 / -4.01 |
| 3->4 | -3.09 / -3.08 | -3.35 / -3.38 | -2.92 / -2.91 | -3.56 / -3.68 | -2.82 / -2.80 |
| 4->5 | -5.58 / -5.38 | -6.27 / -6.04 | -4.88 / -4.71 | -6.57 / -6.46 | -4.44 / -4.30 |
| 5->6 | -3.37 / -3.35 | -3.55 / -3.57 | -3.15 / -3.12 | -3.99 / -3.90 | -2.88 / -2.79 |
| 6->7 | -5.46 / -5.39 | -6.26 / -6.18 | -4.71 / -4.63 | -6.24 / -6.16 | -4.50 / -4.44 |
| 7->8 | -5.69 / -5.63 | -5.81 / -5.82 | -5.57 / -5.43 | -5.39 / -5.39 | -5.60 / -5.46 |
| 8->9 | -3.52 / -3.53 | -4.12 / -4.08 | -2.98 / -3.00 | -4.19 / -4.22 | -2.92 / -2.91 |
| 9->10 | -3.01 / -2.91 | -3.19 / -3.13 | -2.80 / -2.69 | -3.40 / -3.34 | -2.59 / -2.49 |
| 10->11 | -3.48 / -3.48 | -4.02 / -4.04 | -2.92 / -2.96 | -4.04 / -4.07 | -2.88 / -2.91 |
| 11->12 | -3.14 / -3.09 | -3.23 / -3.17 | -3.11 / -3.03 | -3.40 / -3.40 | -3.00 / -2.93 |
| 12->13 | -3.48 / -3.52 | -4.11 / -4.07 | -2.97 / -3.00 | -3.99 / -3.98 | -2.97 / -2.99 |
| 13->14 | -2.92 / -2.86 | -3.02 / -3.07 | -2.71 / -2.66 | -3.11 / -3.11 | -2.61 / -2.57 |
| 14->15 | -3.42 / -3.44 | -3.97 / -4.02 | -2.89 / -2.92 | -3.83 / -3.83 | -2.97 / -2.94 |
| 15->16 | -3.29 / -3.44 | -3.98 / -4.15 | -2.78 / -2.88 | -2.95 / -3.09 | -3.49 / -3.71 |
| 16->17 | -3.10 / -3.11 | -3.51 / -3.44 | -2.79 / -2.77 | -3.62 / -3.55 | -2.66 / -2.64 |
| 17->18 | -2.50 / -2.42 | -2.52 / -2.55 | -2.35 / -2.28 | -2.62 / -2.67 | -2.23 / -2.19 |
| 18->19 | -3.06 / -3.09 | -3.40 / -3.41 | -2.73 / -2.75 | -3.46 / -3.43 | -2.68 / -2.65 |
| 19->20 | -2.41 / -2.30 | -2.40 / -2.36 | -2.33 / -2.28 | -2.44 / -2.44 | -2.33 / -2.30 |
| 20->21 | -2.96 / -3.09 | -3.36 / -3.39 | -2.75 / -2.76 | -3.37 / -3.39 | -2.71 / -2.69 |
| 21->22 | -2.52 / -2.38 | -2.53 / -2.51 | -2.29 / -2.26 | -2.53 / -2.50 | -2.23 / -2.24 |
| 22->23 | -2.94 / -3.05 | -3.30 / -3.32 | -2.70 / -2.72 | -3.29 / -3.25 | -2.69 / -2.69 |
| 23->24 | -2.17 / -2.20 | -2.19 / -2.17 | -2.25 / -2.21 | -1.93 / -1.96 | -2.41 / -2.39 |
| 24->25 | -2.22 / -2.23 | -2.52 / -2.49 | -1.89 / -1.95 | -2.56 / -2.53 | -1.84 / -1.87 |
| 25->26 | -2.11 / -2.06 | -2.12 / -2.16 | -2.03 / -1.97 | -2.15 / -2.19 | -2.01 / -1.94 |
| 26->27 | -2.19 / -2.19 | -2.43 / -2.46 | -1.83 / -1.93 | -2.44 / -2.45 | -1.80 / -1.88 |
| 27->28 | -2.40 / -2.36 | -2.37 / -2.36 | -2.47 / -2.37 | -2.41 / -2.38 | -2.50 / -2.40 |
| 28->29 | -2.16 / -2.18 | -2.38 / -2.43 | -1.87 / -1.91 | -2.42 / -2.45 | -1.83 / -1.88 |
| 29->30 | -2.06 / -2.03 | -2.15 / -2.11 | -1.98 / -1.94 | -2.13 / -2.07 | -1.99 / -1.95 |
| 30->31 | -2.07 / -2.09 | -2.37 / -2.32 | -1.82 / -1.84 | -2.30 / -2.33 | -1.75 / -1.77 |
| largest ratio of adjacent steps | 1.80 (4) / 1.75 (4) | 1.87 (4) / 1.79 (4) | 1.87 (8) / 1.81 (8) | 1.85 (4) / 1.75 (4) | 1.92 (8) / 1.88 (8) |

Nearest band at VPRE and its error |f / (N x 50 MHz) - 1|, after (drawing 4, /tmp/bank/ring4)

| N | tt | ss | ff | ss_cold | ff_hot |
|---|---|---|---|---|---|
| 16 | 15: +0.76 % | 7: +0.57 % | 29: +0.21 % | 6: -0.09 % | 29: +0.51 % |
| 17 | 13: +1.11 % | 6: +0.89 % | 26: +0.42 % | 5: -2.15 % | 26: +0.68 % |
| 18 | 12: -1.02 % | 5: -1.19 % | 23: +0.90 % | 4: -1.21 % | 24: -1.17 % |
| 19 | 10: +0.25 % | 4: -0.37 % | 21: +0.53 % | 3: -2.83 % | 21: +0.82 % |
| 20 | 8: +1.68 % | 3: -2.04 % | 19: +0.51 % | 2: -1.43 % | 19: +0.74 % |
| 21 | 7: +2.62 % | 2: -1.07 % | 17: +0.72 % | 1: -1.78 % | 17: +0.76 % |
| 22 | 7: -2.05 % | 1: -2.08 % | 16: -1.11 % | 0: +0.24 % | 16: -1.21 % |
| worst | 2.62 % | 2.08 % | 1.11 % | 2.83 % | 1.21 % |
| f(0), f(31) at VPRE, MHz | 1475, 536 | 1139, 375 | 1924, 772 | 1103, 353 | 1875, 774 |


"largest ratio of adjacent steps" gives, in brackets, the code where the two steps meet (12: steps
11 -> 12 and 12 -> 13). After, the largest ratios are where B2 comes in (3 -> 4 against 4 -> 5,
B0's step with B2 in) and where B3 comes in (7 -> 8 against 8 -> 9): B0's weight, on A alone, falls
by 10 to 20 % against B1's and B2's whenever a large bit comes in, through the riser coupling of
cause 3 and the nodes' shares of cause 1.

Commands: the ring bench as above (--out /tmp/bank/ring0 on 7cb99d8, the drawing before; ring1 ..
ring4 on the drawings of this note); `signoff run signoff/pll_vco.toml --only lock,drc,lvs,pex`
after each drawing (DRC in the kit's KLayout deck and in Magic, LVS: 55 devices and 10 ports
match on drawing 1 with each MIM its own schematic instance, 48 on the last, where each
capacitor's parallel MIMs are one instance with m = 2 or 3, as the budget's naming of the extracted
devices by schematic instance needs).

## Left
The goal (every step within 1.5 times its neighbours' at every corner) is not met: 1.75 to 1.92.
The steps' ratio is set by cause 3 with what is left of cause 1: the risers of one node's
capacitors run side by side 1.14 um apart from the switches to the bank, and their coupling makes
each bit's weight depend on the others'. A fifth drawing, not kept: each node's switches 1.4 um
further apart (cell 47.12 um wide), which cut those couplings to about half (B3's plate to B0's,
B1's and B2's 0.51..0.53 fF, to B4's 0.36 fF), with the starvers 1.06 times wider still (MNV
1.33/0.5, MSV 1.09/0.5, XRN 1.16 um) and the MIMs trimmed and 1.04 times larger (B0 2.14, B1 3.05,
B2 2 x 2.99, B3 3.395, B4 3 x 2.67 um). Ring bench (/tmp/bank/ring5): the largest ratio of adjacent
steps 1.52 / 1.62 / 1.62 / 1.53 / 1.72 at 0.3 V and 1.48 / 1.55 / 1.58 / 1.48 / 1.77 at VPRE (tt /
ss / ff / ss_cold / ff_hot), releases within 1.81 / 2.51 / 1.50 / 2.98 / 0.91 %, band_coverage
10.0 % and band_overlap 79.0 % at worst; but the fastest band at VPRE ran at 1101 MHz at ss and
1067 MHz at ss_cold, under N = 22's 1100: the nodes' wiring to fixed nets rose by 2.4 fF and the
plates' by 3.5 fF, and the wider starvers bought about 1 % (every band 3.5 to 4.4 % slower than
drawing 4's at tt, ss_cold and ff), so the ring's drive is not the starvers' alone (MIN 3.4/0.15,
MIP 5.2/0.15 in series). Going that way needs the ring's inverters as well as its starvers
stronger, a bank larger by as much, and the trims again on its ring runs.
