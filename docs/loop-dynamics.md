# Loop dynamics at the lock points, by corner and N

Written by scripts/loop_dynamics.py from the model bench's runs of `CI=true HOME=$(mktemp -d) bash .ci/run (signoff run signoff/metxpll.toml) on a clean clone of b2b41da`
(blocks measured at each corner, pll_pfdcp as its extracted layout and the others as their
schematics; the crossover and phase margin of the
linear loop with the reference's sampling delay, benches/loopmath.py; jitter an estimate).
For each N: the band the real logic's search chose in the model's cold start, and that
band's lock point. Every lock point of every band is in the run's lockpoints.csv.

## tt

| N | band | VCTRL at lock (V) | Kvco (MHz/V) | pump gain (uA) | crossover (MHz) | phase margin (deg) |
|---|---|---|---|---|---|---|
| 16 | 19 | 0.885 | 426 | 49.2 | 3.74 | 56.2 |
| 17 | 17 | 0.896 | 464 | 49.4 | 3.83 | 55.7 |
| 18 | 15 | 0.872 | 468 | 49.0 | 3.64 | 56.7 |
| 19 | 13 | 0.869 | 481 | 49.0 | 3.54 | 57.2 |
| 20 | 12 | 0.903 | 549 | 49.4 | 3.86 | 55.6 |
| 21 | 11 | 0.835 | 443 | 48.5 | 2.96 | 59.8 |
| 22 | 10 | 0.862 | 521 | 48.9 | 3.32 | 58.2 |

Over all 101 lock points: crossover 1.29..4.47 MHz, phase margin 52.3..62.3 deg, Kvco 170..707 MHz/V, pump gain 29.6..49.5 uA.
Lock time (cold start, worst N = 16): 11.47 us = bias wait 2.65 + search 6.90 + settling 1.92 us.
Jitter (estimate, worst N = 20): 6.66 ps rms; largest sources: vco xmin 3.83 ps, vco xmsv 3.24 ps, vco xmsn 2.85 ps, vco xmsp 1.80 ps, vco xmpd 1.68 ps.

## ss

| N | band | VCTRL at lock (V) | Kvco (MHz/V) | pump gain (uA) | crossover (MHz) | phase margin (deg) |
|---|---|---|---|---|---|---|
| 16 | 9 | 0.850 | 487 | 31.3 | 3.14 | 57.8 |
| 17 | 7 | 0.836 | 496 | 31.2 | 3.01 | 58.5 |
| 18 | 6 | 0.834 | 508 | 31.2 | 2.92 | 59.1 |
| 19 | 5 | 0.855 | 558 | 31.3 | 3.04 | 58.4 |
| 20 | 4 | 0.846 | 568 | 31.3 | 2.94 | 58.9 |
| 21 | 3 | 0.853 | 555 | 31.3 | 2.75 | 59.9 |
| 22 | 2 | 0.833 | 574 | 31.2 | 2.71 | 60.2 |

Over all 76 lock points: crossover 0.90..3.64 MHz, phase margin 54.7..64.0 deg, Kvco 180..778 MHz/V, pump gain 22.1..32.1 uA.
Lock time (cold start, worst N = 22): 11.67 us = bias wait 2.65 + search 6.90 + settling 2.12 us.
Jitter (estimate, worst N = 19): 6.57 ps rms; largest sources: vco xmsn 3.45 ps, vco xmin 3.28 ps, vco xmsv 2.81 ps, vco xmsp 1.90 ps, vco xmip 1.64 ps.

## ff

| N | band | VCTRL at lock (V) | Kvco (MHz/V) | pump gain (uA) | crossover (MHz) | phase margin (deg) |
|---|---|---|---|---|---|---|
| 16 | 31 | 0.446 | 350 | 51.9 | 2.81 | 59.6 |
| 17 | 31 | 0.642 | 207 | 64.4 | 1.99 | 59.6 |
| 18 | 31 | 0.867 | 352 | 69.4 | 3.32 | 58.3 |
| 19 | 29 | 0.907 | 415 | 70.1 | 3.73 | 57.0 |
| 20 | 27 | 0.901 | 443 | 70.1 | 3.78 | 56.8 |
| 21 | 25 | 0.929 | 482 | 70.1 | 3.91 | 56.3 |
| 22 | 23 | 0.903 | 570 | 70.1 | 4.38 | 54.5 |

Over all 77 lock points: crossover 1.87..4.38 MHz, phase margin 54.5..60.0 deg, Kvco 205..591 MHz/V, pump gain 41.1..70.5 uA.
Lock time (cold start, worst N = 16): 14.09 us = bias wait 2.65 + search 6.90 + settling 4.54 us.
Jitter (estimate, worst N = 17): 5.52 ps rms; largest sources: vco xmin 3.03 ps, vco xmpd 2.46 ps, vco xrf 1.85 ps, vco xmsn 1.79 ps, vco xmsp 1.78 ps.
