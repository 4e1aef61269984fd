# The drawn oscillator: what the first drawings got wrong

Block: pll_vco (layout/pll_vco.py). Checks: `signoff run signoff/pll_vco.toml --only drc,lvs`,
`signoff extract signoff/pll_vco.toml pll_vco` (capacitance only), and the ring bench on the
extraction, `signoff sim signoff/pll_vco.toml ring --corner tt,ss,ff,ss_cold,ff_hot`. Wiring
figures below are the extraction's capacitance from a net to every other net (coupling counted on
both nets), summed by a scratch script over build/extracted/pll_vco.spice (not kept). Each drawing was
DRC and LVS clean in its run.

## Drawing 1: stages in slices, the ring nodes on full-width tracks (coverage missed)
- Drawn: the cell as three slices side by side, each holding its stage's pull-up, pull-down and
  starvers and its node's switches and capacitors (the band bank in one row above the channels),
  the output stage after them; for equal wiring, each ring node had a track in each channel
  running the whole 36 um of the three slices. 41.7 x 26.0 um.
- Seen: ring bench at tt: coverage margin -13.221 % (band_coverage asks 0), f(code 0, 1.5 V)
  954.6 MHz against the schematic's 2206 (0.43 of it), f(code 31, 0.3 V) 347.8 MHz against 457,
  overlap 78.667 %. Wiring on the ring nodes: A 22.3, B 27.8, C 25.1 fF (the schematic's estimate
  was 2 fF); 7.9 fF of it between A and B and as much between B and C (two 36 um tracks side by
  side in each channel), and 5.6 to 9.2 fF on each bottom plate's net, whose parasitic loads its
  node whenever its bit is low (the tie pfet MBT shorts the plate to the node), so in the fastest
  band all eight load the ring.
- Cause: the floorplan spread the ring over the bank's width: every node wire as long as the cell,
  the nodes' tracks adjacent over their whole length, and each bottom plate's net a track of up to
  9 um from its capacitor's tab to its switches.

## Drawing 2: the ring's core compact, a capacitor column over each node's switches (coverage
## missed at ss and ss_cold)
- Drawn: the three stages side by side (MIP1..3 over MIN1..3), A's switches left of them, the
  output stage and C's and B's switches right; each tie pfet MBT right above its switch MBS with
  one met2 riser from the switch's drain through the tie's to the capacitor's tab; each node's
  capacitors stacked in a column above its switches (2.3 um apart so that a plate's tab keeps
  1.34 um from the capacitor below, Magic's capm.11); the starvers left, the resistors standing
  under them. In each channel the three node tracks are made as long as the longest (15.6 um in
  the top channel, 5.2 um in the bottom one). 36.9 x 42.8 um.
- Seen: wiring A 13.2, B 15.5, C 13.6 fF (B 2.8 fF to C and 2.0 to A), the bottom plates' nets
  6.0 to 7.2 fF. Ring bench, five corners: coverage margin 12.083 / -4.472 / 13.102 / -5.311 /
  8.399 % (tt / ss / ff / ss_cold / ff_hot), overlap 71.358 / 64.794 / 76.234 / 80.926 /
  59.925 %. f(code 0, 1.5 V) 1363 / 1051 / 1787 / 1042 / 1729 MHz, 0.60 to 0.62 of the schematic's;
  f(code 31, 0.3 V) 399 / 293 / 548 / 251 / 603 MHz, 0.85 to 0.88.
- Cause: the extraction slows the fastest band (no capacitor in, the wiring a large part of each
  node's load) far more than the slowest (the MIMs dominate): the range's top fell under 1100 MHz
  at the slow corners while its bottom stayed well under 800 MHz at the fast ones.
- Fix: more pull-down current in every band, which the range's bottom can afford: the window is
  f(code 0, 1.5 V) at ss_cold over 1100 MHz (a speed-up of 1.056 at least) and f(code 31, 0.3 V)
  at ff_hot under 800 MHz (1.33 at most).

## Drawing 3: the starvers 1.25 times stronger (met, thin at the slow corners)
- Changed (schematic and drawing): XRN 0.35 x 2.65 -> 2.12 um, MNV 0.58 -> 0.73 um, MSV 0.47 ->
  0.59 um (the three parts of the pull-down current in the same ratio, so that the tuning shape
  stays).
- Seen: coverage margin 11.015 / 4.385 / 13.788 / 3.798 / 9.558 %, overlap 71.617 / 65.336 /
  76.665 / 80.992 / 60.207 %; f(code 0, 1.5 V) 1487 / 1148 / 1955 / 1142 / 1865 MHz, f(code 31,
  0.3 V) 436 / 320 / 600 / 275 / 655 MHz. Both rows met at the five corners, but N = 22 at
  ss_cold then locks within 4 % of the fastest band's top.
- Fix: once more, to centre the window: XRN 1.85 um, MNV 0.84 um, MSV 0.68 um (below).

## Drawing 4: the starvers 1.44 times the schematic's first sizes (N = 22 not reached from the preset)
- Changed: XRN 1.85 um, MNV 0.84/0.5, MSV 0.68/0.5 (MIN, MIP, the bank and the drawing's
  floorplan as in drawing 2). 36.92 x 42.37 um, 1564 um^2.
- Seen: coverage margin 11.292 / 9.845 / 14.954 / 10.819 / 10.294 %, overlap 71.936 / 65.540 /
  77.088 / 81.402 / 60.373 % (tt / ss / ff / ss_cold / ff_hot); f(code 0, 1.5 V) 1570 / 1208 /
  2068 / 1219 / 1948 MHz, f(code 31, 0.3 V) 461 / 338 / 633 / 292 / 687 MHz; Kvco / f inside a
  band 1.41 (ff_hot) .. 1.75 (ss_cold) times over 0.3..1.5 V (the schematic's first cell, with its
  estimated wire loads: 1.36..1.48). The schematic with these sizes and no wire loads runs at
  2903 / 2230 / 3929 / 2318 / 3589 MHz at the top and fails band_coverage at ff_hot (its slowest
  band 839 MHz at 0.3 V): only the extraction is the product, and every bench simulates it.
- Wiring as in drawing 2 (the same floorplan): A 13.2, B 15.5, C 13.6 fF. B is the middle track in
  both channels, so it couples to both other nodes (2.0 and 2.8 fF); equal track lengths do not
  make that equal. Left as it is: the ring's frequency is the three stages' mean delay, and the
  output stage (on B) sits on the node with the most wiring anyway.
- Seen next, in the model bench on this drawing (`signoff sim signoff/metxpll.toml model --corner
  tt,ss,ff,ss_cold,ff_hot`): at ss and ss_cold the cold start failed, "N = 22: the search at VPRE
  ends in a calibration failure". The logic searches the bands with VCTRL held at the preset VPRE
  (0.845 V at ss, 0.834 V at ss_cold), and there the fastest band ran at 1055 and 988 MHz
  (interpolated on the ring bench's 0.05 V points), 4 and 10 % under N = 22's 1100 MHz, while at
  ff_hot the slowest band at VPRE (0.948 V) ran at 772 MHz, under 800: the bands at VPRE spanned
  2.29 (ff_hot) .. 2.83 (ss_cold) times, where the two ends across the corners need 1100 / 988 and
  800 / 772, 1.375 times together beyond what this bank gave. (On the schematic the same bands at
  VPRE spanned 3.39..4.59 times.)
- Cause: the drawing slows the fastest band by 0.53..0.55 and the slowest only by 0.81..0.86, so the
  bank's range shrinks, and no speed-up of the ring alone puts both ends of the bands at VPRE
  around the targets.
- Fix: a larger bank and a faster ring together: the bank's unit 1.725 -> 1.965 um (1.30 times the
  capacitance), the starvers 1.17 times stronger again (XRN 1.58 um, MNV 0.98/0.5, MSV 0.80/0.5).

## Drawing 5: the bank 1.3 times larger, the starvers 1.17 times stronger
- Changed: MIM sides 1.965, 2.78, 3.93, 4.395 and 4.815 um; XRN 1.58 um, MNV 0.98 um, MSV 0.80 um;
  the gap between C's and B's switches 2.4 -> 2.8 um, so that their capacitor columns keep 1.5 um
  apart (Magic capm.11 and KLayout capm.2b failed at 2.4 um with the larger plates). 37.32 x 43.05
  um.
- Seen: coverage margin 11.839 / 10.668 / 15.255 / 16.662 / 8.713 %, overlap 71.068 / 63.866 /
  76.508 / 81.351 / 58.278 %; at VPRE (the ring bench's points interpolated, the logic's search
  replayed by loop.release_points): the fastest band 1097 MHz at ss and 1044 at ss_cold, still
  under 1100, so N = 22 at ss and N = 21 and 22 at ss_cold end in the calibration failure; the
  slowest band at ff_hot 737 MHz.
- Cause: the larger plates' wiring (the bottom plates' nets load the ring in the fastest band)
  took most of the starvers' gain at the top: 4 to 6 % faster there for 17 % more current.
- Fix: the starvers 1.25 times stronger again (XRN 1.26 um, MNV 1.22/0.5, MSV 1.0/0.5): the bands
  at VPRE then needed about 9 % more at the top, with the slowest band at ff_hot 8 % under 800 MHz
  to spend.

## Drawing 6: the starvers 1.25 times stronger again (the cell as drawn)
- Changed: XRN 0.35 x 1.26 um, MNV 1.22/0.5, MSV 1.0/0.5; the bank and floorplan as drawing 5.
- Seen: coverage margin 10.711 / 11.589 / 15.989 / 18.075 / 9.785 %, overlap 70.796 / 63.489 /
  76.348 / 81.139 / 58.138 % (tt / ss / ff / ss_cold / ff_hot); f(code 0, 1.5 V) 1755 / 1345 /
  2313 / 1388 / 2137 MHz, f(code 31, 0.3 V) 475 / 347 / 653 / 305 / 700 MHz. At VPRE (replayed as
  above) every N from 16 to 22 releases at every corner: the fastest band 1179 MHz at ss and 1139
  at ss_cold, the slowest 788 at ff and 791 at ff_hot; the largest frequency error the search
  leaves is -4.74 % (tt, N = 19, band 12: the step from band 11 to 12 takes B0 and B1 out, 3 units
  on A and B, and puts B2 in, 4 units on C, and is 9 % at tt where the others are 2 to 5 %), the
  others within +-2.9 %.
- The cost: Kvco / f inside a band now spans 1.56 (ff_hot) .. 2.39 (ss_cold) times over 0.3..1.5 V
  (1.41..1.75 on drawing 4): with more current in the standard nfet MSV its square-law gain at the
  top of the range weighs more. The model bench on this drawing at the five corners
  (`signoff sim signoff/metxpll.toml model --corner tt,ss,ff,ss_cold,ff_hot`, the trim constants
  derived on drawing 4): every row met, crossover 1.276..3.809 MHz (3.809 at ss_cold, the corner
  of the widest in-band spread), phase margin at least 47.13 deg (ff_hot), jitter 2.283..4.348 ps,
  cold start to lock 17.43..18.81 us.
- In the sign-off run (`.ci/run` on a clean clone of b30d1ac, the trim constants of
  logic/pll_ctrl_trim.sv as derived on drawing 4 with TH3 set by hand, its header): the ring
  bench's figures as above in both configurations (SIGNOFF PASS for pll_vco); every metxpll row
  met at the five corners but the ten fractional rows (not built); the loop from the preset locked
  at every corner's worst N (N = 19 at tt, -4.61 % at the release, 1.14 us to lock, 0.93 ps of
  spread), the model's least phase margin 47.128 deg (ff_hot) and largest crossover 3.8095 MHz
  (ss_cold), jitter at most 4.348 ps (ss), cold start at most 18.81 us (ss_cold, N = 22).
