# Model: a detector that held its state for ever, on pump tables that could not show one that did not

Blocks: the model's detector and pump (model/pll_pfd_model.sv, pll_cp_model.sv, pll_params.sv)
and the pump tables that feed them (benches/pumpdeck.py, blocks.pump_tables), in the model bench.

## Symptom
On the first drawing of pll_pfdcp the transistor loop, released from its preset in the band the
search finds, did not lock at tt (N = 20 in band 11 and N = 22 in band 10: design note on the
detector's memory), while the model bench's cold starts locked at every N from 16 to 22 in
14.67 us (`signoff sim signoff/metxpll.toml model --corner tt` at 9534440, the first drawing's
extraction: lock_time_us = 14.670, cold_start_assertions = 0).

## Cause
Three things together, each hiding the detector's fault from the model:
- The pump tables drove FB as a 50 % square wave. The loop's FB is a pulse one oscillator period
  wide (pll_div), and the first drawing's flip-flop cleared a set state when its own clock fell:
  with a 10 ns high FB it never did within the measured cycle.
- The tables stopped at +-3 ns, and the model clamped there; the first drawing's charge takes the
  wrong sign from 2 to 4 ns of FB lead on.
- The model's detector is an ideal tri-state one that holds a pending state for ever, so with
  tables that showed no reversal its loop always pulled the right way.

## Fix
- FB as the loop gives it in every pump deck: a pulse of the FB high time measured in the model
  bench's own tuning runs (1124.8 ps at tt, the median over the lock points' levels; the whole
  divider gives the same pulse within 10 ps of its front, scratch, tt, 1.0 GHz), or, in the pfdcp
  and pumpsweep benches, which have no oscillator, one period at 1 GHz, 1.0 ns. The static phase
  error hardly sees it: the pfdcp bench's zeros moved by at most 0.09 ps at tt and 0.10 ps at ss
  on the first drawing (130.69 -> 130.59 ps at ss, 85 C, 0.3 V), and by at most 0.12 ps at tt on
  the keeper's drawing (`signoff sim signoff/metxpll.toml pfdcp --samples 0`, square against
  pulse, side by side).
- Tables over the whole period at 0.3, 0.9 and 1.5 V: steady offsets from 3 to 19 ns of either
  sign in 1 ns steps, each in its own transient with REF and FB periodic at the offset from the
  first edge, so that each cycle finds Cp and the detector as the cycle before left them; the
  table takes the second cycle (the third at +-19 ns, where the keeper's detector can change its
  pairing: blocks.WIDE), joined to the +-3 ns tables there (the two agree within 1.0 fC at tt on
  the keeper's drawing, 2.1 fC on the first drawing). The model looks a charge up in the tables
  that span its offset (pll_params::cp_table).
- The model's detector keeps its ideal pairing; what the transistors do with a pending state is
  in the tables. pumpsweep checks it against the transistors at steady frequency errors.

## What the model then does (model bench at tt, this change)
- The first drawing (its schematic and drawing, ed98f10, with this change's benches): the joined
  tables keep the sign of d only to 2 ns (pump_sign_span_ns = 2.00 from the run's parameter file;
  at 0.9 V +17.4 fC at -5 ns and +84.8 fC at -10 ns of FB lead); the cold starts at N = 17, 18,
  20 and 21 do not lock within 21 us (4 assertions: no lock 20 us after the release) and those at
  16, 19 and 22 lock at 14.67 us. At N = 20 the model runs away as the transistors did: from the
  preset's end (9.67 us) FB leads by 3 to 20 ns in every cycle and VCTRL climbs from 0.93 to
  1.64 V (the model's cold start of that run's parameter file, traced cycle by cycle in a scratch
  copy of tb_coldstart). At N = 22 the model's release came with FB 4.3 ns behind, its lead then
  peaked at 1.4 ns and it locked: it never reached the reversal, where the transistor deck (its
  own start) did. CPU 421.3 s.
- The keeper's drawing (0df8565 with this change): the sign holds over the whole period
  (pump_sign_span_ns = 19.00; at 0.9 V -86.0 fC at -10 ns, -25.3 fC at -19 ns, +84.3 and +28.0 fC
  at +10 and +19 ns), every N locks at 14.67 us, no assertion; bandwidth 2.047..3.731 MHz, least
  phase margin 54.22 deg and jitter 3.158 ps, as before the change (2.047..3.730 MHz, 54.22 deg,
  3.159 ps); CPU 433.1 s against 396.0 s, the whole-period tables 68 s of it.

## Against the transistors at a frequency error (pumpsweep bench, tt, keeper's drawing)
Mean charge a reference cycle, VCTRL held at 0.9 V, three beats, FB 1.0 ns; transistors / the
model's detector and pump on the model bench's kind of table / the same on tables measured into
the held source, fC: +2 %: -74.8 / -72.1 / -75.6; -2 %: +71.5 / +68.2 / +71.2; +5 %: -77.2 /
-73.4 / -77.0; -5 %: +72.3 / +66.3 / +69.1; +10 %: -78.8 / -74.3 / -78.0; -10 %: +70.8 / +61.4 /
+64.1. The sign and size agree; 3 to 4 fC of the gap is the filter (the model's table is measured
into pll_lpf, the beat into a source), the rest grows with the error, most where FB runs slow:
there the ideal detector lets one pulse pair a beat run past a period and takes it at the
table's +19 ns end, where the transistors' long up pulse gives more. On the first drawing the
model gets the reversal's sign: see the pumpsweep run's figures (beat_*_fc, model_beat_*_fc).
