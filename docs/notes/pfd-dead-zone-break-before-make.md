# Phase detector: break-before-make margins make a dead zone in the charge-transfer pump

Cell: pll_pfd (analog/pll_pfd.spice) driving pll_cp into pll_lpf. Figures are from the schematic,
tt, 1.8 V, 25 C, vc = 0.9 V, pfdcp bench deck (REF and FB through 1 kohm, 150 ps edges) unless
said otherwise.

## Symptom
The first draft of pll_pfd made each pump gate pair from the flip-flop output qb and a copy of it
delayed by two inverters (UP = OR, UPB = NAND-type, and the mirror on the down side), with
about 100 ps between the "wide" edge (S1 or S2 off) and the "narrow" edge (S3 or S4 on) of each
side. The pfdcp bench gave spe_ps = 117.4 and gain_up_ua = -0.79, gain_dn_ua = -1.58: the
gains, read at +-100 ps, were near zero and of the wrong sign. A direct sweep of the offset
showed the net charge flat (-0.1 to -0.2 fC) from 0 to about +100 ps, then rising at about 25 uA;
the bench's zero was the edge of that flat region.

## Cause
The pump moves charge up only while S3 is on and S2 still holds plate B at VSS, and down only
while S4 is on and S1 still holds plate A at VDD. With the detector's break-before-make, the
lagging side's supply switch (S2 on a late FB) turns off at t_FB + t_wide, while the leading
side's transfer switch (S3) turns on at t_REF + t_narrow. For offsets below t_narrow - t_wide
(the break-before-make margin) S3 finds B already floating, so almost nothing is transferred:
a dead zone as wide as the margin on each side. Inside it the floating plate is pushed past a
rail (B to -0.18 V, A to 2.0 V in the traced cycles) and some charge goes into the junctions, so
the net charge there is not even monotonic in the offset (it fell by about 0.2 fC from -12 to
+25 ps in a later version).

A second draft (cross-coupled NAND pair per side, pass gates on the up outputs to match the
down side's inverters) showed the other half of the problem: UP, driven through a pass gate, rose
in about 100 ps, so S4 (DN, driven by an inverter) turned on while S1 was still partly on. The
down transfer ran for about 30 ps with nothing on the up side, -1.2 fC a cycle at zero offset.

## Fix
Small and equal margins with sharp edges at the pump gates:
- one cross-coupled NAND pair per side (w = NAND(qb, n), n = NAND(qi, w)), which orders the wide
  and the narrow edge by construction; the size of the feedback NAND's nfets sets the margin;
- inverters drive all four pump gates;
- the one-stage parity difference between the up outputs (two inverters after the pair) and the
  down outputs (one) is taken up by a pass gate on an internal node (qb of the down flip-flop
  into its pair), not at a pump gate;
- the falls of DN and UPB (S4 and S3 off) are matched too: with DN falling 16 to 28 ps first,
  plate B was left floating above VSS while S3 still conducted, and the static phase error at tt
  was -57 / -36 / -31 ps at 0.3 / 0.9 / 1.5 V; with DN's nfet cut from 1.0 to 0.42 um (5 to 8 ps
  apart) it was -34 / +30 / +35 ps.

The margin trades the dead zone against the break-before-make itself. With 2.0 um feedback
nfets the margins were 10 to 15 ps at the 50 % points (tt/ss/ff) and the bench gave the figures
just above, but S1 and S3 (S2 and S4) both had their gate drive past 0.45 V for 2 to 9 ps. The
cell first kept 1.5 um: margins 18 to 26 ps, no overlap past 0.45 V at any corner, and static phase
error 42.5 / 38.1 / 42.9 ps at tt (0.3 / 0.9 / 1.5 V), at most 56.5 ps over ss, ff, -40 and 85 C,
and at most 55.9 ps over five mismatch seeds, one rising zero crossing in every run. What stays
of the error is the dead zone's edge plus the pump's own residue (a few tenths of a fC a cycle,
from the plates' parasitic capacitance while both transfer switches are on) over the gain. The
bench was changed to follow the worst rising zero crossing if a round ever finds several.

## Then: the dead zone slowed the loop
With the 1.5 um pair the whole loop (loop bench, schematic, 120 reference cycles) locked at tt but
not at ff: the phase error crept up to zero from below with almost no restoring force, then
jumped to its lock point at +55 ps, and the last 50 cycles were 35.5 ps wide (limit 20 ps). With
the 2.0 um pair (margins 10 to 15 ps, a weak overlap of 2 to 9 ps past 0.45 V, the same on both
sides) the same ff run locked, 8.0 ps wide, and tt stayed locked (9.8 ps). The cell now has the
2.0 um pair: tt static phase error 33.7 / 29.9 / 34.9 ps (0.3 / 0.9 / 1.5 V, pfdcp bench, scratch tt
header).
