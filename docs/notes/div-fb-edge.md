# Divider: slow FB rising edge at the slow corner

Cell: pll_div (analog/pll_div.spice). Figures are from the schematic, FB loaded with 10 fF
(phase-detector input and wire).

## Symptom
The first draft gave an FB 10-90 % rise time of 185 ps at tt (1.1 GHz input) and 225 ps at
ss (1.71 V, 85 C, 0.5 GHz input), over the 100..200 ps wanted for the phase detector; the
CKIN-to-FB delay was 269 ps at tt.

## Cause
The MODOUT inverter inside pll_div23 had been skewed hard (pfet 0.42 um, nfet 0.84 um) to
ignore the output-stage glitch of the TSPC flip-flop on MB, and the last FB inverter used a
0.84 um pfet. Both slowed the rising path to FB.

## Fix
Simulation showed the MB glitch is small (MB stays above 1.33 V at ss 1.5 GHz, above 1.45 V at
tt), so the MODOUT inverter was made near-balanced (pfet 0.84 um, nfet 0.64 um) and the last FB
inverter was given a 1.26 um pfet with a 0.42 um nfet. The FB rise time became 128 ps at tt
(1.1 GHz) and the CKIN-to-FB delay 209 ps, with no FB glitch at any corner swept.
