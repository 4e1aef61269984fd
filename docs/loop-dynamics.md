# Loop dynamics at the lock points, by corner and N

Written by scripts/loop_dynamics.py from the model bench's runs of `signoff run signoff/metxpll.toml in .ci/run on a clean clone of 34b8de6 (2026-12-23)`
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
| 16 | 16 | 9, 0 | 0.982 | 230 | 28.8 | 56.0 | 4 | 19.11 | 2.48 | 59.2 |
| 17 | 13 | 9, 0 | 0.847 | 241 | 28.4 | 55.9 | 4 | 19.11 | 2.45 | 59.2 |
| 18 | 12 | 9, 0 | 0.921 | 261 | 29.0 | 56.4 | 4 | 19.11 | 2.52 | 59.2 |
| 19 | 10 | 9, 0 | 0.878 | 271 | 28.5 | 56.2 | 4 | 19.11 | 2.47 | 59.2 |
| 20 | 8 | 10, 0 | 0.827 | 284 | 28.4 | 55.6 | 4 | 19.11 | 2.44 | 59.1 |
| 21 | 8 | 10, -3 | 0.992 | 306 | 29.1 | 55.9 | 4 | 19.11 | 2.51 | 59.2 |
| 22 | 7 | 9, -3 | 0.957 | 318 | 28.9 | 56.1 | 4 | 19.11 | 2.50 | 59.2 |

The loop gain's parts at the lowest- and highest-crossover lock points of every band:

| lock point | N | band | VCTRL at lock (V) | Kvco (MHz/V) | Kvco / f (%/V) | pump gain (uA) | trim | R (kohm) | crossover (MHz) | phase margin (deg) |
|---|---|---|---|---|---|---|---|---|---|---|
| lowest crossover | 20 | 13 | 1.496 | 167 | 16.7 | 39.1 | 5 | 22.45 | 1.30 | 52.1 |
| highest crossover | 16 | 12 | 0.466 | 214 | 26.8 | 44.5 | 6 | 29.40 | 2.74 | 56.3 |

Over all 59 lock points (272 readings): crossover 1.30..2.74 MHz, phase margin 52.1..59.2 deg, Kvco 146..318 MHz/V, pump gain 36.4..56.4 uA.
Lock time (cold start, worst N = 16): 17.69 us = bias wait 2.65 + search 9.86 + settling 5.18 us.
Jitter (estimate, worst N = 21): 3.30 ps rms; largest sources: vco xmin 2.60 ps, vco xmip 1.26 ps, vco xmsv 0.81 ps, vco xmnv 0.77 ps, filter R 4kTR 0.69 ps.

## ss_rc_low (ss devices, 1.71 V, 85 C)

| N | band | dcnt, ecnt | VCTRL at lock (V) | Kvco (MHz/V) | Kvco / f (%/V) | pump gain (uA) | trim | R (kohm) | crossover (MHz) | phase margin (deg) |
|---|---|---|---|---|---|---|---|---|---|---|
| 16 | 12 | 6, 0 | 0.802 | 151 | 18.9 | 34.7 | 4 | 16.36 | 1.11 | 42.2 |
| 17 | 10 | 6, 0 | 0.802 | 165 | 19.5 | 34.7 | 4 | 16.36 | 1.14 | 42.7 |
| 18 | 8 | 6, 0 | 0.808 | 166 | 18.4 | 34.8 | 4 | 16.36 | 1.10 | 41.8 |
| 19 | 7 | 6, 0 | 0.816 | 178 | 18.8 | 34.9 | 4 | 16.36 | 1.11 | 42.1 |
| 20 | 6 | 6, 0 | 0.871 | 193 | 19.3 | 35.4 | 4 | 16.36 | 1.15 | 42.8 |
| 21 | 5 | 6, -3 | 0.961 | 211 | 20.1 | 35.7 | 4 | 16.36 | 1.18 | 43.5 |
| 22 | 3 | 6, 0 | 0.815 | 198 | 18.0 | 34.9 | 4 | 16.36 | 1.08 | 41.5 |

The loop gain's parts at the lowest- and highest-crossover lock points of every band:

| lock point | N | band | VCTRL at lock (V) | Kvco (MHz/V) | Kvco / f (%/V) | pump gain (uA) | trim | R (kohm) | crossover (MHz) | phase margin (deg) |
|---|---|---|---|---|---|---|---|---|---|---|
| lowest crossover | 16 | 16 | 1.462 | 88 | 11.0 | 26.9 | 5 | 19.21 | 0.74 | 32.2 |
| highest crossover | 18 | 9 | 0.955 | 184 | 20.5 | 35.7 | 4 | 16.36 | 1.20 | 43.9 |

Over all 42 lock points (208 readings): crossover 0.74..1.20 MHz, phase margin 32.2..43.9 deg, Kvco 88..215 MHz/V, pump gain 25.0..35.7 uA.
Lock time (cold start, worst N = 16): 17.69 us = bias wait 2.65 + search 9.86 + settling 5.18 us.
Jitter (estimate, worst N = 21): 7.15 ps rms; largest sources: vco xmin 6.28 ps, vco xmip 2.38 ps, vco xrn 1.42 ps, vco xmnv 1.31 ps, vco xmsv 0.97 ps.

## ff_rc_high (ff devices, 1.89 V, -40 C)

| N | band | dcnt, ecnt | VCTRL at lock (V) | Kvco (MHz/V) | Kvco / f (%/V) | pump gain (uA) | trim | R (kohm) | crossover (MHz) | phase margin (deg) |
|---|---|---|---|---|---|---|---|---|---|---|
| 16 | 18 | 14, 0 | 0.932 | 330 | 41.3 | 79.9 | 3 | 16.77 | 4.32 | 58.8 |
| 17 | 16 | 14, 0 | 0.926 | 350 | 41.1 | 79.9 | 3 | 16.77 | 4.30 | 58.9 |
| 18 | 15 | 15, -1 | 0.974 | 371 | 41.2 | 79.9 | 4 | 21.84 | 5.47 | 51.4 |
| 19 | 14 | 14, -3 | 1.000 | 396 | 41.7 | 79.8 | 4 | 21.84 | 5.53 | 51.2 |
| 20 | 12 | 14, 0 | 0.944 | 417 | 41.7 | 79.9 | 2 | 15.05 | 3.94 | 60.9 |
| 21 | 11 | 15, -2 | 0.989 | 442 | 42.1 | 79.8 | 4 | 21.84 | 5.58 | 50.9 |
| 22 | 10 | 13, 0 | 0.997 | 460 | 41.8 | 79.8 | 2 | 15.05 | 3.95 | 60.9 |

The loop gain's parts at the lowest- and highest-crossover lock points of every band:

| lock point | N | band | VCTRL at lock (V) | Kvco (MHz/V) | Kvco / f (%/V) | pump gain (uA) | trim | R (kohm) | crossover (MHz) | phase margin (deg) |
|---|---|---|---|---|---|---|---|---|---|---|
| lowest crossover | 17 | 22 | 1.440 | 214 | 25.2 | 62.9 | 5 | 25.67 | 3.15 | 59.3 |
| highest crossover | 16 | 15 | 0.672 | 282 | 35.2 | 75.3 | 6 | 33.64 | 6.37 | 39.8 |

Over all 79 lock points (352 readings): crossover 3.15..6.37 MHz, phase margin 39.8..60.9 deg, Kvco 203..460 MHz/V, pump gain 51.5..80.0 uA.
Lock time (cold start, worst N = 16): 17.69 us = bias wait 2.65 + search 9.86 + settling 5.18 us.
Jitter (estimate, worst N = 20): 2.23 ps rms; largest sources: vco xmin 1.43 ps, vco xmip 1.03 ps, filter R 4kTR 0.67 ps, vco xmnv 0.62 ps, vco xmsv 0.59 ps.

## ss_cold (ss devices, 1.71 V, -40 C)

| N | band | dcnt, ecnt | VCTRL at lock (V) | Kvco (MHz/V) | Kvco / f (%/V) | pump gain (uA) | trim | R (kohm) | crossover (MHz) | phase margin (deg) |
|---|---|---|---|---|---|---|---|---|---|---|
| 16 | 6 | 10, 0 | 0.830 | 290 | 36.2 | 42.8 | 4 | 20.45 | 2.53 | 61.4 |
| 17 | 5 | 10, 0 | 0.889 | 314 | 36.9 | 43.1 | 4 | 20.45 | 2.58 | 61.4 |
| 18 | 4 | 11, -1 | 0.862 | 323 | 35.9 | 42.9 | 4 | 20.45 | 2.51 | 61.4 |
| 19 | 3 | 10, 0 | 0.904 | 349 | 36.7 | 43.0 | 4 | 20.45 | 2.57 | 61.4 |
| 20 | 2 | 11, -1 | 0.867 | 363 | 36.3 | 43.0 | 4 | 20.45 | 2.54 | 61.4 |
| 21 | 1 | 10, -2 | 0.880 | 376 | 35.9 | 43.0 | 4 | 20.45 | 2.51 | 61.4 |
| 22 | 0 | 9, 0 | 0.822 | 368 | 33.4 | 42.8 | 4 | 20.45 | 2.34 | 61.4 |

The loop gain's parts at the lowest- and highest-crossover lock points of every band:

| lock point | N | band | VCTRL at lock (V) | Kvco (MHz/V) | Kvco / f (%/V) | pump gain (uA) | trim | R (kohm) | crossover (MHz) | phase margin (deg) |
|---|---|---|---|---|---|---|---|---|---|---|
| lowest crossover | 16 | 10 | 1.451 | 163 | 20.4 | 21.3 | 6 | 31.48 | 1.18 | 53.9 |
| highest crossover | 16 | 3 | 0.413 | 326 | 40.7 | 36.8 | 6 | 31.48 | 3.59 | 55.1 |

Over all 44 lock points (208 readings): crossover 1.18..3.59 MHz, phase margin 53.9..61.4 deg, Kvco 163..397 MHz/V, pump gain 21.3..43.1 uA.
Lock time (cold start, worst N = 21): 18.43 us = bias wait 2.65 + search 10.60 + settling 5.18 us.
Jitter (estimate, worst N = 22): 3.33 ps rms; largest sources: vco xmin 2.65 ps, vco xmip 1.15 ps, vco xmnv 0.96 ps, filter R 4kTR 0.78 ps, vco xrn 0.69 ps.

## ff_hot (ff devices, 1.89 V, 85 C)

| N | band | dcnt, ecnt | VCTRL at lock (V) | Kvco (MHz/V) | Kvco / f (%/V) | pump gain (uA) | trim | R (kohm) | crossover (MHz) | phase margin (deg) |
|---|---|---|---|---|---|---|---|---|---|---|
| 16 | 29 | 8, 0 | 0.921 | 175 | 21.9 | 68.0 | 2 | 12.03 | 1.61 | 52.0 |
| 17 | 27 | 8, -1 | 1.000 | 185 | 21.8 | 67.9 | 2 | 12.03 | 1.60 | 51.9 |
| 18 | 23 | 7, 0 | 0.887 | 196 | 21.7 | 67.7 | 2 | 12.03 | 1.60 | 51.8 |
| 19 | 22 | 7, 0 | 1.009 | 209 | 22.0 | 67.8 | 2 | 12.03 | 1.62 | 52.1 |
| 20 | 20 | 8, 0 | 1.013 | 220 | 22.0 | 67.8 | 2 | 12.03 | 1.61 | 52.0 |
| 21 | 18 | 7, 0 | 1.006 | 233 | 22.2 | 67.9 | 2 | 12.03 | 1.63 | 52.2 |
| 22 | 16 | 7, 0 | 1.000 | 238 | 21.6 | 67.9 | 2 | 12.03 | 1.59 | 51.8 |

The loop gain's parts at the lowest- and highest-crossover lock points of every band:

| lock point | N | band | VCTRL at lock (V) | Kvco (MHz/V) | Kvco / f (%/V) | pump gain (uA) | trim | R (kohm) | crossover (MHz) | phase margin (deg) |
|---|---|---|---|---|---|---|---|---|---|---|
| lowest crossover | 19 | 26 | 1.489 | 141 | 14.9 | 54.9 | 4 | 17.45 | 1.34 | 47.8 |
| highest crossover | 19 | 20 | 0.781 | 195 | 20.5 | 64.6 | 4 | 17.45 | 1.97 | 53.9 |

Over all 64 lock points (294 readings): crossover 1.34..1.97 MHz, phase margin 47.4..53.9 deg, Kvco 135..238 MHz/V, pump gain 35.8..68.0 uA.
Lock time (cold start, worst N = 16): 17.69 us = bias wait 2.65 + search 9.86 + settling 5.18 us.
Jitter (estimate, worst N = 21): 4.14 ps rms; largest sources: vco xmin 3.08 ps, vco xmip 2.19 ps, vco xmsv 0.94 ps, vco xmnv 0.81 ps, vco xrn 0.76 ps.
