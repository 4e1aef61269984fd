# Loop dynamics at the lock points, by corner and N

Written by scripts/loop_dynamics.py from the model bench's runs of ``.ci/run` on a clean clone of e259bc4`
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
| 16 | 16 | 0.845 | 220 | 27.5 | 55.9 | 6 | 29.40 | 3.48 | 55.1 |
| 17 | 15 | 0.846 | 234 | 27.5 | 55.9 | 6 | 29.40 | 3.48 | 55.0 |
| 18 | 13 | 0.790 | 235 | 26.1 | 55.2 | 6 | 29.40 | 3.28 | 55.6 |
| 19 | 12 | 0.861 | 261 | 27.5 | 56.0 | 6 | 29.40 | 3.48 | 55.0 |
| 20 | 11 | 0.611 | 228 | 22.8 | 53.1 | 6 | 29.40 | 2.79 | 56.6 |
| 21 | 11 | 0.809 | 285 | 27.2 | 55.4 | 6 | 29.40 | 3.42 | 55.2 |
| 22 | 10 | 0.836 | 305 | 27.8 | 55.7 | 6 | 29.40 | 3.50 | 55.0 |

The loop gain's parts at the lowest- and highest-crossover lock points of every band:

| lock point | N | band | VCTRL at lock (V) | Kvco (MHz/V) | Kvco / f (%/V) | pump gain (uA) | trim | R (kohm) | crossover (MHz) | phase margin (deg) |
|---|---|---|---|---|---|---|---|---|---|---|
| lowest crossover | 21 | 14 | 1.490 | 229 | 21.8 | 39.4 | 6 | 29.40 | 2.05 | 56.4 |
| highest crossover | 22 | 11 | 0.970 | 325 | 29.6 | 56.1 | 6 | 29.40 | 3.73 | 54.2 |

Over all 48 lock points: crossover 2.05..3.73 MHz, phase margin 54.2..56.9 deg, Kvco 175..325 MHz/V, pump gain 34.5..56.4 uA.
Lock time (cold start, worst N = 16): 14.67 us = bias wait 2.65 + search 6.90 + settling 5.12 us.
Jitter (estimate, worst N = 20): 3.16 ps rms; largest sources: vco xmin 2.18 ps, vco xmip 1.31 ps, vco xrn 0.99 ps, vco xmnv 0.98 ps, vco xmsv 0.78 ps.

## ss (ss devices, 1.71 V, 85 C)

| N | band | VCTRL at lock (V) | Kvco (MHz/V) | Kvco / f (%/V) | pump gain (uA) | trim | R (kohm) | crossover (MHz) | phase margin (deg) |
|---|---|---|---|---|---|---|---|---|---|
| 16 | 11 | 0.874 | 205 | 25.6 | 36.9 | 6 | 33.49 | 2.47 | 59.1 |
| 17 | 9 | 0.826 | 207 | 24.3 | 36.3 | 6 | 33.49 | 2.32 | 59.4 |
| 18 | 7 | 0.681 | 191 | 21.3 | 34.7 | 6 | 33.49 | 1.96 | 59.4 |
| 19 | 6 | 0.597 | 190 | 20.0 | 33.7 | 6 | 33.49 | 1.81 | 59.2 |
| 20 | 6 | 0.833 | 246 | 24.6 | 36.4 | 6 | 33.49 | 2.35 | 59.3 |
| 21 | 5 | 0.810 | 247 | 23.5 | 36.2 | 6 | 33.49 | 2.24 | 59.4 |
| 22 | 4 | 0.691 | 231 | 21.0 | 34.8 | 6 | 33.49 | 1.95 | 59.4 |

The loop gain's parts at the lowest- and highest-crossover lock points of every band:

| lock point | N | band | VCTRL at lock (V) | Kvco (MHz/V) | Kvco / f (%/V) | pump gain (uA) | trim | R (kohm) | crossover (MHz) | phase margin (deg) |
|---|---|---|---|---|---|---|---|---|---|---|
| lowest crossover | 20 | 9 | 1.499 | 191 | 19.1 | 26.5 | 6 | 33.49 | 1.41 | 57.4 |
| highest crossover | 17 | 10 | 0.928 | 223 | 26.3 | 37.1 | 6 | 33.49 | 2.54 | 59.0 |

Over all 35 lock points: crossover 1.41..2.54 MHz, phase margin 57.4..59.5 deg, Kvco 163..282 MHz/V, pump gain 24.0..37.2 uA.
Lock time (cold start, worst N = 16): 14.67 us = bias wait 2.65 + search 6.90 + settling 5.12 us.
Jitter (estimate, worst N = 19): 4.88 ps rms; largest sources: vco xmin 3.55 ps, vco xmip 2.08 ps, vco xrn 1.68 ps, vco xmnv 1.50 ps, filter R 4kTR 0.83 ps.

## ff (ff devices, 1.89 V, -40 C)

| N | band | VCTRL at lock (V) | Kvco (MHz/V) | Kvco / f (%/V) | pump gain (uA) | trim | R (kohm) | crossover (MHz) | phase margin (deg) |
|---|---|---|---|---|---|---|---|---|---|
| 16 | 29 | 0.935 | 264 | 33.0 | 77.5 | 4 | 16.39 | 3.37 | 56.0 |
| 17 | 27 | 0.930 | 282 | 33.2 | 77.5 | 4 | 16.39 | 3.38 | 56.0 |
| 18 | 24 | 0.913 | 297 | 33.0 | 77.5 | 4 | 16.39 | 3.37 | 56.0 |
| 19 | 23 | 0.952 | 317 | 33.4 | 77.4 | 4 | 16.39 | 3.40 | 56.0 |
| 20 | 21 | 0.943 | 334 | 33.4 | 77.5 | 4 | 16.39 | 3.41 | 56.0 |
| 21 | 19 | 0.916 | 344 | 32.8 | 77.5 | 4 | 16.39 | 3.35 | 56.0 |
| 22 | 17 | 0.884 | 352 | 32.0 | 77.2 | 4 | 16.39 | 3.26 | 56.0 |

The loop gain's parts at the lowest- and highest-crossover lock points of every band:

| lock point | N | band | VCTRL at lock (V) | Kvco (MHz/V) | Kvco / f (%/V) | pump gain (uA) | trim | R (kohm) | crossover (MHz) | phase margin (deg) |
|---|---|---|---|---|---|---|---|---|---|---|
| lowest crossover | 19 | 17 | 0.317 | 232 | 24.4 | 49.0 | 5 | 19.27 | 1.98 | 52.4 |
| highest crossover | 21 | 20 | 1.008 | 363 | 34.6 | 77.3 | 4 | 16.39 | 3.51 | 55.9 |

Over all 79 lock points: crossover 1.98..3.51 MHz, phase margin 52.4..56.1 deg, Kvco 193..376 MHz/V, pump gain 48.6..77.5 uA.
Lock time (cold start, worst N = 16): 14.67 us = bias wait 2.65 + search 6.90 + settling 5.12 us.
Jitter (estimate, worst N = 20): 2.27 ps rms; largest sources: vco xmin 1.49 ps, vco xmip 0.84 ps, vco xmsv 0.80 ps, vco xmnv 0.67 ps, filter R 4kTR 0.59 ps.

## ss_cold (ss devices, 1.71 V, -40 C)

| N | band | VCTRL at lock (V) | Kvco (MHz/V) | Kvco / f (%/V) | pump gain (uA) | trim | R (kohm) | crossover (MHz) | phase margin (deg) |
|---|---|---|---|---|---|---|---|---|---|
| 16 | 8 | 0.822 | 266 | 33.3 | 42.8 | 6 | 31.48 | 3.43 | 56.2 |
| 17 | 6 | 0.630 | 253 | 29.8 | 42.0 | 6 | 31.48 | 3.04 | 57.5 |
| 18 | 6 | 0.817 | 303 | 33.6 | 42.8 | 6 | 31.48 | 3.46 | 56.1 |
| 19 | 5 | 0.800 | 314 | 33.0 | 42.7 | 6 | 31.48 | 3.40 | 56.3 |
| 20 | 4 | 0.721 | 304 | 30.4 | 42.4 | 6 | 31.48 | 3.12 | 57.3 |
| 21 | 3 | 0.657 | 308 | 29.3 | 42.1 | 6 | 31.48 | 3.00 | 57.7 |
| 22 | 3 | 0.813 | 361 | 32.9 | 42.8 | 6 | 31.48 | 3.39 | 56.3 |

The loop gain's parts at the lowest- and highest-crossover lock points of every band:

| lock point | N | band | VCTRL at lock (V) | Kvco (MHz/V) | Kvco / f (%/V) | pump gain (uA) | trim | R (kohm) | crossover (MHz) | phase margin (deg) |
|---|---|---|---|---|---|---|---|---|---|---|
| lowest crossover | 20 | 8 | 1.455 | 276 | 27.6 | 21.0 | 6 | 31.48 | 1.51 | 57.2 |
| highest crossover | 17 | 8 | 0.989 | 323 | 38.0 | 41.9 | 6 | 31.48 | 3.80 | 54.6 |

Over all 45 lock points: crossover 1.51..3.80 MHz, phase margin 54.6..59.0 deg, Kvco 239..414 MHz/V, pump gain 21.0..43.0 uA.
Lock time (cold start, worst N = 16): 14.67 us = bias wait 2.65 + search 6.90 + settling 5.12 us.
Jitter (estimate, worst N = 21): 3.02 ps rms; largest sources: vco xmin 2.05 ps, vco xmip 1.14 ps, vco xmnv 1.09 ps, vco xrn 0.95 ps, filter R 4kTR 0.76 ps.

## ff_hot (ff devices, 1.89 V, 85 C)

| N | band | VCTRL at lock (V) | Kvco (MHz/V) | Kvco / f (%/V) | pump gain (uA) | trim | R (kohm) | crossover (MHz) | phase margin (deg) |
|---|---|---|---|---|---|---|---|---|---|
| 16 | 31 | 0.923 | 178 | 22.3 | 68.0 | 4 | 17.45 | 2.22 | 55.3 |
| 17 | 28 | 0.927 | 190 | 22.3 | 68.0 | 4 | 17.45 | 2.22 | 55.3 |
| 18 | 26 | 0.892 | 203 | 22.5 | 67.8 | 4 | 17.45 | 2.23 | 55.4 |
| 19 | 24 | 0.945 | 215 | 22.6 | 68.0 | 4 | 17.45 | 2.24 | 55.4 |
| 20 | 22 | 0.877 | 223 | 22.3 | 67.4 | 4 | 17.45 | 2.20 | 55.2 |
| 21 | 21 | 0.959 | 240 | 22.9 | 67.9 | 4 | 17.45 | 2.27 | 55.5 |
| 22 | 19 | 0.918 | 246 | 22.4 | 68.0 | 4 | 17.45 | 2.22 | 55.3 |

The loop gain's parts at the lowest- and highest-crossover lock points of every band:

| lock point | N | band | VCTRL at lock (V) | Kvco (MHz/V) | Kvco / f (%/V) | pump gain (uA) | trim | R (kohm) | crossover (MHz) | phase margin (deg) |
|---|---|---|---|---|---|---|---|---|---|---|
| lowest crossover | 18 | 22 | 0.301 | 162 | 18.1 | 35.2 | 5 | 20.50 | 1.25 | 46.1 |
| highest crossover | 22 | 20 | 1.051 | 253 | 23.0 | 67.8 | 4 | 17.45 | 2.27 | 55.5 |

Over all 57 lock points: crossover 1.25..2.27 MHz, phase margin 46.1..55.5 deg, Kvco 139..253 MHz/V, pump gain 35.2..68.0 uA.
Lock time (cold start, worst N = 16): 14.67 us = bias wait 2.65 + search 6.90 + settling 5.12 us.
Jitter (estimate, worst N = 21): 3.18 ps rms; largest sources: vco xmin 2.14 ps, vco xmip 1.46 ps, vco xmsv 0.95 ps, vco xrn 0.93 ps, vco xmnv 0.87 ps.
