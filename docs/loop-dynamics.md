# Loop dynamics at the lock points, by corner and N

Written by scripts/loop_dynamics.py from the model bench's runs of ``.ci/run` on a clean clone of 624186f`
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
| 16 | 16 | 0.845 | 220 | 27.5 | 48.5 | 6 | 29.40 | 3.05 | 56.2 |
| 17 | 15 | 0.846 | 234 | 27.5 | 48.5 | 6 | 29.40 | 3.06 | 56.2 |
| 18 | 13 | 0.790 | 235 | 26.1 | 47.7 | 6 | 29.40 | 2.86 | 56.5 |
| 19 | 12 | 0.861 | 261 | 27.5 | 48.7 | 6 | 29.40 | 3.06 | 56.2 |
| 20 | 11 | 0.611 | 228 | 22.8 | 45.0 | 6 | 29.40 | 2.39 | 56.9 |
| 21 | 11 | 0.809 | 285 | 27.2 | 48.0 | 6 | 29.40 | 2.99 | 56.3 |
| 22 | 10 | 0.836 | 305 | 27.8 | 48.4 | 6 | 29.40 | 3.07 | 56.1 |

The loop gain's parts at the lowest- and highest-crossover lock points of every band:

| lock point | N | band | VCTRL at lock (V) | Kvco (MHz/V) | Kvco / f (%/V) | pump gain (uA) | trim | R (kohm) | crossover (MHz) | phase margin (deg) |
|---|---|---|---|---|---|---|---|---|---|---|
| lowest crossover | 20 | 9 | 0.309 | 252 | 25.2 | 28.9 | 6 | 29.40 | 1.77 | 55.3 |
| highest crossover | 22 | 11 | 0.970 | 325 | 29.6 | 49.3 | 6 | 29.40 | 3.31 | 55.5 |

Over all 48 lock points: crossover 1.77..3.31 MHz, phase margin 55.3..56.9 deg, Kvco 175..325 MHz/V, pump gain 28.9..49.3 uA.
Lock time (cold start, worst N = 16): 14.67 us = bias wait 2.65 + search 6.90 + settling 5.12 us.
Jitter (estimate, worst N = 20): 3.44 ps rms; largest sources: vco xmin 2.44 ps, vco xmip 1.40 ps, vco xmnv 1.07 ps, vco xrn 1.05 ps, vco xmsv 0.86 ps.

## ss (ss devices, 1.71 V, 85 C)

| N | band | VCTRL at lock (V) | Kvco (MHz/V) | Kvco / f (%/V) | pump gain (uA) | trim | R (kohm) | crossover (MHz) | phase margin (deg) |
|---|---|---|---|---|---|---|---|---|---|
| 16 | 11 | 0.874 | 205 | 25.6 | 31.4 | 6 | 33.49 | 2.12 | 59.5 |
| 17 | 9 | 0.826 | 207 | 24.3 | 31.1 | 6 | 33.49 | 2.01 | 59.5 |
| 18 | 7 | 0.681 | 191 | 21.3 | 30.1 | 6 | 33.49 | 1.73 | 59.0 |
| 19 | 6 | 0.597 | 190 | 20.0 | 29.5 | 6 | 33.49 | 1.60 | 58.5 |
| 20 | 6 | 0.833 | 246 | 24.6 | 31.1 | 6 | 33.49 | 2.03 | 59.5 |
| 21 | 5 | 0.810 | 247 | 23.5 | 31.0 | 6 | 33.49 | 1.94 | 59.4 |
| 22 | 4 | 0.691 | 231 | 21.0 | 30.2 | 6 | 33.49 | 1.71 | 58.9 |

The loop gain's parts at the lowest- and highest-crossover lock points of every band:

| lock point | N | band | VCTRL at lock (V) | Kvco (MHz/V) | Kvco / f (%/V) | pump gain (uA) | trim | R (kohm) | crossover (MHz) | phase margin (deg) |
|---|---|---|---|---|---|---|---|---|---|---|
| lowest crossover | 20 | 9 | 1.499 | 191 | 19.1 | 24.2 | 6 | 33.49 | 1.30 | 56.5 |
| highest crossover | 17 | 10 | 0.928 | 223 | 26.3 | 31.6 | 6 | 33.49 | 2.19 | 59.5 |

Over all 35 lock points: crossover 1.30..2.19 MHz, phase margin 56.5..59.5 deg, Kvco 163..282 MHz/V, pump gain 22.1..31.8 uA.
Lock time (cold start, worst N = 16): 14.67 us = bias wait 2.65 + search 6.90 + settling 5.12 us.
Jitter (estimate, worst N = 19): 5.26 ps rms; largest sources: vco xmin 3.89 ps, vco xmip 2.21 ps, vco xrn 1.77 ps, vco xmnv 1.61 ps, filter R 4kTR 0.88 ps.

## ff (ff devices, 1.89 V, -40 C)

| N | band | VCTRL at lock (V) | Kvco (MHz/V) | Kvco / f (%/V) | pump gain (uA) | trim | R (kohm) | crossover (MHz) | phase margin (deg) |
|---|---|---|---|---|---|---|---|---|---|
| 16 | 29 | 0.935 | 264 | 33.0 | 69.8 | 5 | 19.27 | 3.53 | 54.9 |
| 17 | 27 | 0.930 | 282 | 33.2 | 69.8 | 5 | 19.27 | 3.54 | 54.8 |
| 18 | 24 | 0.913 | 297 | 33.0 | 69.8 | 5 | 19.27 | 3.53 | 54.9 |
| 19 | 23 | 0.952 | 317 | 33.4 | 69.8 | 5 | 19.27 | 3.57 | 54.8 |
| 20 | 21 | 0.943 | 334 | 33.4 | 69.8 | 5 | 19.27 | 3.57 | 54.8 |
| 21 | 19 | 0.916 | 344 | 32.8 | 69.8 | 5 | 19.27 | 3.51 | 54.9 |
| 22 | 17 | 0.884 | 352 | 32.0 | 69.4 | 5 | 19.27 | 3.41 | 55.0 |

The loop gain's parts at the lowest- and highest-crossover lock points of every band:

| lock point | N | band | VCTRL at lock (V) | Kvco (MHz/V) | Kvco / f (%/V) | pump gain (uA) | trim | R (kohm) | crossover (MHz) | phase margin (deg) |
|---|---|---|---|---|---|---|---|---|---|---|
| lowest crossover | 16 | 23 | 0.312 | 197 | 24.6 | 41.3 | 6 | 25.24 | 2.14 | 52.1 |
| highest crossover | 22 | 16 | 0.798 | 327 | 29.7 | 67.5 | 6 | 25.24 | 3.92 | 52.1 |

Over all 79 lock points: crossover 2.14..3.92 MHz, phase margin 52.1..55.1 deg, Kvco 193..376 MHz/V, pump gain 41.3..70.1 uA.
Lock time (cold start, worst N = 16): 14.67 us = bias wait 2.65 + search 6.90 + settling 5.12 us.
Jitter (estimate, worst N = 20): 2.24 ps rms; largest sources: vco xmin 1.46 ps, vco xmip 0.84 ps, vco xmsv 0.78 ps, vco xmnv 0.66 ps, filter R 4kTR 0.63 ps.

## ss_cold (ss devices, 1.71 V, -40 C)

| N | band | VCTRL at lock (V) | Kvco (MHz/V) | Kvco / f (%/V) | pump gain (uA) | trim | R (kohm) | crossover (MHz) | phase margin (deg) |
|---|---|---|---|---|---|---|---|---|---|
| 16 | 8 | 0.822 | 266 | 33.3 | 35.7 | 6 | 31.48 | 2.90 | 58.0 |
| 17 | 6 | 0.630 | 253 | 29.8 | 34.8 | 6 | 31.48 | 2.55 | 58.7 |
| 18 | 6 | 0.817 | 303 | 33.6 | 35.7 | 6 | 31.48 | 2.92 | 57.9 |
| 19 | 5 | 0.800 | 314 | 33.0 | 35.6 | 6 | 31.48 | 2.87 | 58.0 |
| 20 | 4 | 0.721 | 304 | 30.4 | 35.3 | 6 | 31.48 | 2.63 | 58.6 |
| 21 | 3 | 0.657 | 308 | 29.3 | 35.0 | 6 | 31.48 | 2.52 | 58.8 |
| 22 | 3 | 0.813 | 361 | 32.9 | 35.7 | 6 | 31.48 | 2.86 | 58.1 |

The loop gain's parts at the lowest- and highest-crossover lock points of every band:

| lock point | N | band | VCTRL at lock (V) | Kvco (MHz/V) | Kvco / f (%/V) | pump gain (uA) | trim | R (kohm) | crossover (MHz) | phase margin (deg) |
|---|---|---|---|---|---|---|---|---|---|---|
| lowest crossover | 20 | 8 | 1.455 | 276 | 27.6 | 23.0 | 6 | 31.48 | 1.64 | 57.9 |
| highest crossover | 17 | 8 | 0.989 | 323 | 38.0 | 35.4 | 6 | 31.48 | 3.25 | 56.8 |

Over all 45 lock points: crossover 1.64..3.25 MHz, phase margin 56.8..59.0 deg, Kvco 239..414 MHz/V, pump gain 23.0..36.0 uA.
Lock time (cold start, worst N = 16): 14.67 us = bias wait 2.65 + search 6.90 + settling 5.12 us.
Jitter (estimate, worst N = 21): 3.32 ps rms; largest sources: vco xmin 2.32 ps, vco xmip 1.23 ps, vco xmnv 1.20 ps, vco xrn 1.02 ps, filter R 4kTR 0.81 ps.

## ff_hot (ff devices, 1.89 V, 85 C)

| N | band | VCTRL at lock (V) | Kvco (MHz/V) | Kvco / f (%/V) | pump gain (uA) | trim | R (kohm) | crossover (MHz) | phase margin (deg) |
|---|---|---|---|---|---|---|---|---|---|
| 16 | 31 | 0.923 | 178 | 22.3 | 61.6 | 5 | 20.50 | 2.33 | 55.0 |
| 17 | 28 | 0.927 | 190 | 22.3 | 61.6 | 5 | 20.50 | 2.33 | 55.0 |
| 18 | 26 | 0.892 | 203 | 22.5 | 61.3 | 5 | 20.50 | 2.34 | 55.0 |
| 19 | 24 | 0.945 | 215 | 22.6 | 61.6 | 5 | 20.50 | 2.36 | 55.0 |
| 20 | 23 | 0.988 | 228 | 22.8 | 61.7 | 5 | 20.50 | 2.38 | 55.1 |
| 21 | 21 | 0.959 | 240 | 22.9 | 61.7 | 5 | 20.50 | 2.38 | 55.1 |
| 22 | 19 | 0.918 | 246 | 22.4 | 61.6 | 5 | 20.50 | 2.33 | 55.0 |

The loop gain's parts at the lowest- and highest-crossover lock points of every band:

| lock point | N | band | VCTRL at lock (V) | Kvco (MHz/V) | Kvco / f (%/V) | pump gain (uA) | trim | R (kohm) | crossover (MHz) | phase margin (deg) |
|---|---|---|---|---|---|---|---|---|---|---|
| lowest crossover | 18 | 23 | 0.446 | 151 | 16.8 | 41.0 | 5 | 20.50 | 1.33 | 47.3 |
| highest crossover | 22 | 20 | 1.051 | 253 | 23.0 | 61.8 | 5 | 20.50 | 2.40 | 55.2 |

Over all 57 lock points: crossover 1.33..2.40 MHz, phase margin 46.8..55.2 deg, Kvco 139..253 MHz/V, pump gain 30.1..62.1 uA.
Lock time (cold start, worst N = 16): 14.67 us = bias wait 2.65 + search 6.90 + settling 5.12 us.
Jitter (estimate, worst N = 21): 3.12 ps rms; largest sources: vco xmin 2.08 ps, vco xmip 1.44 ps, vco xmsv 0.93 ps, vco xrn 0.92 ps, vco xmnv 0.86 ps.
