# Loop sweep

The loop bench (benches/loop.py: every block transistors, pll_pfdcp as its extracted layout and the rest schematic, with junction areas and estimated wire loads) at every N from 16 to 22, at each corner of the sign-off (tt, ss, ff, ss_cold, ff_hot); written by scripts/loop_sweep.py from the runs of `make loop-sweep` (2026-12-20 06:45 UTC). Every run is listed, failures too. Runs of: the loop bench of commit 6203ba5; the later commits up to this page's change in it only the filter measurement's decks (split in two: the same R, C1, C2, and a preset resistance within 1.9 %, which the phase-step run does not use) and the hardest-N table, which --at n overrides.

## tt (tt devices, 1.8 V, 25 C)

Command: `signoff sim signoff/metxpll.toml loop --corner tt --at n=16,17,18,19,20,21,22 -j 7`

| where | status | n | band | locked | lock_spread_ps | phase_error_ps | settle_us | spur_dbc | duty_pct | power_mw | f_out_mhz | vctrl_v | vlock_v | model_error_pct | cpu_s |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt_n_16.0 | ran | 16 | 16 | 1 | 0.67 | -4.51 | 0.6600 | -59.35 | 49.71 | 1.420 | 800.00 | 0.8442 | 0.8441 | 0.29 | 807.2 |
| tt_n_17.0 | ran | 17 | 15 | 1 | 0.82 | -4.53 | 0.6600 | -63.80 | 49.66 | 1.435 | 850.00 | 0.8434 | 0.8438 | 0.43 | 799.9 |
| tt_n_18.0 | ran | 18 | 13 | 1 | 0.64 | -7.08 | 0.6800 | -54.63 | 49.64 | 1.446 | 900.00 | 0.7911 | 0.7905 | 0.63 | 810.1 |
| tt_n_19.0 | ran | 19 | 12 | 1 | 0.67 | -3.58 | 0.6600 | -60.55 | 49.59 | 1.471 | 950.00 | 0.8597 | 0.8596 | 0.24 | 817.3 |
| tt_n_20.0 | ran | 20 | 11 | 1 | 1.24 | -18.90 | 0.7200 | -57.76 | 49.54 | 1.461 | 1000.00 | 0.6096 | 0.6099 | 1.42 | 819.0 |
| tt_n_21.0 | ran | 21 | 11 | 1 | 0.74 | -5.73 | 0.6600 | -62.84 | 49.55 | 1.499 | 1049.99 | 0.8094 | 0.8076 | 1.41 | 829.7 |
| tt_n_22.0 | ran | 22 | 10 | 1 | 1.13 | -4.41 | 0.6800 | -54.58 | 49.48 | 1.520 | 1100.00 | 0.8357 | 0.8341 | 1.55 | 828.0 |

## ss (ss devices, 1.71 V, 85 C)

Command: `signoff sim signoff/metxpll.toml loop --corner ss --at n=16,17,18,19,20,21,22 -j 7`

| where | status | n | band | locked | lock_spread_ps | phase_error_ps | settle_us | spur_dbc | duty_pct | power_mw | f_out_mhz | vctrl_v | vlock_v | model_error_pct | cpu_s |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| ss_n_16.0 | ran | 16 | 10 | 1 | 7.46 | -68.02 | 0.9600 | -57.35 | 49.68 | 1.101 | 799.99 | 0.6765 | 0.6764 | 1.22 | 719.4 |
| ss_n_17.0 | ran | 17 | 9 | 1 | 6.08 | -55.98 | 0.9000 | -61.63 | 49.70 | 1.126 | 849.99 | 0.8245 | 0.8238 | 0.67 | 717.9 |
| ss_n_18.0 | ran | 18 | 7 | 1 | 7.75 | -67.53 | 0.9600 | -55.33 | 49.49 | 1.133 | 899.99 | 0.6820 | 0.6806 | 0.63 | 707.5 |
| ss_n_19.0 | ran | 19 | 6 | 1 | 7.99 | -75.78 | 0.9800 | -60.50 | 49.39 | 1.139 | 949.99 | 0.5959 | 0.5945 | 0.74 | 694.9 |
| ss_n_20.0 | ran | 20 | 6 | 1 | 5.64 | -55.28 | 0.9200 | -55.95 | 49.38 | 1.176 | 999.99 | 0.8319 | 0.8295 | 1.04 | 722.1 |
| ss_n_21.0 | ran | 21 | 5 | 1 | 5.85 | -56.95 | 0.9200 | -59.01 | 49.39 | 1.187 | 1049.99 | 0.8123 | 0.8100 | 1.15 | 738.7 |
| ss_n_22.0 | ran | 22 | 4 | 1 | 7.43 | -66.66 | 0.9600 | -53.75 | 49.29 | 1.190 | 1099.99 | 0.6922 | 0.6884 | 2.49 | 728.2 |

## ff (ff devices, 1.89 V, -40 C)

Command: `signoff sim signoff/metxpll.toml loop --corner ff --at n=16,17,18,19,20,21,22 -j 7`

| where | status | n | band | locked | lock_spread_ps | phase_error_ps | settle_us | spur_dbc | duty_pct | power_mw | f_out_mhz | vctrl_v | vlock_v | model_error_pct | cpu_s |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| ff_n_16.0 | ran | 16 | 29 | 1 | 0.07 | 19.79 | 0.5400 | -59.94 | 49.66 | 1.860 | 800.00 | 0.9342 | 0.9339 | 0.84 | 722.0 |
| ff_n_17.0 | ran | 17 | 27 | 1 | 0.02 | 19.28 | 0.5400 | -65.08 | 49.62 | 1.875 | 850.00 | 0.9290 | 0.9292 | 0.63 | 716.2 |
| ff_n_18.0 | ran | 18 | 24 | 1 | 0.01 | 18.64 | 0.5400 | -57.17 | 49.59 | 1.890 | 900.00 | 0.9124 | 0.9116 | 0.73 | 731.9 |
| ff_n_19.0 | ran | 19 | 22 | 1 | 0.05 | 17.18 | 0.5400 | -64.98 | 49.40 | 1.901 | 950.00 | 0.8781 | 0.8781 | 0.80 | 708.1 |
| ff_n_20.0 | ran | 20 | 20 | 1 | 0.16 | 16.54 | 0.5400 | -60.99 | 49.53 | 1.918 | 1000.00 | 0.8645 | 0.8641 | 1.78 | 746.6 |
| ff_n_21.0 | ran | 21 | 19 | 1 | 0.04 | 18.53 | 0.5400 | -63.74 | 49.40 | 1.948 | 1050.00 | 0.9164 | 0.9150 | 1.64 | 761.1 |
| ff_n_22.0 | ran | 22 | 17 | 1 | 0.08 | 17.24 | 0.5600 | -56.11 | 49.38 | 1.958 | 1100.00 | 0.8833 | 0.8822 | 2.15 | 729.0 |

## ss_cold (ss devices, 1.71 V, -40 C)

Command: `signoff sim signoff/metxpll.toml loop --corner ss_cold --at n=16,17,18,19,20,21,22 -j 7`

| where | status | n | band | locked | lock_spread_ps | phase_error_ps | settle_us | spur_dbc | duty_pct | power_mw | f_out_mhz | vctrl_v | vlock_v | model_error_pct | cpu_s |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| ss_cold_n_16.0 | ran | 16 | 8 | 1 | 3.38 | 33.00 | 0.7600 | -56.00 | 50.22 | 1.082 | 800.00 | 0.8212 | 0.8213 | 1.03 | 594.1 |
| ss_cold_n_17.0 | ran | 17 | 6 | 1 | 4.75 | 24.36 | 0.8400 | -60.56 | 50.23 | 1.076 | 849.99 | 0.6277 | 0.6294 | 1.52 | 607.6 |
| ss_cold_n_18.0 | ran | 18 | 6 | 1 | 2.65 | 32.61 | 0.7800 | -57.62 | 50.21 | 1.110 | 900.00 | 0.8171 | 0.8171 | 0.97 | 596.1 |
| ss_cold_n_19.0 | ran | 19 | 5 | 1 | 4.16 | 32.46 | 0.7600 | -60.38 | 50.19 | 1.120 | 949.99 | 0.7983 | 0.7971 | 1.63 | 584.9 |
| ss_cold_n_20.0 | ran | 20 | 4 | 1 | 1.27 | 29.07 | 0.8800 | -55.44 | 50.18 | 1.129 | 1000.00 | 0.7198 | 0.7201 | 1.77 | 589.1 |
| ss_cold_n_21.0 | ran | 21 | 3 | 1 | 4.63 | 26.17 | 0.8400 | -61.56 | 50.15 | 1.137 | 1049.99 | 0.6572 | 0.6562 | 0.87 | 618.5 |
| ss_cold_n_22.0 | ran | 22 | 3 | 1 | 2.51 | 32.51 | 0.7600 | -53.72 | 50.13 | 1.166 | 1100.00 | 0.8125 | 0.8108 | 2.41 | 621.8 |

## ff_hot (ff devices, 1.89 V, 85 C)

Command: `signoff sim signoff/metxpll.toml loop --corner ff_hot --at n=16,17,18,19,20,21,22 -j 7`

| where | status | n | band | locked | lock_spread_ps | phase_error_ps | settle_us | spur_dbc | duty_pct | power_mw | f_out_mhz | vctrl_v | vlock_v | model_error_pct | cpu_s |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| ff_hot_n_16.0 | ran | 16 | 31 | 1 | 1.83 | -15.16 | 0.6400 | -59.59 | 49.51 | 1.913 | 800.00 | 0.9213 | 0.9216 | 1.88 | 784.5 |
| ff_hot_n_17.0 | ran | 17 | 28 | 1 | 1.73 | -14.93 | 0.6400 | -64.65 | 49.47 | 1.928 | 850.00 | 0.9248 | 0.9249 | 1.07 | 792.9 |
| ff_hot_n_18.0 | ran | 18 | 26 | 1 | 2.18 | -17.29 | 0.6400 | -63.34 | 49.45 | 1.942 | 900.00 | 0.8904 | 0.8908 | 0.88 | 821.5 |
| ff_hot_n_19.0 | ran | 19 | 24 | 1 | 1.65 | -13.55 | 0.6400 | -64.44 | 49.45 | 1.964 | 950.00 | 0.9443 | 0.9435 | 0.52 | 832.3 |
| ff_hot_n_20.0 | ran | 20 | 22 | 1 | 1.53 | -18.46 | 0.6200 | -57.03 | 49.27 | 1.988 | 1000.00 | 0.8756 | 0.8748 | 1.26 | 809.0 |
| ff_hot_n_21.0 | ran | 21 | 20 | 1 | 1.59 | -20.44 | 0.6200 | -61.39 | 49.22 | 1.996 | 1050.00 | 0.8473 | 0.8457 | 1.39 | 835.1 |
| ff_hot_n_22.0 | ran | 22 | 19 | 1 | 1.53 | -15.32 | 0.6200 | -66.37 | 49.25 | 2.025 | 1100.00 | 0.9196 | 0.9173 | 1.51 | 826.2 |

35 runs, 0 failed.
