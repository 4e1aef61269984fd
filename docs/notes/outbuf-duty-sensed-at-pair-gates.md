# pll_outbuf: duty sensed at the pair gates left a CML duty error

**What failed.** The first duty-correction loop of pll_outbuf averaged the two
rail-to-rail pair-gate signals DP and DN (100 kohm / 200 fF low-pass filters) and
drove their averages equal. The DP-DN crossing then settled at 50.2 %, but the
differential CML output (OUTP - OUTN) stayed at 51.4 % (schematic, tt, 1.1 GHz,
50 % input, 300 ns transient from the operating point).

**Cause.** The complementary pair is made by an inverter path and a pass-gate path.
Their residual skew is not the same on the two edges (about -3 ps on one, 15 ps on the
other), so the pair sees both gates high for a moment on one edge and both low on the
other. The tail node and the output common mode respond differently in the two cases,
and the CML delay differed by 10.5 ps between its rising and falling output edges
(43.8 ps against 54.4 ps), 1.2 % of a 909 ps period. A loop that senses before the CML
stage cannot see that error.

**Fix.** The loop now senses the CML outputs themselves: each output feeds a divider
low-pass filter (50 kohm over 100 kohm, 300 fF), which also brings the 1.5 V output
common mode down to about 1.0 V, inside the input range of the nfet-input error
amplifier. The output duty then settled at 49.7 % (same bench and corner, 400 ns),
and at 49.3 to 49.9 % over tt, ss and ff, 0.8 to 1.5 GHz and 45 to 55 % input duty.
