# The DTC gain calibration stood off its value

Block: pll_ctrl_frac (logic/pll_ctrl_frac.sv), the sign-sign calibration of g (DTC codes per
oscillator period) on pll_dtc's EARLY.

Symptom (the logic bench's frac_cold and frac_cal_low cases run by hand on
tests/cases/model_params_tt.txt itself, the model around the logic at tt, N.F = 20.25, the
estimated DTC table of 25 ps a code: g's true value Tvco / step = 39.51):
1. The update on every edge, g += mu (EARLY ? -1 : +1) sign(e), from the register's start 40.0:
   38.30 after 40 us in lock (-3.06 %), still falling (frac_cold).
2. The same with the updates alternating between the two signs of e, from 30 % under (27.65):
   34.27 after 40 us (-13.3 %), FB - DREF spread 98.5 ps (frac_cal_low).
3. Alternating, on edges with |e| >= 1/4 only: 37.78 within 6 us, then no move at all (-4.4 %).

Cause: the loop holds FB - DREF on average at the detector's static offset (the pump's zero-charge
offset, +3.5 to +24 ps at 0.9 to 1.2 V in the tt file's pump tables, -130 to +68 ps over the
corners' tables and control voltages), not at the sampler's decision point (0 in the estimate).
Once g's residual spread of FB - DREF falls under that offset, EARLY holds one value whatever e's
sign. Then (1) every update moves g by mu x sign(e), and e > 0 is not half of the edges (3/8 at
F = 1/4: the share of c2 = 1 is the mean of r1), a drift; (2) the edges with e = 0 exactly (r1 = 0,
c2 = 0, counted as negative) always saw FB late and pulled g down; (3) at F = 1/4 the error runs a
pattern of four edges, and the alternation locked onto it, always pairing a positive edge with the
negative one of e = -1/4 (both late, no information) and never with the one of e = -1/2.

Fix: the update compares two edges of opposite sign: on each edge with |e| >= 1/4, its EARLY
against that of the last such edge of the other sign; g moves up when the negative one was early
(the positive one late), down the other way, and not at all when they agree, which is what an
offset larger than the residual gives. Runs by hand as above: frac_cold from 40.0: 40.00
(+1.25 %), in lock from 17.81 us; frac_cal_low from 27.65: 38.53 (-2.47 %) 4.2 us after lock, FB -
DREF within 28.2 ps over the last 50 edges. The bench's own cases (benches/logic.py, commit
ca94d65: frac_cal_low and frac_cal_high on the tt blocks with the ss and the ff file's DTC tables,
35 and 18 ps a code): from 19.75 to 28.25 against 28.22 (+0.11 %) within 3.2 us of lock, and from
71.33 to 55.45 against 54.87 (+1.06 %) within 4.2 us. What it leaves: g stops where the
big edges' residual no longer straddles the offset, about offset / (Tvco x the spread of e over
those edges): some 1 to 3 % with the tt pump; a sampler whose decision point matches the
detector's lock point (pll_dtc's dtc_early_offset against pll_pfdcp's static offset) takes it to
the code's rounding.
