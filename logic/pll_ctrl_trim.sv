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
//   An input the product never gives: p above P_MAX (N above 22, the largest N of the runs that
//   derive the rule; pll_ctrl_regs stores a larger p as 6, so inside pll_ctrl this cannot occur).
//   The thresholds say nothing there, so the rule holds the trim at SAFE, the one code that
//   serves every lock point of the runs best (the same objective as below with one code for all),
//   rather than extrapolate X; a bench that drives the rule directly sees SAFE for every band.
//   Every band 0..31 is a legal input (the search and the hold band reach each one).
//
// Where the constants come from (scripts/trim_rule.py, which prints the lines between the
// markers below and, with --write, puts them there; every constant is the script's, none is set
// by hand). One command re-derives the rule on the present blocks: `make trim-rule` (the model
// bench at the five corners, one after another, into build/trim/C, then the script with --write
// on those runs; `make trim-rule TRIM_RUNS="DIR ..."` on runs already made), and
// `python3 scripts/trim_rule.py --check DIR ...` confirms the module against those runs.
//   K0   the median over the runs and over the control voltages 0.3..1.5 V in 0.3 V steps of the
//        intercept over the slope of 1 / f(b) fitted against b (the runs' tuning points),
//        rounded to an integer.
//   TH   the monotone assignment of codes to the lock points' X (sorted; equal X share a code),
//        fc and the phase margin of each lock point at each code those of the linear loop
//        (benches/loopmath.py) with the lock point's Icp and Kvco and the R, C1 and C2 that its
//        run measured at that code, chosen lexicographically: (1) the least largest miss of the
//        rows' guard (ln of how far fc lies outside 1.05..3.8 MHz plus degrees under 46: the
//        specification's 1..4 MHz and 45 deg rows with a guard); then, keeping that, (2) the
//        least largest miss of the design's aim at the search's lock points (the band the logic's
//        search ends on at the run's VPRE for each N, from the run's tuning points with
//        benches/blocks/search.py's search_band): ln of how far fc lies outside 1.6..2.5 MHz;
//        then (3) the least largest miss of the aim at every lock point: ln of how far fc lies
//        outside 1.4..2.9 MHz plus 0.0336 (ln 1.4 / 10, the aim-to-row distance of the crossover
//        over that of the phase margin) a degree under 55; then the least sum of squares of
//        100 (1) + 10 ((2) + (3)) + |ln(fc / 2 MHz)| (ties: the higher code). A threshold lies
//        halfway between the last X of one code and the first X of the next (rounded up); below
//        and above the runs' X the end codes hold.
//   P_MAX the runs' largest N less 16; SAFE the code above with all lock points as one group.
//
// Ports
//   band[4:0]  the band code the search found (or the held band), 0 fastest
//   p[3:0]     the divider setting, N = 16 + p (0..P_MAX by the rule, above it SAFE)
//   trim[2:0]  the trim code, 0 (smallest R) .. 7 (largest R)
//
// Sizes: X needs 12 bits: 31 x (K0 + 31) <= 2821 < 4096 for K0 <= 60; seven 12-bit comparators,
// one 4-bit comparator and a 5 x 5 bit product, no state.
module pll_ctrl_trim (
    input  logic [4:0] band,
    input  logic [3:0] p,
    output logic [2:0] trim
);
  // ---- constants: printed by scripts/trim_rule.py (begin)
  // derived by scripts/trim_rule.py (`make trim-rule`) from model bench runs (`signoff sim
  // signoff/metxpll.toml model --corner C`) at tt, ss, ff, ss_cold, ff_hot, the blocks of commit
  // cdf5701 (the band bank redrawn, the restart window in the model): target crossover 2 MHz,
  // aims 1.6..2.5 MHz at the search's lock points and 1.4..2.9 MHz, 55 deg at every lock point;
  // P_MAX the runs' largest p, SAFE the best single code over every lock point
  localparam int K0 = 17;
  localparam logic [11:0] TH1 = 12'd0, TH2 = 12'd442, TH3 = 12'd676, TH4 = 12'd4095,
                          TH5 = 12'd4095, TH6 = 12'd4095, TH7 = 12'd4095;
  localparam logic [3:0] P_MAX = 4'd6;
  localparam logic [2:0] SAFE = 3'd5;
  // ---- constants (end)

  logic [11:0] x;
  assign x = 12'(5'd16 + 5'(p)) * 12'(7'(K0) + 7'(band));

  always_comb begin
    trim = 3'd0;
    if (p > P_MAX) begin
      trim = SAFE;                // an N the runs never had: the code that serves all best
    end else begin
      if (x < TH1) trim = trim + 3'd1;
      if (x < TH2) trim = trim + 3'd1;
      if (x < TH3) trim = trim + 3'd1;
      if (x < TH4) trim = trim + 3'd1;
      if (x < TH5) trim = trim + 3'd1;
      if (x < TH6) trim = trim + 3'd1;
      if (x < TH7) trim = trim + 3'd1;
    end
  end
endmodule
