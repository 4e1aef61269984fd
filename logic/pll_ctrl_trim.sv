// pll_ctrl_trim: the loop-gain calibration rule of metxpll (combinational).
//
// What it does
//   Chooses the trim code of pll_lpf (0..7: a higher code switches filter units out, a larger R
//   with a smaller C1 and the same zero, more loop gain) from what the logic knows when the band
//   search ends: the band it found and N.
//   The loop gain goes with Icp x (Kvco / f) x R. The pump's gain at lock is set by the strength
//   of its four minimum switches, which moves about 3x over the corners (model bench); the band
//   the search finds for N tells how strong the devices are: the ring's frequency is its current
//   over its capacitance, so the current it needs for N x f_ref in band b goes with
//       X = N x (K0 + b),
//   K0 the ring's own capacitance in units of one band step (1 / f is linear in b at a fixed
//   control voltage). A fast corner needs a higher band (more capacitance) for the same N: a
//   larger X, a stronger pump, a smaller R. So the code falls as X rises:
//       trim = the number of thresholds TH1..TH7 that X lies below
//   (TH1 <= TH2 <= ... <= TH7: X < TH1 gives 7, X >= TH7 gives 0; equal thresholds skip a code;
//   a threshold of 0 is a code never used, of 4095 one used for every X).
//
// Where the constants come from (scripts/trim_rule.py, which prints the lines between the
// markers below; rerun it on new model bench runs whenever a block of the loop changes):
//   K0   the median over the runs and over the control voltages 0.3..1.5 V in 0.3 V steps of the
//        intercept over the slope of 1 / f(b) fitted against b (the runs' tuning points),
//        rounded to an integer.
//   TH   the monotone assignment of codes to the lock points' X (sorted; equal X share a code)
//        that minimises the largest error over those lock points, the error of a code being
//        |ln(fc / 2 MHz)| plus 1 for each degree of phase margin under 55 deg, plus 100 for each
//        unit of ln(fc) outside 1.05..3.8 MHz and each degree under 46 deg (the specification's
//        1..4 MHz and 45 deg rows with a guard), fc and the phase
//        margin those of the linear loop (benches/loopmath.py) with the lock point's Icp and Kvco
//        and the R, C1 and C2 that its run measured at that code; among the assignments with that
//        least largest error, the one with the least sum of squared errors (two
//        dynamic-programming passes). A threshold lies halfway between the last X of one code and the first X of the
//        next (rounded up); below and above the runs' X the end codes hold. Runs at all five
//        corners are used: the lock points of tt lie, in X, between and among those of the slow
//        and the fast corners.
//
// Ports
//   band[4:0]  the band code the search found (or the held band), 0 fastest
//   p[3:0]     the divider setting, N = 16 + p (0..15 accepted: X fits in 12 bits for K0 <= 60)
//   trim[2:0]  the trim code, 0 (smallest R) .. 7 (largest R)
//
// Sizes: X needs 12 bits: 31 x (K0 + 31) <= 2821 < 4096 for K0 <= 60; seven 12-bit comparators
// and a 5 x 5 bit product, no state.
module pll_ctrl_trim (
    input  logic [4:0] band,
    input  logic [3:0] p,
    output logic [2:0] trim
);
  // ---- constants: printed by scripts/trim_rule.py (begin)
  // K0 and TH2 as scripts/trim_rule.py derives them, TH3 set by hand, on the model bench's lock
  // points of runs on the extracted pll_pfdcp and pll_vco (`signoff sim signoff/metxpll.toml model
  // --corner C` at ss, ss_cold, tt, ff, ff_hot, the loop's other blocks their schematics), on the
  // oscillator's fourth drawing (design note on the drawn oscillator's drawings). The script's
  // assignment (code 6 below X = 681, 5 from it) left ff at 3.950 MHz, inside the row's 4 MHz but
  // past its 3.8 MHz guard. A scan of TH3 over those lock points (the same linear loop and
  // measured R, C1, C2): 760 gave ff 3.950 MHz, 740 3.910, 730 3.889, 720 and below 3.764 (ff's
  // strongest lock points from X = 735 take code 4). TH3 = 720. On the drawing as it stands (the
  // sixth; runs as above on the working tree of 2026-12-21, with these constants): crossover
  // 1.629..3.660 (tt), 1.276..2.532 (ss), 1.835..3.493 (ff), 1.326..3.809 (ss_cold), 1.326..2.186
  // MHz (ff_hot), phase margin at least 47.13 deg (ff_hot); every tt, ss and ss_cold lock point
  // keeps code 6. The script rerun on those runs gives K0 = 17, TH2 = 676, TH3 = 717: ff up to
  // 3.850 MHz, ff_hot at least 48.66 deg, the other corners as here; left as they are, whose
  // largest crossover (3.809 MHz, ss_cold, code 6 at every rule) is the lower.
  localparam int K0 = 19;
  localparam logic [11:0] TH1 = 12'd0, TH2 = 12'd681, TH3 = 12'd720, TH4 = 12'd4095,
                          TH5 = 12'd4095, TH6 = 12'd4095, TH7 = 12'd4095;
  // ---- constants (end)

  logic [11:0] x;
  assign x = 12'(5'd16 + 5'(p)) * 12'(7'(K0) + 7'(band));

  always_comb begin
    trim = 3'd0;
    if (x < TH1) trim = trim + 3'd1;
    if (x < TH2) trim = trim + 3'd1;
    if (x < TH3) trim = trim + 3'd1;
    if (x < TH4) trim = trim + 3'd1;
    if (x < TH5) trim = trim + 3'd1;
    if (x < TH6) trim = trim + 3'd1;
    if (x < TH7) trim = trim + 3'd1;
  end
endmodule
