`timescale 1ns / 1fs
// logic_tb: self-checking bench of pll_ctrl, closed around the block models (pll_top_model).
//
// One case a run, chosen by +case=NAME (the bench script runs each in its own vvp):
//   cold           +n=N: cold start; checks: a lock point within 20 us of the release of rst_n
//                  (pll_lockmon: locked high and the phase error in a 20 ps band for 50 cycles),
//                  no cal_fail or lock_lost, and a usable band: the band reaches N x fref at a
//                  control voltage inside the specification's 0.3..1.5 V, and VCTRL at the end
//                  sits at that voltage (within 20 mV). The band a preset held exactly at VPRE
//                  would give (the highest code whose tuning at VPRE reaches N x fref) is printed
//                  as information: the pump, which runs during the search, pulls VCTRL away from
//                  the preset through r_pre, and the search then settles on a code that locks
//                  at the pulled voltage.
//   calfail_fast   tuning scaled by 2 (+fscale): every band too fast, N = 16. Checks: cal_fail set
//                  by the end of the search, then the safe state held to the end of the run
//                  (en 1, pre 1, locked 0, band 31, state FAIL, VCTRL inside 0.3..1.5 V).
//   calfail_slow   tuning scaled by 0.45: code 0 too slow for N = 22; the same with band 0.
//   timeout        N = 16; right after the search the tuning drops to 0.7 of itself, so the loop
//                  never locks: cal_fail after the lock timeout, and the safe state.
//   loss           N = 19, locked, then at 20 us the tuning drops to 0.75 of itself (a disturbance
//                  through the model hook fscale) and the band no longer reaches the target:
//                  lock_lost set and locked low, the search restarts (search mode), and the loop
//                  locks again on a new usable band within 20 us of the disturbance; a write of
//                  register 7 bit 0 clears lock_lost.
//   track          N = 19, locked in search mode, then mode track: no restart, still locked;
//                  a deeper disturbance (tuning x 0.6) then sets lock_lost, and in track mode no search follows
//                  (band, pre and state unchanged).
//   hold           band override 13, N = 19, mode hold band: band 13 from the start (never a search
//                  state), locked within 20 us, the trim the rule's for band 13 and N = 19.
//   trim           +n=N, a cold start with the parameter file given (the bench runs it with a slow
//                  and a fast corner's files): when pre falls the trim is the rule's for the band
//                  found and N (a second instance of pll_ctrl_trim in the bench on pll_ctrl's own
//                  band and p outputs), trim_n its complement, register 7 reads it, and it holds
//                  through the lock (within 20 us); the trim is 0 (every filter unit in) at every
//                  cycle pre is high; prints "INFO trim_result T band B n N" for the
//                  bench's comparison of the two corners.
//   trim_override  N = 19, trim override 6 (register 2 bits 7:5) enabled with search mode
//                  (register 1 = 5): the trim is 6 when pre falls and the loop locks; a write of
//                  the override field to 1 changes it at once (live); search mode without the
//                  override (register 1 = 1) restarts, the trim is 0 at every cycle of its preset,
//                  and the new search ends with the rule's trim.
//   off            after reset (mode off): en, pre, locked, lock_lost, cal_fail low, no FB edge,
//                  outputs of the buffer both high; then a cold start, and mode off again: en and
//                  pre low at once, locked low, lock_lost not set, no FB edge after.
//   regs           every register written and read back (values stored as their nearest legal
//                  value), reset values, the status register read only.
// Every case also counts the model's own assertions (pll_top_model, +soft_assert) as failures.
// Prints "CHECK PASS|FAIL name: detail" for each check, then "case_checks K", "case_failures K"
// and "CASE_DONE".
module logic_tb;
  import pll_params::*;
  logic       ref_clk = 1'b0, rst_n = 1'b1, cfg_we = 1'b0;
  logic [2:0] cfg_addr = 3'd0;
  logic [7:0] cfg_wdata = 8'd0;
  logic [7:0] cfg_rdata;
  logic [4:0] band;
  logic [3:0] p;
  logic [2:0] trim_n;
  logic       en, pre, locked, lock_lost, cal_fail, fb, vco_out, outp, outn;
  logic [1:0] mode;
  logic [2:0] ref_trim;
  real        fscale = 1.0;
  string      case_name;
  int         n_checks = 0, n_fail = 0, n = 19;
  real        t_rel, period;

  pll_top_model u_top (
      .ref_clk(ref_clk), .rst_n(rst_n), .cfg_addr(cfg_addr), .cfg_wdata(cfg_wdata),
      .cfg_we(cfg_we), .cfg_rdata(cfg_rdata), .fscale(fscale), .band(band), .p(p), .trim_n(trim_n),
      .en(en), .pre(pre), .locked(locked), .lock_lost(lock_lost), .cal_fail(cal_fail), .mode(mode),
      .fb(fb), .vco_out(vco_out), .outp(outp), .outn(outn)
  );

  pll_lockmon u_mon (.ref_clk(ref_clk), .fb(fb), .locked(locked), .pre(pre),
                     .seq_state(u_top.u_ctrl.state));

  // the trim rule on pll_ctrl's own band and divider outputs: the code the trim must have in TRACK
  pll_ctrl_trim u_ref_trim (.band(band), .p(p), .trim(ref_trim));

  function automatic logic [2:0] trim_now();
    return ~trim_n;
  endfunction

  // ---------------------------------------------------------------- tasks and functions
  function automatic real now_s();
    return $realtime * 1e-9;
  endfunction

  // (a string from one of two: Icarus mishandles ?: between strings)
  function automatic string pick(input bit c, input string a, input string b);
    if (c) return a;
    return b;
  endfunction

  task automatic check(input bit ok, input string name, input string detail);
    n_checks++;
    if (!ok) n_fail++;
    $display("CHECK %s %s: %s", ok ? "PASS" : "FAIL", name, detail);
  endtask

  task automatic write_reg(input logic [2:0] a, input logic [7:0] d);
    @(negedge ref_clk);
    cfg_addr  = a;
    cfg_wdata = d;
    cfg_we    = 1'b1;
    @(negedge ref_clk);
    cfg_we = 1'b0;
  endtask

  task automatic read_reg(input logic [2:0] a, output logic [7:0] d);
    @(negedge ref_clk);
    cfg_addr = a;
    cfg_we   = 1'b0;
    @(negedge ref_clk);
    d = cfg_rdata;
  endtask

  task automatic wait_until(input real t);
    if (t * 1e9 > $realtime) #(t * 1e9 - $realtime);
  endtask

  // control voltage at which band b reaches f (tuning scaled by s); -1 if it never does
  function automatic real lock_voltage(input int b, input real f, input real s);
    real v, fv, vp, fp;
    vp = 0.0;
    fp = s * vco_freq(0.0, b);
    if (fp >= f) return (fp == f) ? 0.0 : -1.0;
    for (int i = 1; i <= 1800; i++) begin
      v  = i * 1e-3;
      fv = s * vco_freq(v, b);
      if (fv >= f) return vp + (f - fp) / (fv - fp) * (v - vp);
      vp = v;
      fp = fv;
    end
    return -1.0;
  endfunction

  // the band of a search whose preset held VCTRL at VPRE exactly
  function automatic int ideal_band(input real f, input real s);
    int best;
    best = -1;
    for (int b = 0; b < 32; b++) if (band_listed(b) && s * vco_freq(vpre, b) >= f) best = b;
    return best;
  endfunction

  task automatic check_band(input string tag, input real s);
    real f, vl, vend;
    int  bi;
    f    = n * fref;
    vl   = lock_voltage(int'(band), f, s);
    vend = u_top.vctrl_now();
    bi   = ideal_band(f, s);
    check(vl >= 0.3 && vl <= 1.5 && $abs(vend - vl) <= 0.02, {tag, "_band_usable"},
          $sformatf("N %0d band %0d reaches %0.1f MHz at %0.3f V; VCTRL %0.3f V at the end", n,
                    band, f * 1e-6, vl, vend));
    $display("INFO %s: band %0d, preset-ideal band %0d, VCTRL at lock %0.3f V", tag, band, bi, vend);
  endtask

  // cold start from the release: N, then the mode
  task automatic start(input int nn, input logic [1:0] m);
    write_reg(3'd0, 8'(nn - 16));
    write_reg(3'd1, {6'd0, m});
  endtask

  task automatic lock_result(output bit found, output real t_lock);
    int k;
    u_mon.lock_point(locked, found, t_lock, k);
  endtask

  // ---------------------------------------------------------------- cases
  task automatic case_cold();
    bit  found;
    real t_lock;
    start(n, 2'd1);
    wait_until(t_rel + 30e-6);
    lock_result(found, t_lock);
    check(found && t_lock - t_rel <= 20e-6, "cold_lock_time",
          pick(found, $sformatf("N %0d lock %0.3f us after release", n, (t_lock - t_rel) * 1e6),
                  $sformatf("N %0d no lock point", n)));
    check(locked === 1'b1 && cal_fail === 1'b0 && lock_lost === 1'b0, "cold_status",
          $sformatf("locked %b cal_fail %b lock_lost %b", locked, cal_fail, lock_lost));
    check_band("cold", 1.0);
    $display("INFO cold N %0d: bias wait %0.3f us, search %0.3f us, settle %0.3f us", n,
             (u_mon.last_before(0, t_lock) - t_rel) * 1e6,
             (u_mon.last_before(1, t_lock) - u_mon.last_before(0, t_lock)) * 1e6,
             (t_lock - u_mon.last_before(1, t_lock)) * 1e6);
  endtask

  task automatic case_calfail(input real s, input int nn, input logic [4:0] band_exp);
    bit   held;
    logic [4:0] b0;
    real  v;
    n      = nn;
    fscale = s;
    start(nn, 2'd1);
    wait_until(t_rel + 13e-6);
    check(cal_fail === 1'b1, "calfail_set", $sformatf("cal_fail %b at 13 us, band %0d", cal_fail, band));
    b0   = band;
    held = 1'b1;
    repeat (250) begin
      @(negedge ref_clk);
      if (!(cal_fail === 1'b1 && en === 1'b1 && pre === 1'b1 && locked === 1'b0 && band === b0
            && u_top.u_ctrl.state === 3'd6)) held = 1'b0;
    end
    v = u_top.vctrl_now();
    check(held, "calfail_safe_state_held",
          $sformatf("en %b pre %b locked %b band %0d state %0d over 5 us", en, pre, locked, band,
                    u_top.u_ctrl.state));
    check(band === band_exp, "calfail_band", $sformatf("band %0d, expected %0d", band, band_exp));
    check(v >= 0.3 && v <= 1.5, "calfail_vctrl_parked", $sformatf("VCTRL %0.3f V", v));
  endtask

  task automatic case_timeout();
    bit   never;
    n = 16;
    start(n, 2'd1);
    // the search is over when pre falls into TRACK (at most 1000 cycles: a count, so that a search
    // that never ends fails the case instead of hanging it)
    for (int i = 0; i < 1000 && u_top.u_ctrl.state !== 3'd5; i++) @(negedge ref_clk);
    check(u_top.u_ctrl.state === 3'd5, "timeout_search_done",
          $sformatf("state %0d after the search", u_top.u_ctrl.state));
    #100;
    fscale = 0.7;                         // no band reaches the target any more
    never  = 1'b1;
    repeat (560) begin  // 11.2 us: more than the 512-cycle lock timeout
      @(negedge ref_clk);
      if (locked === 1'b1) never = 1'b0;
    end
    check(never && cal_fail === 1'b1, "timeout_cal_fail",
          $sformatf("locked never %b, cal_fail %b after the lock timeout", never, cal_fail));
    check(en === 1'b1 && pre === 1'b1 && locked === 1'b0 && u_top.u_ctrl.state === 3'd6,
          "timeout_safe_state", $sformatf("en %b pre %b locked %b state %0d", en, pre, locked,
                                          u_top.u_ctrl.state));
  endtask

  task automatic case_loss();
    bit   found, restarted, lost_seen, fell;
    real  t_lock, t_kick;
    logic [7:0] d;
    n = 19;
    start(n, 2'd1);
    wait_until(t_rel + 19.9e-6);
    check(locked === 1'b1, "loss_locked_before", $sformatf("locked %b at 20 us, band %0d", locked, band));
    t_kick = now_s();
    fscale = 0.75;
    restarted = 1'b0;
    lost_seen = 1'b0;
    fell = 1'b0;
    repeat (400) begin  // 8 us
      @(negedge ref_clk);
      if (lock_lost === 1'b1) lost_seen = 1'b1;
      if (locked === 1'b0) fell = 1'b1;
      if (u_top.u_ctrl.state === 3'd2) restarted = 1'b1;
    end
    check(lost_seen && fell, "loss_detected", $sformatf("lock_lost %b, locked fell %b", lost_seen, fell));
    check(restarted, "loss_search_restarted", $sformatf("search state seen %b", restarted));
    wait_until(t_kick + 25e-6);
    lock_result(found, t_lock);
    check(found && t_lock - t_kick <= 20e-6, "loss_relocked",
          pick(found, $sformatf("lock point %0.3f us after the disturbance", (t_lock - t_kick) * 1e6),
                  string'("no lock point after the disturbance")));
    check(cal_fail === 1'b0 && lock_lost === 1'b1, "loss_status",
          $sformatf("cal_fail %b lock_lost %b (sticky)", cal_fail, lock_lost));
    check_band("loss", 0.75);
    write_reg(3'd7, 8'h01);
    @(negedge ref_clk);
    read_reg(3'd6, d);
    check(lock_lost === 1'b0 && locked === 1'b1 && d[6] === 1'b0 && d[5] === 1'b1, "loss_cleared",
          $sformatf("after the clear: lock_lost %b locked %b status 0x%02h", lock_lost, locked, d));
  endtask

  task automatic case_track();
    bit   stayed, lost_seen, searched;
    logic [4:0] b0;
    n = 19;
    start(n, 2'd1);
    wait_until(t_rel + 16e-6);
    check(locked === 1'b1, "track_locked_search", $sformatf("locked %b at 16 us", locked));
    b0 = band;
    write_reg(3'd1, 8'd2);
    stayed = 1'b1;
    repeat (200) begin
      @(negedge ref_clk);
      if (!(locked === 1'b1 && en === 1'b1 && pre === 1'b0 && band === b0)) stayed = 1'b0;
    end
    check(stayed && mode === 2'd2, "track_no_restart",
          $sformatf("mode %0d, locked, en, pre low and band %0d kept over 4 us: %b", mode, b0, stayed));
    fscale    = 0.6;                      // past the band's pull range: band 13 at 1.5 V
    lost_seen = 1'b0;                     // runs at 1268 MHz x 0.6 = 761 MHz < 950 MHz
    searched  = 1'b0;
    repeat (600) begin
      @(negedge ref_clk);
      if (lock_lost === 1'b1) lost_seen = 1'b1;
      if (u_top.u_ctrl.state !== 3'd5 || pre !== 1'b0 || band !== b0) searched = 1'b1;
    end
    check(lost_seen && locked === 1'b0, "track_loss_flagged",
          $sformatf("lock_lost %b locked %b", lost_seen, locked));
    check(!searched, "track_no_search", $sformatf("state %0d pre %b band %0d", u_top.u_ctrl.state,
                                                  pre, band));
  endtask

  task automatic case_hold();
    bit  found, bad_band, searched;
    real t_lock;
    n = 19;
    write_reg(3'd2, 8'd13);
    start(n, 2'd3);
    bad_band = 1'b0;
    searched = 1'b0;
    repeat (1000) begin
      @(negedge ref_clk);
      if (en === 1'b1 && band !== 5'd13) bad_band = 1'b1;
      if (u_top.u_ctrl.state === 3'd2 || u_top.u_ctrl.state === 3'd3 || u_top.u_ctrl.state === 3'd4)
        searched = 1'b1;
    end
    lock_result(found, t_lock);
    check(trim_now() === ref_trim && ref_trim !== 3'bx, "hold_trim_rule",
          $sformatf("trim %0d, the rule's for band %0d and N %0d: %0d", trim_now(), band, n, ref_trim));
    check(!bad_band, "hold_band_override", $sformatf("band %0d (override 13) whenever en is high", band));
    check(!searched, "hold_no_search", "no search state");
    check(found && t_lock - t_rel <= 20e-6 && mode === 2'd3, "hold_locked",
          pick(found, $sformatf("lock %0.3f us after release, mode %0d", (t_lock - t_rel) * 1e6, mode),
                  string'("no lock point")));
  endtask

  task automatic case_off();
    bit  quiet, off_ok;
    int  nfb0;
    n = 19;
    quiet = 1'b1;
    nfb0 = u_top.n_fb;
    repeat (250) begin
      @(negedge ref_clk);
      if (!(en === 1'b0 && pre === 1'b0 && locked === 1'b0 && lock_lost === 1'b0 &&
            cal_fail === 1'b0 && mode === 2'd0 && outp === 1'b1 && outn === 1'b1)) quiet = 1'b0;
    end
    check(quiet && u_top.n_fb == nfb0, "off_after_reset",
          $sformatf("en %b pre %b locked %b outp %b outn %b, %0d FB edges in 5 us", en, pre, locked,
                    outp, outn, u_top.n_fb - nfb0));
    start(n, 2'd1);
    wait_until(now_s() + 16e-6);
    check(locked === 1'b1, "off_locked_first", $sformatf("locked %b", locked));
    write_reg(3'd1, 8'd0);
    @(posedge ref_clk);
    @(negedge ref_clk);
    check(en === 1'b0 && pre === 1'b0 && locked === 1'b0, "off_at_once",
          $sformatf("two cycles after the write: en %b pre %b locked %b", en, pre, locked));
    repeat (10) @(negedge ref_clk);
    nfb0   = u_top.n_fb;
    off_ok = 1'b1;
    repeat (150) begin
      @(negedge ref_clk);
      if (!(en === 1'b0 && pre === 1'b0 && locked === 1'b0 && lock_lost === 1'b0 &&
            u_top.u_ctrl.state === 3'd0)) off_ok = 1'b0;
    end
    check(off_ok && u_top.n_fb == nfb0, "off_held",
          $sformatf("lock_lost %b state %0d, %0d FB edges in 3 us", lock_lost, u_top.u_ctrl.state,
                    u_top.n_fb - nfb0));
  endtask

  // wait (a count of cycles, not a time) until the sequencer enters TRACK; true if it did
  task automatic wait_track(output bit ok);
    ok = 1'b0;
    for (int i = 0; i < 1000 && !ok; i++) begin
      @(negedge ref_clk);
      if (u_top.u_ctrl.state === 3'd5 && pre === 1'b0) ok = 1'b1;
    end
  endtask

  // wait_track, and whether the trim was 0 (every filter unit in) at every cycle pre was high
  task automatic wait_track_preset(output bit ok, output bit all_in);
    ok     = 1'b0;
    all_in = 1'b1;
    for (int i = 0; i < 1000 && !ok; i++) begin
      @(negedge ref_clk);
      if (pre === 1'b1 && trim_now() !== 3'd0) all_in = 1'b0;
      if (u_top.u_ctrl.state === 3'd5 && pre === 1'b0) ok = 1'b1;
    end
  endtask

  task automatic case_trim();
    bit   tracked, found, held, all_in;
    real  t_lock;
    logic [2:0] t0;
    logic [7:0] d;
    start(n, 2'd1);
    wait_track_preset(tracked, all_in);
    t0 = trim_now();
    check(tracked && t0 === ref_trim && !$isunknown(ref_trim), "trim_rule",
          $sformatf("pre fell with band %0d, N %0d: trim %0d, the rule's %0d", band, n, t0,
                    ref_trim));
    check(tracked && all_in, "trim_preset_all_in",
          $sformatf("trim 0 at every cycle of the preset: %b", all_in));
    held = 1'b1;
    while (now_s() < t_rel + 30e-6) begin
      @(negedge ref_clk);
      if (trim_now() !== t0) held = 1'b0;
    end
    lock_result(found, t_lock);
    check(found && t_lock - t_rel <= 20e-6 && held, "trim_lock",
          pick(found, $sformatf("lock %0.3f us after release, trim %0d held: %b",
                                (t_lock - t_rel) * 1e6, t0, held),
                  $sformatf("no lock point (trim %0d held: %b)", t0, held)));
    read_reg(3'd7, d);
    check(d[5:3] === t0 && (trim_n ^ t0) === 3'b111, "trim_readback",
          $sformatf("register 7 reads trim %0d, trim_n %b, trim %0d", d[5:3], trim_n, t0));
    check_band("trim", 1.0);
    $display("INFO trim_result %0d band %0d n %0d", t0, band, n);
  endtask

  task automatic case_trim_override();
    bit   tracked, found, all_in;
    real  t_lock;
    logic [7:0] d;
    n = 19;
    write_reg(3'd2, {3'd6, 5'd16});
    write_reg(3'd0, 8'(n - 16));
    write_reg(3'd1, 8'h05);                 // search, trim override on
    wait_track(tracked);
    check(tracked && trim_now() === 3'd6, "trim_override_used",
          $sformatf("pre fell with trim %0d (override 6; the rule's %0d)", trim_now(), ref_trim));
    wait_until(t_rel + 25e-6);
    lock_result(found, t_lock);
    check(found && t_lock - t_rel <= 20e-6, "trim_override_lock",
          pick(found, $sformatf("lock %0.3f us after release with trim 6", (t_lock - t_rel) * 1e6),
                  string'("no lock point with trim 6")));
    write_reg(3'd2, {3'd1, 5'd16});
    @(negedge ref_clk);
    read_reg(3'd7, d);
    check(trim_now() === 3'd1 && d[5:3] === 3'd1 && u_top.u_ctrl.state === 3'd5, "trim_override_live",
          $sformatf("override field 1: trim %0d, register 7 trim %0d, state %0d", trim_now(),
                    d[5:3], u_top.u_ctrl.state));
    read_reg(3'd1, d);
    check(d === 8'h05, "trim_override_mode_reads", $sformatf("register 1 reads 0x%02h", d));
    write_reg(3'd1, 8'h01);                 // search, the rule again: a restart and a new search
    wait_track_preset(tracked, all_in);
    check(tracked && trim_now() === ref_trim, "trim_override_off",
          $sformatf("after the new search: trim %0d, the rule's %0d (band %0d)", trim_now(),
                    ref_trim, band));
    check(tracked && all_in, "trim_override_preset_all_in",
          $sformatf("trim 0 at every cycle of the restart's preset (from trim 1): %b", all_in));
  endtask

  task automatic rw(input logic [2:0] a, input logic [7:0] w, input logic [7:0] expect_d);
    logic [7:0] d;
    write_reg(a, w);
    read_reg(a, d);
    check(d === expect_d, "regs_rw", $sformatf("addr %0d wrote 0x%02h read 0x%02h expected 0x%02h",
                                               a, w, d, expect_d));
  endtask

  task automatic case_regs();
    logic [7:0] d, s0, s1;
    logic [7:0] rst_val[0:7];
    rst_val = '{8'h04, 8'h00, 8'h10, 8'h41, 8'h08, 8'h08, 8'h10, 8'h00};
    for (int a = 0; a < 8; a++) begin
      read_reg(3'(a), d);
      check(d === rst_val[a], "regs_reset_value",
            $sformatf("addr %0d read 0x%02h expected 0x%02h", a, d, rst_val[a]));
    end
    rw(3'd0, 8'h02, 8'h02);
    rw(3'd0, 8'h06, 8'h06);
    rw(3'd0, 8'h07, 8'h06);
    rw(3'd0, 8'hff, 8'h06);
    rw(3'd0, 8'h00, 8'h00);
    check(p === 4'd0, "regs_p_output", $sformatf("p %0d", p));
    rw(3'd2, 8'hff, 8'hff);
    rw(3'd2, 8'h0a, 8'h0a);
    check(trim_now() === 3'd0, "regs_trim_reset", $sformatf("trim %0d after reset", trim_now()));
    rw(3'd3, 8'ha5, 8'ha5);
    rw(3'd3, 8'h41, 8'h41);
    rw(3'd4, 8'h00, 8'h01);
    rw(3'd4, 8'hf7, 8'h07);
    rw(3'd4, 8'h03, 8'h03);
    rw(3'd5, 8'h03, 8'h07);
    rw(3'd5, 8'hff, 8'hff);
    rw(3'd5, 8'h0d, 8'h0d);
    rw(3'd1, 8'h03, 8'h03);
    check(mode === 2'd3, "regs_mode_output", $sformatf("mode %0d", mode));
    rw(3'd1, 8'hfe, 8'h06);
    rw(3'd1, 8'h00, 8'h00);
    repeat (3) @(negedge ref_clk);
    read_reg(3'd6, s0);
    write_reg(3'd6, 8'hff);
    write_reg(3'd6, 8'h00);
    read_reg(3'd6, s1);
    check(s1 === s0 && s1 === {cal_fail, lock_lost, locked, band}, "regs_status_read_only",
          $sformatf("status 0x%02h before, 0x%02h after writes of 0xff and 0x00", s0, s1));
    read_reg(3'd7, d);
    check(d === {en, pre, trim_now(), u_top.u_ctrl.state}, "regs_control_reads_state",
          $sformatf("read 0x%02h: en %b pre %b trim %0d state %0d", d, en, pre, trim_now(),
                    u_top.u_ctrl.state));
  endtask

  // ---------------------------------------------------------------- main
  initial begin
    if (!$value$plusargs("case=%s", case_name)) begin
      $display("CHECK FAIL setup: no +case=NAME");
      $fatal(1, "no +case");
    end
    if (!$value$plusargs("n=%d", n)) n = 19;
    #1 rst_n = 1'b0;  // a falling edge, so that every flip-flop sees the reset
    wait (loaded);
    period = 1.0 / fref;
    fork
      begin
        #10;
        forever begin
          ref_clk = 1'b1;
          #(0.5e9 * period);
          ref_clk = 1'b0;
          #(0.5e9 * period);
        end
      end
    join_none
    repeat (5) @(posedge ref_clk);
    @(negedge ref_clk);
    rst_n = 1'b1;
    t_rel = now_s();
    if (case_name == "cold") case_cold();
    else if (case_name == "calfail_fast") case_calfail(2.0, 16, 5'd31);
    else if (case_name == "calfail_slow") case_calfail(0.45, 22, 5'd0);
    else if (case_name == "loss") case_loss();
    else if (case_name == "timeout") case_timeout();
    else if (case_name == "track") case_track();
    else if (case_name == "hold") case_hold();
    else if (case_name == "off") case_off();
    else if (case_name == "regs") case_regs();
    else if (case_name == "trim") case_trim();
    else if (case_name == "trim_override") case_trim_override();
    else check(1'b0, "setup", {"unknown case ", case_name});
    check(u_top.n_errors == 0, "model_assertions",
          $sformatf("%0d assertion failures of the model", u_top.n_errors));
    $display("case_checks %0d", n_checks);
    $display("case_failures %0d", n_fail);
    $display("CASE_DONE");
    $finish;
  end
endmodule
