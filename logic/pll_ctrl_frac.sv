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
//   (8 x L - 60) / 1024 with L the modulator LFSR's bits 8..5 (0..15: a dither of +-60/1024 code
//   about a rounding's 1/2), saturated to 0..127 (rq cleared when it saturates). v = G x E1 / 2^17
//   in 2^-10 of a code, G = 64 g (13 bits) and E1 = (e + 1) in 2^-11 of a period (13 bits, e's 17
//   fractional bits truncated to 11: at most 128 x 2^-11 = 0.06 code). The code's sum over any
//   run of W edges is v's within rq's range, (-1/2 - 60/1024, 1/2 + 60/1024], so its mean is v's
//   within 1.12 / W (1/64 over 72 edges or more), and each code is within 1 + 120/1024 of its v:
//   at a near-integer word the error of round(v), a sawtooth of one step in time with e's slow
//   ramp (a spur), becomes a high-passed, dithered one (design note on the DTC code's rounding
//   spur). dtc is 0 in the integer mode, and round(g) (the code of e = 0) in the fractional mode
//   while pre is high (the preset, the search: FB is not locked to the reference then, and the
//   code register would be sampled out of step).
//   Calibration (clk_ref). EARLY (pll_dtc's sampler: FB before DREF) of reference edge k is stable
//   from DREF edge k + clk-to-q to DREF edge k + 1; the clk_ref falling edge after reference edge
//   k samples it together with the side of e_k against e's running mean (a first-order average
//   over 32 edges, in 2^-11 of a period with 5 more bits), which dtc's register holds beside code_k
//   until that same edge. Sign-sign LMS on the next rising edge, in the sequencer's TRACK (from
//   the release of the preset) in the fractional mode with the override off: g += mu (EARLY ? -1 :
//   +1) sign(e_k - mean e) (too small a g leaves FB late when e is large), as a comparison of two
//   edges on either side of the mean: each edge above (below) it is compared with the last unused
//   edge below (above) it, and both are then used; an edge with no unused partner waits for one.
//   When their EARLYs differ, g moves up if the edge below the mean was the early one, down if it
//   was the late one; when they agree, g stays. Against the mean, not 0: at a near-integer word
//   e stays in (-0.16, 0] but at the second stage's carries (e near +1), and every edge is on one
//   side or the other of the mean (an edge equal to it is not compared), so g learns at every
//   word (the carries against the edges between them). The loop holds FB - DREF on average at the
//   detector's static offset (tens of ps, pll_pfdcp), which the sampler sees as one sign whatever
//   e's is once the residual spread falls under it: the update on each edge alone would drift g by
//   that offset's sign and the share of e above the mean; two edges on opposite sides that agree
//   carry no sign of the error, and the comparison stands still there. What it leaves: g stops
//   where the residual no longer straddles the offset, about offset / (Tvco x the spread of e).
//   A gear: mu = MU_COARSE = 1 code per period for the first CAL_COARSE = 128 reference cycles
//   from the release, then MU_FAST = 1/4 to the rise of locked (the loop is within tens of ps of
//   phase lock about 1 us after the release, and locked rises about 5.2 us after it), MU_FINE =
//   1/32 while locked. The first stage's residue r1 starts at 1/2 (reset, and in the integer
//   mode): at a near-integer word e then swings about its mean by about 1/2 from the start (the
//   second stage carries every other edge while r1 is near 1/2), where from r1 = 0 it stays in
//   (-0.16, 0] but for rare carries and g hardly moves (28.8 against 40.0 in 60 us, logic bench's
//   frac_cal_lsb, model at tt, estimated DTC table). g is held to G_MIN..G_MAX (8.0 .. 127.98 codes per period)
//   and starts from the gain register's value (reset 28.0: near the middle, in the log sense, of
//   the 16..46 codes per period that N = 16..22 and the corners' steps of 27 to 56 ps ask) at
//   reset, at every restart and gain register write, and whenever the fractional mode is off. With
//   the override on, g is the register's value (held). The value in use reads back
//   (pll_ctrl_regs). Measured (logic bench, `signoff sim signoff/metxpll.toml logic --corner tt`,
//   model at tt with the DTC tables of pll_dtc's header): see the logic bench's fractional cases
//   and the design note on the DTC gain calibration.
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
//     alone in integer mode), g and the two mode bits (frac on, dither on) are launched from one
//     37-bit register L on clk_ref's FALLING edge, and L changes only every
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
//   cal_run, cal_fine  the calibration runs / is in its fine step (status)
//
// Sizes
//   Accumulators 17 bits: F's 16 and the dither's LSB below them. X0 and X 22 bits, unsigned (N
//   up to 22 plus F and the dither, less S: 22.999 x 2^17 < 2^22; at least 16 x 2^17 - S - 1 > 0).
//   S 14 bits: 0.50 % of 22.999 in 2^-17 is 15073 < 16384. Nint 5 bits, M 5 bits (8..31). G 13
//   bits, 6 fractional: 1/64 code per period, which moves a code by at most 2/64 at e = +1. v 19
//   bits (2^-10 of a code, up to 511), the carried fraction rq 11 bits signed, the requantizer's sum
//   21 bits signed; e's running mean 18 bits (32 x (e + 1) in 2^-11). The
//   spread step T 20 bits (amp 6 bits, at most 50, x 541 x NF16 21 bits >> 16 < 2^20), its serial
//   product 36 bits, the offset accumulator 30 bits (794 T < 2^30), its count 10 bits. L, s1 and W
//   37 bits each: 22 (X0) + 13 (G) + 2 (mode bits).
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
  localparam logic [12:0]  MU_COARSE = 13'd64;   // 1 code per period (the release's first CAL_COARSE cycles)
  localparam int           CAL_COARSE = 128;
  localparam logic [12:0]  MU_FAST  = 13'd16;    // 1/4 code per period (then to the rise of locked)
  localparam logic [12:0]  MU_FINE  = 13'd2;     // 1/32 (once locked)
  localparam logic [12:0]  G_MIN    = 13'd512;   // 8.0 codes per period
  localparam logic [12:0]  G_MAX    = 13'd8191;  // 127.98
  localparam logic [12:0]  G_RST    = 13'd1792;  // 28.0: the reset value (the register's)
  localparam int           LW       = 37;        // the launched word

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
  logic [7:0]  cal_cnt;     // reference cycles of the calibration since the release, to 128
  logic        early_q, pair_sgn, pair_act, sgn_q, act_q, big_q, pair_big;
  logic        pos_early, neg_early, pos_ok, neg_ok;   // the last unused edge of each side: EARLY
  logic        upd, up;
  logic [12:0] mu;
  logic [13:0] g_up, g_dn;

  assign cal_run  = frac_on && track && !pre && !gain_ovr_en;
  assign cal_fine = locked;
  assign mu       = cal_fine ? MU_FINE : (cal_cnt[7] ? MU_FAST : MU_COARSE);
  assign g_up     = {1'b0, g_cal} + {1'b0, mu};
  assign g_dn     = {1'b0, g_cal} - {1'b0, mu};
  assign gain_use = gain_ovr_en ? gain_reg : g_cal;
  // (sgn: above e's running mean; big: above or below it, not equal)
  // an update when this edge's EARLY differs from that of the last unused edge of the other side:
  // up when the edge with e < 0 was early (and so the one with e > 0 late), down the other way
  assign upd = cal_run && pair_act && pair_big && (pair_sgn ? (neg_ok && neg_early != early_q)
                                                            : (pos_ok && pos_early != early_q));
  assign up  = pair_sgn ? !early_q : early_q;

  always_ff @(posedge clk_ref or negedge rst_n) begin
    if (!rst_n) begin
      g_cal     <= G_RST;
      cal_cnt   <= '0;
      pos_early <= 1'b0;
      neg_early <= 1'b0;
      pos_ok    <= 1'b0;
      neg_ok    <= 1'b0;
    end else begin
      if (!cal_run) cal_cnt <= '0;
      else if (!cal_cnt[7]) cal_cnt <= cal_cnt + 1'b1;
      // each edge is compared once: with the last unused edge of the other side of the mean, or
      // kept as the one its side's next partner meets
      if (gain_load || !frac_on || !cal_run) begin
        pos_ok <= 1'b0;
        neg_ok <= 1'b0;
      end else if (pair_act && pair_big) begin
        if (pair_sgn) begin
          if (neg_ok) neg_ok <= 1'b0;
          else begin pos_early <= early_q; pos_ok <= 1'b1; end
        end else begin
          if (pos_ok) pos_ok <= 1'b0;
          else begin neg_early <= early_q; neg_ok <= 1'b1; end
        end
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
  logic          sgn_pf, big_pf;
  logic          sgn_fb, big_fb;
  logic [6:0]    code_mid;
  logic [13:0]   g_round;
  logic          dtc_act;

  assign g_round  = {1'b0, gain_use} + 14'd32;
  assign code_mid = (g_round[13:6] > 8'd127) ? 7'd127 : g_round[12:6];
  assign dtc_act  = frac_on && !pre;

  always_ff @(negedge clk_ref or negedge rst_n) begin
    if (!rst_n) begin
      launch   <= {5'd20, 17'd0, G_RST, 1'b0, 1'b1};
      phase    <= 1'b0;
      dtc      <= '0;
      sgn_q    <= 1'b0;
      act_q    <= 1'b0;
      early_q  <= 1'b0;
      pair_sgn <= 1'b0;
      pair_act <= 1'b0;
      big_q    <= 1'b0;
      pair_big <= 1'b0;
    end else begin
      phase <= !phase;
      if (phase)
        launch <= {xbase, gain_use, frac_on, dither_on};
      // EARLY of the reference edge just past, with the sign of the error its code carried
      early_q  <= early;
      pair_sgn <= sgn_q;
      pair_act <= act_q;
      pair_big <= big_q;
      // the code for the next reference edge
      dtc   <= dtc_act ? code_fb : (frac_on ? code_mid : 7'd0);
      sgn_q <= dtc_act && sgn_fb;
      big_q <= dtc_act && big_fb;
      act_q <= dtc_act;
    end
  end

  // ================================================================ fb_clk domain
  logic          rst_fb_q1, rst_fb_n;
  logic [LW-1:0] s1, w;
  logic [21:0]   w_x;
  logic [12:0]   w_g;
  logic          w_frac, w_dith;

  assign {w_x, w_g, w_frac, w_dith} = w;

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
      s1 <= {5'd20, 17'd0, G_RST, 1'b0, 1'b1};
      w  <= {5'd20, 17'd0, G_RST, 1'b0, 1'b1};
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
  logic signed [10:0] qu, rq;
  logic [6:0]  code_new;
  logic signed [10:0] rq_new;
  logic [17:0] emean;   // e's running mean, (e + 1) in 2^-11 with 5 more bits
  logic [12:0] emean_i;
  logic        above, below;

  assign e1_17   = {1'b0, c2, 17'd0} + 19'h20000 - {2'b00, r1};
  assign e1_11   = e1_17[18:6];
  assign gprod   = 26'(w_g) * 26'(e1_11);
  assign v10     = gprod[25:7];
  assign qu      = 11'sd452 + $signed({7'd0, lfsr[8:5]}) * 11'sd8;     // 1/2 + (-60..+60) / 1024
  assign qy      = $signed({2'b00, v10}) + rq;                         // v + rq
  assign qs      = qy + qu;
  always_comb begin
    if (qs[20]) begin                      // below 0: code 0, nothing carried
      code_new = 7'd0;
      rq_new   = 11'sd0;
    end else if (qs[19:10] > 10'd127) begin // over 127: saturated, nothing carried
      code_new = 7'd127;
      rq_new   = 11'sd0;
    end else begin
      code_new = qs[16:10];
      rq_new   = 11'(qy - $signed({4'd0, qs[16:10], 10'd0}));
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
      code_pf <= '0;
      sgn_pf  <= 1'b0;
      big_pf  <= 1'b0;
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
      code_pf <= '0;
      sgn_pf  <= 1'b0;
      big_pf  <= 1'b0;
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
      emean   <= emean + 18'(e1_11) - 18'(emean_i);
      code_fb <= code_pf;
      sgn_fb  <= sgn_pf;
      big_fb  <= big_pf;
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
