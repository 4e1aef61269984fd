# Phase detector: break-before-make margins make a dead zone in the charge-transfer pump

Cells: pll_pfd (analog/pll_pfd.spice) driving pll_cp into pll_lpf, the two cells that are now the one
drawn leaf pll_pfdcp (analog/pll_pfdcp.spice, whose header carries both). Figures are from the
schematic of those two cells, with their estimated wire loads.
The current cell is described in "Now" below; "Before" keeps the history of the earlier cells.

## Now: a dead zone with the wrong slope, replaced by make-before-break

### Symptom
With the break-before-make cell (2.0 um pair, margins 10 to 15 ps) the net charge a cycle fell as
the offset d = t_FB - t_REF grew from about -10 to +20 ps, at 0.3, 0.9 and 1.5 V control (a slope
of about -5 uA, the wrong sign), and at 0.9 V Q(d) had two stable zeros, near -23 and +22 ps: the
loop's lock point depended on its history. The same cell in the pfdcp deck (tt, 0.9 V, scratch
run of benches/pfdcp.py's deck with the tt header): Q = -0.026 fC at -10 ps, -0.069 at 0, -0.141
at +10, -0.148 at +20 ps, then +0.84 fC at +50 ps.

### Cause
Three things, found by tracing the plates and the supply currents of the switches cycle by cycle
(scratch decks, tt, offsets -40..+40 ps):
- The pump moves charge up only while S3 is on and A is held (by S1 from VDD, or through Cp by S2
  holding B), and down only while S4 is on and B is held. With break-before-make, a side's hold
  switch lets go before its transfer switch is on, and for small offsets the transfer switch
  turns on slowly while the other side's hold switch is already letting go: the product of the
  two gate ramps transfers almost nothing over a 20 to 30 ps wide region (a dead zone, even with
  the 50 % points aligned: at 0.9 V, S3's current peaked at 15 uA in a d = +10 ps cycle instead
  of some 50 uA).
- While S3 and S4 are both on (the detector's reset overlap) Cp floats between them. The nfet S4
  conducts more than the pfet S3, so both plates rise until their currents match: A to 2.0 V and
  B to 0.3 V at 0.9 V, A to 2.2 V and B to 0.46 V at 1.5 V (tt, d = 0). The plates' wire,
  junction and channel capacitance is charged from VCTRL: 0.4 fC (0.3 V), 0.7 fC (0.9 V) and
  1.4 fC (1.5 V) a cycle, less the part that comes back as the switches open. For small offsets
  this is what is left, and for a lagging FB it grew with the offset (B was pulled below VSS by
  the short up transfer), hence the falling slope.
- Underneath: the pump's up and down gains differ. Up goes with VDD - VCTRL, down with VCTRL
  ("A charge transfer-based high performance, ultra-low power CMOS charge pump for PLLs", section
  3.1), and only one of them varies with d at a time: Q(d) has slope G_up on one side of a kink and
  G_dn on the other, 50 / 27 uA at 0.3 V, 20 / 45 uA at 1.5 V (tt). A zero away from the kink then
  has a slope far from the wide (+-50 ps) one.

### Fix
- Make before break (pll_pfd header): each transfer switch turns on before the hold switch of its
  side lets go, and turns off before it comes back. Up: UP = INV(UPB), a weak inverter (pfet
  0.42/0.3), so S1 lets go slowly (115 ps 10-90 %, 87 ps after S3 turns on at the 50 % points).
  Down: DNB = NOR(aD, DN), so S2 lets go with the FB edge (5 ps after S4) and comes back only once
  DN is low. No plate floats at the start of a pulse, and the slow S1 spreads the kink over some
  50 ps.
- The two transfer switches turn off together (UPB's rise within 4 ps of DN's fall, by the
  0.42/0.33 nfet of the aU inverter and the wide pfet of the down side's pass gate): whichever
  opens first lets the other pull its plate to VCTRL and moves the floating plates' charge, by
  opposite signs at the two ends of the control range.
- A weak pull-up on each flip-flop's qb, gated by its clock (qb static while the clock is low).
  Without it the loop bench's first band-search step failed at the operating point (gmin and
  source stepping failed; ngspice's transient operating point converged, which that bench counts
  as a failure), and small changes of the detector's sizes flipped that outcome either way.
- Sizes were set on the charge sweep itself (tt, ss and ff at 0.3, 0.9 and 1.5 V, 5 ps grid): a
  faster S1 sharpens the kink and the slope at the 1.5 V zero falls to 0.66 of the wide slope at tt
  (pfet 0.42/0.22), a slower one moves the zeros out to -40 and +48 ps at ss (0.42/0.38); the
  trade between the 0.3 V and the 1.5 V ends is set by the order of the T switches' turn-off.

Result (pumpsweep bench, `signoff sim signoff/metxpll.toml pumpsweep --corner tt,ss,ff`,
schematic): Q(d) monotonic over -50..+50 ps in 2 ps steps at every corner and control voltage,
one rising zero, at -16.4 / +4.2 / +30.4 ps (tt; 0.3 / 0.9 / 1.5 V), -44.8 / -12.0 / +31.0 ps
(ss), -7.5 / +8.4 / +27.0 ps (ff); the slope at the zero is 0.77 to 1.19 of the wide slope
(worst: ss, 0.3 V, 0.77; ff, 0.9 V, 1.19). Static phase error over the sign-off tool's 30 mismatch
samples at tt (pfdcp bench): at most 40.2 / 21.9 / 49.1 ps at 0.3 / 0.9 / 1.5 V; at -40 and 85 C
at most 49.7 ps. The table with every figure is in the pll_pfd header.

### The bench's control voltage at 1.5 V
While looking at the 1.5 V runs: the pfdcp deck preset VCTRL through pll_lpf's preset switch (an
nfet, PRE at VDD) and let the operating point settle; an nfet passes at most about 1.2 V, so the
"1.5 V" runs started at 1.17 V (old cell) and 1.19 V, and the detector's undefined flip-flop state
at DC could leave the pump's switches half on (one mismatch sample started at 1.80 V and found no
zero). The deck now holds EN low at the operating point (detector reset, pump idle), sets VCTRL to
vc there (.ic), raises EN at 0.3 ns, and checks VCTRL 1 ns before the first edge (5 mV). Every 1.5 V
figure before this change, this cell's earlier drafts included, was measured near 1.2 V.

### The bench's cost
One pfdcp run took 45 to 50 s (three rounds of a 1 ns wide search with a 40 ps step limit and
reltol 1e-5). It now takes 5 to 8 s: reltol 1e-4 and a 1 ns step limit (trap's error control takes
short steps through the edges by itself), and, the characteristic being monotonic, two rounds of
nine offsets (-200..+200 ps, then 6.25 ps apart). Against a tight run (reltol 1e-5, abstol 1e-15,
chgtol 1e-18, 10 ps step limit, same search; tt, 0.3 and 1.5 V; scratch runs of the bench's
functions) the zero moved by under 0.04 ps and the slopes by under 0.2 uA; a third round (0.8 ps
bracket) moved the zero by 0.01 ps. Sign-off's 108 pfdcp runs thus take some 12 CPU-minutes.

## Before
### Symptom
The first draft of pll_pfd made each pump gate pair from the flip-flop output qb and a copy of it
delayed by two inverters (UP = OR, UPB = NAND-type, and the mirror on the down side), with
about 100 ps between the "wide" edge (S1 or S2 off) and the "narrow" edge (S3 or S4 on) of each
side. The pfdcp bench gave spe_ps = 117.4 and gain_up_ua = -0.79, gain_dn_ua = -1.58: the
gains, read at +-100 ps, were near zero and of the wrong sign. A direct sweep of the offset
showed the net charge flat (-0.1 to -0.2 fC) from 0 to about +100 ps, then rising at about 25 uA;
the bench's zero was the edge of that flat region.

### Cause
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

### Fix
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

### Then: the dead zone slowed the loop
With the 1.5 um pair the whole loop (loop bench, schematic, 120 reference cycles) locked at tt but
not at ff: the phase error crept up to zero from below with almost no restoring force, then
jumped to its lock point at +55 ps, and the last 50 cycles were 35.5 ps wide (limit 20 ps). With
the 2.0 um pair (margins 10 to 15 ps, a weak overlap of 2 to 9 ps past 0.45 V, the same on both
sides) the same ff run locked, 8.0 ps wide, and tt stayed locked (9.8 ps). The cell now has the
2.0 um pair: tt static phase error 33.7 / 29.9 / 34.9 ps (0.3 / 0.9 / 1.5 V, pfdcp bench, scratch tt
header).
