# The fractional runs' lock point and spur floor

Measurement design failures of the model bench's fractional-N runs (benches/fracmeas.py,
model/tb_frac.sv), found on the first runs of model/tb_frac.sv around the fractional logic with the
test parameter file tests/cases/model_params_tt.txt (its DTC table an estimate: 150 ps at code 0,
25 ps a code), `vvp` by hand, 10300 reference cycles a word.

## 1. A fixed 20 ps band gives no lock point

Symptom: with the lock point of the integer mode (the detector's offset within a 20 ps band from
the lock point to the end, as pll_lockmon has it), then with that band widened by one DTC step,
the word 20.25 had no lock point in a run whose logic declared lock at 17.9 us and held it.

Cause: in the fractional mode the detector's offset DREF - FB keeps, in lock, the DTC's rounding
(one step, 25 ps here), the residue of the calibrated gain's error on the modulator's error (up to
two oscillator periods times the error: 3 % of 2 ns is 60 ps) and the detector's static offset.
At 20.25 it spread over -45.5..+4.8 ps from 48 us to the end, steady, but wider than 45 ps.

Fix: the lock point is now taken against the run's own steady envelope: the least and greatest
offset of the last 2048 cycles, widened by 10 ps on each side (the integer band's 20 ps), the
envelope itself settled (each end within 10 ps of the 2048 cycles before); the lock point is the
first edge after locked's last rise from which every offset stays inside (fracmeas.lock_point).
2048 cycles hold more than one period of the spread spectrum's triangle (1588 cycles), so that the
tracking at its corners is inside the envelope: with 1024 the word 16.0 with spread on had its
lock point moved to 31.8 us by one excursion at a corner outside the last 1024 cycles.
A run with no lock point now gives its figures over its last 2^13 cycles (the jitter, the spurs)
and its length as a lower bound of its lock time, so that the rows show the run's state.

## 2. Phase wander at the band's low end taken for a line

Symptom: at 21.9 the largest "line" was at 12.2 kHz, the spectrum's second bin, -37.3 dBc.

Cause: the local floor was the median of 40 bins on both sides together; at the low end of the
band the spectrum falls steeply (the calibration's steps of g move the mean DTC delay, g x step
per code of g, a slow wander of the phase), so the bins above the peak set a floor far below it.

Fix: the floor is now the higher of the two sides' medians (a slope is no line); with no line
above its floor the figure is the largest excess of any peak over its floor, flagged as no line.
At the band's very first bins only one side exists, and a wander there can still read as a line:
the bench prints each word's spur frequency on stderr.
