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

## Second pass: the near-integer word, the time to settle, the reset value
Symptom (model bench at tt with the measured DTC, 35.5 ps a code; the design note on the model's
first fractional run): at 20 + 2^-16 g never moved from 40 where 28.2 was needed (jitter 35.9 ps,
spur -29 dBc), and at the other words g settled 1000 to 2000 cycles after locked rose, over the
lock-time row.
Cause: only edges with |e| >= 1/4 were compared, and at a near-integer word e stays in (-0.16, 0]
but for the second stage's rare carries; and the calibration ran only while locked. With the
comparison moved to e's running mean (every edge on one side of it, each edge used once) the
near-integer word still hardly moved: from r1 = 0 the carries come every 100 cycles or more in the
first 40 us (logic bench case frac_cal_lsb, model at tt, estimated table of 25 ps: 28.0 to 28.8
against 40.0 in 60 us, FB - DREF spread 304 ps). With the measured DTC tables (pll_dtc's header)
and a fast step of 1/2 from the release, the sampler's measured offset (32 ps at tt) left g 4 to 7 %
off at lock (frac_cold +4.27 %, frac_cal_low -7.26 %, frac_cal_high +6.80 %, frac_cal_lsb +6.94 %).
Fix: (1) the comparison against e's running mean (32 edges); (2) r1 starts at 1/2, so that at a
near-integer word e swings by about 1/2 either side of its mean from the start; (3) the gear runs
from the release: 1 code per period for 128 reference cycles, 1/4 to the rise of locked, 1/32
while locked; (4) the reset value 28.0. Logic bench runs of the cases by hand (model at tt; the
ss / ff DTC records in frac_cal_low / frac_cal_high), g at locked's rise against Tvco / step:
estimated tables (25 / 35 / 18 ps): frac_cold -1.28 %, frac_cal_low -0.77 %, frac_cal_high
-0.08 %, frac_cal_lsb +1.25 %; measured tables (39.6 / 56.0 / 26.9 ps): +0.26 %, -1.59 %, -0.01 %,
-0.98 %; the preset released 5.18 us before locked rose in each. The figures of the committed
bench run are in the logic bench's cases (frac_*_gain_at_lock, within 2 %).

## Third pass: the sampler's offset at the model's corners, and the lock point
Symptom (model bench in the .ci/run of c79ec3b, measured blocks; its fractional runs rerun with
its own parameter files and the same tb_frac, identical edges): frac_lock_time 24.6 to 206 us at
every corner (seven of the 30 word-corner runs over 20 us), frac_spur -31.0 (tt, 20 + 2^-16, a line
at 18.3 kHz) to -38.2 dBc. Fitting each run's DREF - FB over its last 8800 edges against e, the
code's requantization error and the DTC table's INL: at ss_cold (20.25) -25 ps per period of e
(g 20.03 against Tvco / step = 20.7), at ff (20 + 2^-16) -37 ps (36.0 against 37.1), at tt -3.6;
and at tt 20 + 2^-16 g hunting from 25.2 to 25.75 with a period of about 50 us.
Cause: the sampler decides at dtc_early_offset (25 to 45 ps over the corners) while the loop holds
DREF - FB on average at the detector's offset (-37 to +48 ps): 5 to 67 ps apart. At ss_cold and ff
the largest DREF - FB of the run sat just under the sampler's offset (29.7 against 33.6 ps, 26.3
against 25.3): EARLY never rose, and g stood where the residual's tail stopped reaching it, which
the second pass's note names as what it leaves; at tt the tail reached it only at the slow
residue's extremes (the hunting, and the 18.3 kHz line). The lock points that came late were
single edges of DREF - FB 1 to 14 ps outside the last 2048 cycles' envelope plus its margin, from
the e-dependent part g's error leaves, which moves with the slow residue.
Fix (logic/pll_ctrl_frac.sv's header): (1) probe edges, a third of the edges, whose code is that
of v + K (the edge after: v - K), K learnt on them so that they straddle the sampler's decision
point, and the gain compared on the probes alone; (2) adaptive steps (halved at each reversal,
doubled after runs); (3) a window, from 48 cycles after the release to 48 after locked rises, then
g and K held and no probes; (4) the requantizer's dither +-240/1024 (at +-60/1024 the codes at
F = 1/4 ran a near-periodic pattern correlated with e: g 6 % low at ss); (5) each code held within
one step of its target (the requantizer's error, up to 1 + 480/1024 steps, reached its extremes
rarely, and those single edges fell outside the lock point's envelope: 5 of the 30 word-corner
runs before (5), 1 after, in the fast reruns of the model's fractional runs on the parameter
files of the .ci/run of c79ec3b). Measured in the attempts note of the fractional rows (third
attempt): the near-integer word's line is gone (-63.9 dBc at tt), g ends 0 to 5 % off Tvco /
step, and the words reach their lock point 17.8 to 19.6 us after the release. What it leaves: a
window of 300 cycles holds 50 to 80 probe comparisons, and a sign-sign estimate from that many is
good to a few per cent only (the logic bench's frac_cal_low, from 30 % under on the slow table:
-4.76 % at the hold, over its 2 % and 3 %; ss_cold's 20.25, 19.50 against 20.49: a line of -36.3
dBc at 18.75 MHz); and no tracking of a drift in lock.

## The third pass taken out again: the flow's setup slack

Symptom: the flow bench in the `.ci/run` of 83dd53a (the third pass merged; `signoff run
signoff/metxpll.toml`, the flow at the kit's slow Liberty corner) printed setup_slack_slow_ns
-3.84 (flow_setup_slack, a row met with the second pass). The worst paths were on fb_clk, from
the first residue r1 through e, E1, the product G x E1, the probe offset and the one-step bound
into the requantizer's carried fraction rq and the code's first stage code_pf: 23.3 ns of logic
against fb_clk's 20 ns period; a clk_ref half-cycle path from early_q into g_cal failed by 33 ps.
Cause: the probe offset K and the one-step bound went into the one fb_clk cycle that already held
the product and the requantizer.
Fix: not made in time. The product keeps the second pass (logic/pll_ctrl_frac.sv as at 39ae184),
whose flow rows and logic bench are met; the third pass stays on its commits (71d3b0e, 9058d61)
with its figures in the attempts note of the fractional rows. To take it again the product and the
requantizer need a register stage between them (the accumulators a step further ahead of the code
register), and the calibration's window its tracking in lock.
