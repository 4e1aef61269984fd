// pll_ctrl_trim: the loop-gain calibration rule of metxpll (combinational).
//
// What it does
//   Chooses the trim code of pll_lpf (0..7: a higher code switches filter units out and series
//   segments in, a larger R, 8.65 times from code 0 to 7 at tt, with the zero lower at the upper
//   codes; more loop gain) from what the logic knows when the band
//   search ends: the band it found, N, and the two counts of the sequencer's gain step
//   (pll_ctrl_seq), which measure the oscillator's gain in that band.
//   The loop gain goes with Icp x (Kvco / f) x R. The pump's gain at lock is set by the strength
//   of its four minimum switches, which moves about 3x over the corners (model bench); the band
//   the search finds for N tells how strong the devices are: the ring's frequency is its current
//   over its capacitance, so the current it needs for N x f_ref in band b goes with
//       X = N x (K0 + b),   N = 16 + p,
//   K0 the ring's own capacitance in units of one band step (1 / f is linear in b at a fixed
//   control voltage). X cannot see temperature, and Kvco / f at VPRE goes as 1 / T (the ring's
//   starvers in weak inversion). The gain step measures it: the feedback edges over W_NEAR = 128
//   reference cycles at VPRE less those over W_GAIN = 128 cycles with the preset lowered to
//   VPRE_LO (pll_bias's PSTEP, about 0.30 V down), in one band, and the count at VPRE less its
//   window:
//       D = dcnt (cnt_pre - cnt_step),   E = ecnt (the run band's count at VPRE - W_NEAR),
//   both two's complement (pll_ctrl_seq: where a search ends on c, not on the band counted, E is
//   (W_NEAR / W) count(c) - W_NEAR),
//   (a count over 128 cycles is 128 f / (N f_ref), so D is about 128 x (Kvco / f) x 0.30 V x
//   f / (N f_ref): 7 to 20 counts for Kvco / f of 0.2 to 0.5 per volt), E the band's frequency
//   error at VPRE in counts of 128 (1/128 = 0.78 % a count). The rule scores
//       S = WX x X + WD x D + WE x E + WA x |E|
//   and the code falls as S rises:
//       trim = the number of thresholds TH1..TH7 that S lies below (S < THj)
//   (TH1 <= TH2 <= ... <= TH7: S < TH1 gives 7, S >= TH7 gives 0; equal thresholds skip a code;
//   a threshold of -8388608 = -2^23 is a code never used, of 8388607 = 2^23 - 1 one used for
//   every score, since |S| < 2^23).
//
//   Inputs the product never gives:
//   - D <= 0: a lower control voltage always slows the ring, so the count at VPRE_LO is under
//     the count at VPRE; a difference of zero or less is a fault (the preset step, the counter,
//     or an oscillator that does not run). The rule flags it (bad high) and gives SAFE; the
//     sequencer then fails the calibration in search mode, and in track and hold band releases
//     the loop on SAFE with cal_fail set (pll_ctrl_seq).
//   - p above P_MAX (N above 22, the largest N of the runs that derive the rule; pll_ctrl_regs
//     stores a larger p as 6, so inside pll_ctrl this cannot occur). The thresholds say nothing
//     there, so the rule holds the trim at SAFE, the one code that serves every lock point of the
//     runs best, rather than extrapolate; a bench that drives the rule directly sees SAFE there.
//   Every band 0..31, every dcnt 1..127 and every ecnt -128..127 is a legal input.
//
// Equations as the hardware forms them (all signed, 24 bits):
//   x  = (16 + p) x (K0 + band)                      12 bits unsigned: 31 x (K0 + 31) < 4096
//   d  = dcnt, e = ecnt                              8 bits two's complement
//   ea = |e|                                         0..128, 9 bits
//   s  = WX x x + WD x d + WE x e + WA x ea          24 bits signed (|S| < 2^23 by the
//                                                    constants' derivation)
//   trim = SAFE when p > P_MAX or bad, else #{j : s < THj};   bad = (d <= 0)
//   With PIPE (pll_ctrl_seq's instance) WX x x, the counts' terms, p > P_MAX and bad are
//   registered on clk_ref and the sum, the comparators and the code follow them: trim and bad lag
//   the inputs by one reference cycle. PIPE = 0 (the benches' instances): no state.
//
// Where the constants come from (scripts/trim_rule.py, which prints the lines between the
// markers below and, with --write, puts them there; every constant is the script's, none is set
// by hand). One command re-derives the rule on the present blocks: `make trim-rule` (the model
// bench at the five corners, one after another, then the script with --write on those runs).
// The values below are the script's on the gain step's counts (the comment between the markers
// names the runs); the derivation and what it leaves: design note on the loop-gain trim, its
// section on the gain step.
//   K0   the median over the runs and over the control voltages 0.3..1.5 V of the intercept over
//        the slope of 1 / f(b) fitted against b (the runs' tuning points), rounded to an integer.
//   WX, WD, WE, WA, TH   the weights of the score and its thresholds (the script's search from
//        least-squares fits of the loop gain and from a linear program that holds the rows
//        first, on every reading of the runs' lock points, the counts' quantisation and a 0.5 %
//        frequency tolerance included; the comment between the markers names the start kept).
//        A zero weight drops its term.
//   P_MAX the runs' largest N less 16; SAFE the code that serves every lock point best as one.
//
// Ports
//   band[4:0]  the band code the search found (or the held band), 0 fastest
//   p[3:0]     the divider setting, N = 16 + p (0..P_MAX by the rule, above it SAFE)
//   dcnt[7:0]  the gain step's count difference, cnt_pre - cnt_step (two's complement, saturated)
//   ecnt[7:0]  the band the loop runs, its count at VPRE less W_NEAR (two's complement,
//              saturated; pll_ctrl_seq)
//   trim[2:0]  the trim code, 0 (smallest R) .. 7 (largest R)
//   bad        a count that can't occur (dcnt <= 0): trim is SAFE
//
// Sizes: X 12 bits (31 x (K0 + 31) <= 2821 < 4096 for K0 <= 60); the score 24 bits signed; four
// products by constants (a constant of 0 or 1 costs nothing), seven 24-bit comparators, one
// 4-bit comparator and a 5 x 5 bit product; with PIPE, 50 flip-flops (two 24-bit terms, two flags).
module pll_ctrl_trim #(
    parameter bit PIPE = 1'b0  // 1: the score's two terms registered (pll_ctrl_seq), 0: no state
) (
    input  logic [4:0] band,
    input  logic [3:0] p,
    input  logic [7:0] dcnt,   // two's complement
    input  logic [7:0] ecnt,   // two's complement
    output logic [2:0] trim,
    output logic       bad,
    input  logic       clk_ref,  // PIPE only: the reference clock
    input  logic       rst_n     // PIPE only: asynchronous active-low reset
);
  // ---- constants: printed by scripts/trim_rule.py (begin)
  // derived by scripts/trim_rule.py (`make trim-rule`) from model bench runs (`signoff sim
  // signoff/metxpll.toml model --corner C`) at tt, ss_rc_low, ff_rc_high, ss_cold, ff_hot,
  // ss_cold_rc_low, ss_hot_rc_high, ff_cold_rc_low, ff_hot_rc_high, the blocks of commit 0def2f8
  // (pll_pfdcp mended at the slow corners), the four drift partners' runs on
  // build/trim/partners.toml: target crossover 2 MHz, aims 1.6..2.5 MHz at the search's lock
  // points and 1.4..2.9 MHz, 55 deg at every lock point; the weights the fit of the loop gain
  // with the search's items weighted 1, then a pattern search; P_MAX the runs' largest p, SAFE
  // the best single code over every reading
  localparam int K0 = 17;
  localparam int WX = 149, WD = 29992, WE = -105, WA = -1412;
  localparam int TH1 = -8388608, TH2 = 273009, TH3 = 277075, TH4 = 302842,
                 TH5 = 367568, TH6 = 415712, TH7 = 520480;
  localparam logic [3:0] P_MAX = 4'd6;
  localparam logic [2:0] SAFE = 3'd3;
  // ---- constants (end)

  localparam logic signed [23:0] C_WX = 24'(WX), C_WD = 24'(WD), C_WE = 24'(WE), C_WA = 24'(WA);
  localparam logic signed [23:0] C_TH1 = 24'(TH1), C_TH2 = 24'(TH2), C_TH3 = 24'(TH3),
                                 C_TH4 = 24'(TH4), C_TH5 = 24'(TH5), C_TH6 = 24'(TH6),
                                 C_TH7 = 24'(TH7);

  logic [11:0]        x;
  logic signed [7:0]  d, e;
  logic [8:0]         ea;
  logic signed [23:0] sx, sc, sx_q, sc_q, s;
  logic               over, over_q, bad_q;
  assign x    = 12'(5'd16 + 5'(p)) * 12'(7'(K0) + 7'(band));
  assign d    = dcnt;
  assign e    = ecnt;
  assign ea   = e[7] ? 9'(-$signed({e[7], e})) : {1'b0, e};
  assign sx   = C_WX * $signed({12'd0, x});
  assign sc   = C_WD * 24'(d) + C_WE * 24'(e) + C_WA * $signed({15'd0, ea});
  assign over = (p > P_MAX);

  // PIPE: the two terms and the flags registered, the sum and the comparators after them, so that
  // neither half of the path is the whole rule (the whole rule in one reference period missed the
  // flow's setup at the slow corner: design note on the gain step's counts). The code then follows
  // its inputs one reference cycle late; pll_ctrl_seq holds them two cycles or more before a release.
  // In reset the registered flag is bad (the counts' reset value, 0, is a count that can't occur).
  if (PIPE) begin : g_pipe
    always_ff @(posedge clk_ref or negedge rst_n) begin
      if (!rst_n) begin
        sx_q   <= '0;
        sc_q   <= '0;
        over_q <= 1'b0;
        bad_q  <= 1'b1;
      end else begin
        sx_q   <= sx;
        sc_q   <= sc;
        over_q <= over;
        bad_q  <= (d <= 8'sd0);
      end
    end
  end else begin : g_comb
    assign sx_q   = sx;
    assign sc_q   = sc;
    assign over_q = over;
    assign bad_q  = (d <= 8'sd0);
  end
  assign s   = sx_q + sc_q;
  assign bad = bad_q;

  always_comb begin
    trim = 3'd0;
    if (over_q || bad_q) begin
      trim = SAFE;                // an N the runs never had, or a count that can't occur
    end else begin
      if (s < C_TH1) trim = trim + 3'd1;
      if (s < C_TH2) trim = trim + 3'd1;
      if (s < C_TH3) trim = trim + 3'd1;
      if (s < C_TH4) trim = trim + 3'd1;
      if (s < C_TH5) trim = trim + 3'd1;
      if (s < C_TH6) trim = trim + 3'd1;
      if (s < C_TH7) trim = trim + 3'd1;
    end
  end
endmodule
