# Loop dynamics at the lock points, by corner and N

Written by scripts/loop_dynamics.py from the model bench's runs of `.ci/run on a clean clone of d2a24f3 (signoff run signoff/metxpll.toml, model bench at the five corners)`
(blocks measured at each corner, pll_pfdcp and pll_vco as their extracted layouts and the others as their
schematics; the crossover and phase margin of the
linear loop with the reference's sampling delay, benches/loopmath.py; jitter an estimate).
For each N: the band the real logic's search chose in the model's cold start, and that
band's lock point with the loop gain's parts: the pump gain Icp, Kvco / f (f = N x 50 MHz),
the trim code that pll_ctrl's rule (logic/pll_ctrl_trim.sv, run in Icarus) chose there and
the filter's R at that code. Every lock point of every band is in the run's lockpoints.csv.

## tt (tt devices, 1.8 V, 25 C)

| N | band | VCTRL at lock (V) | Kvco (MHz/V) | Kvco / f (%/V) | pump gain (uA) | trim | R (kohm) | crossover (MHz) | phase margin (deg) |
|---|---|---|---|---|---|---|---|---|---|
| 16 | 15 | 0.863 | 226 | 28.3 | 56.1 | 5 | 22.45 | 2.82 | 58.2 |
| 17 | 13 | 0.847 | 241 | 28.4 | 55.9 | 5 | 22.45 | 2.82 | 58.2 |
| 18 | 12 | 0.921 | 261 | 29.0 | 56.4 | 5 | 22.45 | 2.90 | 58.1 |
| 19 | 10 | 0.878 | 271 | 28.5 | 56.2 | 5 | 22.45 | 2.85 | 58.1 |
| 20 | 8 | 0.827 | 284 | 28.4 | 55.6 | 5 | 22.45 | 2.81 | 58.2 |
| 21 | 7 | 0.792 | 280 | 26.6 | 55.2 | 5 | 22.45 | 2.63 | 58.3 |
| 22 | 7 | 0.957 | 318 | 28.9 | 56.1 | 5 | 22.45 | 2.88 | 58.1 |

The loop gain's parts at the lowest- and highest-crossover lock points of every band:

| lock point | N | band | VCTRL at lock (V) | Kvco (MHz/V) | Kvco / f (%/V) | pump gain (uA) | trim | R (kohm) | crossover (MHz) | phase margin (deg) |
|---|---|---|---|---|---|---|---|---|---|---|
| lowest crossover | 20 | 13 | 1.496 | 167 | 16.7 | 39.0 | 5 | 22.45 | 1.30 | 52.1 |
| highest crossover | 19 | 11 | 0.999 | 282 | 29.7 | 55.9 | 5 | 22.45 | 2.94 | 58.0 |

Over all 59 lock points: crossover 1.30..2.94 MHz, phase margin 52.1..58.3 deg, Kvco 146..318 MHz/V, pump gain 36.4..56.4 uA.
Lock time (cold start, worst N = 16): 17.43 us = bias wait 2.65 + search 9.60 + settling 5.18 us.
Jitter (estimate, worst N = 21): 3.06 ps rms; largest sources: vco xmin 2.35 ps, vco xmip 1.19 ps, vco xmsv 0.74 ps, vco xmnv 0.72 ps, filter R 4kTR 0.70 ps.

## ss (ss devices, 1.71 V, 85 C)

| N | band | VCTRL at lock (V) | Kvco (MHz/V) | Kvco / f (%/V) | pump gain (uA) | trim | R (kohm) | crossover (MHz) | phase margin (deg) |
|---|---|---|---|---|---|---|---|---|---|
| 16 | 7 | 0.816 | 194 | 24.3 | 36.2 | 6 | 33.49 | 2.30 | 59.0 |
| 17 | 6 | 0.801 | 199 | 23.4 | 36.1 | 6 | 33.49 | 2.22 | 59.1 |
| 18 | 5 | 0.887 | 232 | 25.7 | 37.1 | 6 | 33.49 | 2.48 | 58.8 |
| 19 | 4 | 0.854 | 234 | 24.7 | 36.7 | 6 | 33.49 | 2.36 | 59.0 |
| 20 | 3 | 0.916 | 260 | 26.0 | 37.2 | 6 | 33.49 | 2.51 | 58.7 |
| 21 | 2 | 0.882 | 269 | 25.7 | 37.0 | 6 | 33.49 | 2.47 | 58.8 |
| 22 | 1 | 0.924 | 270 | 24.5 | 37.2 | 6 | 33.49 | 2.38 | 58.9 |

The loop gain's parts at the lowest- and highest-crossover lock points of every band:

| lock point | N | band | VCTRL at lock (V) | Kvco (MHz/V) | Kvco / f (%/V) | pump gain (uA) | trim | R (kohm) | crossover (MHz) | phase margin (deg) |
|---|---|---|---|---|---|---|---|---|---|---|
| lowest crossover | 16 | 10 | 1.371 | 142 | 17.7 | 30.8 | 6 | 33.49 | 1.50 | 57.8 |
| highest crossover | 20 | 3 | 0.916 | 260 | 26.0 | 37.2 | 6 | 33.49 | 2.51 | 58.7 |

Over all 35 lock points: crossover 1.50..2.51 MHz, phase margin 57.8..59.2 deg, Kvco 142..270 MHz/V, pump gain 25.0..37.2 uA.
Lock time (cold start, worst N = 22): 18.81 us = bias wait 2.65 + search 10.98 + settling 5.18 us.
Jitter (estimate, worst N = 17): 4.12 ps rms; largest sources: vco xmin 3.25 ps, vco xmip 1.55 ps, vco xmnv 0.97 ps, vco xrn 0.96 ps, filter R 4kTR 0.88 ps.

## ff (ff devices, 1.89 V, -40 C)

| N | band | VCTRL at lock (V) | Kvco (MHz/V) | Kvco / f (%/V) | pump gain (uA) | trim | R (kohm) | crossover (MHz) | phase margin (deg) |
|---|---|---|---|---|---|---|---|---|---|
| 16 | 29 | 0.929 | 270 | 33.8 | 77.5 | 4 | 16.39 | 3.43 | 55.7 |
| 17 | 27 | 0.980 | 291 | 34.3 | 77.4 | 4 | 16.39 | 3.48 | 55.7 |
| 18 | 23 | 0.907 | 305 | 33.9 | 77.5 | 4 | 16.39 | 3.45 | 55.7 |
| 19 | 21 | 0.918 | 321 | 33.8 | 77.5 | 4 | 16.39 | 3.44 | 55.7 |
| 20 | 19 | 0.919 | 337 | 33.7 | 77.5 | 4 | 16.39 | 3.43 | 55.7 |
| 21 | 17 | 0.912 | 352 | 33.5 | 77.5 | 4 | 16.39 | 3.41 | 55.7 |
| 22 | 16 | 0.967 | 375 | 34.1 | 77.4 | 4 | 16.39 | 3.46 | 55.7 |

The loop gain's parts at the lowest- and highest-crossover lock points of every band:

| lock point | N | band | VCTRL at lock (V) | Kvco (MHz/V) | Kvco / f (%/V) | pump gain (uA) | trim | R (kohm) | crossover (MHz) | phase margin (deg) |
|---|---|---|---|---|---|---|---|---|---|---|
| lowest crossover | 20 | 26 | 1.486 | 196 | 19.6 | 59.4 | 4 | 16.39 | 1.70 | 50.7 |
| highest crossover | 17 | 27 | 0.980 | 291 | 34.3 | 77.4 | 4 | 16.39 | 3.48 | 55.7 |

Over all 92 lock points: crossover 1.70..3.48 MHz, phase margin 50.7..55.8 deg, Kvco 182..375 MHz/V, pump gain 48.8..77.5 uA.
Lock time (cold start, worst N = 16): 17.43 us = bias wait 2.65 + search 9.60 + settling 5.18 us.
Jitter (estimate, worst N = 21): 2.29 ps rms; largest sources: vco xmin 1.55 ps, vco xmip 1.10 ps, filter R 4kTR 0.60 ps, vco xmsv 0.57 ps, vco xmnv 0.54 ps.

## ss_cold (ss devices, 1.71 V, -40 C)

| N | band | VCTRL at lock (V) | Kvco (MHz/V) | Kvco / f (%/V) | pump gain (uA) | trim | R (kohm) | crossover (MHz) | phase margin (deg) |
|---|---|---|---|---|---|---|---|---|---|
| 16 | 6 | 0.830 | 291 | 36.3 | 42.8 | 6 | 31.48 | 3.71 | 54.6 |
| 17 | 5 | 0.889 | 315 | 37.1 | 43.0 | 6 | 31.48 | 3.80 | 54.2 |
| 18 | 4 | 0.862 | 325 | 36.1 | 42.9 | 6 | 31.48 | 3.70 | 54.6 |
| 19 | 3 | 0.904 | 349 | 36.7 | 43.0 | 6 | 31.48 | 3.77 | 54.3 |
| 20 | 2 | 0.867 | 363 | 36.3 | 42.9 | 6 | 31.48 | 3.72 | 54.5 |
| 21 | 1 | 0.880 | 377 | 35.9 | 43.0 | 6 | 31.48 | 3.68 | 54.7 |
| 22 | 0 | 0.822 | 368 | 33.4 | 42.8 | 6 | 31.48 | 3.43 | 55.7 |

The loop gain's parts at the lowest- and highest-crossover lock points of every band:

| lock point | N | band | VCTRL at lock (V) | Kvco (MHz/V) | Kvco / f (%/V) | pump gain (uA) | trim | R (kohm) | crossover (MHz) | phase margin (deg) |
|---|---|---|---|---|---|---|---|---|---|---|
| lowest crossover | 16 | 10 | 1.451 | 163 | 20.4 | 21.3 | 6 | 31.48 | 1.18 | 53.9 |
| highest crossover | 17 | 5 | 0.889 | 315 | 37.1 | 43.0 | 6 | 31.48 | 3.80 | 54.2 |

Over all 44 lock points: crossover 1.18..3.80 MHz, phase margin 53.9..58.7 deg, Kvco 163..397 MHz/V, pump gain 21.3..43.0 uA.
Lock time (cold start, worst N = 21): 18.81 us = bias wait 2.65 + search 10.98 + settling 5.18 us.
Jitter (estimate, worst N = 22): 2.79 ps rms; largest sources: vco xmin 2.06 ps, vco xmip 0.99 ps, filter R 4kTR 0.82 ps, vco xmnv 0.81 ps, vco xrn 0.61 ps.

## ff_hot (ff devices, 1.89 V, 85 C)

| N | band | VCTRL at lock (V) | Kvco (MHz/V) | Kvco / f (%/V) | pump gain (uA) | trim | R (kohm) | crossover (MHz) | phase margin (deg) |
|---|---|---|---|---|---|---|---|---|---|
| 16 | 29 | 0.921 | 175 | 21.9 | 68.0 | 4 | 17.45 | 2.18 | 54.9 |
| 17 | 27 | 1.000 | 185 | 21.8 | 67.9 | 4 | 17.45 | 2.16 | 54.9 |
| 18 | 24 | 0.997 | 197 | 21.9 | 67.9 | 4 | 17.45 | 2.18 | 54.9 |
| 19 | 21 | 0.907 | 208 | 21.9 | 68.0 | 4 | 17.45 | 2.18 | 55.0 |
| 20 | 19 | 0.909 | 219 | 21.9 | 68.0 | 4 | 17.45 | 2.18 | 55.0 |
| 21 | 18 | 1.006 | 233 | 22.2 | 67.9 | 4 | 17.45 | 2.20 | 55.1 |
| 22 | 16 | 1.000 | 238 | 21.6 | 67.9 | 4 | 17.45 | 2.15 | 54.8 |

The loop gain's parts at the lowest- and highest-crossover lock points of every band:

| lock point | N | band | VCTRL at lock (V) | Kvco (MHz/V) | Kvco / f (%/V) | pump gain (uA) | trim | R (kohm) | crossover (MHz) | phase margin (deg) |
|---|---|---|---|---|---|---|---|---|---|---|
| lowest crossover | 19 | 26 | 1.489 | 141 | 14.9 | 54.9 | 4 | 17.45 | 1.34 | 47.8 |
| highest crossover | 21 | 18 | 1.006 | 233 | 22.2 | 67.9 | 4 | 17.45 | 2.20 | 55.1 |

Over all 64 lock points: crossover 1.34..2.20 MHz, phase margin 47.4..55.1 deg, Kvco 135..238 MHz/V, pump gain 35.8..68.0 uA.
Lock time (cold start, worst N = 16): 17.43 us = bias wait 2.65 + search 9.60 + settling 5.18 us.
Jitter (estimate, worst N = 21): 3.40 ps rms; largest sources: vco xmin 2.40 ps, vco xmip 1.88 ps, vco xmsv 0.75 ps, vco xmnv 0.68 ps, vco xrn 0.65 ps.
