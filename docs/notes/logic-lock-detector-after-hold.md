# Logic: the lock detector counted the divider hold as a lost cycle

Block: pll_ctrl_seq with pll_ctrl_lockdet (logic/). Runs: the model's cold start,
`iverilog -g2012 -s tb_coldstart -o SIM -f model/files.f model/tb_coldstart.sv`, then
`vvp -n SIM +params=tests/cases/model_params_tt.txt +out=FILE +n=N` for N = 16..22 (model, the
typed parameters of a model bench run at tt, schematic blocks).

## Symptom
With the release through the divider hold (state HOLD, det_en rising on the release edge as
before), the cold start locked 18.69 / 18.71 / 17.45 / 18.29 / 17.45 / 17.37 / 17.37 us after the
release of rst_n at N = 16 / 17 / 18 / 19 / 20 / 21 / 22: at 16, 17 and 19 the lock detector's run
restarted once, 1.3 us after the release, although the phase error had settled to a few ps.

## Cause
The divider stops for the hold: one reference cycle goes by with no FB edge. An FB edge shows in
the detector's delta three reference edges later (pll_ctrl_fbcount), so the lock detector,
enabled on the release edge, first counted the cycles of the hold and started its run with acc
at -1. The model's loop then locks with its FB edge on the reference edge that samples the count,
and that edge moving to the other side of the sample took acc to -2: hi - lo = 2 > lock_tol = 1,
and the run began again. Without the hold the run starts on a full count and the same move keeps
acc on two adjacent values.

## Fix
det_en rises DET_DELAY = 3 reference edges after the release (pll_ctrl_seq, to_track from HOLD),
so that the detector's first count is that of the first reference cycle after the release edge.
The same runs then lock 17.43 us after the release of rst_n at every N from 16 to 22 (2.65 us to
the search, 9.60 us of search and hold, 5.18 us to the lock point); the logic bench
(`signoff sim signoff/metxpll.toml logic`) gives failures 0 over its 20 cases.
