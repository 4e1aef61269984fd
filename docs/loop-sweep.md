# Loop sweep

The loop bench (benches/loop.py: every block transistors, schematic with junction areas and estimated wire loads) at every N from 16 to 22, at the three corners and at the other end of the temperature range for ss and ff, and the ring bench at those two points; written by scripts/loop_sweep.py from the runs of `make loop-sweep` (2026-12-19 11:26 UTC). Every run is listed, failures too.

## loop_ss_t-40

Command: `signoff sim signoff/metxpll.toml loop --corner ss --at temp=-40 --at n=16,17,18,19,20,21,22 -j 6`

| where | status | n | band | locked | lock_spread_ps | phase_error_ps | settle_us | spur_dbc | duty_pct | power_mw | f_out_mhz | vctrl_v | vlock_v | model_error_pct | cpu_s |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| ss_n_16.0_temp_-40.0 | ran, not locked | 16 | 8 | 0 | 20.50 | 42.13 | 1.1200 | -56.72 | 50.22 | 1.034 | 799.98 | 0.8137 | 0.8073 | 18.04 | 852.1 |
| ss_n_17.0_temp_-40.0 | ran, not locked | 17 | 6 | 0 | 412.88 | -52.14 | 2.0000 | -51.48 | 50.20 | 1.044 | 849.64 | 0.5173 | 0.5193 | 12.61 | 860.6 |
| ss_n_18.0_temp_-40.0 | ran, not locked | 18 | 5 | 0 | 449.55 | -90.19 | 2.0000 | -49.37 | 50.18 | 1.061 | 899.59 | 0.7249 | 0.7282 | 29.71 | 881.3 |
| ss_n_19.0_temp_-40.0 | ran, not locked | 19 | 4 | 0 | 500.91 | -454.56 | 2.0000 | -48.00 | 50.17 | 1.074 | 950.42 | 0.6172 | 0.6364 | 21.50 | 878.8 |
| ss_n_20.0_temp_-40.0 | ran, not locked | 20 | 3 | 0 | 397.16 | -71.45 | 2.0000 | -49.25 | 50.15 | 1.093 | 999.59 | 0.7277 | 0.7283 | 32.27 | 880.1 |
| ss_n_21.0_temp_-40.0 | ran, not locked | 21 | 2 | 0 | 531.62 | -266.36 | 2.0000 | -42.88 | 50.13 | 1.105 | 1049.46 | 0.5422 | 0.5390 | 5.34 | 867.6 |
| ss_n_22.0_temp_-40.0 | ran, not locked | 22 | 1 | 0 | 493.14 | -271.85 | 2.0000 | -42.59 | 50.12 | 1.120 | 1099.50 | 0.5411 | 0.5373 | 6.61 | 702.6 |

## ring_ss_t-40

Command: `signoff sim signoff/metxpll.toml ring --corner ss --at temp=-40 -j 6`

| where | status | coverage_margin_pct | overlap_min_pct | f_max_ghz | f_min_ghz | nonmonotonic_bands | startup_max_ns |
|---|---|---|---|---|---|---|---|
| ss_temp_-40.0 | ran | 16.600 | 82.942 | 1.6010 | 0.3437 | 0 | 0.799 |

8 runs, 0 failed.
