# Loop sweep

The acquire bench (benches/acquire.py: the whole loop on transistors, pll_pfdcp as the extraction of its layout and the other blocks as schematics with junction areas and estimated wire loads, released from its preset control voltage on a reference edge in the band that the logic's search finds at VPRE, with the rule's trim from that edge and the reference at its own phase, 150 reference cycles; then the model from the same start) at every N from 16 to 22, at each corner of the sign-off (tt, ss, ff, ss_cold, ff_hot); written by scripts/loop_sweep.py from the runs of `make loop-sweep` (2026-12-20 19:43 UTC). Every run is listed, failures too. locked: 1 when the phase error stays within a 20 ps band over the last 50 of the 150 cycles; freq_error_pct: the oscillator's error at VPRE in that band at the release; lock_time_us: from the release to the last cycle outside the final mean +- 10 ps; model_max_diff_ps: the largest difference of the model's phase error from the transistors', as a phase; cpu_s: the run's CPU seconds. Runs of: make loop-sweep JOBS=7 on a clean clone of f084fee.

## tt (tt devices, 1.8 V, 25 C)

Command: `signoff sim signoff/metxpll.toml acquire --corner tt --at n=16,17,18,19,20,21,22 -j 7`

| where | status | n | band | trim | freq_error_pct | locked | lock_spread_ps | phase_error_ps | lock_time_us | vctrl_min_v | vctrl_max_v | vctrl_end_v | model_locked | model_lock_spread_ps | model_lock_time_us | model_max_diff_ps | step_retries | cpu_s |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt_n_16.0 | ran | 16 | 16 | 6 | 1.334 | 1 | 0.00 | -5.26 | 0.8200 | 0.6696 | 0.9041 | 0.8437 | 1 | 0.01 | 0.8000 | 239.6 | 0 | 1002.0 |
| tt_n_17.0 | ran | 17 | 15 | 6 | 1.371 | 1 | 0.01 | -5.26 | 0.8600 | 0.6603 | 0.9038 | 0.8443 | 1 | 0.01 | 0.8400 | 211.7 | 0 | 1033.2 |
| tt_n_18.0 | ran | 18 | 13 | 6 | 2.841 | 1 | 0.00 | -7.66 | 1.0600 | 0.5889 | 0.9042 | 0.7901 | 1 | 0.02 | 1.0800 | 742.9 | 0 | 1031.3 |
| tt_n_19.0 | ran | 19 | 12 | 6 | 0.926 | 1 | 0.01 | -4.57 | 0.9200 | 0.6468 | 0.9241 | 0.8601 | 1 | 0.01 | 0.8800 | 229.8 | 0 | 1047.0 |
| tt_n_20.0 | ran | 20 | 11 | 6 | 7.540 | 1 | 0.34 | -19.09 | 1.6000 | 0.4491 | 0.9059 | 0.6096 | 1 | 0.05 | 1.6600 | 1937.9 | 0 | 1069.6 |
| tt_n_21.0 | ran | 21 | 11 | 6 | 2.419 | 1 | 0.01 | -6.74 | 1.0600 | 0.5843 | 0.9059 | 0.8099 | 1 | 0.04 | 1.1200 | 1364.8 | 0 | 1054.4 |
| tt_n_22.0 | ran | 22 | 10 | 6 | 1.663 | 1 | 0.03 | -5.57 | 1.0200 | 0.6054 | 0.9250 | 0.8357 | 1 | 0.02 | 1.0000 | 934.7 | 0 | 1054.6 |

## ss (ss devices, 1.71 V, 85 C)

Command: `signoff sim signoff/metxpll.toml acquire --corner ss --at n=16,17,18,19,20,21,22 -j 7`

| where | status | n | band | trim | freq_error_pct | locked | lock_spread_ps | phase_error_ps | lock_time_us | vctrl_min_v | vctrl_max_v | vctrl_end_v | model_locked | model_lock_spread_ps | model_lock_time_us | model_max_diff_ps | step_retries | cpu_s |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| ss_n_16.0 | ran | 16 | 10 | 6 | 3.975 | 1 | 0.42 | -68.52 | 1.5200 | 0.5016 | 0.8569 | 0.6765 | 1 | 2.69 | 1.6200 | 3628.9 | 0 | 972.7 |
| ss_n_17.0 | ran | 17 | 9 | 6 | 0.487 | 1 | 0.04 | -57.19 | 1.0600 | 0.6478 | 0.8570 | 0.8241 | 1 | 0.05 | 1.0600 | 134.4 | 0 | 972.1 |
| ss_n_18.0 | ran | 18 | 7 | 6 | 3.810 | 1 | 0.83 | -68.14 | 1.5000 | 0.4958 | 0.8571 | 0.6822 | 1 | 5.22 | 1.6400 | 4231.6 | 0 | 962.4 |
| ss_n_19.0 | ran, not locked | 19 | 6 | 6 | 5.637 | 0 | 29.68 | -88.48 | 3.0000 | 0.3844 | 0.8572 | 0.5958 | 1 | 2.52 | 1.8200 | 9974.9 | 0 | 963.2 |
| ss_n_20.0 | ran | 20 | 6 | 6 | 0.355 | 1 | 0.20 | -56.65 | 1.1400 | 0.6177 | 0.8902 | 0.8319 | 1 | 0.08 | 1.1600 | 407.5 | 0 | 986.9 |
| ss_n_21.0 | ran | 21 | 5 | 6 | 0.828 | 1 | 0.04 | -58.11 | 1.2000 | 0.6008 | 0.8720 | 0.8119 | 1 | 0.11 | 1.2200 | 802.6 | 0 | 1006.2 |
| ss_n_22.0 | ran | 22 | 4 | 6 | 3.559 | 1 | 1.81 | -67.38 | 1.5000 | 0.4811 | 0.8566 | 0.6931 | 1 | 11.06 | 1.9800 | 5906.8 | 0 | 985.0 |

## ff (ff devices, 1.89 V, -40 C)

Command: `signoff sim signoff/metxpll.toml acquire --corner ff --at n=16,17,18,19,20,21,22 -j 7`

| where | status | n | band | trim | freq_error_pct | locked | lock_spread_ps | phase_error_ps | lock_time_us | vctrl_min_v | vctrl_max_v | vctrl_end_v | model_locked | model_lock_spread_ps | model_lock_time_us | model_max_diff_ps | step_retries | cpu_s |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| ff_n_16.0 | ran | 16 | 29 | 4 | 0.117 | 1 | 0.00 | 20.33 | 0.5600 | 0.7486 | 1.0079 | 0.9338 | 1 | 0.00 | 0.5600 | 134.8 | 0 | 1189.5 |
| ff_n_17.0 | ran | 17 | 27 | 4 | 0.282 | 1 | 0.00 | 20.13 | 0.8200 | 0.7290 | 1.0284 | 0.9296 | 1 | 0.00 | 0.8400 | 167.2 | 0 | 1187.5 |
| ff_n_18.0 | ran | 18 | 24 | 4 | 0.881 | 1 | 0.00 | 19.45 | 0.8800 | 0.7151 | 1.0111 | 0.9122 | 1 | 0.00 | 0.8800 | 165.1 | 0 | 1194.9 |
| ff_n_19.0 | ran | 19 | 22 | 4 | 2.046 | 1 | 0.01 | 18.03 | 1.1600 | 0.6647 | 1.0020 | 0.8776 | 1 | 0.00 | 1.2200 | 963.5 | 0 | 1181.0 |
| ff_n_20.0 | ran | 20 | 20 | 4 | 2.493 | 1 | 0.02 | 17.45 | 1.2600 | 0.6464 | 0.9970 | 0.8644 | 1 | 0.00 | 1.3400 | 1749.6 | 0 | 1203.4 |
| ff_n_21.0 | ran | 21 | 19 | 4 | 0.767 | 1 | 0.00 | 19.61 | 1.0600 | 0.6977 | 1.0406 | 0.9169 | 1 | 0.00 | 1.0800 | 415.1 | 0 | 1214.6 |
| ff_n_22.0 | ran | 22 | 17 | 4 | 1.892 | 1 | 0.01 | 18.23 | 1.2400 | 0.6572 | 1.0177 | 0.8827 | 1 | 0.00 | 1.3000 | 1516.3 | 0 | 1240.1 |

## ss_cold (ss devices, 1.71 V, -40 C)

Command: `signoff sim signoff/metxpll.toml acquire --corner ss_cold --at n=16,17,18,19,20,21,22 -j 7`

| where | status | n | band | trim | freq_error_pct | locked | lock_spread_ps | phase_error_ps | lock_time_us | vctrl_min_v | vctrl_max_v | vctrl_end_v | model_locked | model_lock_spread_ps | model_lock_time_us | model_max_diff_ps | step_retries | cpu_s |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| ss_cold_n_16.0 | ran | 16 | 8 | 6 | 0.390 | 1 | 0.18 | 15.97 | 1.2000 | 0.7246 | 1.0573 | 0.8213 | 1 | 0.10 | 1.0600 | 9757.3 | 0 | 1194.5 |
| ss_cold_n_17.0 | ran | 17 | 6 | 6 | 6.534 | 1 | 0.81 | 8.29 | 1.5400 | 0.4692 | 0.9836 | 0.6282 | 1 | 0.48 | 1.4200 | 4443.7 | 0 | 1201.5 |
| ss_cold_n_18.0 | ran | 18 | 6 | 6 | 0.616 | 1 | 0.06 | 15.84 | 1.0200 | 0.5816 | 0.8987 | 0.8169 | 1 | 0.11 | 1.1000 | 1710.9 | 0 | 1200.5 |
| ss_cold_n_19.0 | ran | 19 | 5 | 6 | 1.224 | 1 | 0.12 | 15.08 | 1.1000 | 0.7182 | 1.0144 | 0.7985 | 1 | 0.09 | 1.2000 | 9651.2 | 0 | 1220.9 |
| ss_cold_n_20.0 | ran | 20 | 4 | 6 | 3.715 | 1 | 0.02 | 11.99 | 0.8200 | 0.6197 | 0.8541 | 0.7199 | 1 | 4.18 | 1.8200 | 9948.6 | 0 | 1212.4 |
| ss_cold_n_21.0 | ran | 21 | 3 | 6 | 5.584 | 1 | 0.30 | 9.45 | 1.3400 | 0.5182 | 0.8990 | 0.6573 | 1 | 0.34 | 1.3800 | 1003.0 | 0 | 1240.3 |
| ss_cold_n_22.0 | ran | 22 | 3 | 6 | 0.785 | 1 | 0.09 | 15.60 | 1.0400 | 0.7577 | 0.9931 | 0.8128 | 1 | 0.18 | 1.1200 | 9688.8 | 0 | 1223.8 |

## ff_hot (ff devices, 1.89 V, 85 C)

Command: `signoff sim signoff/metxpll.toml acquire --corner ff_hot --at n=16,17,18,19,20,21,22 -j 7`

| where | status | n | band | trim | freq_error_pct | locked | lock_spread_ps | phase_error_ps | lock_time_us | vctrl_min_v | vctrl_max_v | vctrl_end_v | model_locked | model_lock_spread_ps | model_lock_time_us | model_max_diff_ps | step_retries | cpu_s |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| ff_hot_n_16.0 | ran, model not locked | 16 | 31 | 4 | 0.598 | 1 | 8.33 | -9.95 | 1.9800 | 0.6275 | 1.1055 | 0.9208 | 0 | 33.08 | 2.1200 | 2285.8 | 0 | 1203.0 |
| ff_hot_n_17.0 | ran | 17 | 28 | 4 | 0.530 | 1 | 2.01 | -10.14 | 1.8600 | 0.6439 | 1.1005 | 0.9251 | 1 | 8.09 | 1.9800 | 1786.4 | 0 | 1166.5 |
| ff_hot_n_18.0 | ran, not locked, model not locked | 18 | 26 | 4 | 1.312 | 0 | 20.35 | -10.28 | 2.0800 | 0.6015 | 1.0776 | 0.8895 | 0 | 52.01 | 3.0000 | 3255.9 | 0 | 1221.8 |
| ff_hot_n_19.0 | ran | 19 | 24 | 4 | 0.081 | 1 | 0.63 | -9.03 | 1.7800 | 0.6617 | 1.1157 | 0.9447 | 1 | 2.83 | 1.8800 | 1311.1 | 0 | 1225.0 |
| ff_hot_n_20.0 | ran | 20 | 22 | 4 | 1.676 | 1 | 0.00 | -13.48 | 0.8600 | 0.7364 | 0.9618 | 0.8756 | 1 | 0.00 | 0.8800 | 121.8 | 0 | 1226.1 |
| ff_hot_n_21.0 | ran | 21 | 20 | 4 | 2.329 | 1 | 0.07 | -15.48 | 1.2200 | 0.6858 | 0.9623 | 0.8475 | 1 | 0.02 | 1.2600 | 73.9 | 0 | 1208.6 |
| ff_hot_n_22.0 | ran, model not locked | 22 | 19 | 4 | 0.699 | 1 | 12.17 | -9.71 | 2.0200 | 0.6226 | 1.1060 | 0.9188 | 0 | 44.18 | 2.1600 | 2809.0 | 0 | 1252.3 |

35 runs: 33 locked, 2 not locked, 0 failed (a run whose transistor loop ran and whose model failed counts as failed and as locked or not).
