# Loop dynamics at the lock points, by corner and N

Written by scripts/loop_dynamics.py from the model bench's runs of `signoff run signoff/metxpll.toml (`.ci/run` on a clean clone of d017f0a, 2026-12-19)`
(blocks measured at each corner, pll_pfdcp as its extracted layout and the others as their
schematics; the crossover and phase margin of the
linear loop with the reference's sampling delay, benches/loopmath.py; jitter an estimate).
For each N: the band the real logic's search chose in the model's cold start, and that
band's lock point. Every lock point of every band is in the run's lockpoints.csv.

## tt

| N | band | VCTRL at lock (V) | Kvco (MHz/V) | pump gain (uA) | crossover (MHz) | phase margin (deg) |
|---|---|---|---|---|---|---|
| 16 | 19 | 0.884 | 429 | 49.2 | 3.76 | 56.1 |
| 17 | 17 | 0.896 | 462 | 49.3 | 3.82 | 55.8 |
| 18 | 15 | 0.872 | 464 | 49.0 | 3.61 | 56.9 |
| 19 | 13 | 0.868 | 484 | 48.9 | 3.56 | 57.1 |
| 20 | 12 | 0.904 | 552 | 49.4 | 3.87 | 55.5 |
| 21 | 11 | 0.836 | 444 | 48.5 | 2.96 | 59.8 |
| 22 | 10 | 0.864 | 522 | 48.9 | 3.33 | 58.2 |

Over all 102 lock points: crossover 1.31..4.50 MHz, phase margin 52.2..62.3 deg, Kvco 174..713 MHz/V, pump gain 29.3..49.5 uA.
Lock time (cold start, worst N = 16): 11.47 us = bias wait 2.65 + search 6.90 + settling 1.92 us.
Jitter (estimate, worst N = 20): 6.59 ps rms; largest sources: vco xmin 3.78 ps, vco xmsv 3.22 ps, vco xmsn 2.82 ps, vco xmsp 1.79 ps, vco xmpd 1.66 ps.

## ss

| N | band | VCTRL at lock (V) | Kvco (MHz/V) | pump gain (uA) | crossover (MHz) | phase margin (deg) |
|---|---|---|---|---|---|---|
| 16 | 9 | 0.849 | 482 | 31.3 | 3.11 | 58.0 |
| 17 | 7 | 0.836 | 497 | 31.3 | 3.02 | 58.5 |
| 18 | 6 | 0.833 | 511 | 31.2 | 2.93 | 59.0 |
| 19 | 5 | 0.856 | 555 | 31.4 | 3.03 | 58.4 |
| 20 | 4 | 0.847 | 569 | 31.3 | 2.95 | 58.9 |
| 21 | 3 | 0.854 | 556 | 31.4 | 2.76 | 59.9 |
| 22 | 2 | 0.832 | 583 | 31.2 | 2.75 | 60.0 |

Over all 76 lock points: crossover 0.92..3.66 MHz, phase margin 54.6..64.0 deg, Kvco 181..780 MHz/V, pump gain 22.1..32.1 uA.
Lock time (cold start, worst N = 22): 11.65 us = bias wait 2.65 + search 6.90 + settling 2.10 us.
Jitter (estimate, worst N = 19): 6.87 ps rms; largest sources: vco xmsv 3.62 ps, vco xmin 3.35 ps, vco xmsn 3.22 ps, vco xmsp 1.90 ps, vco xmip 1.61 ps.

## ff

| N | band | VCTRL at lock (V) | Kvco (MHz/V) | pump gain (uA) | crossover (MHz) | phase margin (deg) |
|---|---|---|---|---|---|---|
| 16 | 31 | 0.446 | 351 | 51.9 | 2.82 | 59.5 |
| 17 | 31 | 0.642 | 203 | 64.4 | 1.96 | 59.6 |
| 18 | 31 | 0.868 | 354 | 69.3 | 3.34 | 58.3 |
| 19 | 30 | 0.950 | 443 | 70.1 | 3.96 | 56.1 |
| 20 | 27 | 0.901 | 441 | 70.1 | 3.75 | 56.9 |
| 21 | 25 | 0.928 | 479 | 70.1 | 3.88 | 56.4 |
| 22 | 23 | 0.904 | 574 | 70.1 | 4.40 | 54.3 |

Over all 77 lock points: crossover 1.88..4.40 MHz, phase margin 54.3..60.0 deg, Kvco 203..613 MHz/V, pump gain 41.2..70.5 uA.
Lock time (cold start, worst N = 16): 13.97 us = bias wait 2.65 + search 6.90 + settling 4.42 us.
Jitter (estimate, worst N = 17): 5.57 ps rms; largest sources: vco xmin 3.07 ps, vco xmpd 2.48 ps, vco xrf 1.87 ps, vco xmsn 1.81 ps, vco xmsp 1.79 ps.
