# DTC: the ramp's reset does not finish after the largest code change at the slow corner

Cell: pll_dtc (analog/pll_dtc.spice, 0.84 um transmission gates, reset nfet N1 1.0 um). Bench:
benches/dtc.py, its supply runs (codes 0 and 127, two reference cycles each, one transient).

## Symptom
`signoff sim signoff/metxpll.toml dtc --corner tt,ff,ss,ff_hot -j 2` stopped at tt and ss on the
settling check: after the change from code 0 to code 127 (all seven bits), the first cycle's delay
at 127 differed from the second's by 0.56 ps at tt (VDD + 10 mV) and by 29.4 ps at ss (1.71 V,
85 C), and by 2.03 ps at ss_cold; ff passed (0.038 ps). A scratch run at ss with N1 at 4 um left
0.69 ps and a residue of 7.4 ps between two visits of code 127 that looked like a longer memory.

## Cause
Two things, told apart in scratch runs (the bench's delay deck on the sign-off tool's ss header,
FB held low, codes 0, 127, 0, 127, 64, 63, 64, three cycles each):
1. N1 resets R while REF is low (10 ns). At code 127 and ss the node carries about 1.2 pF, and a
   1 um nfet at 85 C and 1.71 V leaves R millivolts above VSS when the next ramp starts; a
   millivolt at the start moves the crossing by some (R x C) x dV / VDD, about 6 ps at code 127
   and ss. How far R is from VSS depends on the code before, so the delay remembers it. With
   1.0 um: 127 after 0 gave 8583.65 / 8552.80 / 8552.56 ps (31.1 ps spread), and the second visit
   of 127 started 2.4 ps short: the "longer memory" is the same unfinished reset (the plates of
   the units that were on carry their charge into the next cycles), not another mechanism.
2. The very first cycle of a transient follows the simulator's operating point, not a code
   change: it differed from the second by 0.47, 0.46, 0.52 and 0.46 ps at ss with N1 of 1.0, 2.5,
   3.0 and 4.0 um alike. The bench's supply runs started on code 0, so their check judged this
   cycle too (the 0.56 ps at tt).

## Fix
N1 of 2.5 um (2.5 / 3.0 / 4.0 um at ss: the two cycles of 127 after 0 within 0.079 / 0.037 /
0.089 ps, the two visits of 127 within 0.1 ps, 64 after 63 within 0.06 ps; code 0's delay
1461.9 / 1470.8 / 1488.1 ps against 1434.4 ps with 1.0 um): the narrowest of the three that
settles, for the least t0 (N1's drain on R and its gate on rb cost some 27 ps of t0 at ss).
The supply runs now start with a run-in code (127, two cycles, not judged), then 0 and 127: each
judged code follows a change of every bit (127 to 0 and 0 to 127).
