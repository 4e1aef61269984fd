# Loop sweep: every N at every corner and at the other temperature ends

`make loop-sweep` runs the loop bench (benches/loop.py) at every N from 16 to 22 at tt, ss and ff,
at ss at -40 C and at ff at 85 C, and the ring bench at those two extra points, and rewrites this
page from the runs (scripts/loop_sweep.py; every result, failures too).

Not yet run on the present cells. The whole sweep is 35 loop runs of 12 to 14 CPU-minutes each
(about 8 CPU-hours), which did not fit beside the sign-off run in the session that built it. Two
points were run while the target was built, on the cells as they were then (the detector with
break-before-make drive and the oscillator with its NB mirror, both since redesigned), so they
say nothing of the present loop:
- ss at -40 C, N = 16: not locked after 100 cycles (3.4 ns spread; Kvco 99 MHz/V at a lock voltage
  of 0.53 V), model error 209 %; the ring bench there: coverage margin 17.4 %, overlap 84.5 %.
- ff at 85 C, N = 22: locked, 6.75 ps spread, model error 10.5 %.
