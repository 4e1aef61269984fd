// pll_ctrl_frac: the fractional-N and spread-spectrum logic of metxpll: the MASH 1-1 modulator
// (fb_clk domain), the DTC code paired with each feedback edge, the DTC gain calibration and the
// spread-spectrum triangle (clk_ref domain), and the crossings between the two clocks.
//
// What it does
//   Modulator (fb_clk, rising). Its input each feedback cycle j is x_j = N + F - s_j (N = 16 + p,
//   F = frac / 2^16, s_j >= 0 the spread-spectrum offset), held in 17 fractional bits: the word
//   X = X0 + d_j - d_{j-1}, X0 = (N << 17) + (F << 1) - S (formed in clk_ref), S the offset in 2^-17 and d the LSB dither, a
//   fixed-seed 16-bit LFSR's bit (x^16 + x^14 + x^13 + x^11 + 1, seed 0xACE1, period 65535), taken
//   as a first difference so that its sum telescopes: the dither moves no mean, and the modulator's
//   mean modulus over any window is N.F - mean(s) within (2 + 2^-16) / (window) exactly. The
//   word's integer part Nint = X >> 17 and fraction u = X mod 2^17 feed two 17-bit accumulators:
//       stage 1: r1_j + 2^17 c1_j = r1_{j-1} + u_j           (carry c1, residue r1)
//       stage 2: r2_j + 2^17 c2_j = r2_{j-1} + r1_j          (carry c2)
//       M_j = Nint_j + c1_j + c2_j - c2_{j-1}                (the modulus, to P4..P0)
//   so that e_k = sum_{j<=k} (M_j - x_j) = c2_k - r1_k / 2^17 lies in (-1, +1] (the interface's
//   phase error of feedback edge k, in oscillator periods; the dither's telescoped part, at most
//   2^-17 of a period, is left out of it). M lies in Nint - 1 .. Nint + 2: 14..24 over N = 16..22
//   with F < 1 and spread on (8..31 is the divider's range).
//   Pipeline (be exact: the reference edge that meets FB edge k carries code_k). pll_div's P
//   register takes the word about one oscillator period before each FB rising edge, so a word
//   launched after FB edge j sets the cycle from FB edge j + 1 to j + 2 (pll_div's header,
//   model/pll_div_model.sv). The accumulators run two steps ahead of the code register: before
//   FB edge k-2 they hold step k (r1_k, c1_k, c2_k, c2_{k-1}, Nint_k); at FB edge k-2 the modulus
//   register takes M_k (the length of the cycle from FB edge k-1 to k, which the divider's register
//   takes a period before FB edge k-1) and the code's first stage takes code_k from the same
//   step's state, with e_k's side of its running mean; at FB edge k-1 code_k moves on to the code
//   register, and the accumulators move on each edge. In lock FB edge k-1 comes 0.2..5 ns after
//   reference edge k-1 (FB aligns with DREF), so the clk_ref falling edge 10 ns after reference
//   edge k-1 takes code_k into dtc, which then holds it through reference edge k: DREF edge k is
//   delayed by code_k steps, and FB edge k, which lands on it, is the edge whose error e_k is.
//   (The logic bench's case frac_pair checks this with an ideal oscillator and an ideal divider
//   with the register's one cycle of latency.)
//   DTC code: a dithered first-order requantizer of v = g (e + 1): code_k = floor(v_k + rq_{k-1}
//   + u_k), rq_k = v_k + rq_{k-1} - code_k (the fraction carried, error feedback), u_k = 1/2 +
//   (32 x L - 240) / 1024 with L the modulator LFSR's bits 8..5 (0..15: a dither of +-240/1024 code
//   about a rounding's 1/2), then held within one step of v (when floor() lands more than one
//   step from v, the neighbour on v's side: rq takes the difference and stays in (-1, 1]),
//   saturated to 0..127 (rq cleared when it saturates). (The probe edges of the calibration add
//   +K to v and the edge after each -K: below; the one-step bound is then about v +- K.) v = G x E1 / 2^17
//   in 2^-10 of a code, G = 64 g (13 bits) and E1 = (e + 1) in 2^-11 of a period (13 bits, e's 17
//   fractional bits truncated to 11: at most 128 x 2^-11 = 0.06 code). The code's sum over any
//   run of W edges is v's within rq's range, (-1, 1], so its mean is v's within 2 / W (1/64 over
//   128 edges or more), and each code is within one step of its v (the third attempt at the
//   fractional rows: the dither was +-60/1024, and its codes at F = 1/4 ran a near-periodic
//   pattern whose error correlated with e and biased the calibration, g 6 % low at ss in the
//   model, which +-240/1024 breaks up; without the one-step bound the error's rare extremes,
//   up to 1 + 480/1024 steps, left single edges of DREF - FB outside the lock point's envelope):
//   at a near-integer word the error of round(v), a sawtooth of one step in time with e's slow
//   ramp (a spur), becomes a high-passed, dithered one (design note on the DTC code's rounding
//   spur). dtc is 0 in the integer mode, and round(g) (the code of e = 0) in the fractional mode
//   while pre is high (the preset, the search: FB is not locked to the reference then, and the
//   code register would be sampled out of step).
//   Calibration (clk_ref), a window from the release to 48 reference cycles after locked rises,
//   then g held (design note on the DTC gain calibration; the fractional rows' attempts, third).
//   EARLY (pll_dtc's sampler: FB before DREF - its offset) of reference edge k is stable from DREF
//   edge k + clk-to-q to DREF edge k + 1; the clk_ref falling edge after reference edge k samples
//   it together with the side of e_k against e's running mean (a first-order average over 32
//   edges, in 2^-11 of a period with 5 more bits) and the edge's probe flag, which dtc's register
//   holds beside code_k until that same edge.
//   Probes. The loop holds DREF - FB on average at the detector's static offset, and the sampler
//   decides at its own (dtc_early_offset): 5 to 67 ps apart in the model's corners, more than the
//   residual's spread at ss_cold and ff, where EARLY then never changed and g stopped 2.5 to 4 %
//   off (the third attempt's diagnosis). So, while the window is open, about a third of the
//   edges are probes (the modulator LFSR's bit 12, never two in a row): the code of a probe is
//   that of v + K and of the edge after it that of v - K (the requantizer carries the rest, the
//   mean code is unchanged: a doublet the loop hardly sees), and K (9 bits signed, 1/32 code,
//   +-7.97) is learnt on the probes alone, K -= 1/8 code (1/32 from the window's fine gear) when
//   a probe was early and += when it was late, so that the probes' DREF - FB straddles the
//   sampler's decision point.
//   Gain. Sign-sign on the probes alone, 48 reference cycles after the release (the loop's
//   acquisition before that gives no usable sign): each probe on one side of the mean is
//   compared with the last unused probe on the other side (an edge equal to the mean is not
//   compared), and both are then used; when their EARLYs differ, g moves up if the one below the
//   mean was the early one (too small a g leaves FB late when e is large), down if it was the
//   late one; when they agree, g stays. The step adapts: from 1 code per period, halved at each
//   reversal of the update's direction, doubled at every second update the same way after the
//   first (at most 2 codes; 1/64 at least); the fine gear, the window's last 16 cycles (cal_fine),
//   at most 1/8. At the window's end (cal_hold) g and K hold and the probes stop, so that DREF - FB
//   keeps the requantizer's spread alone: the lock point (the model bench's) does not wait for a
//   calibration in lock, and the doublets add nothing to the jitter after it. What it leaves: g
//   within 0 to 5 % of Tvco / step at the hold (model bench at the five corners, measured blocks:
//   the 50 to 80 probe comparisons of the window set that), and no tracking of a drift in lock (a
//   restart or a gain write opens a new window). r1 starts at 1/2 (reset, and in the integer
//   mode): at a near-integer word e then swings about its mean by about 1/2 from the start (the
//   second stage carries every other edge while r1 is near 1/2). g is held to G_MIN..G_MAX (8.0 ..
//   127.98 codes per period) and starts from the gain register's value (reset 28.0: near the
//   middle, in the log sense, of the 16..46 codes per period that N = 16..22 and the corners'
//   steps of 27 to 56 ps ask) at reset, at every restart and gain register write, and whenever the
//   fractional mode is off; a gain write or a restart (gain_load) also clears K and reopens the
//   window. With the override on, g is the register's value (held), no probes. The value in use
//   reads back (pll_ctrl_regs). Measured: the model bench (`signoff sim signoff/metxpll.toml model
//   --corner tt`, and `--corner ss,ff,ss_cold,ff_hot -j 1`, measured blocks) in the attempts note
//   of the fractional rows (third attempt), and the logic bench's fractional cases.
//   Spread spectrum (clk_ref). A triangle, down-spread only: the offset s rises from 0 (the top,
//   x = N.F) by a step D / H each reference cycle for H = 794 cycles, then falls back to 0 over
//   the next 794: one period 1588 cycles, 31.49 kHz. D = amp / 10000 x N.F (amp the register, in
//   0.01 %: 40..50, reset 45), formed as the step T = (amp x 541 x NF16) >> 16 in 2^-32 of a
//   modulus (541 = round(2^32 / (10000 x 794)), 0.009 % high; NF16 = N.F in 2^-16), a product
//   formed serially, one bit of NF16 a reference cycle, and formed again every 21 cycles; the step
//   is accumulated exactly, so the offset comes back to 0 at every top. It runs while locked in the fractional mode with spread on, holds its
//   value while not locked, and is 0 with spread or the fractional mode off and under the preset.
//
// Clock-domain crossings (each in flow/pll_ctrl.sdc)
//   1 clk_ref -> fb_clk: the modulator's input less its dither, X0 = (N << 17) + (F << 1) - S (N
//     alone in integer mode), g, the probe offset K and the three mode bits (window open, frac
//     on, dither on) are launched from one 47-bit register L on clk_ref's FALLING edge, and L changes only every
//     second reference cycle (phase toggles each falling edge): each word is stable for 40 ns. The
//     fb_clk domain samples L into s1 at each FB edge and takes s1 as its word W only when L still
//     equals s1 at the next FB edge: a sample that caught L changing differs from the settled L and
//     is dropped, and no mixed word is ever used, with FB asynchronous (search, acquisition) or in
//     lock (FB 0.2..5 ns after clk_ref's rise: 5..9.8 ns after the launch, synchronous then).
//   2 fb_clk -> clk_ref: the code register and sign(e) into dtc's register on clk_ref's FALLING
//     edge, 5..9.8 ns after the FB edge that wrote them in lock; used only with pre low in the
//     fractional mode (the loop released, FB following the reference).
//   3 pll_dtc -> clk_ref: early sampled on clk_ref's falling edge into early_q (EARLY is stable
//     from DREF + clk-to-q, DREF 0.2..5 ns after REF, to the next DREF).
//   4 rst_n -> fb_clk: its own two-flop reset synchroniser (asynchronous assert, release after two
//     FB edges), as pll_ctrl_fbcount's.
//   p (M) leaves from the fb_clk modulus register (FB rise + clk-to-q); the divider's P register
//   takes it about one oscillator period before the next FB rise (pll_div's header).
//
// Ports
//   clk_ref, rst_n   reference clock, asynchronous active-low reset
//   fb_clk           pll_core's FB (pll_div's output)
//   p_int[3:0]       the N register's p (0..6), N = 16 + p
//   frac[15:0]       F in 2^-16 (registers 8 and 9)
//   frac_on          fractional mode (register 10 bit 0); off: M = 16 + p, dtc = 0
//   spread_on        spread spectrum (register 10 bit 1)
//   dither_on        the modulator's LSB dither (register 10 bit 2)
//   gain_ovr_en      the DTC gain override (register 10 bit 3): g held at gain_reg
//   gain_reg[12:0]   G = 64 g: the calibration's start value, and the override (registers 11, 12)
//   gain_load        one-cycle pulse: g restarts from gain_reg (a gain write, a restart)
//   ssc_amp[7:0]     spread amplitude in 0.01 % of N.F (register 13, 40..50)
//   locked, pre      from the lock detector and the sequencer (clk_ref)
//   track            the sequencer in TRACK (released from the preset, the loop running; clk_ref)
//   early            pll_dtc's EARLY
//   p_out[4:0]       the modulus M to P4..P0 (fb_clk register)
//   dtc[6:0]         the DTC code to D6..D0 (clk_ref falling-edge register)
//   gain_use[12:0]   G in use (to the registers' read-back)
//   cal_run, cal_fine  the calibration runs / is in its window's fine gear (status)
//
// Sizes
//   Accumulators 17 bits: F's 16 and the dither's LSB below them. X0 and X 22 bits, unsigned (N
//   up to 22 plus F and the dither, less S: 22.999 x 2^17 < 2^22; at least 16 x 2^17 - S - 1 > 0).
//   S 14 bits: 0.50 % of 22.999 in 2^-17 is 15073 < 16384. Nint 5 bits, M 5 bits (8..31). G 13
//   bits, 6 fractional: 1/64 code per period, which moves a code by at most 2/64 at e = +1. v 19
//   bits (2^-10 of a code, up to 511), the carried fraction rq 12 bits signed, the requantizer's sum
//   21 bits signed; e's running mean 18 bits (32 x (e + 1) in 2^-11). The
//   spread step T 20 bits (amp 6 bits, at most 50, x 541 x NF16 21 bits >> 16 < 2^20), its serial
//   product 36 bits, the offset accumulator 30 bits (794 T < 2^30), its count 10 bits. L, s1 and W
//   47 bits each: 22 (X0) + 13 (G) + 9 (K) + 3 (mode bits). K 9 bits signed (1/32 code), koff in
//   2^-10 code 21 bits signed; the requantizer's sum with it stays within 21 bits (v + rq + K
//   under 2^19 + 2^13).
module pll_ctrl_frac (
    input  logic        clk_ref,
    input  logic        rst_n,
    input  logic        fb_clk,
    input  logic [3:0]  p_int,
    input  logic [15:0] frac,
    input  logic        frac_on,
    input  logic        spread_on,
    input  logic        dither_on,
    input  logic        gain_ovr_en,
    input  logic [12:0] gain_reg,
    input  logic        gain_load,
    input  logic [7:0]  ssc_amp,
    input  logic        locked,
    input  logic        pre,
    input  logic        track,
    input  logic        early,
    output logic [4:0]  p_out,
    output logic [6:0]  dtc,
    output logic [12:0] gain_use,
    output logic        cal_run,
    output logic        cal_fine
);
  localparam int           H        = 794;       // half period of the triangle, reference cycles
  localparam logic [9:0]   SG_START = 10'd64;    // g's first step, 1 code per period (in 1/64)
  localparam logic [9:0]   SG_ACQ   = 10'd128;   // its largest before the fine gear, 2
  localparam logic [9:0]   SG_LOCK  = 10'd8;     // its largest in the fine gear, 1/8
  localparam logic [6:0]   SK_ACQ   = 7'd4;      // the probe offset's step before the fine gear, 1/8 code (in 1/32)
  localparam logic [6:0]   SK_LOCK  = 7'd1;      // in the fine gear, 1/32
  localparam int           HOLD_AFTER = 48;      // reference cycles of the window after locked rises (and g moves)
  localparam int           FINE_AT  = 32;        // of them, the first in the fine gear (cal_fine)
  localparam int           CAL_WAIT = 48;        // reference cycles from the release before g moves
  localparam logic [12:0]  G_MIN    = 13'd512;   // 8.0 codes per period
  localparam logic [12:0]  G_MAX    = 13'd8191;  // 127.98
  localparam logic [12:0]  G_RST    = 13'd1792;  // 28.0: the reset value (the register's)
  localparam logic signed [8:0] K_MAX = 9'sd255; // +-7.97 codes
  localparam int           LW       = 47;        // the launched word

  // ================================================================ clk_ref domain
  // ---- spread spectrum: the step, the triangle, the offset
  logic [20:0] nf16;
  logic [19:0] ssc_step;
  logic [29:0] ssc_acc;
  logic [9:0]  ssc_cnt;
  logic        ssc_up;      // 1: the offset falls back towards the top
  logic [14:0] amp541;      // amp x 541 (amp <= 50: 27050)
  logic [35:0] mul_acc;     // the serial product amp541 x nf16, from nf16's top bit down
  logic [4:0]  mul_bit;
  logic [35:0] mul_next;

  assign nf16     = {5'd16 + {1'b0, p_int}, frac};     // N.F in 2^-16
  assign amp541   = (15'(ssc_amp[5:0]) << 9) + (15'(ssc_amp[5:0]) << 4) + (15'(ssc_amp[5:0]) << 3)
                  + (15'(ssc_amp[5:0]) << 2) + 15'(ssc_amp[5:0]);
  assign mul_next = (mul_acc << 1) + (nf16[mul_bit] ? 36'(amp541) : 36'd0);

  always_ff @(posedge clk_ref or negedge rst_n) begin
    if (!rst_n) begin
      ssc_step <= '0;
      ssc_acc  <= '0;
      ssc_cnt  <= '0;
      ssc_up   <= 1'b0;
      mul_acc  <= '0;
      mul_bit  <= 5'd20;
    end else begin
      // T = (amp x 541 x NF16) >> 16, one bit of NF16 a cycle (21 cycles), then again
      if (mul_bit == 5'd0) begin
        ssc_step <= mul_next[35:16];
        mul_acc  <= '0;
        mul_bit  <= 5'd20;
      end else begin
        mul_acc  <= mul_next;
        mul_bit  <= mul_bit - 1'b1;
      end
      if (!frac_on || !spread_on || pre) begin
        ssc_acc <= '0;
        ssc_cnt <= '0;
        ssc_up  <= 1'b0;
      end else if (locked) begin
        ssc_acc <= ssc_up ? ssc_acc - 30'(ssc_step) : ssc_acc + 30'(ssc_step);
        if (ssc_cnt == 10'(H - 1)) begin
          ssc_cnt <= '0;
          ssc_up  <= !ssc_up;
        end else begin
          ssc_cnt <= ssc_cnt + 1'b1;
        end
      end
    end
  end

  // ---- calibration of g (sign-sign LMS)
  logic [12:0] g_cal;
  logic [9:0]  sg, sg_nx, sg_max;   // g's step (1/64 code per period), adapted (below)
  logic [6:0]  sk_nx;               // the probe offset's step (1/32 code)
  logic        g_last, g_seen;
  logic [1:0]  g_run;               // updates in a row the same way, less one (to 3)
  logic [5:0]  wait_cnt;            // reference cycles since the release, to CAL_WAIT
  logic        g_on;
  logic [6:0]  hold_cnt;    // reference cycles locked with g moving, to HOLD_AFTER
  logic        cal_hold;    // the calibration's window is over: g and the offset held, no probes
  logic        cal_on;
  logic        early_q, pair_sgn, pair_act, sgn_q, act_q, big_q, pair_big, prb_q, pair_prb;
  logic signed [8:0] k_off;  // the probe edges' code offset, in 1/32 code (learnt: EARLY half the time)
  logic signed [9:0] k_up, k_dn;
  logic        pos_early, neg_early, pos_ok, neg_ok;   // the last unused edge of each side: EARLY
  logic        upd, up, pair_use;
  logic [13:0] g_up, g_dn;

  assign cal_run  = frac_on && track && !pre && !gain_ovr_en;
  assign cal_fine = hold_cnt >= 7'(FINE_AT);
  assign cal_hold = hold_cnt == 7'(HOLD_AFTER);
  assign cal_on   = cal_run && !cal_hold;
  assign g_on     = wait_cnt == 6'(CAL_WAIT);
  // the steps adapt: halved at each reversal of their update's direction, doubled after three
  // updates the same way, within 1 LSB .. their gear's largest (acquisition until locked, then lock)
  assign sg_max   = cal_fine ? SG_LOCK : SG_ACQ;
  assign sk_nx    = cal_fine ? SK_LOCK : SK_ACQ;
  always_comb begin
    if (g_seen && up != g_last) sg_nx = (sg > 10'd1) ? (sg >> 1) : 10'd1;
    else if (g_seen && g_run == 2'd3) sg_nx = ((sg << 1) > sg_max) ? sg_max : (sg << 1);
    else                        sg_nx = (sg > sg_max) ? sg_max : sg;
  end
  assign g_up     = {1'b0, g_cal} + {4'd0, sg_nx};
  assign g_dn     = {1'b0, g_cal} - {4'd0, sg_nx};
  assign gain_use = gain_ovr_en ? gain_reg : g_cal;
  assign pair_use = pair_act && pair_big && pair_prb;   // a probe edge on one side of the mean
  // (sgn: above e's running mean; big: above or below it, not equal)
  // an update when this edge's EARLY differs from that of the last unused edge of the other side:
  // up when the edge with e < 0 was early (and so the one with e > 0 late), down the other way
  assign upd = cal_on && g_on && pair_use && (pair_sgn ? (neg_ok && neg_early != early_q)
                                                            : (pos_ok && pos_early != early_q));
  assign up  = pair_sgn ? !early_q : early_q;
  // the probe offset: down when the probe edge was early (its DREF late against the sampler's
  // threshold), up when it was late; so that the probes' offsets straddle the threshold
  assign k_up = 10'(k_off) + $signed({3'd0, sk_nx});
  assign k_dn = 10'(k_off) - $signed({3'd0, sk_nx});

  always_ff @(posedge clk_ref or negedge rst_n) begin
    if (!rst_n) begin
      g_cal     <= G_RST;
      k_off     <= '0;
      sg        <= SG_START;
      hold_cnt  <= '0;
      wait_cnt  <= '0;
      g_last    <= 1'b0;
      g_run     <= '0;
      g_seen    <= 1'b0;
      pos_early <= 1'b0;
      neg_early <= 1'b0;
      pos_ok    <= 1'b0;
      neg_ok    <= 1'b0;
    end else begin
      if (gain_load || !frac_on || !cal_run) hold_cnt <= '0;
      else if (locked && g_on && !cal_hold) hold_cnt <= hold_cnt + 1'b1;
      if (gain_load || !frac_on || !cal_run) wait_cnt <= '0;
      else if (!g_on) wait_cnt <= wait_cnt + 1'b1;
      if (gain_load || !frac_on || !cal_run) begin
        sg     <= SG_START;
        g_seen <= 1'b0;
        g_run  <= '0;
      end else begin
        if (upd) begin
          sg     <= sg_nx;
          g_run  <= (g_seen && up == g_last && g_run != 2'd3) ? g_run + 1'b1 : 2'd0;
          g_last <= up;
          g_seen <= 1'b1;
        end else if (sg > sg_max) sg <= sg_max;
      end
      // each edge is compared once: with the last unused edge of the other side of the mean, or
      // kept as the one its side's next partner meets
      if (gain_load || !frac_on || !cal_run) begin
        pos_ok <= 1'b0;
        neg_ok <= 1'b0;
      end else if (pair_use) begin
        if (pair_sgn) begin
          if (neg_ok) neg_ok <= 1'b0;
          else begin pos_early <= early_q; pos_ok <= 1'b1; end
        end else begin
          if (pos_ok) pos_ok <= 1'b0;
          else begin neg_early <= early_q; neg_ok <= 1'b1; end
        end
      end
      if (gain_load || !frac_on) begin
        k_off <= '0;
      end else if (cal_on && pair_act && pair_prb) begin
        if (early_q) k_off <= (k_dn < -10'sd255) ? -K_MAX : 9'(k_dn);
        else         k_off <= (k_up >  10'sd255) ?  K_MAX : 9'(k_up);
      end
      if (gain_load || !frac_on) begin
        g_cal <= gain_reg;
      end else if (upd) begin
        if (up) g_cal <= (g_up > {1'b0, G_MAX}) ? G_MAX : g_up[12:0];
        else    g_cal <= (g_dn[13] || g_dn[12:0] < G_MIN) ? G_MIN : g_dn[12:0];
      end
    end
  end

  // ---- falling edge: the launch to the modulator, dtc, and EARLY's sample
  logic [LW-1:0] launch;
  logic [21:0]   xbase;      // the modulator's input less the dither: N.F - s in 2^-17

  // integer mode: N alone (F and the offset are the fractional mode's)
  assign xbase = {5'd16 + {1'b0, p_int}, 17'd0}
               + (frac_on ? {5'd0, frac, 1'b0} - {8'd0, ssc_acc[28:15]} : 22'd0);
  logic          phase;
  logic [6:0]    code_fb, code_pf;    // fb_clk domain (below)
  logic          sgn_pf, big_pf, prb_pf;
  logic          sgn_fb, big_fb, prb_fb;
  logic [6:0]    code_mid;
  logic [13:0]   g_round;
  logic          dtc_act;

  assign g_round  = {1'b0, gain_use} + 14'd32;
  assign code_mid = (g_round[13:6] > 8'd127) ? 7'd127 : g_round[12:6];
  assign dtc_act  = frac_on && !pre;

  always_ff @(negedge clk_ref or negedge rst_n) begin
    if (!rst_n) begin
      launch   <= {5'd20, 17'd0, G_RST, 9'd0, 1'b0, 1'b0, 1'b1};
      phase    <= 1'b0;
      dtc      <= '0;
      sgn_q    <= 1'b0;
      act_q    <= 1'b0;
      early_q  <= 1'b0;
      pair_sgn <= 1'b0;
      pair_act <= 1'b0;
      big_q    <= 1'b0;
      pair_big <= 1'b0;
      prb_q    <= 1'b0;
      pair_prb <= 1'b0;
    end else begin
      phase <= !phase;
      if (phase)
        launch <= {xbase, gain_use, k_off, cal_on, frac_on, dither_on};
      // EARLY of the reference edge just past, with the sign of the error its code carried
      early_q  <= early;
      pair_sgn <= sgn_q;
      pair_act <= act_q;
      pair_big <= big_q;
      pair_prb <= prb_q;
      // the code for the next reference edge
      dtc   <= dtc_act ? code_fb : (frac_on ? code_mid : 7'd0);
      sgn_q <= dtc_act && sgn_fb;
      big_q <= dtc_act && big_fb;
      prb_q <= dtc_act && prb_fb;
      act_q <= dtc_act;
    end
  end

  // ================================================================ fb_clk domain
  logic          rst_fb_q1, rst_fb_n;
  logic [LW-1:0] s1, w;
  logic [21:0]   w_x;
  logic [12:0]   w_g;
  logic signed [8:0] w_k;
  logic          w_cal, w_frac, w_dith;

  assign {w_x, w_g, w_k, w_cal, w_frac, w_dith} = w;

  always_ff @(posedge fb_clk or negedge rst_n) begin
    if (!rst_n) begin
      rst_fb_q1 <= 1'b0;
      rst_fb_n  <= 1'b0;
    end else begin
      rst_fb_q1 <= 1'b1;
      rst_fb_n  <= rst_fb_q1;
    end
  end

  // ---- the launched word, taken when two samples agree
  always_ff @(posedge fb_clk or negedge rst_fb_n) begin
    if (!rst_fb_n) begin
      s1 <= {5'd20, 17'd0, G_RST, 9'd0, 1'b0, 1'b0, 1'b1};
      w  <= {5'd20, 17'd0, G_RST, 9'd0, 1'b0, 1'b0, 1'b1};
    end else begin
      s1 <= launch;
      if (launch == s1) w <= s1;
    end
  end

  // ---- the modulator
  logic [15:0] lfsr;
  logic        d_prev;
  logic [21:0] xw;
  logic [4:0]  nint, nint_r;
  logic [16:0] u, r1, r2, r1n, r2n;
  logic        c1, c2, c2p, c1n, c2n;
  logic [17:0] sum1, sum2;
  logic [1:0]  ddith;     // d_j - d_{j-1} + 1: 0, 1 or 2

  assign ddith = w_dith ? (2'(lfsr[0]) + 2'd1 - 2'(d_prev)) : 2'd1;
  assign xw    = w_x + 22'(ddith) - 22'd1;
  assign nint  = xw[21:17];
  assign u     = xw[16:0];
  assign sum1  = {1'b0, r1} + {1'b0, u};
  assign r1n   = sum1[16:0];
  assign c1n   = sum1[17];
  assign sum2  = {1'b0, r2} + {1'b0, r1n};
  assign r2n   = sum2[16:0];
  assign c2n   = sum2[17];

  // ---- the code of the step the accumulators hold: v = g (e + 1), e = c2 - r1 / 2^17, through
  // the dithered first-order requantizer: code = floor(v + rq + u), rq the fraction carried
  logic [18:0] e1_17;   // (e + 1) in 2^-17: c2 x 2^17 + 2^17 - r1, 1 .. 2^18
  logic [12:0] e1_11;
  logic [25:0] gprod;
  logic [18:0] v10;     // v in 2^-10 of a code
  logic signed [20:0] qy, qs;
  logic signed [10:0] qu;
  logic signed [11:0] rq;
  logic [6:0]  code_new;
  logic signed [11:0] rq_new;
  logic signed [20:0] vt, errq;     // the code's target v (+- K), and floor()'s error from it
  logic [6:0]  cf, cc;
  logic [17:0] emean;   // e's running mean, (e + 1) in 2^-11 with 5 more bits
  logic [12:0] emean_i;
  logic        above, below;
  logic        prb_new, prb_last;   // this step a probe; the last step was one (its compensation)
  logic signed [20:0] koff10;       // the offset this step adds to v, 2^-10 code

  assign e1_17   = {1'b0, c2, 17'd0} + 19'h20000 - {2'b00, r1};
  assign e1_11   = e1_17[18:6];
  assign gprod   = 26'(w_g) * 26'(e1_11);
  assign v10     = gprod[25:7];
  assign qu      = 11'sd272 + $signed({7'd0, lfsr[8:5]}) * 11'sd32;    // 1/2 + (-240..+240) / 1024
  // a probe edge (a quarter of the edges, never two in a row): v + K; the edge after it: v - K
  assign prb_new = w_cal && lfsr[12] && !prb_last;
  assign koff10  = prb_new ? (21'(w_k) <<< 5) : (prb_last ? -(21'(w_k) <<< 5) : 21'sd0);
  assign qy      = $signed({2'b00, v10}) + rq + koff10;                // v + rq (+- K)
  assign qs      = qy + qu;
  assign vt = $signed({2'b00, v10}) + koff10;
  always_comb begin
    cf = 7'd0; errq = 21'sd0; cc = 7'd0;
    if (qs[20]) begin                      // below 0: code 0, nothing carried
      code_new = 7'd0;
      rq_new   = 12'sd0;
    end else if (qs[19:10] > 10'd127) begin // over 127: saturated, nothing carried
      code_new = 7'd127;
      rq_new   = 12'sd0;
    end else begin
      // the code within one step of its target v (+- K): the other neighbour when floor() is
      // further (the carried fraction takes the difference)
      cf = qs[16:10];
      errq = $signed({4'd0, cf, 10'd0}) - vt;
      if (errq > 21'sd1024 && cf != 7'd0) cc = cf - 1'b1;
      else if (errq < -21'sd1024 && cf != 7'd127) cc = cf + 1'b1;
      else cc = cf;
      code_new = cc;
      rq_new   = 12'(qy - $signed({4'd0, cc, 10'd0}));
    end
  end
  // the side of e's running mean (time constant 32 edges): the calibration's comparison
  assign emean_i = emean[17:5];
  assign above   = e1_11 > emean_i;
  assign below   = e1_11 < emean_i;

  always_ff @(posedge fb_clk or negedge rst_fb_n) begin
    if (!rst_fb_n) begin
      lfsr    <= 16'hACE1;
      d_prev  <= 1'b0;
      r1      <= 17'h10000;   // 1/2: e swings about 0 from the start (calibration)
      r2      <= '0;
      c1      <= 1'b0;
      c2      <= 1'b0;
      c2p     <= 1'b0;
      nint_r  <= 5'd20;
      p_out   <= 5'd20;
      code_fb <= '0;
      sgn_fb  <= 1'b0;
      big_fb  <= 1'b0;
      prb_fb  <= 1'b0;
      code_pf <= '0;
      sgn_pf  <= 1'b0;
      big_pf  <= 1'b0;
      prb_pf  <= 1'b0;
      prb_last <= 1'b0;
      rq      <= '0;
      emean   <= {13'd2048, 5'd0};
    end else if (!w_frac) begin
      // integer mode: M = 16 + p, the accumulators cleared
      lfsr    <= 16'hACE1;
      d_prev  <= 1'b0;
      r1      <= 17'h10000;   // 1/2: e swings about 0 from the start (calibration)
      r2      <= '0;
      c1      <= 1'b0;
      c2      <= 1'b0;
      c2p     <= 1'b0;
      nint_r  <= w_x[21:17];
      p_out   <= w_x[21:17];
      code_fb <= '0;
      sgn_fb  <= 1'b0;
      big_fb  <= 1'b0;
      prb_fb  <= 1'b0;
      code_pf <= '0;
      sgn_pf  <= 1'b0;
      big_pf  <= 1'b0;
      prb_pf  <= 1'b0;
      prb_last <= 1'b0;
      rq      <= '0;
      emean   <= {13'd2048, 5'd0};
    end else begin
      // at FB edge k - 2: the modulus of the step held (M_k, the cycle from FB edge k - 1 to k:
      // the divider's register takes it a period before FB edge k - 1) and its code into the
      // code's first stage; at FB edge k - 1 that code moves on to code_fb (to dtc at the next
      // clk_ref fall); then the next step (k + 1)
      p_out   <= nint_r + {4'd0, c1} + {4'd0, c2} - {4'd0, c2p};
      code_pf <= code_new;
      rq      <= rq_new;
      sgn_pf  <= above;                    // e above its running mean
      big_pf  <= above || below;           // on either side of it (not equal)
      prb_pf  <= prb_new;
      prb_last <= prb_new;
      emean   <= emean + 18'(e1_11) - 18'(emean_i);
      code_fb <= code_pf;
      sgn_fb  <= sgn_pf;
      big_fb  <= big_pf;
      prb_fb  <= prb_pf;
      lfsr    <= {lfsr[14:0], lfsr[15] ^ lfsr[13] ^ lfsr[12] ^ lfsr[10]};
      d_prev  <= w_dith ? lfsr[0] : 1'b0;
      r1      <= r1n;
      r2      <= r2n;
      c1      <= c1n;
      c2p     <= c2;
      c2      <= c2n;
      nint_r  <= nint;
    end
  end
endmodule
