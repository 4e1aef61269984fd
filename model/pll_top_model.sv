`timescale 1ns / 1fs
// pll_top_model: metxpll as the real logic (pll_ctrl, logic/) around the real-number models of the
// analog blocks: ref_clk -> pll_dtc_model (DREF, and its sampler's EARLY on FB) -> pll_pfd_model
// (DREF against FB) -> pll_cp_model -> pll_lpf_model -> pll_vco_model -> pll_divhold_model ->
// pll_div_model -> FB, with pll_bias_model (VPRE) and pll_outbuf_model (on the oscillator's
// output); FB (before any delay) is also the logic's fb_clk, and EARLY its early input; pll_ctrl
// sets band, p (the divider's modulus M, 5 bits), dtc (the DTC code), en, pre, div_hold
// (pll_divhold's HOLD: it stops the divider and holds the detector reset, and the detector's
// enable is pll_divhold's pd_en, en and not its stop flag, retimed to DREF as pll_pden does) and
// the loop-gain trim (trim_n, pll_lpf's TN2..TN0: the filter model takes R, C1, C2 of that code).
// It loads the parameter file (+params=FILE) at time 0.
//
// Assertions (each prints "MODEL_ERROR <text>" and stops the run with $fatal; with +soft_assert
// it counts them in n_errors and goes on, for a bench that reports failures itself):
//   rails     VCTRL within 0..VDD at every event of the filter (between events it is a weighted
//             sum of its state and VPRE, so it stays inside when these do)
//   codes     band, p, dtc, en, pre, pstep, div_hold and trim_n never x or z, checked at every
//             falling edge of REF (half a cycle after the logic's outputs change) once rst_n is
//             high; in integer mode (the logic's fractional-mode bit low) p within 16..22 (N <= 22)
//             and dtc 0
//   modulus   every modulus the divider reads (at its count M - 1, and at HOLD's fall) inside 8..31 (the divider's range),
//             and inside 16..22 in integer mode, once rst_n is high
//   edges     while locked, exactly one FB edge per reference cycle (counted between falling REF
//             edges, so that an FB edge at the REF edge is not split across two counts): no lost
//             and no double edge. A change of the hook fscale (a deliberate disturbance) suspends
//             this check until locked next rises: the lock is then really lost, and the detector
//             needs a window to see it.
//   held      once locked has risen, it stays high: a fall of locked is a lock declared and then
//             lost, unless a register write that can restart the loop (N, mode or control:
//             addresses 0, 1 and 7), a fall of en or a change of the hook fscale came first since
//             locked last rose (then the fall is the logic's answer to it); the fractional
//             registers that can restart (addresses 9 and 10) count as such writes too
//   lock      locked high LOCK_BOUND (20 us, +lock_bound=S) after the release of rst_n, unless
//             +lockcheck=0 (a run where lock is not expected)
// Hooks: fscale (real input) scales the oscillator's tuning (1 normally).
// The fractional mode's bit written high with a parameter file whose DTC table is short of the 128
// codes (dtc_codes, a file for the integer mode alone) stops the run (MODEL_ERROR and $fatal, also
// with +soft_assert): a misused file, not an assertion of the design.
module pll_top_model (
    input  logic       ref_clk,
    input  logic       rst_n,
    input  logic [3:0] cfg_addr,
    input  logic [7:0] cfg_wdata,
    input  logic       cfg_we,
    output logic [7:0] cfg_rdata,
    input  real        fscale,
    output logic [4:0] band,
    output logic [4:0] p,
    output logic [6:0] dtc,
    output logic       early,
    output logic       dref,
    output logic [2:0] trim_n,
    output logic       en,
    output logic       pre,
    output logic       pstep,
    output logic       div_hold,
    output logic       locked,
    output logic       lock_lost,
    output logic       cal_fail,
    output logic [1:0] mode,
    output logic       fb,
    output logic       vco_out,
    output logic       outp,
    output logic       outn
);
  import pll_params::*;
  import pll_traj::*;

  real vp_inf, vp_d, vp_t0, vp_tau, pd_d, q, vc1, f_now;
  logic div_ck, pd_en, div_stop;
  int  vp_seq, pd_seq, q_seq, vc_seq, n_edges, n_fb, m_read, n_reads;
  real vc_ta, vc_c0, vc_c1, vc_l1, vc_c2, vc_l2, vc_c3, vc_l3;
  bit  go = 1'b0;
  int  n_errors = 0;
  bit  soft_mode = 1'b0;
  int  lockcheck = 1;
  real lock_bound = 20e-6;
  real t_release = -1.0;

  initial begin
    if (!loaded) load_plusarg();
    soft_mode = $test$plusargs("soft_assert");
    if (!$value$plusargs("lockcheck=%d", lockcheck)) lockcheck = 1;
    if (!$value$plusargs("lock_bound=%g", lock_bound)) lock_bound = 20e-6;
    go = 1'b1;
  end

  task automatic fail(input string msg);
    n_errors = n_errors + 1;
    $display("MODEL_ERROR t=%0.6e s: %s", $realtime * 1e-9, msg);
    if (!soft_mode) $fatal(1, "assertion failed: %s", msg);
  endtask

  pll_ctrl u_ctrl (
      .clk_ref  (ref_clk),
      .rst_n    (rst_n),
      .fb_clk   (fb),
      .cfg_addr (cfg_addr),
      .cfg_wdata(cfg_wdata),
      .cfg_we   (cfg_we),
      .cfg_rdata(cfg_rdata),
      .early    (early),
      .band     (band),
      .p        (p),
      .dtc      (dtc),
      .trim_n   (trim_n),
      .en       (en),
      .pre      (pre),
      .pstep    (pstep),
      .div_hold (div_hold),
      .locked   (locked),
      .lock_lost(lock_lost),
      .cal_fail (cal_fail),
      .mode     (mode)
  );

  pll_dtc_model u_dtc (.ref_clk(ref_clk), .code(dtc), .en(en), .fb(fb), .dref(dref), .early(early));

  // The detector's enable, retimed to DREF as pll_pden does it (pll_pden_model): a flip-flop,
  // reset while div_hold is high, set on DREF's falling edge, ANDed with pll_divhold's pd_en (en
  // and not its stop flag). So after the hold's release the detector waits for the first DREF
  // fall after div_hold's fall: the release edge, which reaches the detector t0 + code x step after
  // REF through the DTC, after div_hold's fall, is seen with the detector held and not paired, and
  // the first FB edge after the release (M oscillator periods after it) pairs with the next DREF
  // rise, half a reference period after that fall. A detector released by div_hold's fall alone
  // would pair the release edge with the first FB edge, a phase error of nearly a whole period
  // (design note on the divider hold and the DTC on the reference path). The flop starts low (the
  // operating point's choice in the cell; with div_hold low from the start it rises on DREF's
  // first fall, as pll_pden's header has it for a bench with no logic).
  logic pd_en_dref, pden_q;
  pll_pden_model #(.Q_INIT(1'b0)) u_pden (.den(pd_en), .dref(dref), .hold(div_hold),
                                          .pden(pd_en_dref), .q(pden_q));

  pll_pfd_model u_pfd (.ref_clk(dref), .fb(fb), .en(pd_en_dref), .pd_d(pd_d), .pd_seq(pd_seq));

  pll_cp_model u_cp (
      .pd_d(pd_d), .pd_seq(pd_seq), .vc_ta(vc_ta), .vc_c0(vc_c0), .vc_c1(vc_c1), .vc_l1(vc_l1),
      .vc_c2(vc_c2), .vc_l2(vc_l2), .vc_c3(vc_c3), .vc_l3(vc_l3), .q(q), .q_seq(q_seq)
  );

  pll_bias_model u_bias (
      .en(en), .pstep(pstep), .vp_inf(vp_inf), .vp_d(vp_d), .vp_t0(vp_t0), .vp_tau(vp_tau), .vp_seq(vp_seq)
  );

  pll_lpf_model u_lpf (
      .pre(pre), .tn(trim_n), .vp_inf(vp_inf), .vp_d(vp_d), .vp_t0(vp_t0), .vp_tau(vp_tau), .vp_seq(vp_seq),
      .q(q), .q_seq(q_seq), .v2_init(0.0), .v1_init(0.0), .vc_ta(vc_ta), .vc_c0(vc_c0),
      .vc_c1(vc_c1), .vc_l1(vc_l1), .vc_c2(vc_c2), .vc_l2(vc_l2), .vc_c3(vc_c3), .vc_l3(vc_l3),
      .vc_seq(vc_seq), .vc1(vc1)
  );

  pll_vco_model u_vco (
      .vc_ta(vc_ta), .vc_c0(vc_c0), .vc_c1(vc_c1), .vc_l1(vc_l1), .vc_c2(vc_c2), .vc_l2(vc_l2),
      .vc_c3(vc_c3), .vc_l3(vc_l3), .vc_seq(vc_seq), .band(band), .en(en), .fscale(fscale),
      .preset_run(1'b0), .ph0(0.0), .go(go), .out(vco_out), .f_now(f_now), .n_edges(n_edges)
  );

  pll_divhold_model u_hold (.ckin(vco_out), .fb(fb), .hold(div_hold), .en(en), .ckout(div_ck),
                            .pd_en(pd_en), .stop(div_stop));

  pll_div_model u_div (.ckin(div_ck), .p(p), .hold(div_hold), .cnt0(0), .go(go), .fb(fb), .n_fb(n_fb),
                       .m_read(m_read), .n_reads(n_reads));

  pll_outbuf_model u_buf (.in(vco_out), .en(en), .outp(outp), .outn(outn));

  // VCTRL now (for benches)
  function automatic real vctrl_now();
    return traj_v($realtime * 1e-9, vc_ta, vc_c0, vc_c1, vc_l1, vc_c2, vc_l2, vc_c3, vc_l3);
  endfunction

  // ---- rails
  real va;
  always @(vc_seq) begin
    va = vc_c0 + vc_c1 + vc_c2 + vc_c3;  // VCTRL at the event
    if (go && (va < -1e-9 || va > vdd + 1e-9)) fail($sformatf("VCTRL %0.4f V outside the rails", va));
  end

  // the mode, from the register port (address 10 bit 0, reset 0): int_mode once the bit has been
  // low for 8 reference cycles (the modulator's word follows within a few FB edges)
  bit frac_bit = 1'b0, int_mode = 1'b1;
  int int_age = 8;
  always @(posedge ref_clk or negedge rst_n) begin
    if (rst_n !== 1'b1) begin
      frac_bit = 1'b0;
    end else if (cfg_we === 1'b1 && cfg_addr === 4'd10) begin
      if (cfg_wdata[0] !== frac_bit) int_age = 0;
      frac_bit = (cfg_wdata[0] === 1'b1);
      if (frac_bit && dtc_codes < NDTC) begin   // a file for the integer mode alone (dtc_codes)
        $display("MODEL_ERROR the fractional mode with a DTC table of %0d code(s), not %0d (dtc_codes in %s)",
                 dtc_codes, NDTC, file_name);
        $fatal(1, "the fractional mode needs the parameter file's whole DTC table");
      end
    end
    if (frac_bit) int_age = 0;
    else if (int_age < 8) int_age++;
    int_mode = !frac_bit && int_age >= 8;
  end

  // ---- codes
  always @(negedge ref_clk) begin
    if (rst_n === 1'b1) begin
      if ((^{band, p, dtc, en, pre, pstep, div_hold, trim_n}) === 1'bx)
        fail($sformatf("unknown code: band %b p %b dtc %b en %b pre %b pstep %b div_hold %b trim_n %b",
                       band, p, dtc, en, pre, pstep, div_hold, trim_n));
      else if (int_mode && (p < 5'd16 || p > 5'd22))
        fail($sformatf("integer mode: modulus %0d outside 16..22", p));
      else if (int_mode && dtc !== 7'd0)
        fail($sformatf("integer mode: DTC code %0d, not 0", dtc));
    end
  end


  // ---- modulus
  bit released = 1'b0;
  always @(posedge rst_n) released = 1'b1;
  always @(n_reads) begin
    if (released && rst_n === 1'b1 && go) begin
      if (m_read < 8 || m_read > 31)
        fail($sformatf("the divider read modulus %0d, outside 8..31", m_read));
      else if (int_mode && (m_read < 16 || m_read > 22))
        fail($sformatf("integer mode: the divider read modulus %0d, outside 16..22", m_read));
    end
  end

  // ---- edges
  int  fb_in_cycle = 0;
  bit  locked_whole = 1'b0, disturbed = 1'b0;
  always @(posedge fb) fb_in_cycle = fb_in_cycle + 1;
  always @(fscale) if (go) disturbed = 1'b1;
  always @(posedge locked) disturbed = 1'b0;
  always @(negedge ref_clk) begin
    if (locked_whole && locked === 1'b1 && !disturbed && fb_in_cycle != 1)
      fail($sformatf("%0d FB edges in one reference cycle while locked", fb_in_cycle));
    locked_whole = (locked === 1'b1);
    fb_in_cycle  = 0;
  end

  // ---- held
  bit  lock_excused = 1'b0;
  always @(posedge locked) lock_excused = 1'b0;
  always @(fscale) if (go) lock_excused = 1'b1;
  always @(negedge en) lock_excused = 1'b1;
  always @(posedge ref_clk)
    if (cfg_we === 1'b1 && (cfg_addr === 4'd0 || cfg_addr === 4'd1 || cfg_addr === 4'd7 ||
                            cfg_addr === 4'd9 || cfg_addr === 4'd10))
      lock_excused = 1'b1;
  always @(negedge locked)
    if (rst_n === 1'b1 && !lock_excused)
      fail("locked fell with no restart, disturbance or fall of en: a lock declared and then lost");

  // ---- lock within the bound
  always @(posedge rst_n) begin
    t_release = $realtime * 1e-9;
    if (lockcheck != 0) begin
      fork
        begin : lock_watch
          real t0;
          t0 = t_release;
          #(lock_bound * 1e9);
          if (t_release == t0 && rst_n === 1'b1 && locked !== 1'b1)
            fail($sformatf("no lock %0.1f us after the release of rst_n", lock_bound * 1e6));
        end
      join_none
    end
  end
endmodule
