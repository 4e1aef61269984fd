# Logic: div_hold fell for zero time in simulation in the middle of the hold

Block: pll_ctrl_seq (logic/pll_ctrl_seq.sv) with pll_divhold_model (model/). Run: the logic
bench's cases in Icarus, `iverilog -g2012 -s logic_tb -o SIM -f model/files.f
benches/logic_tb.sv`, `vvp -n SIM +params=tests/cases/model_params_tt.txt +soft_assert
+case=release_track` (model, the typed parameters at tt).

## Symptom
The release checks failed in every case: `release_track_hold_cycles` read div_hold high for
0 ns and `release_track_divider_stopped` counted no FB edge while div_hold was high, though
div_hold sampled high for two reference cycles; the model's divider ran on through the second
cycle of the hold.

## Cause
The sequencer wrote div_hold low at the top of every cycle and high again in HOLD. A simulator
applies each non-blocking write to a flop in turn, so on the edge between the two cycles of the
hold div_hold went 1 -> 0 -> 1 in zero time: a falling and a rising edge. pll_divhold_model
clears its stop flag on any change of HOLD to low, so the divider restarted a cycle early, and
the bench's monitors restarted their counts on the extra rising edge. The flop itself (synthesis)
has no such glitch.

## Fix
The default low write of div_hold is made only outside HOLD (`if (state != S_HOLD)`), so that a
cycle that keeps it high writes it once. The logic bench then gives failures 0 over its 20 cases
(`signoff sim signoff/metxpll.toml logic`).
