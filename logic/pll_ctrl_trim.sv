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
  // set by hand, not by scripts/trim_rule.py's assignment (the header's TH), after the detector's
  // keeper was drawn: on the model bench's lock points of the sign-off run of commit c08156c at
  // tt, ss, ff, ss_cold, ff_hot (pll_pfdcp extracted, the rest schematic) the old constants (code
  // 6 below X = 609, 5 from it) left ff at 4.33 MHz; the script's own assignment gives code 5
  // below 609 and 4 from it (ss 1.13..2.00 MHz). A scan of TH2 and TH3 over those lock points
  // (the same linear loop and measured R, C1, C2), keeping every crossover within 1.05..3.9 MHz
  // and every phase margin over 46 deg and taking the largest least crossover, gave TH3 = 609
  // and a TH2 anywhere from 408 to 532 (the least crossover lies at ff_hot and ss, which TH2
  // does not move). TH2 = 529 lies halfway between tt's largest X (525) and ff's least (532), so
  // every tt lock point keeps code 6, where the loop acquires from the preset at tt (with TH2 =
  // 408 tt's lock points from X = 408 took code 5, and tt's acquisition missed). On the lock
  // points of the sign-off run of 95fe337 it gives 2.05..3.73 (tt), 1.41..2.54 (ss), 1.98..3.51
  // (ff), 1.51..3.80 (ss_cold), 1.25..2.27 MHz (ff_hot), phase margin at least 46.1 deg
  // (ff_hot). K0 as the script derives it.
  localparam int K0 = 11;
  localparam logic [11:0] TH1 = 12'd0, TH2 = 12'd529, TH3 = 12'd609, TH4 = 12'd4095,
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
