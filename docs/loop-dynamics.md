# Loop dynamics at the lock points, by corner and N

Written by scripts/loop_dynamics.py from the model bench's runs of `signoff run signoff/metxpll.toml (from .ci/run on a clean clone of 4672446)`
(blocks measured on the schematic at each corner; the crossover and phase margin of the
linear loop with the reference's sampling delay, benches/loopmath.py; jitter an estimate).
For each N: the band the real logic's search chose in the model's cold start, and that
band's lock point. Every lock point of every band is in the run's lockpoints.csv.

## tt

| N | band | VCTRL at lock (V) | Kvco (MHz/V) | pump gain (uA) | crossover (MHz) | phase margin (deg) |
|---|---|---|---|---|---|---|
| 16 | 19 | 0.885 | 426 | 51.9 | 3.93 | 55.3 |
| 17 | 17 | 0.896 | 464 | 52.0 | 4.02 | 54.8 |
| 18 | 15 | 0.872 | 468 | 51.8 | 3.84 | 55.7 |
| 19 | 13 | 0.869 | 481 | 51.8 | 3.73 | 56.3 |
| 20 | 12 | 0.903 | 549 | 52.0 | 4.05 | 54.6 |
| 21 | 11 | 0.835 | 443 | 51.6 | 3.14 | 59.1 |
| 22 | 10 | 0.862 | 521 | 51.8 | 3.51 | 57.4 |

Over all 101 lock points: crossover 1.45..4.68 MHz, phase margin 51.2..62.3 deg, Kvco 170..707 MHz/V, pump gain 41.1..52.0 uA.
Lock time (cold start, worst N = 16): 11.47 us = bias wait 2.65 + search 6.90 + settling 1.92 us.
Jitter (estimate, worst N = 20): 6.31 ps rms; largest sources: vco xmin 3.60 ps, vco xmsv 3.06 ps, vco xmsn 2.71 ps, vco xmsp 1.74 ps, vco xmpd 1.59 ps.

## ss

| N | band | VCTRL at lock (V) | Kvco (MHz/V) | pump gain (uA) | crossover (MHz) | phase margin (deg) |
|---|---|---|---|---|---|---|
| 16 | 9 | 0.850 | 487 | 33.0 | 3.30 | 56.9 |
| 17 | 7 | 0.836 | 496 | 33.0 | 3.17 | 57.7 |
| 18 | 6 | 0.834 | 508 | 33.0 | 3.07 | 58.2 |
| 19 | 5 | 0.855 | 558 | 33.1 | 3.20 | 57.5 |
| 20 | 4 | 0.846 | 568 | 33.0 | 3.09 | 58.1 |
| 21 | 3 | 0.853 | 555 | 33.1 | 2.90 | 59.2 |
| 22 | 2 | 0.833 | 574 | 33.0 | 2.85 | 59.5 |

Over all 76 lock points: crossover 0.95..3.81 MHz, phase margin 53.7..64.0 deg, Kvco 180..778 MHz/V, pump gain 23.0..33.2 uA.
Lock time (cold start, worst N = 18): 11.63 us = bias wait 2.65 + search 6.90 + settling 2.08 us.
Jitter (estimate, worst N = 19): 6.35 ps rms; largest sources: vco xmsn 3.34 ps, vco xmin 3.15 ps, vco xmsv 2.71 ps, vco xmsp 1.86 ps, vco xmip 1.60 ps.

## ff

| N | band | VCTRL at lock (V) | Kvco (MHz/V) | pump gain (uA) | crossover (MHz) | phase margin (deg) |
|---|---|---|---|---|---|---|
| 16 | 31 | 0.446 | 350 | 63.9 | 3.42 | 58.1 |
| 17 | 31 | 0.642 | 207 | 70.8 | 2.17 | 59.9 |
| 18 | 31 | 0.867 | 352 | 73.6 | 3.52 | 57.8 |
| 19 | 29 | 0.907 | 415 | 74.0 | 3.92 | 56.3 |
| 20 | 27 | 0.901 | 443 | 74.0 | 3.98 | 56.1 |
| 21 | 25 | 0.929 | 482 | 74.0 | 4.11 | 55.6 |
| 22 | 23 | 0.903 | 570 | 74.0 | 4.61 | 53.5 |

Over all 77 lock points: crossover 2.03..4.61 MHz, phase margin 53.5..60.0 deg, Kvco 205..591 MHz/V, pump gain 57.8..74.0 uA.
Lock time (cold start, worst N = 16): 14.03 us = bias wait 2.65 + search 6.90 + settling 4.48 us.
Jitter (estimate, worst N = 17): 5.23 ps rms; largest sources: vco xmin 2.83 ps, vco xmpd 2.32 ps, vco xrf 1.78 ps, vco xmsp 1.71 ps, vco xmsn 1.70 ps.
