# The DTC's measured delay at code 0 and the release in phase

Symptom: with the model parameter test files' DTC records replaced by the DTC bench's measured
tables (pll_dtc's header: t0 = 1095.8 / 1434.7 / 825.3 ps at tt / ss / ff, in place of the
estimate's 150 ps), the logic bench (`signoff sim signoff/metxpll.toml logic --corner tt`, run on
a copy with those files, pll_ctrl of commit 67a34bc) fails two integer-mode checks:
near_fast_first_pairing, phase error -1.675 ns at the first pulse pair after the release (within
1.439 ns; -0.783 ns with the estimate) and near_c31_first_pairing, -2.463 ns (within 2.034;
-0.478 ns with the estimate). Every other case passes, the fractional ones too (g at locked's
rise +0.26 / -1.59 / -0.01 / -0.98 % in frac_cold / frac_cal_low / frac_cal_high / frac_cal_lsb).

Cause: the hold's release puts the first FB edge in phase with REF (HOLD falls on a reference
edge, pll_ctrl's div_hold), but the detector sees DREF, REF delayed by t0 + code x step; in the
integer mode (code 0) the first pairing then starts t0 off: about 0.95 ns more than with the
estimate, which the check's window (|VPRE error| x period + one oscillator period) does not hold.

Fix: not made yet. Either the release's first FB edge is placed t0 later (HOLD's fall timed from
DREF in pll_core, or the divider hold's restart counted from DREF), or the DTC's t0 is made
small against the window. Until then the test files keep the estimated DTC records.
