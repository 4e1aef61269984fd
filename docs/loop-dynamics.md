# Loop dynamics at the lock points, by corner and N

Written by scripts/loop_dynamics.py from the model bench's runs of `.ci/run on a clean clone of b30d1ac (2026-12-21, 22:31 to 23:42 UTC)`
(blocks measured at each corner, pll_pfdcp as its extracted layout and the others as their
schematics; the crossover and phase margin of the
linear loop with the reference's sampling delay, benches/loopmath.py; jitter an estimate).
For each N: the band the real logic's search chose in the model's cold start, and that
band's lock point with the loop gain's parts: the pump gain Icp, Kvco / f (f = N x 50 MHz),
the trim code that pll_ctrl's rule (logic/pll_ctrl_trim.sv, run in Icarus) chose there and
the filter's R at that code. Every lock point of every band is in the run's lockpoints.csv.

## tt (tt devices, 1.8 V, 25 C)

| N | band | VCTRL at lock (V) | Kvco (MHz/V) | Kvco / f (%/V) | pump gain (uA) | trim | R (kohm) | crossover (MHz) | phase margin (deg) |
|---|---|---|---|---|---|---|---|---|---|
| 16 | 16 | 0.904 | 228 | 28.5 | 56.4 | 6 | 29.40 | 3.62 | 54.2 |
| 17 | 14 | 0.857 | 241 | 28.4 | 55.9 | 6 | 29.40 | 3.58 | 54.3 |
| 18 | 12 | 0.865 | 252 | 28.0 | 56.0 | 6 | 29.40 | 3.53 | 54.5 |
| 19 | 11 | 0.699 | 237 | 25.0 | 54.1 | 6 | 29.40 | 3.08 | 55.7 |
| 20 | 11 | 0.891 | 288 | 28.8 | 56.3 | 6 | 29.40 | 3.65 | 54.1 |
| 21 | 9 | 0.877 | 294 | 28.0 | 56.2 | 6 | 29.40 | 3.54 | 54.4 |
| 22 | 7 | 0.813 | 299 | 27.2 | 55.4 | 6 | 29.40 | 3.41 | 54.9 |

The loop gain's parts at the lowest- and highest-crossover lock points of every band:

| lock point | N | band | VCTRL at lock (V) | Kvco (MHz/V) | Kvco / f (%/V) | pump gain (uA) | trim | R (kohm) | crossover (MHz) | phase margin (deg) |
|---|---|---|---|---|---|---|---|---|---|---|
| lowest crossover | 18 | 17 | 1.479 | 149 | 16.6 | 39.9 | 6 | 29.40 | 1.63 | 54.3 |
| highest crossover | 22 | 8 | 0.941 | 319 | 29.0 | 56.2 | 6 | 29.40 | 3.66 | 54.0 |

Over all 56 lock points: crossover 1.63..3.66 MHz, phase margin 54.0..56.6 deg, Kvco 149..338 MHz/V, pump gain 33.9..56.4 uA.
Lock time (cold start, worst N = 16): 17.43 us = bias wait 2.65 + search 9.60 + settling 5.18 us.
Jitter (estimate, worst N = 19): 2.77 ps rms; largest sources: vco xmin 2.02 ps, vco xmip 1.11 ps, filter R 4kTR 0.75 ps, vco xmnv 0.68 ps, vco xmsv 0.63 ps.

## ss (ss devices, 1.71 V, 85 C)

| N | band | VCTRL at lock (V) | Kvco (MHz/V) | Kvco / f (%/V) | pump gain (uA) | trim | R (kohm) | crossover (MHz) | phase margin (deg) |
|---|---|---|---|---|---|---|---|---|---|
| 16 | 8 | 0.783 | 187 | 23.4 | 35.8 | 6 | 33.49 | 2.20 | 59.2 |
| 17 | 7 | 0.886 | 218 | 25.7 | 37.0 | 6 | 33.49 | 2.48 | 58.8 |
| 18 | 6 | 0.915 | 232 | 25.8 | 37.2 | 6 | 33.49 | 2.49 | 58.7 |
| 19 | 5 | 0.945 | 238 | 25.1 | 37.1 | 6 | 33.49 | 2.43 | 58.9 |
| 20 | 4 | 0.957 | 250 | 25.0 | 37.1 | 6 | 33.49 | 2.41 | 58.9 |
| 21 | 3 | 0.916 | 261 | 24.8 | 37.2 | 6 | 33.49 | 2.41 | 58.9 |
| 22 | 1 | 0.729 | 228 | 20.7 | 35.2 | 6 | 33.49 | 1.94 | 59.1 |

The loop gain's parts at the lowest- and highest-crossover lock points of every band:

| lock point | N | band | VCTRL at lock (V) | Kvco (MHz/V) | Kvco / f (%/V) | pump gain (uA) | trim | R (kohm) | crossover (MHz) | phase margin (deg) |
|---|---|---|---|---|---|---|---|---|---|---|
| lowest crossover | 18 | 9 | 1.453 | 146 | 16.2 | 28.0 | 6 | 33.49 | 1.28 | 56.1 |
| highest crossover | 16 | 9 | 0.915 | 210 | 26.2 | 37.2 | 6 | 33.49 | 2.53 | 58.7 |

Over all 39 lock points: crossover 1.28..2.53 MHz, phase margin 56.1..59.2 deg, Kvco 138..273 MHz/V, pump gain 26.3..37.2 uA.
Lock time (cold start, worst N = 16): 17.43 us = bias wait 2.65 + search 9.60 + settling 5.18 us.
Jitter (estimate, worst N = 19): 4.35 ps rms; largest sources: vco xmin 3.47 ps, vco xmip 1.64 ps, vco xrn 1.05 ps, vco xmnv 1.05 ps, filter R 4kTR 0.86 ps.

## ff (ff devices, 1.89 V, -40 C)

| N | band | VCTRL at lock (V) | Kvco (MHz/V) | Kvco / f (%/V) | pump gain (uA) | trim | R (kohm) | crossover (MHz) | phase margin (deg) |
|---|---|---|---|---|---|---|---|---|---|
| 16 | 30 | 0.943 | 270 | 33.7 | 77.5 | 4 | 16.39 | 3.43 | 55.7 |
| 17 | 27 | 0.897 | 286 | 33.6 | 77.5 | 4 | 16.39 | 3.42 | 55.7 |
| 18 | 24 | 0.923 | 302 | 33.6 | 77.5 | 4 | 16.39 | 3.42 | 55.7 |
| 19 | 22 | 0.923 | 321 | 33.8 | 77.5 | 4 | 16.39 | 3.43 | 55.7 |
| 20 | 20 | 0.932 | 338 | 33.8 | 77.5 | 4 | 16.39 | 3.44 | 55.7 |
| 21 | 18 | 0.942 | 357 | 34.0 | 77.5 | 4 | 16.39 | 3.46 | 55.7 |
| 22 | 16 | 0.936 | 373 | 33.9 | 77.5 | 4 | 16.39 | 3.45 | 55.7 |

The loop gain's parts at the lowest- and highest-crossover lock points of every band:

| lock point | N | band | VCTRL at lock (V) | Kvco (MHz/V) | Kvco / f (%/V) | pump gain (uA) | trim | R (kohm) | crossover (MHz) | phase margin (deg) |
|---|---|---|---|---|---|---|---|---|---|---|
| lowest crossover | 19 | 29 | 1.464 | 199 | 21.0 | 60.8 | 4 | 16.39 | 1.83 | 51.8 |
| highest crossover | 22 | 17 | 0.997 | 379 | 34.5 | 77.4 | 4 | 16.39 | 3.49 | 55.7 |

Over all 89 lock points: crossover 1.83..3.49 MHz, phase margin 51.8..55.8 deg, Kvco 199..379 MHz/V, pump gain 49.3..77.5 uA.
Lock time (cold start, worst N = 16): 17.43 us = bias wait 2.65 + search 9.60 + settling 5.18 us.
Jitter (estimate, worst N = 17): 2.28 ps rms; largest sources: vco xmin 1.55 ps, vco xmip 1.10 ps, filter R 4kTR 0.61 ps, vco xmnv 0.55 ps, vco xmsv 0.55 ps.

## ss_cold (ss devices, 1.71 V, -40 C)

| N | band | VCTRL at lock (V) | Kvco (MHz/V) | Kvco / f (%/V) | pump gain (uA) | trim | R (kohm) | crossover (MHz) | phase margin (deg) |
|---|---|---|---|---|---|---|---|---|---|
| 16 | 7 | 0.884 | 294 | 36.8 | 43.0 | 6 | 31.48 | 3.77 | 54.3 |
| 17 | 6 | 0.903 | 316 | 37.2 | 43.0 | 6 | 31.48 | 3.81 | 54.2 |
| 18 | 4 | 0.773 | 305 | 33.9 | 42.6 | 6 | 31.48 | 3.46 | 55.6 |
| 19 | 3 | 0.773 | 325 | 34.2 | 42.6 | 6 | 31.48 | 3.49 | 55.5 |
| 20 | 2 | 0.762 | 339 | 33.9 | 42.5 | 6 | 31.48 | 3.46 | 55.6 |
| 21 | 1 | 0.751 | 346 | 32.9 | 42.5 | 6 | 31.48 | 3.36 | 56.0 |
| 22 | 1 | 0.888 | 400 | 36.3 | 43.0 | 6 | 31.48 | 3.73 | 54.5 |

The loop gain's parts at the lowest- and highest-crossover lock points of every band:

| lock point | N | band | VCTRL at lock (V) | Kvco (MHz/V) | Kvco / f (%/V) | pump gain (uA) | trim | R (kohm) | crossover (MHz) | phase margin (deg) |
|---|---|---|---|---|---|---|---|---|---|---|
| lowest crossover | 21 | 5 | 1.422 | 225 | 21.4 | 23.3 | 6 | 31.48 | 1.33 | 55.5 |
| highest crossover | 17 | 6 | 0.903 | 316 | 37.2 | 43.0 | 6 | 31.48 | 3.81 | 54.2 |

Over all 52 lock points: crossover 1.33..3.81 MHz, phase margin 54.2..58.8 deg, Kvco 194..404 MHz/V, pump gain 23.3..43.0 uA.
Lock time (cold start, worst N = 22): 18.81 us = bias wait 2.65 + search 10.98 + settling 5.18 us.
Jitter (estimate, worst N = 17): 2.75 ps rms; largest sources: vco xmin 2.01 ps, vco xmip 0.95 ps, filter R 4kTR 0.82 ps, vco xmnv 0.79 ps, vco xmsv 0.60 ps.

## ff_hot (ff devices, 1.89 V, 85 C)

| N | band | VCTRL at lock (V) | Kvco (MHz/V) | Kvco / f (%/V) | pump gain (uA) | trim | R (kohm) | crossover (MHz) | phase margin (deg) |
|---|---|---|---|---|---|---|---|---|---|
| 16 | 30 | 0.944 | 175 | 21.9 | 67.9 | 4 | 17.45 | 2.18 | 55.0 |
| 17 | 27 | 0.858 | 181 | 21.3 | 66.8 | 4 | 17.45 | 2.09 | 54.6 |
| 18 | 25 | 0.968 | 196 | 21.8 | 67.9 | 4 | 17.45 | 2.17 | 54.9 |
| 19 | 23 | 0.996 | 207 | 21.8 | 67.9 | 4 | 17.45 | 2.16 | 54.9 |
| 20 | 21 | 1.014 | 218 | 21.8 | 67.8 | 4 | 17.45 | 2.16 | 54.9 |
| 21 | 18 | 0.940 | 228 | 21.7 | 68.0 | 4 | 17.45 | 2.16 | 54.9 |
| 22 | 16 | 0.938 | 241 | 21.9 | 68.0 | 4 | 17.45 | 2.18 | 55.0 |

The loop gain's parts at the lowest- and highest-crossover lock points of every band:

| lock point | N | band | VCTRL at lock (V) | Kvco (MHz/V) | Kvco / f (%/V) | pump gain (uA) | trim | R (kohm) | crossover (MHz) | phase margin (deg) |
|---|---|---|---|---|---|---|---|---|---|---|
| lowest crossover | 17 | 22 | 0.313 | 162 | 19.1 | 36.1 | 5 | 20.50 | 1.33 | 47.1 |
| highest crossover | 18 | 24 | 0.909 | 198 | 22.0 | 68.0 | 4 | 17.45 | 2.19 | 55.0 |

Over all 62 lock points: crossover 1.33..2.19 MHz, phase margin 47.1..55.0 deg, Kvco 138..241 MHz/V, pump gain 36.1..68.0 uA.
Lock time (cold start, worst N = 16): 17.43 us = bias wait 2.65 + search 9.60 + settling 5.18 us.
Jitter (estimate, worst N = 17): 3.45 ps rms; largest sources: vco xmin 2.43 ps, vco xmip 1.91 ps, vco xmsv 0.73 ps, vco xmnv 0.72 ps, vco xrn 0.69 ps.
