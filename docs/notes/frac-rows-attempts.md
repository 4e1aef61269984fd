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

## Attempt 3

Not made.
