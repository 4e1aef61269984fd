# Loop dynamics at the lock points, by corner and N

Written by scripts/loop_dynamics.py from the model bench's runs of `signoff run signoff/metxpll.toml in .ci/run on a clean clone of a4f710d (2026-12-23)`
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
| 16 | 16 | 9, 0 | 0.982 | 230 | 28.8 | 56.0 | 3 | 20.44 | 2.59 | 63.4 |
| 17 | 13 | 9, 0 | 0.847 | 241 | 28.4 | 55.9 | 3 | 20.44 | 2.56 | 63.4 |
| 18 | 12 | 8, 0 | 0.921 | 261 | 29.0 | 56.4 | 3 | 20.44 | 2.63 | 63.3 |
| 19 | 10 | 9, 0 | 0.878 | 271 | 28.5 | 56.3 | 3 | 20.44 | 2.58 | 63.4 |
| 20 | 8 | 10, 0 | 0.827 | 284 | 28.4 | 55.7 | 2 | 16.42 | 2.08 | 63.9 |
| 21 | 7 | 9, 4 | 0.792 | 280 | 26.6 | 55.3 | 3 | 20.44 | 2.38 | 63.8 |
| 22 | 7 | 10, -2 | 0.957 | 318 | 28.9 | 56.2 | 2 | 16.42 | 2.14 | 64.0 |

The loop gain's parts at the lowest- and highest-crossover lock points of every band:

| lock point | N | band | VCTRL at lock (V) | Kvco (MHz/V) | Kvco / f (%/V) | pump gain (uA) | trim | R (kohm) | crossover (MHz) | phase margin (deg) |
|---|---|---|---|---|---|---|---|---|---|---|
| lowest crossover | 20 | 13 | 1.496 | 167 | 16.7 | 39.2 | 3 | 20.44 | 1.13 | 59.8 |
| highest crossover | 19 | 10 | 0.878 | 271 | 28.5 | 56.3 | 4 | 31.95 | 3.85 | 54.8 |

Over all 59 lock points (272 readings): crossover 1.13..3.85 MHz, phase margin 54.8..64.0 deg, Kvco 146..318 MHz/V, pump gain 36.4..56.4 uA.
Lock time (cold start, worst N = 16): 17.69 us = bias wait 2.65 + search 9.86 + settling 5.18 us.
Jitter (estimate, worst N = 21): 3.26 ps rms; largest sources: vco xmin 2.58 ps, vco xmip 1.23 ps, vco xmsv 0.80 ps, vco xmnv 0.75 ps, filter R 4kTR 0.69 ps.

## ss_rc_low (ss devices, 1.71 V, 85 C)

| N | band | dcnt, ecnt | VCTRL at lock (V) | Kvco (MHz/V) | Kvco / f (%/V) | pump gain (uA) | trim | R (kohm) | crossover (MHz) | phase margin (deg) |
|---|---|---|---|---|---|---|---|---|---|---|
| 16 | 13 | 5, 0 | 0.944 | 163 | 20.4 | 35.7 | 5 | 32.89 | 1.90 | 58.5 |
| 17 | 11 | 6, 0 | 0.947 | 170 | 20.0 | 35.7 | 4 | 27.46 | 1.59 | 59.3 |
| 18 | 8 | 7, 0 | 0.808 | 166 | 18.4 | 34.8 | 3 | 17.57 | 1.03 | 52.1 |
| 19 | 7 | 6, 0 | 0.816 | 178 | 18.8 | 34.9 | 5 | 32.89 | 1.72 | 58.2 |
| 20 | 6 | 6, 0 | 0.871 | 193 | 19.3 | 35.4 | 4 | 27.46 | 1.53 | 59.0 |
| 21 | 5 | 6, -3 | 0.961 | 211 | 20.1 | 35.7 | 5 | 32.89 | 1.87 | 58.4 |
| 22 | 3 | 6, 0 | 0.815 | 198 | 18.0 | 34.9 | 5 | 32.89 | 1.66 | 58.0 |

The loop gain's parts at the lowest- and highest-crossover lock points of every band:

| lock point | N | band | VCTRL at lock (V) | Kvco (MHz/V) | Kvco / f (%/V) | pump gain (uA) | trim | R (kohm) | crossover (MHz) | phase margin (deg) |
|---|---|---|---|---|---|---|---|---|---|---|
| lowest crossover | 18 | 8 | 0.808 | 166 | 18.4 | 34.8 | 3 | 17.57 | 1.03 | 52.1 |
| highest crossover | 18 | 9 | 0.955 | 184 | 20.5 | 35.7 | 6 | 44.90 | 2.47 | 53.1 |

Over all 42 lock points (208 readings): crossover 1.03..2.47 MHz, phase margin 47.2..59.5 deg, Kvco 88..215 MHz/V, pump gain 25.0..35.7 uA.
Lock time (cold start, worst N = 16): 17.69 us = bias wait 2.65 + search 9.86 + settling 5.18 us.
Jitter (estimate, worst N = 21): 4.90 ps rms; largest sources: vco xmin 4.16 ps, vco xmip 1.73 ps, vco xrn 1.05 ps, vco xmnv 0.94 ps, filter R 4kTR 0.76 ps.

## ff_rc_high (ff devices, 1.89 V, -40 C)

| N | band | dcnt, ecnt | VCTRL at lock (V) | Kvco (MHz/V) | Kvco / f (%/V) | pump gain (uA) | trim | R (kohm) | crossover (MHz) | phase margin (deg) |
|---|---|---|---|---|---|---|---|---|---|---|
| 16 | 18 | 14, 0 | 0.932 | 330 | 41.3 | 80.1 | 1 | 13.37 | 3.48 | 63.5 |
| 17 | 16 | 13, 0 | 0.926 | 350 | 41.1 | 80.1 | 1 | 13.37 | 3.47 | 63.6 |
| 18 | 15 | 15, -1 | 0.974 | 371 | 41.2 | 80.0 | 0 | 9.40 | 2.51 | 63.9 |
| 19 | 13 | 14, 0 | 0.922 | 394 | 41.5 | 80.1 | 1 | 13.37 | 3.50 | 63.5 |
| 20 | 12 | 14, 0 | 0.944 | 417 | 41.7 | 80.1 | 0 | 9.40 | 2.54 | 63.9 |
| 21 | 10 | 14, 0 | 0.887 | 431 | 41.1 | 79.9 | 1 | 13.37 | 3.45 | 63.6 |
| 22 | 10 | 13, 0 | 0.997 | 460 | 41.8 | 80.0 | 1 | 13.37 | 3.52 | 63.4 |

The loop gain's parts at the lowest- and highest-crossover lock points of every band:

| lock point | N | band | VCTRL at lock (V) | Kvco (MHz/V) | Kvco / f (%/V) | pump gain (uA) | trim | R (kohm) | crossover (MHz) | phase margin (deg) |
|---|---|---|---|---|---|---|---|---|---|---|
| lowest crossover | 17 | 22 | 1.440 | 214 | 25.2 | 63.1 | 1 | 13.37 | 1.73 | 65.0 |
| highest crossover | 20 | 15 | 1.241 | 342 | 34.2 | 76.8 | 2 | 18.63 | 3.81 | 61.1 |

Over all 79 lock points (352 readings): crossover 1.73..3.81 MHz, phase margin 61.1..66.0 deg, Kvco 203..460 MHz/V, pump gain 51.6..80.1 uA.
Lock time (cold start, worst N = 16): 17.69 us = bias wait 2.65 + search 9.86 + settling 5.18 us.
Jitter (estimate, worst N = 20): 2.73 ps rms; largest sources: vco xmin 1.95 ps, vco xmip 1.22 ps, vco xmsv 0.78 ps, vco xmnv 0.78 ps, filter R 4kTR 0.63 ps.

## ss_cold (ss devices, 1.71 V, -40 C)

| N | band | dcnt, ecnt | VCTRL at lock (V) | Kvco (MHz/V) | Kvco / f (%/V) | pump gain (uA) | trim | R (kohm) | crossover (MHz) | phase margin (deg) |
|---|---|---|---|---|---|---|---|---|---|---|
| 16 | 6 | 10, 0 | 0.830 | 290 | 36.2 | 42.8 | 3 | 21.90 | 2.66 | 64.3 |
| 17 | 5 | 10, 0 | 0.889 | 314 | 36.9 | 43.0 | 3 | 21.90 | 2.72 | 64.1 |
| 18 | 4 | 11, 0 | 0.862 | 323 | 35.9 | 42.9 | 2 | 17.56 | 2.15 | 65.8 |
| 19 | 3 | 10, 0 | 0.904 | 349 | 36.7 | 43.0 | 3 | 21.90 | 2.70 | 64.1 |
| 20 | 2 | 11, 0 | 0.867 | 363 | 36.3 | 43.0 | 2 | 17.56 | 2.18 | 65.8 |
| 21 | 1 | 10, -2 | 0.880 | 376 | 35.9 | 43.0 | 3 | 21.90 | 2.64 | 64.3 |
| 22 | 0 | 9, 0 | 0.822 | 368 | 33.4 | 42.8 | 3 | 21.90 | 2.46 | 64.9 |

The loop gain's parts at the lowest- and highest-crossover lock points of every band:

| lock point | N | band | VCTRL at lock (V) | Kvco (MHz/V) | Kvco / f (%/V) | pump gain (uA) | trim | R (kohm) | crossover (MHz) | phase margin (deg) |
|---|---|---|---|---|---|---|---|---|---|---|
| lowest crossover | 20 | 5 | 1.393 | 222 | 22.2 | 25.4 | 3 | 21.90 | 1.03 | 62.1 |
| highest crossover | 18 | 6 | 1.152 | 289 | 32.1 | 39.7 | 5 | 41.10 | 3.82 | 51.4 |

Over all 44 lock points (208 readings): crossover 1.03..3.82 MHz, phase margin 51.4..65.9 deg, Kvco 163..397 MHz/V, pump gain 21.4..43.0 uA.
Lock time (cold start, worst N = 21): 18.43 us = bias wait 2.65 + search 10.60 + settling 5.18 us.
Jitter (estimate, worst N = 21): 3.54 ps rms; largest sources: vco xmin 2.86 ps, vco xmip 1.19 ps, vco xmnv 1.00 ps, filter R 4kTR 0.79 ps, vco xrn 0.70 ps.

## ff_hot (ff devices, 1.89 V, 85 C)

| N | band | dcnt, ecnt | VCTRL at lock (V) | Kvco (MHz/V) | Kvco / f (%/V) | pump gain (uA) | trim | R (kohm) | crossover (MHz) | phase margin (deg) |
|---|---|---|---|---|---|---|---|---|---|---|
| 16 | 29 | 7, 0 | 0.921 | 175 | 21.9 | 68.2 | 3 | 18.71 | 2.23 | 61.7 |
| 17 | 27 | 8, -1 | 1.000 | 185 | 21.8 | 68.0 | 2 | 15.09 | 1.84 | 60.3 |
| 18 | 24 | 7, 0 | 0.997 | 197 | 21.9 | 68.0 | 3 | 18.71 | 2.23 | 61.7 |
| 19 | 22 | 7, 0 | 1.009 | 209 | 22.0 | 68.0 | 3 | 18.71 | 2.24 | 61.7 |
| 20 | 20 | 8, 0 | 1.013 | 220 | 22.0 | 68.0 | 2 | 15.09 | 1.86 | 60.4 |
| 21 | 18 | 7, 0 | 1.006 | 233 | 22.2 | 68.0 | 3 | 18.71 | 2.26 | 61.7 |
| 22 | 16 | 7, 0 | 1.000 | 238 | 21.6 | 68.0 | 3 | 18.71 | 2.21 | 61.7 |

The loop gain's parts at the lowest- and highest-crossover lock points of every band:

| lock point | N | band | VCTRL at lock (V) | Kvco (MHz/V) | Kvco / f (%/V) | pump gain (uA) | trim | R (kohm) | crossover (MHz) | phase margin (deg) |
|---|---|---|---|---|---|---|---|---|---|---|
| lowest crossover | 17 | 21 | 0.317 | 164 | 19.3 | 36.5 | 3 | 18.71 | 1.16 | 55.6 |
| highest crossover | 21 | 15 | 0.576 | 184 | 17.5 | 57.6 | 4 | 29.26 | 2.30 | 60.5 |

Over all 64 lock points (294 readings): crossover 1.16..2.30 MHz, phase margin 55.6..61.7 deg, Kvco 135..238 MHz/V, pump gain 35.9..68.2 uA.
Lock time (cold start, worst N = 16): 17.69 us = bias wait 2.65 + search 9.86 + settling 5.18 us.
Jitter (estimate, worst N = 21): 3.71 ps rms; largest sources: vco xmin 2.72 ps, vco xmip 1.98 ps, vco xmsv 0.83 ps, vco xmnv 0.73 ps, vco xrn 0.68 ps.
