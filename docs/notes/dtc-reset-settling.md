# DTC: the ramp's reset does not finish after the largest code change at the slow corner

Cell: pll_dtc (analog/pll_dtc.spice, 0.84 um transmission gates, reset nfet N1 1.0 um). Bench:
benches/dtc.py, its supply runs (codes 0 and 127, two reference cycles each, one transient).

## Symptom
`signoff sim signoff/metxpll.toml dtc --corner tt,ff,ss,ff_hot -j 2` stopped at tt and ss on the
settling check: after the change from code 0 to code 127 (all seven bits), the first cycle's delay
at 127 differed from the second's by 0.56 ps at tt (VDD + 10 mV) and by 29.4 ps at ss (1.71 V,
85 C); ff passed (0.038 ps). The delay table itself (one cycle a code, every code change a single
step) was measured before that check at both corners.

## Cause
N1 resets R while REF is low (10 ns). At code 127 and ss the node carries about 1.2 pF, and a
1 um nfet at 85 C and 1.71 V gives a time constant of some 3 to 4 ns: R is not back at VSS when the
next ramp starts, and how far it is depends on how high R rose in the cycle before (which the
code before sets). The next ramp then starts higher and crosses the threshold earlier.

## Fix (tested in a scratch deck, not yet in the cell)
N1 of 4.0 um: the two cycles after the change 0 to 127 at ss agreed within 0.69 ps (28.98 ps with
1.0 um; the bench's deck on the sign-off tool's ss header, codes 0, 127, 0, 127, two cycles each),
t0 at ss from 1399.7 to 1454.7 ps. A residue of 7.4 ps remained between the two visits of code 127
in that run, which the wider N1 does not explain: the next step is to run the bench at the five
corners with N1 at 4 um and look at the longer memory (the off units' plates holding the level R
had when the code changed, 0.5 ns into the reset).
