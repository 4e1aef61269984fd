# Loop dynamics at the lock points, by corner and N

Written by scripts/loop_dynamics.py from the model bench's runs of `signoff run signoff/metxpll.toml in .ci/run on a clean clone of 77bb059 (2026-12-24)`
(blocks measured at each corner, pll_pfdcp and pll_vco as their extracted layouts and the others as their
schematics; the crossover and phase margin of the
linear loop with the reference's sampling delay, benches/loopmath.py; jitter an estimate).
For each N: the band the real logic's search chose in the model's cold start, the gain step's
counts it read there (dcnt, ecnt), and that band's lock point with the loop gain's parts: the
pump gain Icp, Kvco / f (f = N x 50 MHz), the trim code that pll_ctrl's rule
(logic/pll_ctrl_trim.sv) chose in the cold start and the filter's R at that code. Every lock
point of every band, at every reading of the gain step the windows' phase allows (in hold band
and, at the search's band, in search), is in the run's lockpoints.csv; the extremes below are
over all of them.

## tt (tt devices, 1.8 V, 25 C)

| N | band | dcnt, ecnt | VCTRL at lock (V) | Kvco (MHz/V) | Kvco / f (%/V) | pump gain (uA) | trim | R (kohm) | crossover (MHz) | phase margin (deg) |
|---|---|---|---|---|---|---|---|---|---|---|
| 16 | 16 | 9, 0 | 0.982 | 230 | 28.8 | 54.8 | 3 | 20.44 | 2.53 | 63.5 |
| 17 | 14 | 9, 0 | 0.949 | 248 | 29.1 | 54.9 | 3 | 20.44 | 2.57 | 63.4 |
| 18 | 12 | 8, 0 | 0.921 | 261 | 29.0 | 55.1 | 3 | 20.44 | 2.57 | 63.4 |
| 19 | 10 | 9, 0 | 0.878 | 271 | 28.5 | 55.1 | 3 | 20.44 | 2.53 | 63.5 |
| 20 | 8 | 10, 0 | 0.827 | 284 | 28.4 | 54.9 | 2 | 16.42 | 2.06 | 63.9 |
| 21 | 7 | 9, 4 | 0.792 | 280 | 26.6 | 54.8 | 3 | 20.44 | 2.36 | 63.8 |
| 22 | 7 | 10, -2 | 0.957 | 318 | 28.9 | 54.9 | 2 | 16.42 | 2.09 | 63.9 |

The loop gain's parts at the lowest- and highest-crossover lock points of every band:

| lock point | N | band | VCTRL at lock (V) | Kvco (MHz/V) | Kvco / f (%/V) | pump gain (uA) | trim | R (kohm) | crossover (MHz) | phase margin (deg) |
|---|---|---|---|---|---|---|---|---|---|---|
| lowest crossover | 17 | 18 | 1.459 | 151 | 17.7 | 43.4 | 2 | 16.42 | 1.10 | 58.0 |
| highest crossover | 19 | 11 | 0.999 | 282 | 29.7 | 54.7 | 4 | 31.95 | 3.89 | 54.6 |

Over all 59 lock points (604 readings): crossover 1.10..3.89 MHz, phase margin 54.6..64.0 deg, Kvco 146..318 MHz/V, pump gain 40.8..55.1 uA.
Lock time (cold start, worst N = 16): 17.69 us = bias wait 2.65 + search 9.86 + settling 5.18 us.
Jitter (estimate, worst N = 21): 3.28 ps rms; largest sources: vco xmin 2.60 ps, vco xmip 1.24 ps, vco xmsv 0.80 ps, vco xmnv 0.76 ps, filter R 4kTR 0.69 ps.

## ss_rc_low (ss devices, 1.71 V, 85 C)

| N | band | dcnt, ecnt | VCTRL at lock (V) | Kvco (MHz/V) | Kvco / f (%/V) | pump gain (uA) | trim | R (kohm) | crossover (MHz) | phase margin (deg) |
|---|---|---|---|---|---|---|---|---|---|---|
| 16 | 13 | 5, 0 | 0.944 | 163 | 20.4 | 38.3 | 6 | 44.90 | 2.63 | 52.7 |
| 17 | 11 | 6, 0 | 0.946 | 172 | 20.2 | 38.3 | 6 | 44.90 | 2.61 | 52.7 |
| 18 | 8 | 7, 0 | 0.808 | 165 | 18.4 | 38.2 | 5 | 32.89 | 1.83 | 58.4 |
| 19 | 7 | 6, 0 | 0.816 | 178 | 18.8 | 38.3 | 6 | 44.90 | 2.43 | 53.3 |
| 20 | 6 | 5, -1 | 0.871 | 193 | 19.3 | 38.4 | 6 | 44.90 | 2.50 | 53.0 |
| 21 | 5 | 6, -3 | 0.961 | 211 | 20.1 | 38.3 | 6 | 44.90 | 2.58 | 52.8 |
| 22 | 3 | 6, 0 | 0.815 | 198 | 18.0 | 38.3 | 6 | 44.90 | 2.35 | 53.5 |

The loop gain's parts at the lowest- and highest-crossover lock points of every band:

| lock point | N | band | VCTRL at lock (V) | Kvco (MHz/V) | Kvco / f (%/V) | pump gain (uA) | trim | R (kohm) | crossover (MHz) | phase margin (deg) |
|---|---|---|---|---|---|---|---|---|---|---|
| lowest crossover | 16 | 16 | 1.462 | 88 | 11.0 | 27.9 | 6 | 44.90 | 1.17 | 50.1 |
| highest crossover | 16 | 13 | 0.944 | 163 | 20.4 | 38.3 | 6 | 44.90 | 2.63 | 52.7 |

Over all 44 lock points (445 readings): crossover 1.17..2.63 MHz, phase margin 50.1..59.8 deg, Kvco 88..227 MHz/V, pump gain 27.9..38.4 uA.
Lock time (cold start, worst N = 16): 17.69 us = bias wait 2.65 + search 9.86 + settling 5.18 us.
Jitter (estimate, worst N = 21): 3.98 ps rms; largest sources: vco xmin 3.24 ps, vco xmip 1.50 ps, vco xrn 0.94 ps, vco xmnv 0.80 ps, filter R 4kTR 0.74 ps.

## ff_rc_high (ff devices, 1.89 V, -40 C)

| N | band | dcnt, ecnt | VCTRL at lock (V) | Kvco (MHz/V) | Kvco / f (%/V) | pump gain (uA) | trim | R (kohm) | crossover (MHz) | phase margin (deg) |
|---|---|---|---|---|---|---|---|---|---|---|
| 16 | 18 | 14, 0 | 0.932 | 330 | 41.3 | 73.3 | 1 | 13.37 | 3.20 | 64.4 |
| 17 | 16 | 13, 0 | 0.926 | 350 | 41.1 | 73.3 | 1 | 13.37 | 3.19 | 64.4 |
| 18 | 15 | 15, -1 | 0.974 | 371 | 41.2 | 72.8 | 0 | 9.40 | 2.30 | 63.7 |
| 19 | 13 | 14, 0 | 0.922 | 394 | 41.5 | 73.4 | 1 | 13.37 | 3.22 | 64.3 |
| 20 | 12 | 14, 0 | 0.944 | 417 | 41.7 | 73.1 | 1 | 13.37 | 3.22 | 64.3 |
| 21 | 10 | 14, 0 | 0.887 | 431 | 41.1 | 73.5 | 1 | 13.37 | 3.19 | 64.4 |
| 22 | 10 | 13, 0 | 0.997 | 460 | 41.8 | 72.5 | 1 | 13.37 | 3.20 | 64.3 |

The loop gain's parts at the lowest- and highest-crossover lock points of every band:

| lock point | N | band | VCTRL at lock (V) | Kvco (MHz/V) | Kvco / f (%/V) | pump gain (uA) | trim | R (kohm) | crossover (MHz) | phase margin (deg) |
|---|---|---|---|---|---|---|---|---|---|---|
| lowest crossover | 20 | 17 | 1.500 | 214 | 21.4 | 63.0 | 1 | 13.37 | 1.49 | 63.9 |
| highest crossover | 18 | 17 | 1.156 | 335 | 37.2 | 70.6 | 2 | 18.63 | 3.81 | 61.1 |

Over all 80 lock points (761 readings): crossover 1.49..3.81 MHz, phase margin 61.1..66.3 deg, Kvco 203..460 MHz/V, pump gain 55.7..73.5 uA.
Lock time (cold start, worst N = 16): 17.69 us = bias wait 2.65 + search 9.86 + settling 5.18 us.
Jitter (estimate, worst N = 18): 2.45 ps rms; largest sources: vco xmin 1.69 ps, vco xmip 1.12 ps, vco xmnv 0.69 ps, vco xmsv 0.69 ps, filter R 4kTR 0.68 ps.

## ss_cold (ss devices, 1.71 V, -40 C)

| N | band | dcnt, ecnt | VCTRL at lock (V) | Kvco (MHz/V) | Kvco / f (%/V) | pump gain (uA) | trim | R (kohm) | crossover (MHz) | phase margin (deg) |
|---|---|---|---|---|---|---|---|---|---|---|
| 16 | 6 | 10, 0 | 0.830 | 290 | 36.2 | 39.8 | 3 | 21.90 | 2.48 | 64.8 |
| 17 | 5 | 11, 0 | 0.889 | 314 | 36.9 | 40.0 | 2 | 17.56 | 2.07 | 65.9 |
| 18 | 4 | 11, 0 | 0.862 | 323 | 35.9 | 39.9 | 2 | 17.56 | 2.01 | 65.9 |
| 19 | 3 | 10, -3 | 0.904 | 349 | 36.7 | 40.1 | 3 | 21.90 | 2.53 | 64.7 |
| 20 | 2 | 10, 0 | 0.867 | 363 | 36.3 | 39.9 | 3 | 21.90 | 2.49 | 64.8 |
| 21 | 1 | 10, -2 | 0.880 | 376 | 35.9 | 40.0 | 3 | 21.90 | 2.46 | 64.9 |
| 22 | 0 | 9, 0 | 0.822 | 368 | 33.4 | 39.7 | 3 | 21.90 | 2.29 | 65.3 |

The loop gain's parts at the lowest- and highest-crossover lock points of every band:

| lock point | N | band | VCTRL at lock (V) | Kvco (MHz/V) | Kvco / f (%/V) | pump gain (uA) | trim | R (kohm) | crossover (MHz) | phase margin (deg) |
|---|---|---|---|---|---|---|---|---|---|---|
| lowest crossover | 16 | 10 | 1.451 | 163 | 20.4 | 28.7 | 3 | 21.90 | 1.07 | 62.5 |
| highest crossover | 22 | 2 | 1.129 | 357 | 32.5 | 38.9 | 4 | 34.18 | 3.26 | 58.0 |

Over all 45 lock points (469 readings): crossover 1.07..3.26 MHz, phase margin 56.9..65.9 deg, Kvco 163..397 MHz/V, pump gain 28.7..40.1 uA.
Lock time (cold start, worst N = 21): 18.43 us = bias wait 2.65 + search 10.60 + settling 5.18 us.
Jitter (estimate, worst N = 21): 3.71 ps rms; largest sources: vco xmin 3.01 ps, vco xmip 1.23 ps, vco xmnv 1.04 ps, filter R 4kTR 0.82 ps, vco xrn 0.72 ps.

## ff_hot (ff devices, 1.89 V, 85 C)

| N | band | dcnt, ecnt | VCTRL at lock (V) | Kvco (MHz/V) | Kvco / f (%/V) | pump gain (uA) | trim | R (kohm) | crossover (MHz) | phase margin (deg) |
|---|---|---|---|---|---|---|---|---|---|---|
| 16 | 29 | 7, 0 | 0.921 | 175 | 21.9 | 71.9 | 3 | 18.71 | 2.35 | 61.7 |
| 17 | 27 | 8, -1 | 1.000 | 185 | 21.8 | 70.9 | 3 | 18.71 | 2.31 | 61.7 |
| 18 | 24 | 7, 0 | 0.997 | 197 | 21.9 | 70.9 | 3 | 18.71 | 2.32 | 61.7 |
| 19 | 22 | 7, 0 | 1.009 | 209 | 22.0 | 70.7 | 3 | 18.71 | 2.33 | 61.7 |
| 20 | 20 | 8, 0 | 1.013 | 220 | 22.0 | 70.7 | 3 | 18.71 | 2.32 | 61.7 |
| 21 | 18 | 7, 0 | 1.006 | 233 | 22.2 | 70.8 | 3 | 18.71 | 2.35 | 61.7 |
| 22 | 16 | 8, 0 | 1.000 | 238 | 21.6 | 70.9 | 3 | 18.71 | 2.29 | 61.7 |

The loop gain's parts at the lowest- and highest-crossover lock points of every band:

| lock point | N | band | VCTRL at lock (V) | Kvco (MHz/V) | Kvco / f (%/V) | pump gain (uA) | trim | R (kohm) | crossover (MHz) | phase margin (deg) |
|---|---|---|---|---|---|---|---|---|---|---|
| lowest crossover | 19 | 26 | 1.489 | 141 | 14.9 | 56.0 | 2 | 15.09 | 1.13 | 53.7 |
| highest crossover | 17 | 26 | 0.913 | 188 | 22.1 | 72.0 | 4 | 29.26 | 3.54 | 56.3 |

Over all 64 lock points (654 readings): crossover 1.13..3.54 MHz, phase margin 53.7..61.7 deg, Kvco 135..238 MHz/V, pump gain 52.6..72.1 uA.
Lock time (cold start, worst N = 16): 17.69 us = bias wait 2.65 + search 9.86 + settling 5.18 us.
Jitter (estimate, worst N = 22): 3.22 ps rms; largest sources: vco xmin 2.29 ps, vco xmip 1.77 ps, vco xmsv 0.71 ps, vco xmnv 0.65 ps, vco xrn 0.62 ps.
