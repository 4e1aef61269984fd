# The release model slipped a cycle: its detector saw the release edge's DREF

Bench: loop (benches/loop.py), its release model (model/tb_step.sv with +thold, +trel and +dtc=1).
Blocks: pll_pden (analog/pll_pden.spice) and its model, pll_pden_model (model/pll_pden_model.sv),
between pll_divhold's detector enable and the detector.

## Symptom

Since pll_dtc (the DTC on the reference path: the detector sees DREF, REF delayed 0.94 to 1.42 ns at
code 0 in these runs) and pll_pden (the detector's enable) went into pll_core, the loop bench's release model
slipped a cycle where the transistors did not. Loop bench, `signoff sim signoff/metxpll.toml loop
--corner C` on the code of abd9127 (transistors: pll_core with pll_pfdcp and pll_vco extracted;
the model: the blocks measured in the same run; each run one corner, on a clone of abd9127 whose
loop bench printed the DTC delay's spread at code 0 where it stopped at more than 3 ps):

| corner | N, band, trim | transistors: locked, slips, lock time (us) | model: locked, slips, lock time (us) | first pairing (ps), transistors / model | model_max_diff_ps | model_error_pct |
|---|---|---|---|---|---|---|
| tt | 21, 7, 4 | 1, 0, 1.08 | 0, 1, 2.50 (no lock) | -501.6 / -584.9 | 9393.8 | 2.17 |
| ss_rc_low | 21, 4, 4 | 0, 0, 2.50 (no lock) | 0, 3, 2.50 (no lock) | 108.7 / 53.9 | 9939.4 | 3.49 |
| ff_rc_high | 21, 11, 4 | 1, 0, 1.00 | 1, 1, 1.52 | 610.5 / 495.2 | 9856.2 | 1.62 |
| ss_cold | 19, 3, 4 | 1, 0, 1.28 | 1, 0, 1.20 | 1083.2 / 995.0 | 1727.4 | 2.23 |
| ff_hot | 22, 16, 2 | 1, 0, 1.38 | 0, 1, 2.50 (no lock) | 745.5 / 679.8 | 9978.5 | 2.64 |

(ss_rc_low's transistor run stopped at its DTC delay check, a spread of 7.86 ps at code 0 against the
3 ps the check allowed; its model figures are those of the same run's main transient replayed into
the bench with the blocks measured again, restart_setup_ps 449.6 against the run's 441.2. Its
transistor loop does not lock by cycle 75: the slow corner's settling, a miss of the design.)

A lock time of 2.50 us is edge 125's: no lock in the window. At ss_cold the model slipped no cycle
but parted from the transistors by 1.7 ns over the acquisition and locked 6 % early. The first
pairings agreed within 115.3 ps, so the restart (design note on the model's restart: the
hold cell's setup window) was not at fault: the model's phase error ran away from the transistors'
from the second reference edge on. At ff_rc_high it fell from +495 ps at edge 1 to -8.7 ns at edge
16 and wrapped to +9.3 ns at edge 17 (the slip), while the transistors' rose from +610 ps to +1.85
ns at edge 6 and came back to their lock at +1.07 ns.

## What was measured

The model run alone, tb_step in Icarus with the run's own model_params.txt and the plusargs of
its model_release.log, with the detector's pulse pairs and enable printed (a scratch copy of the
bench; every time from the run's start). ff_rc_high (N = 21, band 11; REF's edges at 10.0 + 20 k
ns, DREF 1.01 ns after each; HOLD high from 10.149 to 50.149 ns):

| event | model before | transistors (main.txt) |
|---|---|---|
| detector enable | high from 0; low at the FB edge at 25.874 ns (the divider's stop); high at HOLD's fall, 50.149 ns | pll_pden's: low from HOLD's rise (its flop reset) until DREF's fall after HOLD's fall (PDEN is not among the saved vectors) |
| pairs during the hold | DREF 11.014 with FB 25.874: an up pulse of 14.86 ns | none: VCTRL within 0.9395..0.9421 V from 10.1 to 50 ns |
| the release edge's DREF, 51.014 ns | seen: sets UP | not seen |
| first FB edge after the release | 70.497 ns pairs with DREF 51.014: up, 19.48 ns | 70.613 ns pairs with DREF 71.022: down, 0.41 ns (VCTRL 0.9392 V at 70.3 ns, 0.8472 V at 71.5 ns) |
| the pairs after | DREF k with FB k + 1: up 19.20, 18.84, 18.43 ... ns | DREF k with FB k, the same reference cycle's (FB 0.26 to 0.83 ns after DREF over edges 2 to 10) |

At ss_rc_low the same (FB at 9.249 ns, before HOLD's rise, paired with DREF at 11.236 ns: down 1.99
ns; then DREF 51.236 with FB 70.055: up 18.82 ns, and every pair after it one reference period off).

## Cause

tb_step's detector took pll_divhold_model's pd_en (en and not the divider's stop flag) as its
enable, as the core did before pll_pden. With the DTC, HOLD falls (150 ps after the release edge)
before that edge's DREF (0.94 to 1.42 ns after it), so the model's detector, enabled at HOLD's
fall, saw the release edge and paired it with the first FB edge some 20 ns later: an up pulse of
nearly a whole period, read from the pump table's far end. From there it paired each DREF edge
with the next cycle's FB edge, a lag near a period, and pumped up until the error wrapped: the
cycle slip. pll_core's pll_pden holds the detector from HOLD's rise until DREF's first fall after
HOLD's fall, so the transistors never see the release edge (design note on the DTC on the
reference path and the divider hold's release edge). pll_top_model already retimed its enable that
way (commit b8d0d77), but inline: tb_step, which the loop bench's release model runs, never got it.
The model also paired edges during the hold: DREF's first edge, after HOLD's rise, with the FB edge
next to it (at ff_rc_high the one that stops the divider, an up pulse of 14.86 ns; at ss_rc_low
one before HOLD's rise, down 1.99 ns), where pll_pden's flop, reset by HOLD, holds the detector.

## Fix

pll_pden_model (model/pll_pden_model.sv): pll_pden's flip-flop, reset while HOLD is high, set on
the detector's reference's falling edge, ANDed with pll_divhold_model's pd_en. pll_top_model's
inline retiming became an instance of it (its cold starts give the same output byte for byte:
tb_coldstart at N = 16 and 21, tests/cases/model_params_tt.txt); tb_step puts it between
pll_divhold_model and pll_pfd_model, clocked by the detector's reference (DREF with +dtc=1, else
REF), with the flop high at time 0 (the detector running from the start, as before, so the step
run without a hold is unchanged: model_error_pct 1.62 at ff_rc_high before and after). Test:
tests/test_logic_model.py, the release through the hold and a DTC delay of 1 ns against the
numerical integration with pll_pden's enable (0.1 ps), and apart from one whose detector runs again
at HOLD's fall (the old model fails it: two FB edges more in 12 reference cycles, its oscillator
pumped fast); the integration's other hold test follows the same enable.

## After the fix

The model runs alone again (scratch: the run folder's model_params.txt and plusargs, the fixed
model, the bench's own measures of benches/loop.py on both runs' edges; transistors from the same
run's main.txt). Transistors / model:

| corner | transistors: locked, slips, lock time (us) | model: locked, slips, lock time (us) | first pairing (ps), transistors / model (difference) | model_max_diff_ps (at edge) | model_error_pct |
|---|---|---|---|---|---|
| tt | 1, 0, 1.08 | 1, 0, 1.12 (+3.7 %) | -501.6 / -555.6 (54.0) | 288.6 (17) | 2.17 |
| ss_rc_low | 0, 0, 2.50 (no lock) | 0, 0, 2.50 (no lock) | 108.7 / 39.3 (69.4) | 320.2 (27) | 3.49 |
| ff_rc_high | 1, 0, 1.00 | 1, 0, 1.00 (0 %) | 610.5 / 539.7 (70.8) | 70.8 (1) | 1.62 |
| ss_cold | 1, 0, 1.28 | 1, 0, 1.28 (0 %) | 1083.2 / 1027.3 (55.9) | 93.2 (5) | 2.23 |
| ff_hot | 1, 0, 1.38 | 1, 0, 1.40 (+1.4 %) | 745.5 / 699.2 (46.3) | 80.3 (12) | 2.64 |

At every corner the model now locks where the transistors lock, with their cycle slips (none), its
lock time within 3.7 % of theirs and its first pairing 46 to 71 ps before theirs. The step model
(model_error_pct) has no hold and is unchanged. The largest differences, at tt and ss_rc_low, come
in the acquisition's swing, not at the release: tt -701.5 / -990.1 ps at edge 17 (both peak at
edge 9, -1492.9 / -1701.7 ps), ss_rc_low -693.1 / -1013.3 ps at edge 27 on its slow settling;
both within 32 ps at edge 125. The detector's pairs in the fixed model (the scratch copy above):
the release edge's DREF passes unpaired at every corner, the detector is enabled on DREF's next
fall (60.9 to 61.4 ns) and the first FB edge pairs with the next DREF edge (down 1.67 ns at tt,
1.20 at ss_rc_low, 0.47 at ff_rc_high, 0.38 at ss_cold, 0.24 at ff_hot), as on transistors
(ff_rc_high: down 0.41 ns).

ff_rc_high edge by edge (phase error FB - REF, ps, transistors / model): edge 1 610.5 / 539.7,
2 1277.7 / 1210.8, 5 1825.0 / 1780.8, 10 1712.9 / 1695.8, 20 1277.5 / 1254.8, 75 1066.9 / 1041.9,
125 1065.4 / 1040.5. The 25 ps left in lock is the model's lock point, not the release's (its DTC
delay at code 0 is 7.4 ps short of the run's, dtc_delay_diff_ps, part of it); not analysed further.

The bench itself, with the fix (`make layout && signoff sim signoff/metxpll.toml loop --corner
ff_rc_high`, pll_pfdcp and pll_vco extracted, the other blocks schematic; cpu_s 1471.7): the
transistor figures as before (locked 1, cycle_slips 0, lock_time_us 1.0000, first_pairing_ps
610.5), and model_first_pairing_ps 539.7, model_locked 1, model_lock_spread_ps 1.31,
model_lock_time_us 1.0000, model_cycle_slips 0, model_max_diff_ps 70.8, model_error_pct 1.62: the
model-only run's figures. The other corners' after-figures are from the model-only runs above, on
each run's own model_params.txt (ss_rc_low's from the replay, as before).
