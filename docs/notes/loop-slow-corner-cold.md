# Loop: the loop at the slow process and -40 C does not settle in 100 reference cycles

Runs: `make loop-sweep SWEEP_POINTS="ss:-40"` (the loop bench at N = 16..22, ss models, 1.71 V,
-40 C; schematic), after this change's detector, oscillator and filter. Not a sign-off corner
(the specification's slow corner is ss, 1.71 V, 85 C), but inside the operating conditions.

## Symptom
No N locked by the loop bench's rule (the last 50 of 100 reference cycles within a 20 ps band):
N = 16 was 20.5 ps wide (settling 1.12 us), N = 17 to 22 were 397 to 532 ps wide and still
ringing after 2 us. The model, started from the same point, followed the transistors within 5 to
32 % of the 2 ns step: the loop is slow, not broken (N = 19: the error crossed zero near cycle 48
and swung to -577 ps by cycle 84, a ringing of some 3 us).

## Cause
The oscillator's gain at the lock point collapses at the cold slow corner: Kvco 80 to 225 MHz/V
at lock voltages of 0.52 to 0.81 V (N = 16..22), against 480 to 600 MHz/V near 0.85 V at ss and
85 C. The band that the search picks at VPRE (0.834 V at -40 C) locks low on its curve, where the
curve is flattest, and the loop's crossover falls to a few hundred kHz, near the filter's zero
(0.49 MHz): little phase margin, slow ringing. The model bench, which judges bandwidth and phase
margin, runs at the three corners only, so its rows do not see this point.

## What it needs (not done yet)
The same as the bandwidth row (design note: the loop bandwidth's spread): a tuning curve whose
Kvco / f holds up at the low end of the control range and at the cold slow corner, or a search
that leaves the lock voltage nearer the middle of the range.

## Since: the corner ss_cold, on the present oscillator and filter
The slow process at -40 C is now the sign-off's corner ss_cold (ss, 1.71 V, -40 C, passives
high). With the oscillator whose pull-down conducts over the whole control range (design note on
the oscillator's tuning shape: Kvco / f 25..39 %/V at ss_cold, no flat spot) and the fixed-zero
filter with its trim (design note on the loop-gain trim), `make loop-sweep` (docs/loop-sweep.md)
locked every N from 16 to 22 at ss_cold: last-50-cycle spreads 1.27 to 4.75 ps, trim code 6,
bands 8 to 3. The model bench's crossover at ss_cold spans 1.65..3.24 MHz (sign-off run of
6203ba5).
