`timescale 1ns / 1fs
// tb_step: the reference phase-step run of the analog block models (no logic).
//
// The loop of pll_pfd_model, pll_cp_model, pll_lpf_model (PRE low), pll_vco_model,
// pll_divhold_model, pll_pden_model (the detector's enable) and pll_div_model, with EN high, band, N and the trim fixed, starts at time 0 with VCTRL = v2 and
// C1's voltage v1 (VCTRL - NZ: v1 = v2 is NZ at 0 V, at rest), the
// oscillator already running with its phase set so that the first FB edge falls at tfb0, and the
// periodic reference's first edge at tref0 (so the phase step is tfb0 - tref0).
// Plusargs: +params=FILE, +out=FILE, +band=B, +n=N (16..22), +trim=T (0..7, pll_lpf's trim code),
//   +v2=V, +v1=V (default v2),
//   +tref0=T and +tfb0=T (s), or +step=S with tref0 = 1 ns and tfb0 = tref0 + S, +cycles=C
//   (reference edges, default 200), +fscale=S (tuning scale, default 1).
//   +trel=T (s, optional): the run from the preset (the acquisition bench). Until T, PRE is high
//   (VCTRL tied to VPRE through r_pre) and the trim is code 0, every filter unit in, as the
//   sequencer holds them through the search; at T, PRE falls and the trim becomes +trim, as on the
//   sequencer's release edge. The detector runs from time 0, as it does under the preset. VPRE must
//   stand at vpre from time 0: the parameter file's tau_vpre must be 0 (else MODEL_ERROR); the
//   bias model's PSTEP is held low (no gain step here: VPRE at vpre, never vpre_lo). Without
//   +trel, PRE stays low and the trim is +trim throughout.
//   +thold=T (s, optional, with +trel, 0 < T < trel): the release through the divider hold, as
//   the logic's (pll_ctrl_seq, state HOLD): HOLD (pll_divhold_model, between the oscillator and
//   the divider) rises at T, so that the divider stops just after its next FB rising edge, and
//   the detector is held reset from T (pll_pden_model: a pending pulse pair is dropped there), and
//   falls at trel with PRE, when the divider restarts with the oscillator's next rising edge
//   (restart_setup) and the detector runs again from the first fall of its reference (REF, or
//   DREF with +dtc=1) after trel, as pll_pden in pll_core: so the release edge, which reaches the
//   detector after HOLD's fall through the DTC, is not paired. The logic's HOLD falls just
//   after a reference edge (a register's output): give trel a little after the edge (the loop
//   bench's release, benches/loop.py, lies 150 ps after it, and its model run from the preset
//   gives +thold and +trel), not on it. Without +thold, HOLD stays low throughout: the release is
//   PRE's fall and the trim's change alone, with the divider and the detector wherever the preset
//   left them (the release before the divider hold).
//   +fbs=FILE (optional): every FB rising edge's time (s), one a line.
//   +dtc=1 (optional): the reference reaches the detector through pll_dtc_model at code 0 (the
//   core's integer mode: DREF = REF + dtc_delay[0], the parameter file's table; code 0 is all this
//   run reads, so a file of code 0 alone, dtc_codes 1, serves: the loop bench's), as pll_core's
//   pll_dtc sits between its REF pin and the detector; without it the detector sees the reference
//   itself. The +out lines' t_ref are the reference's edges (REF) either way.
// Writes to +out one line per reference edge, "k t_ref t_fb err" (s; err = t_fb - t_ref, the FB
// edge nearest to the reference edge within half a period; "nan" for t_fb and err without one),
// and prints MODEL_DONE.
// Initial phase: with phi1 the phase the oscillator gains from 0 to t1 = tfb0 - div_delay on the
// initial VCTRL course, its phase at 0 is ph0 = N - phi1 and the divider's count at 0 is floor(ph0):
// the divider's N-th edge is then the one at phase N, at t1.
module tb_step;
  import pll_params::*;
  import pll_traj::*;
  logic       ref_clk = 1'b0, en = 1'b0, pre = 1'b0, hold = 1'b0, fb, vco_out, div_ck, pd_en;
  logic       div_stop;
  logic       dref, early, pd_ref, pden, pden_q;
  int         use_dtc = 0;
  logic [4:0] band_l;
  logic [4:0] p_l;     // the modulus M = N
  logic [2:0] tn_l = 3'b000;
  real        vp_inf, vp_d, vp_t0, vp_tau, pd_d, q, vc1, f_now;
  int         vp_seq, pd_seq, q_seq, vc_seq, n_edges, n_fb;
  real        vc_ta, vc_c0, vc_c1, vc_l1, vc_c2, vc_l2, vc_c3, vc_l3;
  real        v2 = 0.9, v1, tref0, tfb0, step, fscale = 1.0, ph0 = 0.0, phi1, period, half;
  real        trel = -1.0, thold = -1.0;
  string      fbs_name = "";
  int         b = 16, n = 20, trim = 0, cycles = 200, cnt0 = 0, fd, k, j, nf;
  bit         go = 1'b0;
  string      out_name;
  real        t_refs[0:99999];
  real        t_fbs [0:199999];

  pll_dtc_model u_dtc (.ref_clk(ref_clk), .code(7'd0), .en(1'b1), .fb(fb), .dref(dref),
                       .early(early));
  assign pd_ref = (use_dtc != 0) ? dref : ref_clk;
  // the detector's enable through pll_pden's model, as in pll_core (pll_divhold's DEN, retimed to
  // the detector's reference): running from time 0 (q high), reset by HOLD's rise and enabled
  // again on the reference's first fall after HOLD's fall
  pll_pden_model #(.Q_INIT(1'b1)) u_pden (.den(pd_en), .dref(pd_ref), .hold(hold), .pden(pden),
                                          .q(pden_q));
  pll_pfd_model u_pfd (.ref_clk(pd_ref), .fb(fb), .en(pden), .pd_d(pd_d), .pd_seq(pd_seq));
  pll_cp_model u_cp (
      .pd_d(pd_d), .pd_seq(pd_seq), .vc_ta(vc_ta), .vc_c0(vc_c0), .vc_c1(vc_c1), .vc_l1(vc_l1),
      .vc_c2(vc_c2), .vc_l2(vc_l2), .vc_c3(vc_c3), .vc_l3(vc_l3), .q(q), .q_seq(q_seq)
  );
  pll_bias_model u_bias (
      .en(en), .pstep(1'b0), .vp_inf(vp_inf), .vp_d(vp_d), .vp_t0(vp_t0), .vp_tau(vp_tau), .vp_seq(vp_seq)
  );
  pll_lpf_model u_lpf (
      .pre(pre), .tn(tn_l), .vp_inf(vp_inf), .vp_d(vp_d), .vp_t0(vp_t0), .vp_tau(vp_tau),
      .vp_seq(vp_seq),
      .q(q), .q_seq(q_seq), .v2_init(v2), .v1_init(v1), .vc_ta(vc_ta), .vc_c0(vc_c0),
      .vc_c1(vc_c1), .vc_l1(vc_l1), .vc_c2(vc_c2), .vc_l2(vc_l2), .vc_c3(vc_c3), .vc_l3(vc_l3),
      .vc_seq(vc_seq), .vc1(vc1)
  );
  pll_vco_model u_vco (
      .vc_ta(vc_ta), .vc_c0(vc_c0), .vc_c1(vc_c1), .vc_l1(vc_l1), .vc_c2(vc_c2), .vc_l2(vc_l2),
      .vc_c3(vc_c3), .vc_l3(vc_l3), .vc_seq(vc_seq), .band(band_l), .en(en), .fscale(fscale),
      .preset_run(1'b1), .ph0(ph0), .go(go), .out(vco_out), .f_now(f_now), .n_edges(n_edges)
  );
  pll_divhold_model u_hold (.ckin(vco_out), .fb(fb), .hold(hold), .en(en), .ckout(div_ck),
                            .pd_en(pd_en), .stop(div_stop));
  pll_div_model u_div (.ckin(div_ck), .p(p_l), .hold(1'b0), .cnt0(cnt0), .go(go), .fb(fb), .n_fb(n_fb));

  always @(posedge ref_clk) if (k < 100000) begin t_refs[k] = $realtime * 1e-9; k++; end
  always @(posedge fb) if (nf < 200000) begin t_fbs[nf] = $realtime * 1e-9; nf++; end

  task automatic need(input string name);
    $display("MODEL_ERROR missing plusarg +%s", name);
    $fatal(1, "missing plusarg +%s", name);
  endtask

  initial begin
    k  = 0;
    nf = 0;
    // (the initial state is read before the parameter file: the filter takes v2 and v1 once
    // the parameters are loaded)
    if (!$value$plusargs("out=%s", out_name)) need("out=FILE");
    if (!$value$plusargs("band=%d", b)) need("band=B");
    if (!$value$plusargs("n=%d", n)) need("n=N");
    if (!$value$plusargs("trim=%d", trim)) need("trim=T");
    if (trim < 0 || trim > 7) begin
      $display("MODEL_ERROR +trim=%0d outside 0..7", trim);
      $fatal(1, "bad +trim");
    end
    if ($value$plusargs("trel=%g", trel)) begin
      if (trel <= 0.0) begin
        $display("MODEL_ERROR +trel must be positive");
        $fatal(1, "bad +trel");
      end
      pre  = 1'b1;
      tn_l = 3'b111;  // trim code 0: every unit in under the preset
    end else tn_l = ~3'(trim);
    if ($value$plusargs("thold=%g", thold)) begin
      if (trel <= 0.0 || thold <= 0.0 || thold >= trel) begin
        $display("MODEL_ERROR +thold needs +trel and 0 < thold < trel");
        $fatal(1, "bad +thold");
      end
    end
    if (!$value$plusargs("fbs=%s", fbs_name)) fbs_name = "";
    if (!$value$plusargs("v2=%g", v2)) need("v2=V");
    if (!$value$plusargs("v1=%g", v1)) v1 = v2;
    if (!$value$plusargs("cycles=%d", cycles)) cycles = 200;
    if (!$value$plusargs("fscale=%g", fscale)) fscale = 1.0;
    if (!$value$plusargs("dtc=%d", use_dtc)) use_dtc = 0;
    load_plusarg();
    if ($value$plusargs("tref0=%g", tref0)) begin
      if (!$value$plusargs("tfb0=%g", tfb0)) need("tfb0=T");
    end else if ($value$plusargs("step=%g", step)) begin
      tref0 = 1e-9;
      tfb0  = tref0 + step;
    end else need("tref0=T +tfb0=T (or +step=S)");
    if (n < 16 || n > 22 || b < 0 || b > 31 || cycles < 1 || cycles > 99000) begin
      $display("MODEL_ERROR +n, +band or +cycles out of range");
      $fatal(1, "bad plusargs");
    end
    if (trel > 0.0 && tau_vpre != 0.0) begin
      $display("MODEL_ERROR +trel needs tau_vpre = 0 in the parameter file (VPRE settled)");
      $fatal(1, "tau_vpre with +trel");
    end
    if (!band_listed(b)) begin
      $display("MODEL_ERROR band %0d not in the parameter file", b);
      $fatal(1, "band not listed");
    end
    if (tfb0 - div_delay <= 0.0 || tref0 < 0.0) begin
      $display("MODEL_ERROR tfb0 must exceed div_delay and tref0 must not be negative");
      $fatal(1, "bad start times");
    end
    band_l = b[4:0];
    p_l    = 5'(n);
    en     = 1'b1;
    period = 1.0 / fref;
    half   = 0.5 / fref;
    // the filter has published its course from v2 and v1
    wait (vc_seq > 0 && $abs(vc_c0 + vc_c1 + vc_c2 + vc_c3 - v2) < 1e-12 && $abs(vc1 - v1) < 1e-12);
    // under the preset, the course that heads for VPRE once the bias model has published it
    if (trel > 0.0) wait (u_bias.vp_inf == vpre && vc_c0 == vpre);
    phi1 = vco_phase(0.0, tfb0 - div_delay, b, fscale, vc_ta, vc_c0, vc_c1, vc_l1, vc_c2, vc_l2,
                     vc_c3, vc_l3, 0);
    ph0  = n - phi1;
    cnt0 = $rtoi($floor(ph0));
    wait (u_vco.ph0 == ph0 && u_div.cnt0 == cnt0);  // the ports carry them
    go   = 1'b1;
    fork
      if (trel > 0.0) begin
        if (thold > 0.0) begin
          #(thold * 1e9);
          hold = 1'b1;
        end
        #(trel * 1e9 - $realtime);
        pre  = 1'b0;
        tn_l = ~3'(trim);
        hold = 1'b0;
      end
      begin
        #(tref0 * 1e9);
        repeat (cycles) begin
          ref_clk = 1'b1;
          #(half * 1e9);
          ref_clk = 1'b0;
          #(half * 1e9);
        end
      end
    join
    fd = $fopen(out_name, "w");
    if (fd == 0) begin
      $display("MODEL_ERROR cannot write %s", out_name);
      $fatal(1, "cannot write +out");
    end
    j = 0;
    for (int i = 0; i < k; i++) begin
      real d0, d1;
      while (j + 1 < nf && t_fbs[j+1] <= t_refs[i]) j++;
      d0 = (nf > 0) ? t_fbs[j] - t_refs[i] : 1.0;
      d1 = (j + 1 < nf) ? t_fbs[j+1] - t_refs[i] : 1.0;
      if ($abs(d1) < $abs(d0)) d0 = d1;
      if ($abs(d0) <= half)
        $fdisplay(fd, "%0d %0.15e %0.15e %0.6e", i, t_refs[i], t_refs[i] + d0, d0);
      else
        $fdisplay(fd, "%0d %0.15e nan nan", i, t_refs[i]);
    end
    $fclose(fd);
    if (fbs_name != "") begin
      fd = $fopen(fbs_name, "w");
      if (fd == 0) begin
        $display("MODEL_ERROR cannot write %s", fbs_name);
        $fatal(1, "cannot write +fbs");
      end
      for (int i = 0; i < nf; i++) $fdisplay(fd, "%0.15e", t_fbs[i]);
      $fclose(fd);
    end
    $display("MODEL_DONE");
    $finish;
  end
endmodule
