# Logic: the lock detector took a loop 3 % off frequency for locked

Block: pll_ctrl_lockdet (logic/pll_ctrl_lockdet.sv). Run: the logic bench
(`signoff sim signoff/metxpll.toml logic`, the model with tests/cases/model_params_tt.txt).

## Symptom
Case `track` (N = 19, locked in search mode, then mode track, then the model's oscillator scaled
to 0.75 of its frequency): after the stiffer preset came in (the bias wait and the typed preset
figures changed, so the cold start took another path), lock_lost was set but `locked` rose again
and stayed high, and the model's monitor printed "0 FB edges in one reference cycle while locked"
twelve times: the detector called a slipping loop locked. Check `track_loss_flagged` failed.

## Cause
The detector compared the feedback count of each 32-cycle window with 32 and took a window
within lock_tol = 1 count as good. A tolerance of one count is needed, since a feedback edge next
to the reference edge that samples the Gray counter can fall in either window; but one count in
32 is 3.1 % of frequency. With the band held and VCTRL at its rail the oscillator ran 3.4 % slow
(band 12 at 1.5 V, 1224 MHz x 0.75 = 918 MHz against 950 MHz), counted 31 in most windows, and
three such windows in a row set locked.

## Fix
The detector now follows the phase in whole cycles: acc, the running sum of (edges in the cycle
- 1), stays within +-1 in lock whatever the sampling does, and a frequency error e moves it by e a
cycle. Lock needs a run of lock_cnt x 32 cycles with |acc| <= lock_tol (1 and 3 x 32 with the
reset values: an error above about 2 % is refused); a locked loop is lost when |acc| passes
unlock_tol (4) since it locked. The logic bench then gave failures = 0 over its 11 cases, and the
planted fault of the band search still gives 31 failures.
