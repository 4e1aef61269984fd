# DTC: memory of the code before with bottom-plate switches

Cell: pll_dtc (analog/pll_dtc.spice). Figures are from the schematic, tt (1.8 V, 25 C), scratch
decks on the sign-off tool's corner header: pll_dtc into pll_pfdcp, REF through 1 kohm with 150 ps
edges, the code stepped every two reference cycles.

## Symptom
The first draft switched each unit capacitor's bottom plate: the MIM capacitor from the ramp node R
to a node K, and an nfet from K to VSS gated by the code bit. The delay of a code depended on the
code before it: code 64 gave 2550.7 ps after code 2 and 2586.3 ps after code 63 (36 ps, more than
one step), and the two cycles of one code differed by up to 1.25 ps.

## Cause
An off bit left K floating. The gate's fall that turns a switch off pulls K below VSS through the
gate-drain overlap; K then sits on the switch's junction and its channel (gate 0 V, source K below
it) pulls it back slowly, over many reference cycles. While it recovers, K's starting level sets
how much of the capacitor's charge R supplies on the next ramp (the off capacitor in series with
K's nonlinear junction), so the delay remembers the codes before.

## Fix
Top-plate switching: each unit capacitor from its own node K to VSS, joined to R by a transmission
gate (nfet and pfet, gates from the bit's two buffer stages). An off unit is cut from R on both
sides of the swing, and K holds the level R had when it turned off (the code changes 0.5 ns after
REF's fall, while N1 resets R), so no off unit loads R. Code 64 then gave 3039.8 ps after code 2
and after code 63 alike, and the two cycles of one code agreed within 0.03 ps at the default
tolerance. The cost: every transmission gate's R-side junctions stay on R (part of t0).
