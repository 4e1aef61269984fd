# Loop dynamics at the lock points, by corner and N

Written by scripts/loop_dynamics.py from the model bench's runs of `.ci/run on a clean clone of 960da94 (signoff run signoff/metxpll.toml, model bench at the five corners)`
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
| 16 | 15 | 9, 0 | 0.863 | 226 | 28.3 | 56.1 | 4 | 19.11 | 2.44 | 59.2 |
| 17 | 14 | 9, 0 | 0.949 | 248 | 29.1 | 56.2 | 4 | 19.11 | 2.52 | 59.2 |
| 18 | 12 | 9, 0 | 0.921 | 261 | 29.0 | 56.4 | 4 | 19.11 | 2.52 | 59.2 |
| 19 | 10 | 9, 0 | 0.878 | 271 | 28.5 | 56.2 | 4 | 19.11 | 2.47 | 59.2 |
| 20 | 8 | 10, 0 | 0.827 | 284 | 28.4 | 55.6 | 4 | 19.11 | 2.44 | 59.1 |
| 21 | 7 | 9, 0 | 0.792 | 280 | 26.6 | 55.2 | 4 | 19.11 | 2.28 | 58.9 |
| 22 | 7 | 9, -2 | 0.957 | 318 | 28.9 | 56.1 | 4 | 19.11 | 2.50 | 59.2 |

The loop gain's parts at the lowest- and highest-crossover lock points of every band:

| lock point | N | band | VCTRL at lock (V) | Kvco (MHz/V) | Kvco / f (%/V) | pump gain (uA) | trim | R (kohm) | crossover (MHz) | phase margin (deg) |
|---|---|---|---|---|---|---|---|---|---|---|
| lowest crossover | 20 | 13 | 1.496 | 167 | 16.7 | 39.1 | 5 | 22.45 | 1.30 | 52.1 |
| highest crossover | 16 | 12 | 0.466 | 214 | 26.8 | 44.5 | 6 | 29.40 | 2.74 | 56.3 |

Over all 59 lock points (272 readings): crossover 1.30..2.74 MHz, phase margin 52.1..59.2 deg, Kvco 146..318 MHz/V, pump gain 36.4..56.4 uA.
Lock time (cold start, worst N = 16): 17.69 us = bias wait 2.65 + search 9.86 + settling 5.18 us.
Jitter (estimate, worst N = 21): 3.30 ps rms; largest sources: vco xmin 2.60 ps, vco xmip 1.26 ps, vco xmsv 0.81 ps, vco xmnv 0.77 ps, filter R 4kTR 0.69 ps.

## ss (ss devices, 1.71 V, 85 C)

| N | band | dcnt, ecnt | VCTRL at lock (V) | Kvco (MHz/V) | Kvco / f (%/V) | pump gain (uA) | trim | R (kohm) | crossover (MHz) | phase margin (deg) |
|---|---|---|---|---|---|---|---|---|---|---|
| 16 | 7 | 7, 0 | 0.816 | 194 | 24.3 | 36.2 | 4 | 21.77 | 1.58 | 60.2 |
| 17 | 6 | 7, 4 | 0.801 | 199 | 23.4 | 36.0 | 4 | 21.77 | 1.52 | 59.9 |
| 18 | 5 | 7, -1 | 0.887 | 232 | 25.7 | 37.0 | 4 | 21.77 | 1.70 | 60.8 |
| 19 | 4 | 6, 0 | 0.854 | 234 | 24.7 | 36.7 | 4 | 21.77 | 1.62 | 60.4 |
| 20 | 3 | 8, -2 | 0.916 | 260 | 26.0 | 37.2 | 4 | 21.77 | 1.72 | 60.9 |
| 21 | 2 | 8, 0 | 0.882 | 269 | 25.7 | 37.0 | 4 | 21.77 | 1.69 | 60.8 |
| 22 | 1 | 7, -2 | 0.924 | 270 | 24.5 | 37.1 | 4 | 21.77 | 1.63 | 60.5 |

The loop gain's parts at the lowest- and highest-crossover lock points of every band:

| lock point | N | band | VCTRL at lock (V) | Kvco (MHz/V) | Kvco / f (%/V) | pump gain (uA) | trim | R (kohm) | crossover (MHz) | phase margin (deg) |
|---|---|---|---|---|---|---|---|---|---|---|
| lowest crossover | 22 | 3 | 1.335 | 201 | 18.2 | 32.0 | 5 | 25.58 | 1.27 | 57.0 |
| highest crossover | 16 | 8 | 1.042 | 204 | 25.6 | 36.9 | 5 | 25.58 | 1.94 | 60.7 |

Over all 35 lock points (172 readings): crossover 1.27..1.94 MHz, phase margin 57.0..60.9 deg, Kvco 142..270 MHz/V, pump gain 25.0..37.2 uA.
Lock time (cold start, worst N = 22): 18.43 us = bias wait 2.65 + search 10.60 + settling 5.18 us.
Jitter (estimate, worst N = 17): 5.13 ps rms; largest sources: vco xmin 4.25 ps, vco xmip 1.83 ps, vco xmnv 1.17 ps, vco xrn 1.12 ps, vco xmsv 0.90 ps.

## ff (ff devices, 1.89 V, -40 C)

| N | band | dcnt, ecnt | VCTRL at lock (V) | Kvco (MHz/V) | Kvco / f (%/V) | pump gain (uA) | trim | R (kohm) | crossover (MHz) | phase margin (deg) |
|---|---|---|---|---|---|---|---|---|---|---|
| 16 | 30 | 10, 0 | 0.987 | 273 | 34.1 | 77.4 | 2 | 11.30 | 2.50 | 56.3 |
| 17 | 26 | 11, 0 | 0.921 | 288 | 33.9 | 77.5 | 2 | 11.30 | 2.49 | 56.3 |
| 18 | 23 | 11, 0 | 0.907 | 305 | 33.9 | 77.5 | 2 | 11.30 | 2.49 | 56.3 |
| 19 | 22 | 10, 0 | 0.986 | 324 | 34.2 | 77.4 | 2 | 11.30 | 2.50 | 56.4 |
| 20 | 20 | 13, -1 | 0.986 | 340 | 34.0 | 77.4 | 2 | 11.30 | 2.50 | 56.3 |
| 21 | 18 | 11, 0 | 0.978 | 351 | 33.4 | 77.4 | 2 | 11.30 | 2.46 | 56.2 |
| 22 | 16 | 12, 0 | 0.967 | 375 | 34.1 | 77.4 | 2 | 11.30 | 2.50 | 56.3 |

The loop gain's parts at the lowest- and highest-crossover lock points of every band:

| lock point | N | band | VCTRL at lock (V) | Kvco (MHz/V) | Kvco / f (%/V) | pump gain (uA) | trim | R (kohm) | crossover (MHz) | phase margin (deg) |
|---|---|---|---|---|---|---|---|---|---|---|
| lowest crossover | 20 | 26 | 1.486 | 196 | 19.6 | 59.4 | 4 | 16.39 | 1.70 | 50.7 |
| highest crossover | 16 | 23 | 0.506 | 225 | 28.1 | 63.2 | 6 | 25.24 | 3.50 | 52.6 |

Over all 92 lock points (408 readings): crossover 1.70..3.50 MHz, phase margin 50.7..56.4 deg, Kvco 182..375 MHz/V, pump gain 48.8..77.5 uA.
Lock time (cold start, worst N = 16): 17.69 us = bias wait 2.65 + search 9.86 + settling 5.18 us.
Jitter (estimate, worst N = 21): 2.69 ps rms; largest sources: vco xmin 1.97 ps, vco xmip 1.26 ps, vco xmsv 0.70 ps, vco xmnv 0.64 ps, filter R 4kTR 0.58 ps.

## ss_cold (ss devices, 1.71 V, -40 C)

| N | band | dcnt, ecnt | VCTRL at lock (V) | Kvco (MHz/V) | Kvco / f (%/V) | pump gain (uA) | trim | R (kohm) | crossover (MHz) | phase margin (deg) |
|---|---|---|---|---|---|---|---|---|---|---|
| 16 | 6 | 11, 0 | 0.830 | 290 | 36.2 | 42.8 | 4 | 20.45 | 2.53 | 61.4 |
| 17 | 5 | 10, 0 | 0.889 | 314 | 36.9 | 43.1 | 4 | 20.45 | 2.58 | 61.4 |
| 18 | 4 | 9, 0 | 0.862 | 323 | 35.9 | 42.9 | 4 | 20.45 | 2.51 | 61.4 |
| 19 | 3 | 11, -3 | 0.904 | 349 | 36.7 | 43.0 | 4 | 20.45 | 2.57 | 61.4 |
| 20 | 2 | 11, -1 | 0.867 | 363 | 36.3 | 43.0 | 4 | 20.45 | 2.54 | 61.4 |
| 21 | 1 | 10, 0 | 0.880 | 376 | 35.9 | 43.0 | 4 | 20.45 | 2.51 | 61.4 |
| 22 | 0 | 11, 4 | 0.822 | 368 | 33.4 | 42.8 | 4 | 20.45 | 2.34 | 61.4 |

The loop gain's parts at the lowest- and highest-crossover lock points of every band:

| lock point | N | band | VCTRL at lock (V) | Kvco (MHz/V) | Kvco / f (%/V) | pump gain (uA) | trim | R (kohm) | crossover (MHz) | phase margin (deg) |
|---|---|---|---|---|---|---|---|---|---|---|
| lowest crossover | 16 | 10 | 1.451 | 163 | 20.4 | 21.3 | 6 | 31.48 | 1.18 | 53.9 |
| highest crossover | 16 | 3 | 0.413 | 326 | 40.7 | 36.8 | 6 | 31.48 | 3.59 | 55.1 |

Over all 44 lock points (208 readings): crossover 1.18..3.59 MHz, phase margin 53.9..61.4 deg, Kvco 163..397 MHz/V, pump gain 21.3..43.1 uA.
Lock time (cold start, worst N = 22): 18.43 us = bias wait 2.65 + search 10.60 + settling 5.18 us.
Jitter (estimate, worst N = 22): 3.33 ps rms; largest sources: vco xmin 2.65 ps, vco xmip 1.15 ps, vco xmnv 0.96 ps, filter R 4kTR 0.78 ps, vco xrn 0.69 ps.

## ff_hot (ff devices, 1.89 V, 85 C)

| N | band | dcnt, ecnt | VCTRL at lock (V) | Kvco (MHz/V) | Kvco / f (%/V) | pump gain (uA) | trim | R (kohm) | crossover (MHz) | phase margin (deg) |
|---|---|---|---|---|---|---|---|---|---|---|
| 16 | 30 | 8, -1 | 1.010 | 176 | 22.0 | 67.8 | 2 | 12.03 | 1.62 | 52.0 |
| 17 | 27 | 8, 0 | 1.000 | 185 | 21.8 | 67.9 | 2 | 12.03 | 1.60 | 51.9 |
| 18 | 24 | 7, 0 | 0.997 | 197 | 21.9 | 67.9 | 2 | 12.03 | 1.61 | 52.0 |
| 19 | 22 | 8, -1 | 1.009 | 209 | 22.0 | 67.8 | 2 | 12.03 | 1.62 | 52.1 |
| 20 | 20 | 8, 0 | 1.013 | 220 | 22.0 | 67.8 | 2 | 12.03 | 1.61 | 52.0 |
| 21 | 18 | 8, 0 | 1.006 | 233 | 22.2 | 67.9 | 2 | 12.03 | 1.63 | 52.2 |
| 22 | 16 | 9, 0 | 1.000 | 238 | 21.6 | 67.9 | 2 | 12.03 | 1.59 | 51.8 |

The loop gain's parts at the lowest- and highest-crossover lock points of every band:

| lock point | N | band | VCTRL at lock (V) | Kvco (MHz/V) | Kvco / f (%/V) | pump gain (uA) | trim | R (kohm) | crossover (MHz) | phase margin (deg) |
|---|---|---|---|---|---|---|---|---|---|---|
| lowest crossover | 19 | 26 | 1.489 | 141 | 14.9 | 54.9 | 4 | 17.45 | 1.34 | 47.8 |
| highest crossover | 19 | 20 | 0.781 | 195 | 20.5 | 64.6 | 4 | 17.45 | 1.97 | 53.9 |

Over all 64 lock points (294 readings): crossover 1.34..1.97 MHz, phase margin 47.4..53.9 deg, Kvco 135..238 MHz/V, pump gain 35.8..68.0 uA.
Lock time (cold start, worst N = 16): 17.69 us = bias wait 2.65 + search 9.86 + settling 5.18 us.
Jitter (estimate, worst N = 21): 4.14 ps rms; largest sources: vco xmin 3.08 ps, vco xmip 2.19 ps, vco xmsv 0.94 ps, vco xmnv 0.81 ps, vco xrn 0.76 ps.
