# The static phase error over the mismatch run at the slow corners

Block: pll_pfdcp (analog/pll_pfdcp.spice, layout/pll_pfdcp.py), always as its extraction
(capacitance only) into pll_lpf's schematic. Benches: pfdcp (the rows static_phase_error,
static_phase_error_corners and the project's static_phase_error_slow), pfdsign
(detector_sign_span), model (loop_bandwidth, phase_margin and the rest).

## Seen

- The specification's row static_phase_error runs its 30 fixed-seed mismatch samples at tt only,
  and static_phase_error_corners runs nominal devices at the other corners: both passed (123.89
  and 124.24 ps). The project's row static_phase_error_slow, the same 30 samples at ss_rc_low and
  ss_cold at 0.3, 0.9 and 1.5 V (`signoff sim signoff/metxpll.toml pfdcp --corner
  ss_rc_low,ss_cold` on the drawing before this one, with the bench's grid carried past +-200 ps):
  | corner | vc | worst | samples past 150 ps | sigma |
  |---|---|---|---|---|
  | ss_cold (ss, 1.71 V, -40 C) | 1.5 V | 215.88 ps | 4 of 30 | 48.6 ps |
  | ss_rc_low (ss, 1.71 V, 85 C) | 0.3 V | 196.06 ps | 13 of 30 | 36.7 ps |
  Nominal devices sat at +120.6 ps (ss, -40 C, 1.5 V) and -122.1 ps (ss, 85 C, 0.3 V).
- The bench stopped with an error where a sample's zero lay past +-200 ps: it now carries its grid
  on to +-1000 ps on the side the charge's sign points to (benches/pfdcp.py, tests).

## Cause

Scratch runs of the pfdcp bench's deck on the extraction, none committed: each device's threshold
moved by one standard deviation of the kit's mismatch at a time (`alter` of its delvto; the
nfet_01v8's sigma is 3.356 mV um / sqrt(W L) times the model's small-geometry factors, 55 mV at
0.42/0.15, the pfet_01v8's 5.856 mV um / sqrt(W L), 23 mV); the pump's four gates driven by ideal
ramps in place of the detector; device sizes edited in the extracted netlist.

- The zero is the residue of the reset overlap over the gain of the side it falls on. At the ends
  of the control range one side is weak: up at 1.5 V (S3 has VDD - VCTRL = 0.21 V across it:
  10 to 12 uA at ss), down at 0.3 V (about 20 uA). The residue was large there for three reasons:
  1. S1 let go slowly (UP's pfet 0.42/0.3: 200 to 240 ps after S3 turned on at ss). While S1 held
     A, S4 pumped down as a conventional pump against S3's current, a residue of (G_up - G_dn) x
     that time: -3.7 fC at ss, -40 C, 1.5 V against -1.3 fC with a fast S1.
  2. The down side's pass gate (qbD through a pass gate into DN's inverter) passed qbD's edges at
     mid-rail, where thresholds rule its delay: 102 ps at ss, 85 C and 156 ps at -40 C, against
     150 and 141 ps for the up side's aU inverter. S4 turned off 88 ps before S3 at 85 C and 15 ps
     at -40 C, and the 0.3 V zero moved by some 120 ps between the ends of temperature. A pass gate
     three times as strong (1.0 / 3.0 um) left that shift unchanged (121 ps).
  3. The floating plates' common mode in the overlap: with S4 the stronger switch at 1.5 V the
     plates rise by about 0.37 V until S3's current matches S4's, and some 6 fF on them (2.3 fF of
     it the bottom plate to the substrate, 1.2 fF B's wiring to VSS, the junctions and overlaps)
     is charged from VCTRL: with ideal, simultaneous 40 ps gate ramps the zeros were +10 to +33 ps
     at 0.3 V and +117 to +177 ps at 1.5 V. Slow turn-off ramps, simultaneous, pulled the 1.5 V
     zero in (300 ps ramps: +90 to +102 ps; 500 ps: +73 to +88 ps), since a switch turns off
     where its gate crosses its plate's voltage plus a threshold and the raised plates make S4
     turn off first and S3 last the higher VCTRL is.
- The spread: minimum-size drivers in the timing paths at 55 mV, each moving the zero by one
  standard deviation (ss, 85 C, 0.3 V): S4 -19.5 ps, the pass gate's nfet -13.4, UPB's nfet +10.5,
  the flops' NC and NY (0.84/0.15, 24 mV) -8.7 to +6.4 ps, 33 ps in root sum of squares.

## Fix

- The down side a chain of inverters like the up side's, no pass gate: aD = INV(qbD), tD =
  INV(aD), DN = INV(tD), DNB = INV(DN); the zeros at -40 and 85 C now lie within 1 to 20 ps of
  each other at each corner and control voltage.
- UPB's pull-down 1.68/0.18 (from the minimum), the flops' NC and NY 1.68/0.15: their thresholds
  move the zero by under 4 ps a standard deviation.
- Slow turn-off on both sides: UPB's pull-up 0.42/0.5, DN's pull-down two nfets 0.42/0.4 in
  series; DN's pull-up 1.8/0.15 for a fast rise.
- S1's release through UP's pfet 0.42/0.15 and S3's late turn-off: the zero at 1.5 V sits nearer
  the steep side of Q(d), and the pump gain there is held (below).
- The reset loop faster, so that the pulse ends early enough in a period for Cp to recharge before
  the next edge: the OAI21's pull-up two series stacks of 1.68/0.15 side by side, PQ 2.52/0.15
  (two fingers); aU's pfet 0.70/0.15 centres the zeros between the two ends of the control range.
- The drawing follows (layout/pll_pfdcp.py): 40.02 um x 14.64 um, 586.0 um^2.

## What it cost, and what was tried on the way

- With every hold switch fast (UP's pfet 1.26/0.15) the zeros were small (-32 to +80 ps
  nominal), but Q(d) dipped at its kink (20 uA at ss, 0.9 V, against 25 and 37 uA on either side)
  and the model bench's pump gain fell to 11.8 to 25 uA at ss_rc_low: loop_bandwidth 0.627 MHz and
  phase_margin 39.32 deg there, 43 and 12 readings out (`signoff sim signoff/metxpll.toml model`,
  five corners). UP's pfet at 0.42/0.15 and UPB's slower rise brought the gain back near the top
  of the control range.
- The model bench read the pump gain between 1.2 and 1.5 V as a straight line; the gain falls
  faster than that there (the zero moves onto the weak up side), so the bench now measures it at
  1.35 and 1.45 V too (benches/model.py, its pump_gain tables).
- UPB's slow rise made the detector pump the wrong way at a phase error of 18 ns (-1.65 fC at ss,
  1.5 V: S2 came back while S3 was still on, with Cp still low from the saturated transfer, and
  S3 then drew from VCTRL): pfdsign's detector_sign_span 17 ns at ss_rc_low and ss_cold. The
  faster reset loop gives Cp the time to recharge: 18 ns at every corner.

## Result

`signoff sim signoff/metxpll.toml pfdcp pfdsign divhold --corner ss_rc_low,ss_cold,tt,ff_rc_high,ff_hot`
and `signoff sim signoff/metxpll.toml model --corner tt,ss_rc_low,ff_rc_high,ss_cold,ff_hot`,
the drawn block's extraction:

| row | before | now | limit |
|---|---|---|---|
| static_phase_error_slow (ss_rc_low, ss_cold, 30 samples) | 215.88 ps | 86.49 ps (ss_cold, 1.5 V) | at most 150 |
| static_phase_error (tt, 30 samples) | 123.89 ps | 55.43 ps (0.3 V) | at most 150 |
| static_phase_error_corners (nominal, -40 and 85 C) | 124.24 ps | 59.44 ps | at most 150 |
| detector_sign_span | 18 ns | 18 ns | at least 18 |
| loop_bandwidth (model) | 1.030..3.848 MHz | 1.109..3.773 MHz | 1..4 |
| phase_margin (model) | 47.22 deg | 47.43 deg | at least 45 |
| jitter (model, an estimate) | 4.90 ps | 4.58 ps | at most 15 |
| lock_time (model) | 18.43 us | 18.43 us | at most 20 |

What is left of the spread is mostly the switches' own: S4 moves the zero by 12 to 18 ps a
standard deviation of its threshold and S3 by 3 to 6 ps (scratch runs as above, on the drawings
of the design search), and they must stay at the minimum size.
