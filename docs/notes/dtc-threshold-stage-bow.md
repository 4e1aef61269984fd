# DTC: the threshold stage bends the delay against the code

Cell: pll_dtc (analog/pll_dtc.spice). Figures are from the schematic, scratch decks of the block
measurement's deck (benches/blocks/dtc.py) on the sign-off tool's corner headers, five codes
(0, 32, 64, 96, 127) unless said otherwise.

## Symptom
The first full table at ff (1.89 V, -40 C; all 128 codes, one transient) had an INL of 0 to
+0.633 LSB (up to +14.9 ps against a 23.5 ps step): a smooth bow, the step falling from 24.0 ps at
the low codes to 23.15 ps at the top. At tt the same cell stayed within -0.16..+0.03 LSB.

## Cause
The ramp itself is linear in the code: R charges through a resistor, so the time to any level is
the capacitance times an integral that the code does not change. The bend is the threshold
inverter's own delay, measured from R's crossing of VDD / 2 to DREF: 180 ps at code 0 (R's
fastest ramp) and -5 ps at code 127 (the slowest) at ff. A slow input moves the inverter's output
before R reaches its switching point, so the stage's delay shrinks as the ramp slows, and not in
proportion to the code. The first draft's inverter (0.84/0.42) was weak against its load.

## Fix
A stronger threshold inverter, 2.52/1.26, into the same next stage: the bend at codes 32 / 64 /
96 went from +11.0 / +9.0 / +8.9 ps to +4.9 / +1.7 / +1.5 ps at ff, and from -4.6 / +0.6 / +4.4
ps to -4.4 / -3.7 / -0.7 ps at tt (the range at ff from 2978 to 2912 ps, above 2.6 ns). A
stronger one (3.36/1.68 into a 0.84/0.42 stage) did no better (+5.0 / +6.8 / +1.3 ps at ff). What
is left is the INL the cell's header reports, from the DTC bench at the five corners.
