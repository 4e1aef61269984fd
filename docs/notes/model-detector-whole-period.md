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
  divider gives the same pulse within 10 ps of its front: scratch, tt, 1.0 GHz), or, in the pfdcp
  and pumpsweep benches, which have no oscillator, one period at 1 GHz, 1.0 ns. The static phase
  error hardly sees it (`signoff sim signoff/metxpll.toml pfdcp --samples 0`, square against
  pulse, the six runs of each corner): on the first drawing the zeros moved by at most 0.09 ps at
  tt and 0.10 ps at ss (worst 130.69 -> 130.59 ps, ss, 85 C, 0.3 V); on the keeper's drawing by
  at most 1.14 ps at tt (88.46 -> 89.59 ps, 85 C, 0.3 V) and 0.25 ps at ss (worst 119.02 ->
  119.27 ps, ss, 85 C, 0.3 V).
- Tables over the whole period at 0.3, 0.9 and 1.5 V: steady offsets from 3 to 18 ns of either
  sign in 1 ns steps, each in its own transient with REF and FB periodic at the offset from the
  first edge, so that each cycle finds Cp and the detector as the cycle before left them; the
  table takes the second cycle (within 0.9 fC of the fourth at tt, 1.3 fC at ss: pumpsweep),
  joined to the +-3 ns tables there (they agree within 1.0 fC at tt on the keeper's drawing,
  2.1 fC on the first drawing). The model looks a charge up in the tables that span its offset
  (pll_params::cp_table) and takes a d beyond 18 ns at the tables' end.
- Not nearer to a period: within 1 ns of T (ss) or 0.5 ns (tt) an edge comes so soon after the
  other input's edge has reset the keeper's detector that it is lost, and the steady cycle is one
  of the other pairing (at ss, 0.9 V: +27.4 fC at -19 ns, where +1 ns gives +27.2 fC). Tables to
  +-19 ns held that charge and put the model's mean charge at a -10 % frequency error 22 fC off
  the transistors' at ss; to +-18 ns, 8 fC (pumpsweep, ss).
- The model's detector keeps its ideal pairing; what the transistors do with a pending state is
  in the tables. The pumpsweep bench checks the model against the transistors at steady
  frequency errors.

## What the model then does (model bench at tt, this change)
- The first drawing (its schematic and drawing, ed98f10, with this change's benches): the joined
  tables keep the sign of d to 2 ns only (pump_sign_span_ns = 2.00; at 0.9 V +17.4 fC at -5 ns
  and +84.8 fC at -10 ns of FB lead); the cold starts at N = 17, 18, 20 and 21 do not lock
  within 21 us (4 assertions: no lock 20 us after the release) and those at 16, 19 and 22 lock at
  14.67 us (CPU 366.4 s). At N = 20 the model runs away as the transistors did: from the
  preset's end (9.67 us) FB leads by 2.5 to 20 ns in every cycle and VCTRL climbs from 0.93 to
  1.65 V (that run's parameter file in a scratch copy of tb_coldstart that prints each cycle). At
  N = 22 the model's release came with FB 4.7 ns behind, its lead then peaked at 1.5 ns and it
  locked: it never reached the reversal, where the transistor deck (its own start) did.
- The keeper's drawing (0df8565 with this change): the sign holds over the whole table
  (pump_sign_span_ns = 18.00; at 0.9 V -86.0 fC at -10 ns, -57.4 fC at -18 ns, +84.3 and +59.8
  fC at +10 and +18 ns), every N locks at 14.67 us, no assertion; bandwidth 2.047..3.731 MHz,
  least phase margin 54.22 deg, jitter 3.158 ps, as before the change (2.047..3.730 MHz,
  54.22 deg, 3.159 ps). CPU 465.0 s, the whole-period tables 75 s of it (396.0 s before the
  change, in a run beside another of this change's).

## Against the transistors at a frequency error (pumpsweep bench, keeper's drawing)
Mean charge a reference cycle, VCTRL held at 0.9 V by a bench source, three beats, FB 1.0 ns;
transistors / the model's detector and pump on the model bench's kind of table, fC:
- tt: +2 % -74.8 / -74.6; -2 % +71.5 / +71.2; +5 % -77.2 / -75.9; -5 % +72.3 / +70.1; +10 %
  -78.8 / -77.6; -10 % +70.8 / +67.4 (largest gap 3.4 fC).
- ss: +2 % -67.0 / -68.8; -2 % +65.1 / +64.2; +5 % -69.8 / -70.3; -5 % +66.8 / +63.0; +10 %
  -72.2 / -72.1; -10 % +68.4 / +60.3 (largest gap 8.0 fC).
The gap grows where FB runs slow: there the ideal detector lets one pulse pair a beat run past a
period and takes it at the table's +18 ns end, where the transistors' long up pulse gives more.
- The first drawing (ed98f10's schematic and drawing with this change's benches, tt): every
  error gives a net up charge on transistors, the wrong sign where FB runs fast: +42.4 / +44.5 /
  +41.0 / +46.0 / +38.9 / +48.4 fC at +2 / -2 / +5 / -5 / +10 / -10 %; the model +44.5 / +37.0 /
  +46.7 / +33.5 / +51.1 / +26.7 fC: the same sign everywhere, the size up to 21.8 fC off at 10 %
  (that detector holds nothing, and gives a packet for every reference edge where the ideal one
  lets a pair run on).
