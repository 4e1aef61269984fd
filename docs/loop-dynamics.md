# Loop dynamics at the lock points, by corner and N

Written by scripts/loop_dynamics.py from the model bench's runs of `.ci/run on a clean clone of 69f71a4`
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
| 16 | 16 | 0.845 | 220 | 27.5 | 55.8 | 6 | 29.40 | 3.47 | 55.1 |
| 17 | 15 | 0.845 | 234 | 27.5 | 55.9 | 6 | 29.40 | 3.48 | 55.0 |
| 18 | 14 | 0.924 | 261 | 28.9 | 56.3 | 6 | 29.40 | 3.68 | 54.4 |
| 19 | 12 | 0.861 | 262 | 27.5 | 56.0 | 6 | 29.40 | 3.49 | 55.0 |
| 20 | 12 | 1.036 | 292 | 29.2 | 55.6 | 6 | 29.40 | 3.67 | 54.4 |
| 21 | 11 | 0.808 | 286 | 27.2 | 55.4 | 6 | 29.40 | 3.42 | 55.2 |
| 22 | 10 | 0.836 | 306 | 27.8 | 55.7 | 6 | 29.40 | 3.51 | 55.0 |

The loop gain's parts at the lowest- and highest-crossover lock points of every band:

| lock point | N | band | VCTRL at lock (V) | Kvco (MHz/V) | Kvco / f (%/V) | pump gain (uA) | trim | R (kohm) | crossover (MHz) | phase margin (deg) |
|---|---|---|---|---|---|---|---|---|---|---|
| lowest crossover | 21 | 14 | 1.491 | 230 | 21.9 | 39.3 | 6 | 29.40 | 2.05 | 56.4 |
| highest crossover | 22 | 11 | 0.970 | 325 | 29.5 | 56.0 | 6 | 29.40 | 3.73 | 54.2 |

Over all 48 lock points: crossover 2.05..3.73 MHz, phase margin 54.2..56.9 deg, Kvco 175..325 MHz/V, pump gain 34.5..56.3 uA.
Lock time (cold start, worst N = 16): 17.43 us = bias wait 2.65 + search 9.60 + settling 5.18 us.
Jitter (estimate, worst N = 21): 2.87 ps rms; largest sources: vco xmin 1.89 ps, vco xmip 1.20 ps, vco xrn 0.92 ps, vco xmnv 0.89 ps, filter R 4kTR 0.73 ps.

## ss (ss devices, 1.71 V, 85 C)

| N | band | VCTRL at lock (V) | Kvco (MHz/V) | Kvco / f (%/V) | pump gain (uA) | trim | R (kohm) | crossover (MHz) | phase margin (deg) |
|---|---|---|---|---|---|---|---|---|---|
| 16 | 11 | 0.874 | 204 | 25.5 | 36.9 | 6 | 33.49 | 2.46 | 59.2 |
| 17 | 9 | 0.827 | 207 | 24.4 | 36.3 | 6 | 33.49 | 2.32 | 59.4 |
| 18 | 8 | 0.866 | 231 | 25.6 | 36.8 | 6 | 33.49 | 2.46 | 59.2 |
| 19 | 7 | 0.910 | 240 | 25.3 | 37.1 | 6 | 33.49 | 2.45 | 59.2 |
| 20 | 6 | 0.832 | 246 | 24.6 | 36.4 | 6 | 33.49 | 2.35 | 59.3 |
| 21 | 5 | 0.810 | 247 | 23.5 | 36.1 | 6 | 33.49 | 2.24 | 59.4 |
| 22 | 4 | 0.691 | 233 | 21.2 | 34.8 | 6 | 33.49 | 1.96 | 59.4 |

The loop gain's parts at the lowest- and highest-crossover lock points of every band:

| lock point | N | band | VCTRL at lock (V) | Kvco (MHz/V) | Kvco / f (%/V) | pump gain (uA) | trim | R (kohm) | crossover (MHz) | phase margin (deg) |
|---|---|---|---|---|---|---|---|---|---|---|
| lowest crossover | 20 | 9 | 1.500 | 191 | 19.1 | 26.5 | 6 | 33.49 | 1.40 | 57.3 |
| highest crossover | 17 | 10 | 0.928 | 223 | 26.2 | 37.1 | 6 | 33.49 | 2.53 | 59.0 |

Over all 35 lock points: crossover 1.40..2.53 MHz, phase margin 57.3..59.5 deg, Kvco 163..281 MHz/V, pump gain 24.1..37.1 uA.
Lock time (cold start, worst N = 16): 17.43 us = bias wait 2.65 + search 9.60 + settling 5.18 us.
Jitter (estimate, worst N = 22): 4.68 ps rms; largest sources: vco xmin 3.31 ps, vco xmip 1.94 ps, vco xrn 1.50 ps, vco xmnv 1.38 ps, vco xmsv 1.19 ps.

## ff (ff devices, 1.89 V, -40 C)

| N | band | VCTRL at lock (V) | Kvco (MHz/V) | Kvco / f (%/V) | pump gain (uA) | trim | R (kohm) | crossover (MHz) | phase margin (deg) |
|---|---|---|---|---|---|---|---|---|---|
| 16 | 29 | 0.935 | 264 | 33.0 | 77.5 | 4 | 16.39 | 3.37 | 56.0 |
| 17 | 27 | 0.930 | 282 | 33.2 | 77.5 | 4 | 16.39 | 3.39 | 56.0 |
| 18 | 24 | 0.913 | 296 | 32.8 | 77.5 | 4 | 16.39 | 3.35 | 56.0 |
| 19 | 23 | 0.953 | 318 | 33.5 | 77.5 | 4 | 16.39 | 3.41 | 56.0 |
| 20 | 21 | 0.943 | 335 | 33.5 | 77.5 | 4 | 16.39 | 3.42 | 56.0 |
| 21 | 19 | 0.916 | 344 | 32.8 | 77.5 | 4 | 16.39 | 3.35 | 56.0 |
| 22 | 18 | 0.979 | 372 | 33.8 | 77.4 | 4 | 16.39 | 3.44 | 55.9 |

The loop gain's parts at the lowest- and highest-crossover lock points of every band:

| lock point | N | band | VCTRL at lock (V) | Kvco (MHz/V) | Kvco / f (%/V) | pump gain (uA) | trim | R (kohm) | crossover (MHz) | phase margin (deg) |
|---|---|---|---|---|---|---|---|---|---|---|
| lowest crossover | 19 | 17 | 0.316 | 243 | 25.6 | 48.9 | 5 | 19.27 | 2.06 | 52.8 |
| highest crossover | 21 | 20 | 1.009 | 362 | 34.5 | 77.3 | 4 | 16.39 | 3.50 | 55.9 |

Over all 79 lock points: crossover 2.06..3.50 MHz, phase margin 52.8..56.1 deg, Kvco 192..376 MHz/V, pump gain 48.5..77.5 uA.
Lock time (cold start, worst N = 16): 17.43 us = bias wait 2.65 + search 9.60 + settling 5.18 us.
Jitter (estimate, worst N = 21): 2.26 ps rms; largest sources: vco xmin 1.47 ps, vco xmip 0.84 ps, vco xmsv 0.83 ps, vco xmnv 0.65 ps, filter R 4kTR 0.60 ps.

## ss_cold (ss devices, 1.71 V, -40 C)

| N | band | VCTRL at lock (V) | Kvco (MHz/V) | Kvco / f (%/V) | pump gain (uA) | trim | R (kohm) | crossover (MHz) | phase margin (deg) |
|---|---|---|---|---|---|---|---|---|---|
| 16 | 8 | 0.821 | 266 | 33.3 | 42.8 | 6 | 31.48 | 3.43 | 56.2 |
| 17 | 7 | 0.855 | 296 | 34.8 | 42.9 | 6 | 31.48 | 3.58 | 55.6 |
| 18 | 6 | 0.816 | 302 | 33.6 | 42.7 | 6 | 31.48 | 3.45 | 56.1 |
| 19 | 5 | 0.799 | 312 | 32.9 | 42.7 | 6 | 31.48 | 3.38 | 56.4 |
| 20 | 4 | 0.721 | 305 | 30.5 | 42.4 | 6 | 31.48 | 3.14 | 57.2 |
| 21 | 4 | 0.870 | 374 | 35.6 | 42.9 | 6 | 31.48 | 3.67 | 55.2 |
| 22 | 3 | 0.812 | 363 | 33.0 | 42.7 | 6 | 31.48 | 3.40 | 56.3 |

The loop gain's parts at the lowest- and highest-crossover lock points of every band:

| lock point | N | band | VCTRL at lock (V) | Kvco (MHz/V) | Kvco / f (%/V) | pump gain (uA) | trim | R (kohm) | crossover (MHz) | phase margin (deg) |
|---|---|---|---|---|---|---|---|---|---|---|
| lowest crossover | 20 | 8 | 1.454 | 279 | 27.9 | 21.1 | 6 | 31.48 | 1.52 | 57.3 |
| highest crossover | 17 | 8 | 0.989 | 323 | 38.0 | 41.8 | 6 | 31.48 | 3.80 | 54.7 |

Over all 45 lock points: crossover 1.52..3.80 MHz, phase margin 54.7..59.0 deg, Kvco 240..417 MHz/V, pump gain 21.1..42.9 uA.
Lock time (cold start, worst N = 16): 17.43 us = bias wait 2.65 + search 9.60 + settling 5.18 us.
Jitter (estimate, worst N = 20): 2.96 ps rms; largest sources: vco xmin 1.99 ps, vco xmip 1.12 ps, vco xmnv 1.07 ps, vco xrn 0.94 ps, filter R 4kTR 0.77 ps.

## ff_hot (ff devices, 1.89 V, 85 C)

| N | band | VCTRL at lock (V) | Kvco (MHz/V) | Kvco / f (%/V) | pump gain (uA) | trim | R (kohm) | crossover (MHz) | phase margin (deg) |
|---|---|---|---|---|---|---|---|---|---|
| 16 | 31 | 0.923 | 178 | 22.3 | 68.0 | 4 | 17.45 | 2.22 | 55.3 |
| 17 | 28 | 0.927 | 190 | 22.4 | 68.0 | 4 | 17.45 | 2.22 | 55.3 |
| 18 | 27 | 0.974 | 205 | 22.8 | 67.9 | 4 | 17.45 | 2.26 | 55.5 |
| 19 | 24 | 0.946 | 214 | 22.6 | 68.0 | 4 | 17.45 | 2.24 | 55.4 |
| 20 | 23 | 0.987 | 227 | 22.7 | 67.9 | 4 | 17.45 | 2.25 | 55.4 |
| 21 | 21 | 0.959 | 239 | 22.8 | 67.9 | 4 | 17.45 | 2.26 | 55.5 |
| 22 | 19 | 0.919 | 247 | 22.4 | 68.0 | 4 | 17.45 | 2.23 | 55.4 |

The loop gain's parts at the lowest- and highest-crossover lock points of every band:

| lock point | N | band | VCTRL at lock (V) | Kvco (MHz/V) | Kvco / f (%/V) | pump gain (uA) | trim | R (kohm) | crossover (MHz) | phase margin (deg) |
|---|---|---|---|---|---|---|---|---|---|---|
| lowest crossover | 18 | 22 | 0.302 | 159 | 17.6 | 35.2 | 5 | 20.50 | 1.23 | 45.8 |
| highest crossover | 22 | 20 | 1.051 | 253 | 23.0 | 67.8 | 4 | 17.45 | 2.27 | 55.5 |

Over all 57 lock points: crossover 1.23..2.27 MHz, phase margin 45.8..55.5 deg, Kvco 139..253 MHz/V, pump gain 35.2..68.0 uA.
Lock time (cold start, worst N = 17): 17.43 us = bias wait 2.65 + search 9.60 + settling 5.18 us.
Jitter (estimate, worst N = 16): 3.10 ps rms; largest sources: vco xmin 2.08 ps, vco xmip 1.43 ps, vco xmsv 0.92 ps, vco xrn 0.91 ps, vco xmnv 0.85 ps.
