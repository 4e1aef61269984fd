# The fractional-N rows frac_spur and frac_lock_time: the attempts

Rows (the specification's fractional-N mode): frac_spur, the largest spur 10 kHz..25 MHz, worst
word, at most -40 dBc; frac_lock_time, cold start to lock with the calibration, worst word, at
most 20 us. Both from the model bench (model around the real logic, every block measured at the
corner), words 20 + 2^-16, 20.25, 20.5, 21.9, and spread on at 16.0 and 22.0.

## Attempt 1: rounded DTC code, calibration on the large errors from lock (6b3da89)

Run: `signoff sim signoff/metxpll.toml model --corner tt` and `--corner ss_cold,ff_hot`, on a
machine at load 10 to 28 (design note on the fractional rows at tt: its tables).
What it was: the DTC code round(g (e + 1)); the gain g learnt only from edges with |e| >= 1/4,
from the rise of locked, starting at 40 codes a period.
Figures: frac_spur -29.08 (tt), -28.10 (ss_cold), -31.37 dBc (ff_hot); frac_lock_time 206 us (no
lock point at 20 + 2^-16 at tt and ss_cold) and 20.09 us at ff_hot.
Why it fell short: at 20 + 2^-16 e never reaches -1/4, so g never moved from 40 (28.2 needed at
tt); the rounded code at a near-integer word is a sawtooth of one step (design note on the DTC
code's rounding spur); the other words settled 1000 to 2000 cycles after locked rose.

## Attempt 2: requantized code, calibration against e's running mean from the release (d4042e2)

Run: `signoff sim signoff/metxpll.toml model --corner tt` and `--corner ss,ff,ss_cold,ff_hot -j 4`
on a clean clone of d4042e2 (the model bench's fractional runs, 10300 reference cycles a word).
What it was: the code a dithered first-order requantizer of g (e + 1); g compared against e's
running mean at every word, from the release, in three steps (1, 1/4, then 1/32 code a period
once locked), reset value 28; the modulus one cycle ahead of pll_div's new P register; the spread
words' tracking lag removed before jitter and spur (benches/fracmeas.py).
Figures (worst word of each corner; the model bench in the .ci/run of c79ec3b, the same design
with the bench's late-lock-point fix: a word whose lock point comes fewer than 8192 cycles before
the run's end gets the figures of the run's last 8192 cycles and keeps its lock time):

| corner | frac_spur dBc (word) | frac_lock_time us (word) | frac_jitter ps (word) |
|---|---|---|---|
| tt | -31.02 (20 + 2^-16, 18.3 kHz) | 206, no lock point (20 + 2^-16); 24.55 (20.5) | 8.45 (20 + 2^-16) |
| ss | -33.85 (22.0 spread) | 56.33 (22.0 spread) | 8.94 (21.9) |
| ff | -38.22 (20.5) | 72.71 (20 + 2^-16); 32.97 (16.0 spread) | 5.17 (16.0 spread) |
| ss_cold | -37.39 (20.5) | 206 (20.25); 49.15 (22.0 spread) | 6.43 (16.0 spread) |
| ff_hot | -34.93 (20 + 2^-16) | 206 (20 + 2^-16) | 6.33 (20 + 2^-16) |

frac_jitter, frac_phase_margin (51.3 deg at
least), frac_assertions (0) and the spread-spectrum rows (31.48 to 31.49 kHz, -4431 to -4443 ppm,
-61 to -74 ppm) met at the five corners.
Why it falls short: the near-integer word keeps a line (18.3 kHz at tt) whose cause is not found
yet; 18.3 kHz lies near the rate at which the slow first residue moves the code by one step (about
every 52 us at 25 codes a period), which points at the DTC's per-step errors (INL 5.9 to 7.9 ps,
DNL to 0.15 LSB, pll_dtc's header) seen one step at a time; not verified. The lock points that
come late are words whose offsets keep moving while g still moves (its finest step 1/32 code a
period) or whose envelope the measurement's 20 ps margin does not yet hold.

## Attempt 3: the gain on probe edges in a window, then held; the code within a step (9058d61)

Diagnosis (the model bench's fractional runs of the .ci/run of c79ec3b rerun by hand with that
run's parameter files and the same tb_frac, identical edges; DREF - FB of each run's last 8800
edges fitted against e, the requantization error and the DTC table's INL): the sampler decides at
dtc_early_offset (25 to 45 ps) and the loop holds DREF - FB on average 5 to 67 ps from it; at
ss_cold and ff DREF - FB never reached it once g was near its value, so EARLY stood still and g
stopped 2.5 to 4 % off (-25 and -37 ps per period of e); at tt g hunted over 0.55 codes with a
period of about 50 us, and the near-integer word's 18.3 kHz line was that hunting (the INL is not
its cause: with the DTC table made linear in a scratch parameter file, 20.25 at tt went from
-37.2 to -43.0 dBc, and ss 20.25 stayed at -37.3 dBc, where g was 6 % low). The late lock points
were single edges of DREF - FB outside the last 2048 cycles' envelope plus its 10 ps margin.
What it was (logic/pll_ctrl_frac.sv's header; design note on the DTC gain calibration, third
pass): a third of the edges are probes, their code that of v + K and the next edge's that of
v - K, K learnt so that the probes straddle the sampler's decision point; g compared on the
probes alone with adaptive steps (halved at each reversal, doubled after runs, 2 codes at most,
1/8 in the last 16 cycles), from 48 cycles after the release to 48 after locked rises, then g and
K held and no probes; the requantizer's dither +-240/1024 (was +-60/1024); each code within one
step of its target.
Runs: `signoff sim signoff/metxpll.toml model --corner tt --out /tmp/frac3/mtt2` and `--corner
ss,ff,ss_cold,ff_hot -j 1 --out /tmp/frac3/m42` at 9058d61 (schematic, every block measured at
the corner). Per word (spur dBc / lock us / g against Tvco / step):

| corner | 20 + 2^-16 | 20.25 | 20.5 | 21.9 | 16.0 spread | 22.0 spread | frac_spur | frac_lock_time | frac_jitter ps |
|---|---|---|---|---|---|---|---|---|---|
| tt | -63.87 (18.3 kHz) / 18.67 / 25.00 vs 25.14 | -46.20 (15307.6 kHz) / 18.89 / 24.69 vs 24.82 | -44.82 (24682.6 kHz) / 18.71 / 24.50 vs 24.52 | -56.56 (5719 kHz) / 18.63 / 23.44 vs 22.95 | -41.93 (30.5 kHz) / 18.31 / 32.12 vs 31.45 | -40.59 (30.5 kHz) / 18.73 / 22.72 vs 22.84 | -40.59 | 18.89 | 6.18 |
| ss | -57.81 (4992.7 kHz) / 17.83 / 17.38 vs 17.76 | -48.56 (12719.7 kHz) / 18.79 / 17.50 vs 17.54 | -47.86 (24780.3 kHz) / 17.83 / 17.50 vs 17.33 | -56.77 (10717.8 kHz) / 17.83 / 16.75 vs 16.22 | -41.15 (30.5 kHz) / 17.83 / 21.88 vs 22.18 | -39.35 (30.5 kHz) / 18.81 / 15.75 vs 16.15 | -39.35 | 18.81 | 6.92 |
| ff | -60.26 (5102.5 kHz) / 18.77 / 36.94 vs 37.02 | -46.33 (18750 kHz) / 18.85 / 37.06 vs 36.57 | -38.55 (12500 kHz) / 18.87 / 35.05 vs 36.11 | -58.04 (4998.8 kHz) / 18.85 / 33.59 vs 33.79 | -42.79 (30.5 kHz) / 18.89 / 46.94 vs 46.35 | -41.77 (30.5 kHz) / 18.87 / 33.83 vs 33.64 | -38.55 | 18.89 | 4.89 |
| ss_cold | -56.96 (12.2 kHz) / 206 (none) / 21.25 vs 20.74 | -36.33 (18750 kHz) / 18.81 / 19.50 vs 20.49 | -43.58 (6518.6 kHz) / 18.85 / 20.62 vs 20.23 | -55.55 (4595.9 kHz) / 19.57 / 18.75 vs 18.94 | -41.38 (30.5 kHz) / 18.55 / 26.25 vs 25.91 | -40.05 (30.5 kHz) / 19.61 / 18.62 vs 18.85 | -36.33 | 206.00 | 7.26 |
| ff_hot | -71.46 (24.4 kHz) / 18.53 / 30.02 vs 30.50 | -43.34 (18750 kHz) / 17.93 / 29.06 vs 30.12 | -44.76 (1934.8 kHz) / 18.81 / 29.97 vs 29.75 | -63.02 (5529.8 kHz) / 18.87 / 27.53 vs 27.84 | -41.91 (30.5 kHz) / 18.79 / 38.25 vs 38.15 | -40.61 (30.5 kHz) / 18.87 / 27.88 vs 27.72 | -40.61 | 18.87 | 5.27 |

The same with the code's one-step bound left out (71d3b0e; `signoff sim signoff/metxpll.toml
model --corner tt --out /tmp/frac3/mtt` and `--corner ss,ff,ss_cold,ff_hot -j 1 --out
/tmp/frac3/m4`): frac_lock_time 92.09 (tt, 22.0 spread), 206 (ss: 20 + 2^-16 and 16.0 spread),
18.89 (ff), 206 (ss_cold: 20 + 2^-16, 21.9, 16.0 spread), 18.85 us (ff_hot); frac_spur -40.58,
-39.37, -38.50, -36.15, -40.61 dBc; frac_jitter 6.21 to 7.32 ps.
Met: frac_lock_time at tt, ss, ff and ff_hot; frac_spur at tt and ff_hot; frac_jitter,
frac_phase_margin, frac_assertions and the spread-spectrum rows at the five corners.
Why it falls short: a window of some 300 reference cycles (the cold start leaves 2.2 us between
locked's rise and the row's 20 us) holds 50 to 80 probe comparisons, and a sign-sign estimate from
that many leaves g 0 to 5 % off its value; where it is 2 % or more off, the e-dependent residual
moves with the slow residue (ss_cold 20 + 2^-16: g 21.25 against 20.74, no lock point) or leaves
a line of the word's pattern (ss_cold 20.25: 19.50 against 20.49, -36.3 dBc at 18.75 MHz; ff 20.5:
35.05 against 36.11, -38.6 dBc at 12.5 MHz). The spread words' line at the triangle's rate (30.5
kHz, -39.4 to -42.8 dBc) is the same before and after, and did not move with g. The logic
bench's frac_cal_low (from 30 % under, the slow DTC table) ends -4.76 % off (its 2 % and 3 %
checks fail). g is not tracked in lock.

Taken out again: in the `.ci/run` of 83dd53a (the third attempt merged) the flow printed
setup_slack_slow_ns -3.84 (flow_setup_slack, met with the second attempt's logic): the probe offset
and the one-step bound lengthened the fb_clk path from r1 into the requantizer to 23.3 ns against
20 (design note on the DTC gain calibration, its last section). With the logic bench's frac_cal_low
also failing (-4.76 %) and g no longer tracked in lock, the product keeps the second attempt's
logic; the figures above are the third attempt's own, on its commit 9058d61, and the best of the
three for both rows (the corners met).

