# Loop sweep

The loop bench (benches/loop.py: the whole loop on transistors, pll_pfdcp as the extraction of its layout and the other blocks as schematics with junction areas and estimated wire loads, from its preset control voltage in the band that the logic's search finds at VPRE (the nearer of the two bands around the target), the divider held for two reference cycles and released in phase on a reference edge with the rule's trim, the reference at its own phase; locked over reference cycles 75 to 125 after the release, then a 2 ns reference phase step and 50 cycles of its response; the model from the release and from the step) at every N from 16 to 22, at each corner of the sign-off (tt, ss, ff, ss_cold, ff_hot); written by scripts/loop_sweep.py from the runs of `make loop-sweep` (2026-12-21 11:37 UTC). Every run is listed, failures too. freq_error_pct: the oscillator's error at VPRE in the band found; vpre_v, vlock_v, vctrl_min_v: the preset, the lock voltage of that band at that N (the search deck's tuning points) and VCTRL's least over the run; first_pairing_ps: the first FB edge after the release against the reference edge next to it (FB after REF positive); locked: 1 when the phase error stays within a 20 ps band over cycles 75 to 125 (lock_spread_ps its max - min); lock_time_us: from the release to the last cycle outside that band's mean +- 10 ps; cycle_slips: the cycles the feedback gained or lost; spur_dbc, duty_pct, power_mw: over cycles 75 to 125; model_error_pct: the largest difference of the model's response to the phase step from the transistors', % of the step; model_locked, model_lock_time_us, model_cycle_slips: the model from the release; cpu_s: the run's CPU seconds. Runs of: make loop-sweep JOBS=7 on a clean copy of d543087 (2026-12-21, 09:29 to 11:35 UTC; seven runs at once).

## tt (tt devices, 1.8 V, 25 C)

Command: `signoff sim signoff/metxpll.toml loop --corner tt --at n=16,17,18,19,20,21,22 -j 7`

| where | status | n | band | trim | freq_error_pct | vpre_v | vlock_v | vctrl_min_v | first_pairing_ps | locked | lock_spread_ps | lock_time_us | cycle_slips | spur_dbc | duty_pct | power_mw | model_error_pct | model_locked | model_lock_time_us | model_cycle_slips | step_retries | cpu_s |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt_n_16.0 | ran | 16 | 16 | 6 | 1.347 | 0.8917 | 0.8444 | 0.7801 | -425.4 | 1 | 0.06 | 0.6800 | 0 | -67.61 | 49.69 | 1.487 | 1.29 | 1 | 0.6800 | 0 | 0 | 1405.6 |
| tt_n_17.0 | ran | 17 | 15 | 6 | 1.361 | 0.8917 | 0.8436 | 0.7769 | 542.6 | 1 | 0.08 | 0.7400 | 0 | -65.84 | 49.66 | 1.506 | 1.08 | 1 | 0.6400 | 0 | 0 | 1406.8 |
| tt_n_18.0 | ran | 18 | 14 | 6 | -0.904 | 0.8917 | 0.9231 | 0.8733 | 429.1 | 1 | 0.03 | 0.5800 | 0 | -65.39 | 49.60 | 1.539 | 1.03 | 1 | 0.6000 | 0 | 0 | 1438.4 |
| tt_n_19.0 | ran | 19 | 12 | 6 | 0.933 | 0.8917 | 0.8593 | 0.8111 | 451.6 | 1 | 0.07 | 0.7000 | 0 | -66.38 | 49.58 | 1.549 | 0.95 | 1 | 0.5800 | 0 | 0 | 1419.8 |
| tt_n_20.0 | ran | 20 | 12 | 6 | -4.113 | 0.8917 | 1.0347 | 0.8732 | 1486.0 | 1 | 0.29 | 1.0200 | 0 | -68.46 | 49.61 | 1.600 | 1.04 | 1 | 1.0200 | 0 | 0 | 1431.5 |
| tt_n_21.0 | ran | 21 | 11 | 6 | 2.414 | 0.8917 | 0.8075 | 0.7121 | -116.3 | 1 | 0.07 | 0.7000 | 0 | -66.62 | 49.55 | 1.586 | 1.40 | 1 | 0.6200 | 0 | 0 | 1464.4 |
| tt_n_22.0 | ran | 22 | 10 | 6 | 1.670 | 0.8917 | 0.8339 | 0.7642 | -70.0 | 1 | 0.08 | 0.7200 | 0 | -64.76 | 49.48 | 1.610 | 1.36 | 1 | 0.7200 | 0 | 0 | 1463.6 |

## ss (ss devices, 1.71 V, 85 C)

Command: `signoff sim signoff/metxpll.toml loop --corner ss --at n=16,17,18,19,20,21,22 -j 7`

| where | status | n | band | trim | freq_error_pct | vpre_v | vlock_v | vctrl_min_v | first_pairing_ps | locked | lock_spread_ps | lock_time_us | cycle_slips | spur_dbc | duty_pct | power_mw | model_error_pct | model_locked | model_lock_time_us | model_cycle_slips | step_retries | cpu_s |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| ss_n_16.0 | ran | 16 | 11 | 6 | -0.720 | 0.8446 | 0.8727 | 0.8284 | 546.7 | 1 | 0.13 | 0.7200 | 0 | -67.40 | 49.72 | 1.178 | 1.91 | 1 | 0.7200 | 0 | 0 | 1177.0 |
| ss_n_17.0 | ran | 17 | 9 | 6 | 0.491 | 0.8446 | 0.8238 | 0.7951 | 312.9 | 1 | 0.24 | 0.9000 | 0 | -67.09 | 49.70 | 1.191 | 1.48 | 1 | 0.8800 | 0 | 0 | 1183.9 |
| ss_n_18.0 | ran | 18 | 8 | 6 | -0.546 | 0.8446 | 0.8651 | 0.8284 | 545.0 | 1 | 0.07 | 0.6000 | 0 | -65.63 | 49.64 | 1.214 | 1.48 | 1 | 0.6200 | 0 | 0 | 1195.0 |
| ss_n_19.0 | ran | 19 | 7 | 6 | -1.649 | 0.8446 | 0.9098 | 0.8282 | 1283.0 | 1 | 0.11 | 0.7600 | 0 | -64.42 | 49.46 | 1.238 | 1.57 | 1 | 0.9000 | 0 | 0 | 1184.0 |
| ss_n_20.0 | ran | 20 | 6 | 6 | 0.359 | 0.8446 | 0.8296 | 0.8043 | 489.6 | 1 | 0.27 | 0.8600 | 0 | -65.36 | 49.36 | 1.252 | 1.45 | 1 | 0.8600 | 0 | 0 | 1223.1 |
| ss_n_21.0 | ran | 21 | 5 | 6 | 0.845 | 0.8446 | 0.8099 | 0.7740 | -70.7 | 1 | 0.20 | 0.9000 | 0 | -65.07 | 49.39 | 1.266 | 1.55 | 1 | 0.8800 | 0 | 0 | 1192.5 |
| ss_n_22.0 | ran | 22 | 4 | 6 | 3.565 | 0.8446 | 0.6890 | 0.5673 | -489.3 | 1 | 7.22 | 1.4400 | 0 | -64.90 | 49.28 | 1.273 | 1.61 | 1 | 1.4600 | 0 | 0 | 1179.8 |

## ff (ff devices, 1.89 V, -40 C)

Command: `signoff sim signoff/metxpll.toml loop --corner ff --at n=16,17,18,19,20,21,22 -j 7`

| where | status | n | band | trim | freq_error_pct | vpre_v | vlock_v | vctrl_min_v | first_pairing_ps | locked | lock_spread_ps | lock_time_us | cycle_slips | spur_dbc | duty_pct | power_mw | model_error_pct | model_locked | model_lock_time_us | model_cycle_slips | step_retries | cpu_s |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| ff_n_16.0 | ran | 16 | 29 | 4 | 0.125 | 0.9378 | 0.9338 | 0.8716 | -120.0 | 1 | 0.00 | 0.1600 | 0 | -68.87 | 49.65 | 1.933 | 1.10 | 1 | 0.1600 | 0 | 0 | 1541.2 |
| ff_n_17.0 | ran | 17 | 27 | 4 | 0.284 | 0.9378 | 0.9291 | 0.8634 | -305.5 | 1 | 0.00 | 0.2000 | 0 | -68.93 | 49.62 | 1.951 | 1.26 | 1 | 0.1800 | 0 | 0 | 1547.3 |
| ff_n_18.0 | ran | 18 | 24 | 4 | 0.875 | 0.9378 | 0.9119 | 0.8478 | -221.9 | 1 | 0.00 | 0.4000 | 0 | -68.30 | 49.59 | 1.970 | 1.32 | 1 | 0.3800 | 0 | 0 | 1531.5 |
| ff_n_19.0 | ran | 19 | 23 | 4 | -0.470 | 0.9378 | 0.9523 | 0.8894 | 627.2 | 1 | 0.00 | 0.4000 | 0 | -68.34 | 49.43 | 2.002 | 1.73 | 1 | 0.4600 | 0 | 0 | 1612.3 |
| ff_n_20.0 | ran | 20 | 21 | 4 | -0.119 | 0.9378 | 0.9403 | 0.8788 | -16.5 | 1 | 0.00 | 0.3400 | 0 | -67.89 | 49.55 | 2.026 | 2.44 | 1 | 0.3200 | 0 | 0 | 1600.5 |
| ff_n_21.0 | ran | 21 | 19 | 4 | 0.759 | 0.9378 | 0.9152 | 0.8546 | 58.5 | 1 | 0.00 | 0.4400 | 0 | -65.04 | 49.39 | 2.041 | 2.29 | 1 | 0.4200 | 0 | 0 | 1594.8 |
| ff_n_22.0 | ran | 22 | 18 | 4 | -1.326 | 0.9378 | 0.9778 | 0.9170 | 262.7 | 1 | 0.01 | 0.5800 | 0 | -63.91 | 49.33 | 2.079 | 2.36 | 1 | 0.5800 | 0 | 0 | 1641.1 |

## ss_cold (ss devices, 1.71 V, -40 C)

Command: `signoff sim signoff/metxpll.toml loop --corner ss_cold --at n=16,17,18,19,20,21,22 -j 7`

| where | status | n | band | trim | freq_error_pct | vpre_v | vlock_v | vctrl_min_v | first_pairing_ps | locked | lock_spread_ps | lock_time_us | cycle_slips | spur_dbc | duty_pct | power_mw | model_error_pct | model_locked | model_lock_time_us | model_cycle_slips | step_retries | cpu_s |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| ss_cold_n_16.0 | ran | 16 | 8 | 6 | 0.425 | 0.8344 | 0.8214 | 0.7994 | -88.6 | 1 | 0.16 | 0.6600 | 0 | -72.92 | 50.23 | 1.140 | 2.06 | 1 | 0.6800 | 0 | 0 | 1477.5 |
| ss_cold_n_17.0 | ran | 17 | 7 | 6 | -0.694 | 0.8344 | 0.8559 | 0.8188 | 928.0 | 1 | 0.06 | 0.4800 | 0 | -70.84 | 50.23 | 1.161 | 1.87 | 1 | 0.7600 | 0 | 0 | 1474.2 |
| ss_cold_n_18.0 | ran | 18 | 6 | 6 | 0.613 | 0.8344 | 0.8173 | 0.7934 | 390.0 | 1 | 0.36 | 0.8200 | 0 | -69.08 | 50.21 | 1.175 | 2.05 | 1 | 0.8200 | 0 | 0 | 1490.4 |
| ss_cold_n_19.0 | ran, FAILED after the lock figures | 19 | 5 | 6 | 1.252 | 0.8344 | 0.7973 | 0.7553 | 563.3 | 1 | 0.63 | 0.9200 | 0 | -67.29 | 50.19 | 1.188 |  |  |  |  | 0 |  |
| ss_cold_n_20.0 | ran | 20 | 4 | 6 | 3.660 | 0.8344 | 0.7201 | 0.6134 | 191.0 | 1 | 0.00 | 0.6800 | 0 | -67.37 | 50.16 | 1.201 | 1.69 | 1 | 0.6200 | 0 | 0 | 1498.9 |
| ss_cold_n_21.0 | ran | 21 | 4 | 6 | -1.276 | 0.8344 | 0.8693 | 0.8189 | 1150.3 | 1 | 0.13 | 0.6600 | 0 | -68.43 | 50.14 | 1.233 | 1.60 | 1 | 0.7800 | 0 | 0 | 1494.0 |
| ss_cold_n_22.0 | ran | 22 | 3 | 6 | 0.780 | 0.8344 | 0.8111 | 0.7864 | 97.8 | 1 | 0.34 | 0.8000 | 0 | -68.59 | 50.13 | 1.245 | 1.78 | 1 | 0.8200 | 0 | 0 | 1492.8 |

ss_cold_n_19.0 failed after its lock figures; its last lines:

```
power_vco_mw = 0.3706
power_div_mw = 0.1867
power_bias_mw = 0.0544
power_buf_mw = 0.5536
power_blocks_sum_mw = 1.1884
loop: output_levels: an edge does not pass both levels inside its cycle
```

## ff_hot (ff devices, 1.89 V, 85 C)

Command: `signoff sim signoff/metxpll.toml loop --corner ff_hot --at n=16,17,18,19,20,21,22 -j 7`

| where | status | n | band | trim | freq_error_pct | vpre_v | vlock_v | vctrl_min_v | first_pairing_ps | locked | lock_spread_ps | lock_time_us | cycle_slips | spur_dbc | duty_pct | power_mw | model_error_pct | model_locked | model_lock_time_us | model_cycle_slips | step_retries | cpu_s |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| ff_hot_n_16.0 | ran | 16 | 31 | 4 | 0.599 | 0.9475 | 0.9213 | 0.8496 | -344.8 | 1 | 0.01 | 0.6600 | 0 | -70.41 | 49.49 | 1.990 | 1.71 | 1 | 0.6600 | 0 | 0 | 1348.1 |
| ff_hot_n_17.0 | ran | 17 | 28 | 4 | 0.530 | 0.9475 | 0.9247 | 0.8534 | 124.6 | 1 | 0.03 | 0.6600 | 0 | -70.31 | 49.46 | 2.010 | 0.94 | 1 | 0.4800 | 0 | 0 | 1344.0 |
| ff_hot_n_18.0 | ran | 18 | 27 | 4 | -0.566 | 0.9475 | 0.9729 | 0.9015 | 703.9 | 1 | 0.01 | 0.6600 | 0 | -68.81 | 49.47 | 2.040 | 0.90 | 1 | 0.8000 | 0 | 0 | 1372.2 |
| ff_hot_n_19.0 | ran | 19 | 24 | 4 | 0.076 | 0.9475 | 0.9437 | 0.8734 | 648.3 | 1 | 0.03 | 0.5600 | 0 | -67.31 | 49.44 | 2.056 | 0.79 | 1 | 0.5400 | 0 | 0 | 1382.6 |
| ff_hot_n_20.0 | ran | 20 | 23 | 4 | -0.820 | 0.9475 | 0.9846 | 0.9147 | 208.7 | 1 | 0.01 | 0.7600 | 0 | -68.22 | 49.29 | 2.097 | 1.25 | 1 | 0.7800 | 0 | 0 | 1387.9 |
| ff_hot_n_21.0 | ran | 21 | 21 | 4 | -0.233 | 0.9475 | 0.9576 | 0.8889 | 419.2 | 1 | 0.00 | 0.5400 | 0 | -66.32 | 49.26 | 2.112 | 1.80 | 1 | 0.5200 | 0 | 0 | 1378.4 |
| ff_hot_n_22.0 | ran | 22 | 19 | 4 | 0.704 | 0.9475 | 0.9169 | 0.8484 | 365.1 | 1 | 0.04 | 0.7600 | 0 | -65.97 | 49.24 | 2.130 | 2.23 | 1 | 0.6800 | 0 | 0 | 1430.2 |

35 runs: 35 locked, 0 not locked, 1 failed (a run whose transistor loop ran and that failed after its lock figures counts as failed and as locked or not).

# Reruns

Runs made again after the sweep: ss_cold N = 19 failed after its lock figures in the sweep, at the measure of the output's edges (its record began partway up a rising edge); it ran again with the loop bench of fa1b315, which takes that record from the output's last falling zero crossing before cycle 75 and computes every other figure as before (the command below on a clean copy of fa1b315, beside the sweep's last corner). The sweep's own runs above stay as they ran.

## rerun: ss_cold (ss devices, 1.71 V, -40 C)

Command: `signoff sim signoff/metxpll.toml loop --corner ss_cold --at n=19`

| where | status | n | band | trim | freq_error_pct | vpre_v | vlock_v | vctrl_min_v | first_pairing_ps | locked | lock_spread_ps | lock_time_us | cycle_slips | spur_dbc | duty_pct | power_mw | model_error_pct | model_locked | model_lock_time_us | model_cycle_slips | step_retries | cpu_s |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| ss_cold_n_19.0 | ran | 19 | 5 | 6 | 1.252 | 0.8344 | 0.7973 | 0.7553 | 563.3 | 1 | 0.63 | 0.9200 | 0 | -67.29 | 50.19 | 1.188 | 2.33 | 1 | 0.7800 | 0 | 0 | 1338.5 |

1 reruns: 1 locked, 0 not locked, 0 failed.
