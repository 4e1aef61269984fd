# DTC: the slow corner bends the delay through minimum transmission gates

Cell: pll_dtc (analog/pll_dtc.spice). Figures are from the schematic: the DTC bench at ss (1.71 V,
85 C; `signoff sim signoff/metxpll.toml dtc --corner ss`, all 128 codes, cell with 0.42 um
transmission gates and the 2.52/1.26 threshold inverter) and scratch decks of five codes (0, 32,
64, 96, 127) on the sign-off tool's corner headers.

## Symptom
At ss the table's INL reached 1.356 LSB (64.2 ps against a 47.4 ps step), nearly all of it smooth
(a cubic fit's largest value 64.2 ps, the rest 4.5 ps), while DNL stayed within 0.155 LSB. At tt
and ff the same cell bent by 5 ps or less.

## Cause
Not the reset: a 4 um reset nfet (N1) in place of 1 um gave the same bend (-64.5 ps at code 64
against the endpoint line with either; only t0 moved, 936 to 988 ps). The ramp to VDD / 2 itself
was no longer linear in the code (its increments per 32 codes 1400, 1485, 1531, 1494 ps), so the
capacitors did not follow R: each unit's transmission gate carries its charge through the nfet
over the lower half of the ramp, where the pfet is still off, and a minimum nfet at ss and 85 C
(high threshold, little overdrive as R rises) lagged R by an amount that changes with the ramp's
speed, which the code sets. A wider pfet (1.26 um) changed nothing (-67.4 ps at code 64); a wider
nfet did.

## Fix
Transmission gates of 0.84 um nfet and pfet: -4.8 / -1.4 / +13.7 ps at codes 32 / 64 / 96 at ss,
+6.1 / +6.4 / +0.7 ps at ff and +11.1 / +6.9 / +5.3 ps at tt (scratch, five codes). The cost is
C0: every gate's R-side junctions stay on R, so t0 rose (1061 ps at tt, from 712) and the range
with it (5.0 ns at tt, 3.4 ns at ff). The DTC bench's tables at the corners are in the cell's
header.

## What was left at ss, and why
The DTC bench on the 0.84 um gates (one cycle a code, 0..127) still gave an INL whose smooth part
(a cubic fit) was 22.3 ps at ss against 7.6 ps at tt and ff. In that run each code followed the
one below it by one cycle, and the ramp's reset (N1 of 1.0 um) did not bring R back to VSS within
REF's low half at ss (design note on the ramp's reset): the residue grows with the code's
capacitance, so it bent the table as a smooth function of the code. With N1 of 2.5 um (commit
d264427) the same bench gave 4.47 ps at ss (`signoff sim signoff/metxpll.toml dtc --corner tt,ss
-j 2 --out build/dtc2`; |INL| 5.89 ps, 0.105 LSB) and 7.66 ps at tt (unchanged: there the reset
had finished).
