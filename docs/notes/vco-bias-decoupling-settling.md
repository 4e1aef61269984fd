# Oscillator: bias decoupling capacitors made the tuning curves read high

Cell: pll_vco (analog/pll_vco.spice). Figures are from the schematic at tt, with the ring bench's
loads (pll_div at N = 20, pll_outbuf with pll_bias, 5 fF wire, 40 fF on OUTP and OUTN).

## Symptom
A draft had a 10 um x 10 um MIM (about 200 fF) on each of the starver bias nodes PB and NB. In a
ring bench run where EN rose 50 ps into each transient and the frequency was taken from the 5th to
the 10th rising edge of OUT, band 0 read 2.57 GHz at 1.5 V, against 2.00 GHz when the ring started
from its EN-high operating point, and every band's Kvco read about 300 MHz/V, almost flat.

## Cause
With EN low, PB sits at VSS and NB at VDD (the starvers fully on, so the stopped ring holds CMOS
levels). After EN rises, PB has to climb to about 0.44 V through the PB diode, whose small-signal
resistance with 200 fF plus the starver gates gives a time constant of about 1 ns: at code 31,
0.3 V, PB was still at 0.08 V at the first edge and the 5-cycle frequency was 758 MHz at first,
506 MHz after 7 ns and 499 MHz when settled. The measured cycles were taken while the bias was
still settling.

## Fix
The two capacitors were removed (the starver gates and 2 fF of wire are the only load on PB and
NB). The same start then settles within about four cycles: 502.8 MHz (cycles 5-10) against 503.0
MHz (cycles 10-15) at code 31, 0.3 V, and 2015 against 2013 MHz at code 0, 1.5 V. The ring bench
measures from the 5th rising edge after EN rises.
