# loop_sweep: a typed sweep folder for scripts/loop_sweep.py

Typed by the project (not the output of a run): the shape of `make loop-sweep`'s build/sweep with
calls of the loop bench at three corners. tests/test_loop_sweep.py lays it out in a temporary copy
(each figures.txt named command.log, each tool.txt named <call>.log, placeholder.txt removed) and
runs the generator there.

- loop_tt: two runs, N = 16 locked (both models ran, the release model locked), N = 20 not locked
  (the release model locked)
- loop_ss_rc_low: N = 19 failed before any figure of lock (no locked line); N = 22 ran on
  transistors and its step model gave its figure, its release model failed (no model_locked)
- loop_ff_rc_high: a call that left no run (its tool output only)
- ss_cold and ff_hot: no call at all
