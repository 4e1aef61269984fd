# Loop bench: DREF's edge moved by FB's, and a bench that stopped out of lock

Bench: loop (benches/loop.py), corner ss_rc_low (ss devices, 1.71 V, 85 C, low passives), schematic
of every cell but the drawn pll_pfdcp and pll_vco (extracted). Cells of commit 84b51c1.

## Symptom
`signoff sim signoff/metxpll.toml loop --corner ss_rc_low,ff_rc_high -j 2` on 84b51c1 (the first
run at the sign-off's new corners): at ss_rc_low the bench exited 1 after its main transient with
"dtc_delay: the DTC's delay spreads by 7.86 ps at a constant code", so every loop row at that
corner was "not measured". ff_rc_high ran through: locked 1, lock_spread_ps 1.40, spur_dbc -62.04,
duty_pct 49.66, model_error_pct 1.62, cpu_s 1406.0.

## What was measured
The run's own waveform (main.txt of that run folder), read in a scratch script with the bench's
measures (pllmeas.crossings, pllmeas.wrapped_phase_errors):
- The loop at ss_rc_low (N = 21, band 4, trim 4, released 1.64 % fast from the preset) does not
  lock in the window. The phase error REF to FB swings -1.6 ns to +2.1 ns over the first 60
  cycles and creeps from 1026 to 1269 ps over cycles 75 to 125 (lock_spread_ps 248.39 against the
  20 ps band): the slow, underdamped settling of that corner's low crossover and margin (the model
  bench there: 0.74 to 1.20 MHz, 32 to 44 deg at every lock point). FB settles on DREF, some
  1243 ps after REF, as it should; it is still moving at cycle 125.
- DREF's delay after REF at the constant code 0, against FB's rising edge less DREF's, over
  cycles 10 to 178 of that run:

  | FB - DREF | cycles | DREF's delay |
  |---|---|---|
  | below -1 ns | 25 | 1244.75 to 1247.77 ps |
  | -500 to -300 ps | 8 | 1246.52 to 1250.80 ps |
  | -300 to -200 ps | 13 | 1249.38 to 1251.16 ps |
  | -150 to -100 ps | 8 | 1244.61 to 1246.73 ps |
  | -50 to +20 ps | 21 | 1242.35 to 1243.12 ps |
  | +20 to +100 ps | 15 | 1243.19 to 1244.97 ps |
  | above +100 ps | 43 | 1244.95 to 1244.99 ps |

  With FB's edge well after DREF's the delay is constant to 0.05 ps. An FB edge 200 to 500 ps
  before DREF's makes it up to 6 ps later, and one within 50 ps of it some 2.5 ps earlier.

## Cause
The bench's check assumed a constant DREF delay over cycles 74 to 125, as in lock. In lock FB's
edge lies a few tens of ps after DREF's, and the delay holds within 1 ps:
- ff_rc_high's run, cycles 75 to 125: FB - DREF 46.1 to 47.5 ps, the delay 1019.31 to 1019.36 ps;
- ss_rc_low's cycles with FB - DREF at 6 to 25 ps: 1242.5 to 1243.3 ps;
- at tt, 22 ps in the design note on the CPU that pll_dtc and pll_pden cost the loop. Out of lock FB's edge
sweeps across DREF's, and FB's edge moves DREF's. Which node couples them is not found yet: the
candidates are the detector's DREF input, whose load changes with the detector's state once FB
has set its flip-flop, and pll_dtc's sampler, which samples FB on DREF's edge. Neither was
measured apart.

## Fix
- The bench prints the spread, as dtc_delay_spread_ps.
- It exits non-zero on a spread over 3 ps only in lock, where the model's constant delay stands
  for the DTC (DTC_SPREAD in benches/loop.py).
- Out of lock it prints every figure, and lock_corners fails on locked = 0. The rows read by that
  corner's run then have values.
- The same run's main transient, replayed in a scratch copy of the bench with the change, gives
  at ss_rc_low: locked 0, lock_spread_ps 248.39, spur_dbc -46.61, duty_pct 49.49,
  dtc_delay_spread_ps 7.86, model_error_pct 3.49. The model from the release gives
  model_locked 0 with 3 cycle slips, against none on transistors.

## Open
- The loop's settling at ss_rc_low (lock_corners, signoff/pending) is the loop's dynamics where
  the devices' and the passives' corners part.
- DREF's pull by FB is a nonlinearity of the reference path near zero phase: 2.5 ps within
  +-50 ps. That is the range that the fractional mode's cancelled residual spans.
- Before the fractional calibration relies on pll_dtc's table near zero, find the coupling node
  with pll_dtc and pll_pfdcp measured apart.
