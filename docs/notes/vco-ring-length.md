# Oscillator: ring devices at twice the minimum length are too slow

Cell: pll_vco (analog/pll_vco.spice). Scratch runs at tt (1.8 V, 25 C), schematic, ring loaded as
in the ring bench (pll_div at N = 20, pll_outbuf with pll_bias, 5 fF wire), no band bank yet,
inverter devices n 1/L, p 2/L, starvers n 2/L', p 4/L'.

## Symptom
With every ring device at L = 0.3 um (twice the minimum, for flicker), the ring ran at 871, 980
and 1068 MHz for VCTRL = 0.3, 0.9 and 1.5 V: already inside the 0.8..1.1 GHz target range with no
band bank at all, and an extracted ring runs at 0.45..0.8 of its schematic.

## Cause
The kit's pfet_01v8 threshold is about 1 V: at L = 0.3 um it gave 70 uA/um at |VGS| = 1.8 V and
36 uA/um at 1.5 V (scratch DC run), so a stage of L = 0.3 inverter and L = 0.3 starver in series
is slow, and the ring has no speed left for the bank's capacitance.

## Fix
Measured with the same deck: inverters at 0.3 and starvers at 0.15: 1127..1313 MHz; inverters at
0.15 and starvers at 0.3: 1730..2274 MHz; all at 0.15: 2287..2908 MHz. The cell keeps L = 0.3 um
for the starvers, which set the stage current, and uses L = 0.15 um for the inverter devices.
