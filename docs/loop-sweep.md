# Loop sweep

The loop bench (benches/loop.py: the whole loop on transistors, pll_pfdcp and pll_vco as the extractions of their layouts and the other blocks as schematics with junction areas and estimated wire loads, from its preset control voltage in the band that the logic's search finds at VPRE (the nearer of the two bands around the target), the divider held for two reference cycles and released in phase on a reference edge with the rule's trim, the reference at its own phase; locked over reference cycles 75 to 125 after the release, then a 2 ns reference phase step and 50 cycles of its response; the model from the release and from the step) at every N from 16 to 22, at each corner of the sign-off (tt, ss, ff, ss_cold, ff_hot); written by scripts/loop_sweep.py from the runs of `make loop-sweep` (2026-12-22 07:37 UTC). Every run is listed, failures too. freq_error_pct: the oscillator's error at VPRE in the band found; vpre_v, vlock_v, vctrl_min_v: the preset, the lock voltage of that band at that N (the search deck's tuning points) and VCTRL's least over the run; first_pairing_ps: the first FB edge after the release against the reference edge next to it (FB after REF positive); locked: 1 when the phase error stays within a 20 ps band over cycles 75 to 125 (lock_spread_ps its max - min); lock_time_us: from the release to the last cycle outside that band's mean +- 10 ps; cycle_slips: the cycles the feedback gained or lost; spur_dbc, duty_pct, power_mw: over cycles 75 to 125; model_error_pct: the largest difference of the model's response to the phase step from the transistors', % of the step; model_locked, model_lock_time_us, model_cycle_slips: the model from the release; cpu_s: the run's CPU seconds. Runs of: main at dc05693 (the blocks of d2a24f3, docs only since): a partial sweep, tt and ff at N = 16, 18, 20, 22 (two signoff sim calls side by side, 8 runs at once); ss, ss_cold and ff_hot not run here for time, their hardest N ran in the sign-off run of d2a24f3.

## tt (tt devices, 1.8 V, 25 C)

Command: `signoff sim signoff/metxpll.toml loop --corner tt --at n=16,18,20,22 -j 4`

| where | status | n | band | trim | freq_error_pct | vpre_v | vlock_v | vctrl_min_v | first_pairing_ps | locked | lock_spread_ps | lock_time_us | cycle_slips | spur_dbc | duty_pct | power_mw | model_error_pct | model_locked | model_lock_time_us | model_cycle_slips | step_retries | cpu_s |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt_n_16.0 | ran | 16 | 15 | 5 | 0.793 | 0.8917 | 0.8611 | 0.8079 | 200.2 | 1 | 0.00 | 0.6600 | 0 | -67.03 | 49.71 | 1.683 | 1.69 | 1 | 0.6600 | 0 | 0 | 1895.4 |
| tt_n_18.0 | ran | 18 | 12 | 5 | -0.991 | 0.8917 | 0.9205 | 0.8746 | 386.8 | 1 | 0.00 | 0.5200 | 0 | -65.82 | 49.62 | 1.738 | 1.28 | 1 | 0.5400 | 0 | 0 | 1929.8 |
| tt_n_20.0 | ran | 20 | 9 | 5 | -1.872 | 0.8917 | 0.9513 | 0.8744 | 224.6 | 1 | 0.01 | 0.7000 | 0 | -66.31 | 49.60 | 1.789 | 1.03 | 1 | 0.7200 | 0 | 0 | 1950.1 |
| tt_n_22.0 | ran | 22 | 7 | 5 | -1.979 | 0.8917 | 0.9552 | 0.8744 | 468.1 | 1 | 0.01 | 0.7600 | 0 | -65.22 | 49.45 | 1.835 | 1.63 | 1 | 0.7800 | 0 | 0 | 1942.6 |

## ss (ss devices, 1.71 V, 85 C)

Command: `(command not recorded)`

Not run: the sweep folder holds no call at this corner.

## ff (ff devices, 1.89 V, -40 C)

Command: `signoff sim signoff/metxpll.toml loop --corner ff --at n=16,18,20,22 -j 4`

| where | status | n | band | trim | freq_error_pct | vpre_v | vlock_v | vctrl_min_v | first_pairing_ps | locked | lock_spread_ps | lock_time_us | cycle_slips | spur_dbc | duty_pct | power_mw | model_error_pct | model_locked | model_lock_time_us | model_cycle_slips | step_retries | cpu_s |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| ff_n_16.0 | ran | 16 | 29 | 4 | 0.217 | 0.9378 | 0.9272 | 0.8688 | 113.7 | 1 | 0.00 | 0.4200 | 0 | -70.24 | 49.70 | 2.185 | 1.36 | 1 | 0.4000 | 0 | 0 | 1989.6 |
| ff_n_18.0 | ran | 18 | 23 | 4 | 0.988 | 0.9378 | 0.9065 | 0.8277 | -476.2 | 1 | 0.00 | 0.3800 | 0 | -69.64 | 49.60 | 2.226 | 1.10 | 1 | 0.3400 | 0 | 0 | 2059.3 |
| ff_n_20.0 | ran | 20 | 19 | 4 | 0.570 | 0.9378 | 0.9183 | 0.8600 | -22.0 | 1 | 0.00 | 0.4400 | 0 | -66.33 | 49.39 | 2.278 | 1.32 | 1 | 0.4200 | 0 | 0 | 2046.9 |
| ff_n_22.0 | ran | 22 | 16 | 4 | -1.076 | 0.9378 | 0.9662 | 0.9075 | 236.3 | 1 | 0.00 | 0.4000 | 0 | -64.18 | 49.46 | 2.339 | 1.98 | 1 | 0.4000 | 0 | 0 | 2054.9 |

## ss_cold (ss devices, 1.71 V, -40 C)

Command: `(command not recorded)`

Not run: the sweep folder holds no call at this corner.

## ff_hot (ff devices, 1.89 V, 85 C)

Command: `(command not recorded)`

Not run: the sweep folder holds no call at this corner.

11 runs: 8 locked, 0 not locked, 3 failed (a run whose transistor loop ran and that failed after its lock figures counts as failed and as locked or not).
