# The fractional-N rows at tt: the model bench's first run with the measured DTC

Run: `signoff sim signoff/metxpll.toml model --corner tt` on 6b3da89 (2026-12-22, a machine at
load 10 to 28 on its 8 cores): every block measured at tt, pll_dtc on its schematic (its delay
35.4 to 35.5 ps a code over the codes the words use, the DTC's own measurement), the model around
the real logic from a cold start at each word, 10300 reference cycles a run (benches/model.py,
benches/fracmeas.py, model/tb_frac.sv). Rows: frac_jitter 35.95 ps (missed, at most 15), frac_spur
-29.08 dBc (missed, at most -40), frac_phase_margin 59.14 deg at least (met), frac_lock_time 206 us
(missed, at most 20: a word with no lock point counts as the run's length), frac_assertions 0,
ssc_rate 31.485 kHz, ssc_down -4438.3 ppm, ssc_up -93.9 ppm (met).

| word | jitter ps (model's, random) | eq. ps | spur dBc (at) | lock us | g (ideal) | DREF - FB in lock ps |
|---|---|---|---|---|---|---|
| 20 + 2^-16 | 35.95 (35.82, 3.12) | 32.89 | -29.08 (30.5 kHz) | none (206) | 40.00 (28.19) | -135.4..+429.8 |
| 20.25 | 3.16 (0.55, 3.12) | 5.15 | -54.74 (6.25 MHz) | 21.37 | 28.25 (27.85) | -10.7..+7.0 |
| 20.5 | 3.63 (1.52, 3.30) | 5.53 | -43.24 (12.5 MHz) | 21.99 | 28.25 (27.51) | -20.1..+9.0 |
| 21.9 | 5.96 (5.07, 3.13) | 5.28 | -42.66 (4.97 MHz) | 21.77 | 26.34 (25.76) | -53.1..+40.5 |
| 16.0, spread | 7.58 (6.89, 3.17) | 5.06 | -36.20 (30.5 kHz) | 20.31 | 35.50 (35.24) | -48.2..+29.4 |
| 22.0, spread | 7.38 (6.69, 3.13) | 5.06 | -34.24 (30.5 kHz) | 23.41 | 25.88 (25.65) | -45.3..+35.0 |

## 1. The near-integer word: the DTC's gain is never calibrated

Symptom: at 20 + 2^-16 g stays at its start value, 40.00 codes a period, for the whole 206 us,
while the measured DTC wants 28.19 (T_vco over its step); DREF - FB spreads over 565 ps, the phase
error against the ideal clock is 35.8 ps rms with a line at 30.5 kHz, and there is no lock point.

Cause: the calibration (pll_ctrl_frac's header, Calibration) compares only edges whose |e| is 1/4
or more. At F = 2^-16 the first accumulator's residue grows by 2^-16 a cycle: over 10300 cycles e
stays within (-0.16, 0] but for the second stage's carries, so no edge of e <= -1/4 comes, and g
never moves. With g 42 % high the DTC over-corrects every carry of the second stage.

Fix (for the logic, not made here): a start value of g near the DTC's own step (the reset value 40
fits 25 ps a code, the estimate the logic was written to; the DTC measures 35.5 ps at tt), or a
calibration that also learns from small |e| (the mean of e is not zero at a near-integer word, so
a comparison of two edges of opposite sign has none to compare).

## 2. Lock 20.3 to 23.4 us at the other words

Symptom: every word locks (the logic's locked rises at 17.9 us, as in the integer mode), but
DREF - FB settles into its steady envelope only at 20.31 (16.0 with spread) to 23.41 us (22.0 with
spread), over the row's 20 us.

Cause: g starts at 40 and needs 25.7 to 35.2 at tt; it reaches its value some 1000 to 2000
reference cycles after locked rises (every 1024 cycles from the release: 40.00, 30.50, 28.25 at
20.25; 40.00, 34.00, 25.88 at 22.0), and until then the residue of the gain error on the
modulator's error, up to 2 T_vco x 40 %, leaves the offsets outside the steady envelope.

Fix (for the logic or the DTC): the start value nearer the measured step (item 1), so that the
calibration starts within a few % of its end.

## 3. The spread-spectrum words' line at the triangle's rate

Symptom: at 16.0 and 22.0 with spread on, the phase error against the ideal clock has a line at
30.5 kHz (the 6.1 kHz bin next to 31.49 kHz), -36.2 and -34.2 dBc, and 6.9 and 6.7 ps rms against
0.55..5.07 ps at the words without spread.

Cause: the ideal clock of the measurement is the cumulative sum of the commanded words (the triangle
itself, the pipeline delay fitted); the loop follows the triangle's frequency ramp with a phase lag
that changes sign at each corner (a type-II loop's error to a frequency ramp is the ramp rate over
its natural frequency squared), a square wave of the triangle's period in the phase error.

What it means: this is the loop's tracking of the triangle, not quantization; the figures of this
run count it, as the measurement then defined them (rows frac_jitter and frac_spur, worst of the
bench's words).

Fix (the measurement, after this run): the rows count the modulator's quantization and the
blocks' nonlinearity, so with the spread spectrum on the ideal clock is the loop's linear response
to the commanded profile: the lag is fitted on regressors of the commanded ramp alone (its first
difference, and that through one-pole smoothers of 2, 8 and 32 cycles for the corners' settling)
and removed before jitter and spur, and its rms is printed (frac_track_ps_TAG;
benches/fracmeas.py, phase_error; its test: a known lag and white noise, the white kept within
10 %).

## 4. The bench's CPU

cpu_s 1327.2 at tt in this run, on a machine at load 10 to 28 on its 8 cores, against 752 s in the
sign-off run of 960da94 (1.76 times; the CI's share allows some 1.5). Measured here at the same
load: the fine pump tables' 63 offsets (against 31) take 22.3 s of CPU a control voltage against
11.3 s for the old deck (+55 s for the five); a fractional run takes 24 to 32 s (vvp, 10300 cycles;
six of them). The DTC's own measurement (its delay transient over 128 codes and the sampler's
rounds) and the load's slowing of every run make the rest, not separated here: a run on a quiet
machine would tell.

## 5. ss_cold and ff_hot, the same commit

`signoff sim signoff/metxpll.toml model --corner ss_cold,ff_hot -j 2` on 6b3da89 (the DTC's step
39.9 to 40.1 ps at ss_cold, 27.2 to 27.3 ps at ff_hot; the same start value of g, 40):

| word | ss_cold jitter ps (model's) | spur dBc | lock us | g (ideal) | ff_hot jitter ps (model's) | spur dBc | lock us | g (ideal) |
|---|---|---|---|---|---|---|---|---|
| 20 + 2^-16 | 52.40 (52.30) | -28.10 | none (206) | 40.00 (24.92) | 10.23 (9.39) | -31.37 | 17.83 | 40.00 (36.69) |
| 20.25 | 6.07 (5.17) | -35.06 | 22.93 | 26.25 (24.74) | 4.50 (1.92) | -43.63 | 19.13 | 36.63 (36.20) |
| 20.5 | 8.91 (8.32) | -28.58 | 22.11 | 26.75 (24.43) | 4.56 (1.92) | -42.27 | 19.03 | 36.63 (35.76) |
| 21.9 | 6.27 (5.31) | -42.82 | 23.73 | 24.00 (22.90) | 5.44 (3.57) | -53.60 | 19.39 | 33.46 (33.44) |
| 16.0, spread | 8.88 (8.29) | -35.13 | 25.71 | 31.88 (31.22) | 8.45 (7.40) | -33.42 | 20.09 | 46.11 (45.92) |
| 22.0, spread | 8.98 (8.33) | -32.18 | 26.19 | 23.71 (22.80) | 7.87 (6.71) | -32.05 | 20.01 | 33.37 (33.29) |

Rows at ss_cold / ff_hot: frac_jitter 52.40 / 10.23 ps, frac_spur -28.10 / -31.37 dBc, frac_pm_deg
61.35..61.45 / 51.81..52.02 deg, frac_lock_time 206 (no lock point) / 20.09 us, frac_assertions 0 /
0, ssc_rate 31.481 / 31.486 kHz, ssc_down -4419.8 / -4441.7 ppm, ssc_up -78.1 / -57.7 ppm; cpu_s
1239.4 / 1363.6. At ss_cold the calibration ends 4 to 10 % above its ideal gain at the words it
calibrates (the comparison of big edges stops where their residual no longer straddles the
detector's offset, pll_ctrl_frac's header), and the words' DREF - FB reaches -108 ps.
