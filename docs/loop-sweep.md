# Loop sweep

The loop bench (benches/loop.py: the whole loop on transistors, pll_pfdcp and pll_vco as the extractions of their layouts and the other blocks as schematics with junction areas and estimated wire loads, from its preset control voltage in the band that the logic's search finds at VPRE (the nearer of the two bands around the target), the divider held for two reference cycles and released in phase on a reference edge with the rule's trim, the reference at its own phase; locked over reference cycles 75 to 125 after the release, then a 2 ns reference phase step and 50 cycles of its response; the model from the release and from the step) at every N from 16 to 22, at each corner of the sign-off (tt, ss_rc_low, ff_rc_high, ss_cold, ff_hot); written by scripts/loop_sweep.py from the runs of `make loop-sweep` (2026-12-23 10:48 UTC). Every run is listed, failures too. freq_error_pct: the oscillator's error at VPRE in the band found; vpre_v, vlock_v, vctrl_min_v: the preset, the lock voltage of that band at that N (the search deck's tuning points) and VCTRL's least over the run; first_pairing_ps: the first FB edge after the release against the reference edge next to it (FB after REF positive); locked: 1 when the phase error stays within a 20 ps band over cycles 75 to 125 (lock_spread_ps its max - min); lock_time_us: from the release to the last cycle outside that band's mean +- 10 ps; cycle_slips: the cycles the feedback gained or lost; spur_dbc, duty_pct, power_mw: over cycles 75 to 125; model_error_pct: the largest difference of the model's response to the phase step from the transistors', % of the step; model_locked, model_lock_time_us, model_cycle_slips: the model from the release; cpu_s: the run's CPU seconds. Runs of: a clean clone of 34b8de6, SWEEP_CORNERS="ss_rc_low ss_cold" JOBS=7 (2026-12-23, 10:07 to 10:46 UTC); the other three corners not run in this sweep.

## tt (tt devices, 1.8 V, 25 C)

Command: `(command not recorded)`

Not run: the sweep folder holds no call at this corner.

## ss_rc_low (ss devices, 1.71 V, 85 C)

Command: `signoff sim signoff/metxpll.toml loop --corner ss_rc_low --at n=16,17,18,19,20,21,22 -j 7`

| where | status | n | band | trim | freq_error_pct | vpre_v | vlock_v | vctrl_min_v | first_pairing_ps | locked | lock_spread_ps | lock_time_us | cycle_slips | spur_dbc | duty_pct | power_mw | model_error_pct | model_locked | model_lock_time_us | model_cycle_slips | step_retries | cpu_s |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| ss_rc_low_n_16.0 | ran, not locked, model not locked | 16 | 12 | 4 | 0.614 | 0.8411 | 0.8005 | 0.7089 | -227.6 | 0 | 57.63 | 2.0400 | 0 | -74.11 | 49.72 | 1.505 | 2.45 | 0 | 2.0800 | 0 | 0 | 1139.3 |
| ss_rc_low_n_17.0 | ran, not locked, model not locked | 17 | 10 | 4 | 0.601 | 0.8411 | 0.8040 | 0.7331 | 418.0 | 0 | 37.91 | 1.6200 | 0 | -73.08 | 49.68 | 1.523 | 2.37 | 0 | 1.6200 | 0 | 0 | 1123.6 |
| ss_rc_low_n_18.0 | ran, not locked, model not locked | 18 | 8 | 4 | 0.378 | 0.8411 | 0.8138 | 0.7392 | 133.9 | 0 | 24.37 | 1.5400 | 0 | -80.42 | 49.65 | 1.544 | 2.74 | 0 | 1.5600 | 0 | 0 | 1198.5 |
| ss_rc_low_n_19.0 | ran | 19 | 7 | 4 | 0.253 | 0.8411 | 0.8220 | 0.7684 | 827.2 | 1 | 7.98 | 1.4400 | 0 | -70.35 | 49.59 | 1.565 | 2.68 | 1 | 1.4600 | 0 | 0 | 1191.8 |
| ss_rc_low_n_20.0 | ran, not locked, model not locked | 20 | 6 | 4 | -0.650 | 0.8411 | 0.8679 | 0.8133 | 1042.6 | 0 | 24.00 | 1.6200 | 0 | -65.97 | 49.56 | 1.592 | 3.39 | 0 | 1.6400 | 0 | 0 | 1212.0 |
| ss_rc_low_n_21.0 | ran, not locked, model not locked | 21 | 4 | 4 | 1.641 | 0.8411 | 0.7426 | 0.6207 | 89.5 | 0 | 250.91 | 2.5000 | 0 | -46.46 | 49.49 | 1.597 | 3.81 | 0 | 2.5000 | 0 | 0 | 1234.9 |
| ss_rc_low_n_22.0 | ran | 22 | 3 | 4 | 0.340 | 0.8411 | 0.8174 | 0.7637 | 538.7 | 1 | 14.16 | 1.5000 | 0 | -71.86 | 49.47 | 1.622 | 3.84 | 1 | 1.5400 | 0 | 0 | 1198.8 |

## ff_rc_high (ff devices, 1.89 V, -40 C)

Command: `(command not recorded)`

Not run: the sweep folder holds no call at this corner.

## ss_cold (ss devices, 1.71 V, -40 C)

Command: `signoff sim signoff/metxpll.toml loop --corner ss_cold --at n=16,17,18,19,20,21,22 -j 7`

| where | status | n | band | trim | freq_error_pct | vpre_v | vlock_v | vctrl_min_v | first_pairing_ps | locked | lock_spread_ps | lock_time_us | cycle_slips | spur_dbc | duty_pct | power_mw | model_error_pct | model_locked | model_lock_time_us | model_cycle_slips | step_retries | cpu_s |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| ss_cold_n_16.0 | ran | 16 | 6 | 4 | 0.047 | 0.8344 | 0.8310 | 0.7340 | 303.8 | 1 | 0.02 | 0.7600 | 0 | -73.99 | 50.26 | 1.330 | 2.49 | 1 | 0.7600 | 0 | 0 | 1155.4 |
| ss_cold_n_17.0 | ran | 17 | 5 | 4 | -2.166 | 0.8344 | 0.8878 | 0.8007 | 1250.9 | 1 | 1.46 | 1.1200 | 0 | -67.83 | 50.23 | 1.356 | 2.48 | 1 | 1.1600 | 0 | 0 | 1098.8 |
| ss_cold_n_18.0 | ran | 18 | 4 | 4 | -1.072 | 0.8344 | 0.8620 | 0.7831 | 1030.6 | 1 | 0.36 | 0.7400 | 0 | -67.03 | 50.21 | 1.371 | 2.91 | 1 | 0.7200 | 0 | 0 | 1132.4 |
| ss_cold_n_19.0 | ran | 19 | 3 | 4 | -2.678 | 0.8344 | 0.9052 | 0.7863 | 1083.3 | 1 | 3.70 | 1.2800 | 0 | -68.38 | 50.18 | 1.395 | 2.23 | 1 | 1.2800 | 0 | 0 | 1142.7 |
| ss_cold_n_20.0 | ran | 20 | 2 | 4 | -1.358 | 0.8344 | 0.8682 | 0.7396 | 418.4 | 1 | 1.26 | 1.0200 | 0 | -68.29 | 50.17 | 1.410 | 3.14 | 1 | 1.0400 | 0 | 0 | 1133.5 |
| ss_cold_n_21.0 | ran | 21 | 1 | 4 | -1.540 | 0.8344 | 0.8796 | 0.7422 | 461.9 | 1 | 1.70 | 1.1400 | 0 | -69.55 | 50.14 | 1.430 | 3.11 | 1 | 1.1000 | 0 | 0 | 1146.0 |
| ss_cold_n_22.0 | ran | 22 | 0 | 4 | 0.307 | 0.8344 | 0.8209 | 0.7361 | 330.9 | 1 | 0.01 | 0.7400 | 0 | -69.37 | 50.12 | 1.438 | 3.59 | 1 | 0.7200 | 0 | 0 | 1159.0 |

## ff_hot (ff devices, 1.89 V, 85 C)

Command: `(command not recorded)`

Not run: the sweep folder holds no call at this corner.

17 runs: 9 locked, 5 not locked, 3 failed (a run whose transistor loop ran and that failed after its lock figures counts as failed and as locked or not).
