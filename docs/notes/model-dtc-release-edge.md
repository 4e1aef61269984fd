# The DTC on the reference path and the divider hold's release edge

Block: the model around the logic (model/pll_top_model.sv), with pll_dtc's model between the
reference and the detector (the fractional-N architecture: the DTC delays REF by t0 + code x step).

Symptom: with the DTC model in place and the integer mode unchanged (code 0, 150 ps), the logic
bench's cold start at N = 16 (model at tt, tests/cases/model_params_tt.txt with the estimated DTC
table) failed its check cold_first_pairing: the first pulse pair after the release came 19.60 ns
after it with a phase error of 19.45 ns, where the check allows the band's frequency error times a
period plus an oscillator period (1.61 ns). Every other check of the case passed.

Cause: pll_divhold holds the detector reset until HOLD falls, on the release's reference edge, so
that this edge is seen with the detector held and the first pairing is that of the first FB edge
after the release with the next reference edge. Through the DTC that reference edge reaches the
detector t0 + code x step after REF (0.15 ns at code 0, about 1.1 ns at the fractional mode's
mean code), after HOLD's fall in the model (the logic's registers switch at the edge itself): the
detector saw the release edge and paired it with the first FB edge, nearly a period later. On
transistors the same race is between HOLD's clock-to-output plus pll_divhold's path and the DTC's
delay; a code of about 40 (1 ns) loses it whatever the flip-flop.

Fix (model): the detector's enable is retimed to DREF: it falls with pll_divhold's pd_en at once;
when pd_en rises while the DREF edge of the last REF edge is still inside the DTC, it rises just
after that DREF edge, else at once; so the release edge is seen with the detector held whether
HOLD falls at the edge itself (RTL) or a register's delay after it. (A first version rose just
after the next DREF edge in every case: at gate level, HOLD 1 ns after the edge and DREF 0.15 ns
after it, the detector then waited a whole cycle and missed the first FB edge, first pairing
-18.35 ns at N = 16, `python3 scripts/gatesim.py` on the routed netlist of this logic.) The case passes again (cold_n16: 15 checks, 0 failed; the logic bench's 25
integer cases, 0 failures). The transistor core needs the equivalent: the detector released from
its hold by the delayed reference (DREF) rather than by HOLD's fall alone; until pll_core has it, the
model's release is the retimed one, which the logic bench's release checks now assume.

## The transistor core: pll_pden

Fix (pll_core): a new leaf, pll_pden (kit standard cells: an inverter, a falling-edge flip-flop
with reset, an AND), between pll_divhold's DEN and pll_pfdcp's EN: while HOLD is high its flop is
reset and the detector held; after HOLD falls the flop sets on DREF's next falling edge, half a
reference period after the release edge's DREF rise and half a period before the next one's, and
from then the detector's enable is DEN. So the release edge is seen held whatever the DTC's delay
(0.8 to 1.4 ns at code 0 over the corners, a few ns at the fractional mode's codes) and HOLD's
clock-to-output. A scratch deck of the cell alone (tt, DREF a 50 MHz clock with 150 ps edges, HOLD
falling 0.3 ns after a reference edge and 0.7 ns before that edge's DREF rise) gave PDEN's fall
5.3 ns (HOLD's rise at 5.15 ns) and its rise at 51.36 ns, 0.36 ns after the falling edge of DREF
that followed HOLD's fall at 40.3 ns; the DREF rise at 41 ns passed with the detector held. The
model's retiming (above) enables the detector just after the release edge's DREF instead of at
DREF's fall: both leave that edge unseen and enable the detector some 9 ns or more before the
first FB edge, so the pairing is the same.

## The loop bench's release model
pll_top_model's retiming now follows pll_pden (the flop set on DREF's fall), in a module of its own,
pll_pden_model. tb_step, which the loop bench's release model runs, had kept pll_divhold's enable
alone and slipped a cycle at the release; it now takes pll_pden_model too (design note "The release
model slipped a cycle: its detector saw the release edge's DREF").
