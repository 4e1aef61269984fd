`timescale 1ns / 1fs
// logic_tb: self-checking bench of pll_ctrl, closed around the block models (pll_top_model).
//
// One case a run, chosen by +case=NAME (the bench script runs each in its own vvp):
//   cold           +n=N: cold start; checks: the release through the divider hold (check_release,
//                  below), the gain step (check_gain, below), a lock point within 20 us of the release of rst_n (pll_lockmon:
//                  locked high and the phase error in a 20 ps band for 50 cycles), no cal_fail
//                  or lock_lost, and a usable band: the band reaches N x fref at a control
//                  voltage inside the specification's 0.3..1.5 V, and VCTRL at the end sits at
//                  that voltage (within 20 mV). The band a preset held exactly at VPRE would give
//                  (the band nearest N x fref at VPRE, by the sequencer's rule) is printed as
//                  information: the pump, which runs during the search, pulls VCTRL away from the
//                  preset through r_pre, and the search may then settle on a code that locks at
//                  the pulled voltage.
//   calfail_fast   tuning scaled by 2 (+fscale): every band too fast, N = 16. Checks: cal_fail set
//                  by the end of the search, then the safe state held to the end of the run
//                  (en 1, pre 1, locked 0, band 31, state FAIL, VCTRL inside 0.3..1.5 V).
//   calfail_slow   tuning scaled by 0.45: code 0 too slow for N = 22; the same with band 0.
//                  Both also check that the failure is decided before the gain step: five
//                  (fast) or six (slow, code 0 measured) windows of 32 cycles and none of 128,
//                  pstep and div_hold never high.
//   timeout        N = 16; right after the search the tuning drops to 0.7 of itself, so the loop
//                  never locks: cal_fail after the lock timeout, and the safe state.
//   loss           N = 19, locked, then at 20 us the tuning drops to 0.75 of itself (a disturbance
//                  through the model hook fscale) and the band no longer reaches the target:
//                  lock_lost set and locked low, the search restarts (search mode), and the loop
//                  locks again on a new usable band within 20 us of the disturbance; a write of
//                  register 7 bit 0 clears lock_lost.
//   track          N = 19, locked in search mode, then mode track: no restart, still locked, and
//                  no hold (div_hold low, state TRACK throughout); a deeper disturbance (tuning x
//                  0.6) then sets lock_lost, and in track mode no search follows (band, pre and
//                  state unchanged).
//   hold           band override 13, N = 19, mode hold band: band 13 from the start, no binary
//                  step (the gain step's two windows of 128 on band 13 and no other), the gain
//                  step (check_gain), the release through the hold (band 13 at VPRE -2.5 %),
//                  locked within 20 us, the trim the rule's for band 13, N = 19 and the counts,
//                  no cal_fail.
//   trim           +n=N, a cold start with the parameter file given (the bench runs it with a slow
//                  and a fast corner's files): when pre falls the trim is the rule's for the band
//                  found, N and the gain step's counts (a second instance of pll_ctrl_trim in the
//                  bench on pll_ctrl's own band and p outputs and, by hierarchical reference,
//                  pll_ctrl's dcnt and ecnt, the sequencer's held counts), trim_n its complement, register 7 reads it, and it holds
//                  through the lock (within 20 us); the trim is 0 (every filter unit in) at every
//                  cycle pre is high; prints "INFO trim_result T band B n N" for the
//                  bench's comparison of the two corners.
//   trim_table     +trim_table=FILE: the rule alone (a bench instance of pll_ctrl_trim) on each
//                  line "band p dcnt ecnt code bad" of the file: both ends of its inputs (band 0
//                  and 31 at N = 16, 22, 23 and 31, dcnt 1 and 127, ecnt -128 and 127), the inputs
//                  on either side of each threshold, and p above P_MAX (N above 22, which
//                  pll_ctrl's register never passes), where the rule holds SAFE; the expected
//                  codes and flags from the module's constants (benches/logic.py). The bench's
//                  case trim_bad runs it on counts that can't occur (dcnt 0, -1 and -128): each
//                  flagged (bad high) and SAFE.
//   gain_step      +n=N: a cold start: the gain step (check_gain), its two windows of 128 on c + 1
//                  (or 31) after the five binary ones, the search ending on that band or the one
//                  under it, the release, lock within 20 us.
//   gain_bad_search, gain_bad_hold
//                  a count that can't occur in the loop: the tuning x 1.5 while pstep is high, so
//                  the count at VPRE_LO rises over the count at VPRE (dcnt <= 0). Search (N =
//                  19): FAIL with cal_fail after the gain step, the safe state held, no release.
//                  Hold band (band 13): the release through the hold on the rule's SAFE code
//                  (bad high), cal_fail set.
//   trim_override  N = 19, trim override 6 (register 2 bits 7:5) enabled with search mode
//                  (register 1 = 5): the trim is 6 when pre falls and the loop locks; a write of
//                  the override field to 1 changes it at once (live); search mode without the
//                  override (register 1 = 1) restarts, the trim is 0 at every cycle of its preset,
//                  and the new search ends with the rule's trim.
//   off            after reset (mode off), over 2 us: en, pre, div_hold, locked, lock_lost,
//                  cal_fail low, no FB edge, outputs of the buffer both high; then a cold start, and mode off again: en and
//                  pre low at once, locked low, lock_lost not set, no FB edge after.
//   regs           every register written and read back (values stored as their nearest legal
//                  value), reset values, the status register read only.
//   near_slow      the band nearest the target on the slower side: N = 20, where the binary search
//                  ends on c = 11 (1075.7 MHz at VPRE, +7.57 %) and c + 1 = 12 (959.0 MHz, -4.10 %)
//                  is nearer (f(c) + f(c + 1) - 2 f = +3.47 % of f); checks: the premise from the
//                  parameter file (printed), five windows of 32, then the gain step's two of 128
//                  on c + 1, the search ending on 12, the release, lock within 20 us on a usable
//                  band.
//   near_fast      the same on the faster side: N = 17, c = 15 (861.8 MHz, +1.39 %) nearer than
//                  16 (811.2 MHz, -4.56 %; the sum -3.17 % of f): the search ends on 15.
//   near_c31       tuning x 1.55, N = 16: every bit kept, c = 31 (833.4 MHz at VPRE, +4.2 %): no
//                  slower neighbour, five windows of 32, the gain step's two of 128 on 31 itself,
//                  band 31, the release, lock.
//   near_tie       the rule on exact counts: a second pll_ctrl (u_syn) on a synthetic FB whose
//                  frequency per band is a ratio that makes every window's count exact (8/9 of it
//                  while pstep is high): count(c) = 33 over 32 cycles and count(c + 1) = q
//                  over the gain step's 128 at VPRE, 4 x 33 + q against 256: q = 124 (a tie) keeps
//                  c, 125 takes c + 1, 123 keeps c, for c = 12 (binary search) and c = 0 (the
//                  code-0 step: q = 125 takes 1, 124 keeps 0); the gain step's two windows of 128
//                  on c + 1, the first with pstep high.
//   release_track  track mode from off: the bias wait, the gain step in the reset band 16 (its two
//                  windows and no binary one; check_gain), then the release through the hold in
//                  band 16 (N = 16, +1.4 % at VPRE), lock within 20 us.
//   hold_restart   mode writes that land while the sequencer is in HOLD (N = 19; the write timed
//                  from the gain step's last decision): search -> BIAS
//                  and off -> OFF, div_hold low on the edge that takes the write; track -> HOLD
//                  anew (a release from the preset: div_hold stays high with no fall, pre high),
//                  then the release through check_release's checks and TRACK with the rule's
//                  trim; and a write of track mode in the safe state (FAIL, every band too fast)
//                  -> HOLD, then TRACK, released in phase likewise.
// The fractional-N cases (register 10 bit 0 set; the model's DTC, pll_dtc_model, on the
// parameter file's dtc_delay table, between the reference and the detector):
//   frac_mean      a third pll_ctrl (u_frc) on an ideal divider of an ideal oscillator, which reads
//                  its modulus at count M - 1 of each cycle for the next: at N.F = 20 + 2^-16, 20.25, 20.5, 21.9,
//                  16.0 and 22 + 65535/65536 with the dither on, and 20 + 2^-16 and 20.25 with it
//                  off: every modulus within N-1..N+2, the first differences within -3..+3, the sum
//                  of every prefix of L moduli within 2 (+ 2^-16) of L x N.F, and with the dither off
//                  the sum over the run (whole periods of the modulator) exactly K x N.F.
//   frac_pair      u_frc on an ideal oscillator at exactly N.F x fref (20.25, 21.9, 20 + 2^-16), the
//                  gain held by the override at Tvco / 25 ps, an ideal divider with pll_div's one
//                  cycle of latency, and an ideal DTC in the bench (REF + 150 ps + code x 25 ps, the
//                  code at REF's rise): FB - DREF within the requantizer's 2 + 240/1024 code steps
//                  (+ 2 ps) over 2300 edges, the code's mean over windows of 256 edges within 1/64
//                  of v = g (e + 1)'s, each code within 0..127 and within 1 + 120/1024 of its v, which holds only if the reference edge that meets FB
//                  edge k carries code_k; with the code of the edge before or after it spreads by
//                  ten steps or more (checked too, so that the check can tell).
//   frac_cold      cold start at N.F = 20.25 (search mode, dither on): locked within 20 us of the
//                  release of rst_n and held to 60 us, no cal_fail or lock_lost, the band the search
//                  (the modulator running) ends on reaches N.F x fref inside 0.3..1.5 V, the moduli
//                  the divider reads from lock on within N-1..N+2, FB - DREF within two code steps
//                  plus 10 ps over the last 50 edges, g at locked's rise within 2 % of Tvco / step
//                  (from the reset value 28.0), and g (read back) within 3 % of it from within
//                  40 us of lock to the end.
//   frac_cal_low, frac_cal_high
//                  the same from a start 30 % under and 30 % over Tvco / step, on the parameter
//                  files the bench script writes (the tt blocks with the ss and the ff file's DTC
//                  records).
//   frac_cal_lsb   the same at the near-integer word 20 + 2^-16 from the reset value.
//   frac_override  the override (g 35.5 written, register 10 bit 3): g held at the written value
//                  over 15 us in lock; then the override off: g within 3 % 30 us later.
//   spread_n16, spread_n22
//                  spread spectrum at N.F = 16.0 and 22.0: locked within 20 us, then 100 us (three
//                  triangle periods) held in lock; the oscillator's frequency over 1 us windows
//                  against N.F x fref: least within -5000..-4000 ppm, greatest within -250..+100 ppm,
//                  the triangle's rate (its midpoint's falling crossings) 30..33 kHz; the moduli
//                  read within N-2..N+2 (the input spans N - 0.5 % .. N).
//   regs_frac      addresses 8..15: reset values, every field written and read back, the staged
//                  bytes (FRAC_LO, GAIN_LO), the amplitude's limits, DTC read only, 15 reads 0.
// check_release (cold, hold, near_*, release_track): div_hold high for exactly HOLD_CYCLES = 2
// reference cycles with the sequencer in HOLD, en and pre high and the trim 0; pre and div_hold
// falling on the same reference edge (together, less than a quarter period after it: at once in
// RTL, a register's delay later at gate level), into TRACK, the trim the rule's from that edge; one FB edge
// while div_hold is high (the one that stops the divider) and no detector pulse pair from there
// to the release; in the model, the first FB edge after the release within (1 - |e|) .. (1 + |e|)
// reference periods plus one oscillator period of the release edge (e the band's frequency error
// at VPRE), and the first pulse pair after it that of this FB edge with the reference edge next
// to it (|d - lag| within |e| periods plus an oscillator period, lag the release's delay after
// its reference edge: 0 in RTL, a register's delay at gate level).
// check_gain (cold, hold, gain_step, release_track): pstep rose once and stayed high for exactly
// SETTLE_K + W_GAIN = 152 reference cycles; VCTRL's mean over the count at VPRE_LO within 10 mV
// of the parameter file's vpre_lo and, at the end of the hold, within 10 mV of vpre; the held
// dcnt 1..127 and the rule's bad low.
// Every case also counts the model's own assertions (pll_top_model, +soft_assert) as failures.
// Prints "CHECK PASS|FAIL name: detail" for each check, then "case_checks K", "case_failures K"
// and "CASE_DONE".
// GATE_LEVEL (defined by scripts/gatesim.py and flow/power_vcd.py, which put the routed netlist in
// place of the RTL pll_ctrl): the probes of signals inside the RTL's modulator (u_frac's
// code_new, v10 and gain_use; the flat netlist has neither the instance nor the nets) are left
// out, and so are the checks that need them: frac_pair's <tag>_requant_mean and
// <tag>_requant_range (code_new, v10) and the frac_cold cases' <tag>_gain_at_lock (gain_use).
// Each such check prints "NOT_RUN name: reason" in its place, counted in "case_not_run K" before
// "CASE_DONE"; it is neither passed nor failed. Without GATE_LEVEL (RTL) nothing changes.
module logic_tb;
  import pll_params::*;
  logic       ref_clk = 1'b0, rst_n = 1'b1, cfg_we = 1'b0;
  logic [3:0] cfg_addr = 4'd0;
  logic [7:0] cfg_wdata = 8'd0;
  logic [7:0] cfg_rdata;
  logic [4:0] band;
  logic [4:0] p;          // the divider's modulus M (16 + the N register's p in integer mode)
  logic [3:0] p_n;        // M - 16: the trim rule's p in integer mode
  logic [6:0] dtc;
  logic       early, dref;
  logic [2:0] trim_n;
  logic       en, pre, pstep, div_hold, locked, lock_lost, cal_fail, fb, vco_out, outp, outn;
  logic [1:0] mode;
  logic [2:0] ref_trim;
  logic       ref_bad;
  real        fscale = 1.0;
  string      case_name;
  int         n_checks = 0, n_fail = 0, n = 19;
  real        t_rel, period;

  pll_top_model u_top (
      .ref_clk(ref_clk), .rst_n(rst_n), .cfg_addr(cfg_addr), .cfg_wdata(cfg_wdata),
      .cfg_we(cfg_we), .cfg_rdata(cfg_rdata), .fscale(fscale), .band(band), .p(p), .dtc(dtc),
      .early(early), .dref(dref), .trim_n(trim_n),
      .en(en), .pre(pre), .pstep(pstep), .div_hold(div_hold), .locked(locked),
      .lock_lost(lock_lost), .cal_fail(cal_fail), .mode(mode), .fb(fb), .vco_out(vco_out),
      .outp(outp), .outn(outn)
  );

  pll_lockmon u_mon (.ref_clk(ref_clk), .fb(fb), .locked(locked), .pre(pre),
                     .seq_state(u_top.u_ctrl.state));

  // the trim rule on pll_ctrl's own band and divider outputs and the sequencer's held counts of
  // the gain step (pll_ctrl's dcnt and ecnt, by hierarchical reference): the code the trim must
  // have in TRACK
  assign p_n = 4'(p - 5'd16);
  pll_ctrl_trim u_ref_trim (.band(band), .p(p_n), .dcnt(u_top.u_ctrl.dcnt), .ecnt(u_top.u_ctrl.ecnt),
                            .trim(ref_trim), .bad(ref_bad));

  // the trim rule driven by the bench alone (cases trim_table, trim_bad): its inputs from the
  // table file
  logic [4:0] tab_band = 5'd0;
  logic [3:0] tab_p = 4'd0;
  logic [7:0] tab_dcnt = 8'd1, tab_ecnt = 8'd0;
  logic [2:0] tab_trim;
  logic       tab_bad;
  pll_ctrl_trim u_tab_trim (.band(tab_band), .p(tab_p), .dcnt(tab_dcnt), .ecnt(tab_ecnt),
                            .trim(tab_trim), .bad(tab_bad));

  // the search's counting windows (length, band and pstep of each run of COUNT since the search
  // began)
  logic_tb_windows u_win (.ref_clk(ref_clk), .state(u_top.u_ctrl.state), .band(band), .pstep(pstep));

  // ---- the gain step: pstep's rises and falls; VCTRL's mean over the count at VPRE_LO (every
  // 0.5 ns from SETTLE_K = 24 cycles after pstep rises to its fall: the ring's frequency, and so
  // the count, follows VCTRL's mean, the pump's packets on the ripple capacitor included, which
  // one sample can catch at their peak: design note on the gain step's counts), and VCTRL at the
  // last falling reference edge of the hold (just before the release; the detector is held
  // reset there, no packets)
  real t_pstep_rise = -1.0, t_pstep_fall = -1.0, v_release = -1.0;
  real v_lo_sum = 0.0, v_pstep_fall = -1.0;
  int  pstep_rises = 0, v_lo_n = 0;
  always @(posedge pstep) begin
    t_pstep_rise = now_s();
    pstep_rises++;
    v_lo_sum = 0.0;
    v_lo_n   = 0;
  end
  always @(negedge pstep) begin
    t_pstep_fall = now_s();
    v_pstep_fall = (v_lo_n > 0) ? v_lo_sum / v_lo_n : -1.0;
  end
  initial forever begin
    #0.5;
    if (pstep === 1'b1 && t_pstep_rise >= 0.0 && now_s() - t_pstep_rise >= 24.0 * period) begin
      v_lo_sum += u_top.vctrl_now();
      v_lo_n++;
    end
  end
  always @(negedge ref_clk) begin
    if (pre === 1'b1 && div_hold === 1'b1) v_release = u_top.vctrl_now();
  end
  // a count that can't occur, made in the loop: the tuning scaled by gain_scale while pstep is
  // high (cases gain_bad_*: gain_scale 1.5, so the count at VPRE_LO rises over the count at VPRE)
  real gain_scale = 1.0;
  always @(pstep) if (gain_scale != 1.0) fscale = (pstep === 1'b1) ? gain_scale : 1.0;

  // ---- the release: the times of its events (pll_ctrl's outputs move on reference edges)
  real t_hold_rise = -1.0, t_hold_fall = -1.0, t_pre_fall = -1.0, t_trim_chg = -1.0;
  real t_ref_last = -1.0, t_fb_after = -1.0, t_pair_after = -1.0, d_pair_after = 0.0;
  int  fb_in_hold = 0, pairs_in_stop = 0, hold_rises = 0;
  always @(posedge ref_clk) t_ref_last = now_s();
  // the reference edge at which the sequencer takes a restart (pll_ctrl's restart pulse high)
  real t_restart = -1.0;
  always @(posedge ref_clk) if (u_top.u_ctrl.restart === 1'b1) t_restart = now_s();
  always @(posedge div_hold) begin
    t_hold_rise   = now_s();
    fb_in_hold    = 0;
    pairs_in_stop = 0;
    hold_rises++;
  end
  always @(negedge div_hold) begin
    t_hold_fall  = now_s();
    t_fb_after   = -1.0;
    t_pair_after = -1.0;
  end
  always @(negedge pre) t_pre_fall = now_s();
  always @(trim_n) t_trim_chg = now_s();
  always @(posedge fb) begin
    if (div_hold === 1'b1) fb_in_hold++;
    else if (hold_rises > 0 && t_fb_after < 0.0 && now_s() > t_hold_fall) t_fb_after = now_s();
  end
  // detector pulse pairs while the divider is stopped, and the first one after the release
  always @(u_top.pd_seq) begin
    if (div_hold === 1'b1 && u_top.div_stop === 1'b1) pairs_in_stop++;
    else if (div_hold !== 1'b1 && hold_rises > 0 && t_pair_after < 0.0 && now_s() > t_hold_fall) begin
      t_pair_after = now_s();
      d_pair_after = u_top.pd_d;
    end
  end

  // ---- a second pll_ctrl on a synthetic feedback clock (case near_tie): exact counts
  logic       syn_we = 1'b0, syn_fb = 1'b0;
  logic [3:0] syn_addr = 4'd0;
  logic [7:0] syn_wdata = 8'd0, syn_rdata;
  logic [4:0] syn_band;
  logic [4:0] syn_p;
  logic [6:0] syn_dtc;
  logic [2:0] syn_trim_n;
  logic       syn_en, syn_pre, syn_pstep, syn_hold, syn_locked, syn_lost, syn_fail;
  logic [1:0] syn_mode;
  pll_ctrl u_syn (
      .clk_ref(ref_clk), .rst_n(rst_n), .fb_clk(syn_fb), .cfg_addr(syn_addr),
      .cfg_wdata(syn_wdata), .cfg_we(syn_we), .cfg_rdata(syn_rdata), .early(1'b0), .band(syn_band),
      .p(syn_p), .dtc(syn_dtc),
      .trim_n(syn_trim_n), .en(syn_en), .pre(syn_pre), .pstep(syn_pstep), .div_hold(syn_hold),
      .locked(syn_locked), .lock_lost(syn_lost), .cal_fail(syn_fail), .mode(syn_mode)
  );
  logic_tb_windows u_syn_win (.ref_clk(ref_clk), .state(u_syn.state), .band(syn_band),
                              .pstep(syn_pstep));

  // The synthetic FB: in band b, syn_num[b] edges every syn_den[b] reference cycles (8/9 of that
  // while pstep is high: the preset stepped down slows it, so the gain step's difference is
  // positive),
  // spread as evenly as whole cycles allow: in the k-th cycle from each band change, each change
  // of pstep and each new table (syn_kick; cycle 0 the one the change came in), floor((k + 1) num / den) - floor(k num / den) edges,
  // 1 ns pulses 5 ns apart from 6 ns after the reference edge, so that every edge lies well
  // inside its cycle, at gate level too (where the band and pstep move a register's delay after
  // the edge). Any den consecutive cycles then carry num edges exactly: 32 cycles at 33/32 count
  // 33, 128 cycles at q/128 count q. c + 1's ratio (syn_sw_*) is put in place when pstep first
  // rises, at the gain step's start: through the binary steps it runs at 4/5 (25 or 26 of 32),
  // since q/128 would count 31 or 32 of 32 by the phase of k and could be kept.
  int  syn_num[0:31], syn_den[0:31];
  int  syn_sw_band = -1, syn_sw_num = 0, syn_sw_den = 1;
  bit  syn_on = 1'b0;
  int  syn_gen = 0;
  event syn_kick;
  always @(syn_band or syn_pstep or syn_kick) begin
    if (syn_on) begin
      if (syn_pstep === 1'b1 && syn_sw_band >= 0) begin
        syn_num[syn_sw_band] = syn_sw_num;
        syn_den[syn_sw_band] = syn_sw_den;
      end
      syn_gen++;
      fork
        syn_train(syn_gen, syn_band, syn_pstep === 1'b1);
      join_none
    end
  end
  task automatic syn_train(input int g, input logic [4:0] b, input bit slow);
    longint nn, dd, k, m;
    real    t_cyc;
    nn = slow ? 8 * syn_num[b] : syn_num[b];
    dd = slow ? 9 * syn_den[b] : syn_den[b];
    k  = 0;
    while (syn_gen == g) begin
      // cycle 0 is the one the change came in (on its reference edge, or a register's delay
      // after it at gate level: the clock's edges lie at 10 ns + whole periods)
      if (k == 0) t_cyc = 10.0 + $floor(($realtime - 10.0) / (period * 1e9)) * period * 1e9;
      else begin
        @(posedge ref_clk);
        t_cyc = $realtime;
      end
      m = ((k + 1) * nn) / dd - (k * nn) / dd;
      #(t_cyc + 6.0 - $realtime);
      for (longint i = 0; i < m && syn_gen == g; i++) begin
        syn_fb = 1'b1;
        #1;
        syn_fb = 1'b0;
        #4;
      end
      k++;
    end
  endtask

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

`ifdef GATE_LEVEL
  // a check that can't run on the routed netlist (it needs a signal inside the RTL): reported
  // with its reason, neither passed nor failed
  int n_not_run = 0;
  task automatic not_run(input string name, input string reason);
    n_not_run++;
    $display("NOT_RUN %s: %s", name, reason);
  endtask
`endif

  task automatic write_reg(input logic [3:0] a, input logic [7:0] d);
    @(negedge ref_clk);
    cfg_addr  = a;
    cfg_wdata = d;
    cfg_we    = 1'b1;
    @(negedge ref_clk);
    cfg_we = 1'b0;
  endtask

  task automatic read_reg(input logic [3:0] a, output logic [7:0] d);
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

  // the band of a search whose preset held VCTRL at VPRE exactly: c, the highest code whose tuning
  // at VPRE reaches f, or c + 1 when f(c) + f(c + 1) > 2 f (the band nearest f; pll_ctrl_seq)
  function automatic int ideal_band(input real f, input real s);
    int best;
    best = -1;
    for (int b = 0; b < 32; b++) if (band_listed(b) && s * vco_freq(vpre, b) >= f) best = b;
    if (best >= 0 && best < 31 && band_listed(best + 1))
      if (s * (vco_freq(vpre, best) + vco_freq(vpre, best + 1)) > 2.0 * f) best = best + 1;
    return best;
  endfunction

  // frequency error of band b at VPRE against N x fref (tuning scaled by s), a fraction
  function automatic real vpre_error(input int b, input int nn, input real s);
    return s * vco_freq(vpre, b) / (nn * fref) - 1.0;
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


  // The release from the preset through the divider hold, checked on pll_ctrl's outputs and the
  // model: waits (a count of cycles) for div_hold to rise, then checks that it stays high for
  // HOLD_CYCLES = 2 reference cycles with the sequencer in HOLD (state 7), en and pre high and
  // the trim at trim_pre (0, every filter unit in, unless the override is on); that pre and
  // div_hold fall on the same reference edge, the release, into TRACK, and the trim is the
  // rule's (ref_trim) from that edge; that FB rose exactly once while div_hold was high (the edge
  // that stops the divider) and the detector made no pulse pair from then to the release; and,
  // in the model, that the first FB edge after the release lies within (1 - |e|) .. (1 + |e|)
  // reference periods plus one oscillator period of the release edge (e the frequency error of
  // the band at VPRE, tuning scaled by s) and the first pulse pair after it is that of this FB
  // edge with the reference edge next to it (|d - lag| within |e| periods plus one oscillator
  // period, lag the release's delay after its reference edge, 0 in RTL and a register's delay at
  // gate level, since the divider restarts from div_hold's fall: the release edge itself is not
  // paired, which would give d near a whole period).
  task automatic check_release(input string tag, input real s, input logic [2:0] trim_pre);
    bit   held_ok;
    int   k, samples, b;
    real  e, t_osc, d_first, lo, hi, lag;
    for (k = 0; k < 1500 && div_hold !== 1'b1; k++) @(negedge ref_clk);
    check(div_hold === 1'b1, {tag, "_hold_seen"},
          $sformatf("div_hold rose %0.3f us after the release of rst_n", (t_hold_rise - t_rel) * 1e6));
    if (div_hold !== 1'b1) return;
    samples = 0;
    held_ok = 1'b1;
    while (div_hold === 1'b1 && samples < 20) begin
      if (!(u_top.u_ctrl.state === 3'd7 && en === 1'b1 && pre === 1'b1 && trim_now() === trim_pre))
        held_ok = 1'b0;
      samples++;
      @(negedge ref_clk);
    end
    check(samples == 2 && $abs(t_hold_fall - t_hold_rise - 2.0 * period) < 1e-12,
          {tag, "_hold_cycles"}, $sformatf("div_hold high %0.3f ns (%0d reference cycles sampled)",
                                           (t_hold_fall - t_hold_rise) * 1e9, samples));
    check(held_ok, {tag, "_hold_state"},
          $sformatf("state 7, en and pre high, trim %0d through the hold: %b", trim_pre, held_ok));
    lag = t_hold_fall - t_ref_last;   // the release after its reference edge: 0 in RTL, a
                                      // register's delay at gate level
    check(pre === 1'b0 && $abs(t_pre_fall - t_hold_fall) < 1e-12 &&
          lag >= 0.0 && lag < 0.25 * period &&
          u_top.u_ctrl.state === 3'd5, {tag, "_release_edge"},
          $sformatf("pre fell %0.3f ns from div_hold, %0.3f ns after the reference edge at %0.3f us, state %0d",
                    (t_pre_fall - t_hold_fall) * 1e9, (t_hold_fall - t_ref_last) * 1e9,
                    t_ref_last * 1e6, u_top.u_ctrl.state));
    check(trim_now() === ref_trim && !$isunknown(ref_trim) &&
          (ref_trim == trim_pre || $abs(t_trim_chg - t_hold_fall) < 1e-12), {tag, "_trim_on_release"},
          $sformatf("trim %0d -> %0d (the rule's %0d for band %0d, N %0d), changed at the release: %b",
                    trim_pre, trim_now(), ref_trim, band, n, $abs(t_trim_chg - t_hold_fall) < 1e-12));
    check(fb_in_hold == 1 && pairs_in_stop == 0, {tag, "_divider_stopped"},
          $sformatf("%0d FB edges while div_hold was high, %0d pulse pairs while the divider stood",
                    fb_in_hold, pairs_in_stop));
    for (k = 0; k < 5 && (t_fb_after < 0.0 || t_pair_after < 0.0); k++) @(negedge ref_clk);
    b       = int'(band);
    e       = vpre_error(b, n, s);
    t_osc   = 1.0 / (s * vco_freq(vpre, b));
    d_first = t_fb_after - t_hold_fall;
    lo      = (1.0 - $abs(e)) * period - t_osc;
    hi      = (1.0 + $abs(e)) * period + t_osc;
    check(t_fb_after > 0.0 && d_first >= lo && d_first <= hi, {tag, "_first_fb_in_phase"},
          $sformatf("first FB edge %0.3f ns after the release, within %0.3f .. %0.3f ns (band %0d at VPRE %+0.2f %%)",
                    d_first * 1e9, lo * 1e9, hi * 1e9, b, 100.0 * e));
    check(t_pair_after > 0.0 && $abs(d_pair_after - lag) <= $abs(e) * period + t_osc,
          {tag, "_first_pairing"},
          $sformatf("first pulse pair after the release %0.3f ns after it, phase error %0.3f ns, %0.3f ns from the release's lag of %0.3f ns (within %0.3f)",
                    (t_pair_after - t_hold_fall) * 1e9, d_pair_after * 1e9,
                    (d_pair_after - lag) * 1e9, lag * 1e9, ($abs(e) * period + t_osc) * 1e9));
  endtask

  // The counting windows of the search since it began: n_bin windows of W = 32 cycles with pstep
  // low at every cycle, then, when gain_band >= 0, the gain step's two on gain_band: W_GAIN = 128
  // cycles with pstep high at every cycle (VPRE_LO), then W_NEAR = 128 with pstep low (VPRE).
  task automatic check_windows(input string tag, input int n_bin, input int gain_band);
    bit ok;
    int n_exp;
    string list;
    n_exp = n_bin + ((gain_band >= 0) ? 2 : 0);
    ok    = (u_win.n == n_exp);
    list  = "";
    for (int i = 0; i < u_win.n && i < 16; i++) begin
      list = {list, $sformatf(" %0d@%0d%s", u_win.len[i], u_win.bnd[i], pick(u_win.hi[i] > 0,
                                                                              "^", ""))};
      if (i < n_bin) begin
        if (u_win.len[i] != 32 || u_win.hi[i] != 0) ok = 1'b0;
      end else if (i == n_bin) begin
        if (u_win.len[i] != 128 || u_win.bnd[i] != gain_band || u_win.hi[i] != 128) ok = 1'b0;
      end else if (u_win.len[i] != 128 || u_win.bnd[i] != gain_band || u_win.hi[i] != 0) ok = 1'b0;
    end
    check(ok, {tag, "_windows"},
          $sformatf("%0d windows (cycles@band, ^ pstep high):%s; expected %0d of 32%s", u_win.n,
                    list, n_bin,
                    pick(gain_band >= 0, $sformatf(", then 128^ and 128 on band %0d", gain_band),
                         string'(" and no gain step"))));
  endtask

  // The gain step in the loop: pstep rose once and stayed high for SETTLE_K + W_GAIN = 24 + 128
  // reference cycles exactly; VCTRL's mean over the count at VPRE_LO within 10 mV of the
  // parameter file's vpre_lo, and at the end of the hold (the last falling edge before the
  // release) within 10 mV of vpre (back at the preset);
  // the held counts those of a ring that slows with its control voltage lowered: dcnt 1..127, the
  // rule's bad low. Prints the counts.
  task automatic check_gain(input string tag);
    int d, e;
    d = int'($signed(u_top.u_ctrl.dcnt));
    e = int'($signed(u_top.u_ctrl.ecnt));
    check(pstep_rises == 1 && pstep === 1'b0 && t_pstep_fall > t_pstep_rise &&
          $abs(t_pstep_fall - t_pstep_rise - 152.0 * period) < 1e-12, {tag, "_pstep_cycles"},
          $sformatf("pstep rose %0d times, high %0.3f ns (%0.2f reference cycles; 24 + 128 = 152 expected), now %b",
                    pstep_rises, (t_pstep_fall - t_pstep_rise) * 1e9,
                    (t_pstep_fall - t_pstep_rise) / period, pstep));
    check($abs(v_pstep_fall - vpre_lo) <= 0.01 && $abs(v_release - vpre) <= 0.01,
          {tag, "_vctrl_vpre_lo"},
          $sformatf("VCTRL %0.4f V mean over the count at VPRE_LO (vpre_lo %0.4f V), %0.4f V at the release (vpre %0.4f V)",
                    v_pstep_fall, vpre_lo, v_release, vpre));
    check(d >= 1 && d <= 127 && ref_bad === 1'b0, {tag, "_counts"},
          $sformatf("dcnt %0d, ecnt %0d, the rule's bad %b", d, e, ref_bad));
    $display("INFO %s gain step: dcnt %0d ecnt %0d band %0d n %0d", tag, d, e, band, n);
  endtask

  // The premise of a nearest-band case, from the parameter file: c and c + 1 at VPRE for N
  // (tuning scaled by s), and the side the rule picks; the sum must clear 2 x target by more
  // than 2 % (the counts' +-1.2 % and room for the pump's pull of a few mV), else the case
  // tests nothing.
  task automatic near_premise(input string tag, input int nn, input real s, output int c,
                              output int nearest);
    real f, fc, f1, margin;
    f = nn * fref;
    c = -1;
    for (int b = 0; b < 32; b++) if (band_listed(b) && s * vco_freq(vpre, b) >= f) c = b;
    fc      = s * vco_freq(vpre, c);
    f1      = s * vco_freq(vpre, c + 1);
    margin  = (fc + f1 - 2.0 * f) / f;
    nearest = (margin > 0.0) ? c + 1 : c;
    check(c >= 0 && c < 31 && $abs(margin) > 0.02, {tag, "_premise"},
          $sformatf("N %0d: band %0d %0.1f MHz (%+0.2f %%), band %0d %0.1f MHz (%+0.2f %%) at VPRE; f(c) + f(c+1) - 2 f = %+0.2f %% of f: band %0d nearer",
                    nn, c, fc * 1e-6, 100.0 * (fc / f - 1.0), c + 1, f1 * 1e-6,
                    100.0 * (f1 / f - 1.0), 100.0 * margin, nearest));
  endtask

  task automatic write_syn(input logic [3:0] a, input logic [7:0] d);
    @(negedge ref_clk);
    syn_addr  = a;
    syn_wdata = d;
    syn_we    = 1'b1;
    @(negedge ref_clk);
    syn_we = 1'b0;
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
    check_release("cold", 1.0, 3'd0);
    check_gain("cold");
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
    // decided on c before the gain step: no step of 128 cycles, pstep never high, and no hold or
    // release
    check_windows("calfail", (band_exp == 5'd0) ? 6 : 5, -1);
    check(hold_rises == 0 && pstep_rises == 0, "calfail_no_release",
          $sformatf("div_hold rose %0d times, pstep %0d times", hold_rises, pstep_rises));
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
    int   h0;
    logic [4:0] b0;
    n = 19;
    start(n, 2'd1);
    wait_until(t_rel + 19.9e-6);
    check(locked === 1'b1, "track_locked_search", $sformatf("locked %b at 19.9 us", locked));
    b0 = band;
    h0 = hold_rises;
    write_reg(3'd1, 8'd2);
    stayed = 1'b1;
    repeat (200) begin
      @(negedge ref_clk);
      if (!(locked === 1'b1 && en === 1'b1 && pre === 1'b0 && band === b0 && div_hold === 1'b0 &&
            u_top.u_ctrl.state === 3'd5)) stayed = 1'b0;
    end
    check(stayed && mode === 2'd2 && hold_rises == h0, "track_no_restart",
          $sformatf("mode %0d, locked, en, pre and div_hold low, state 5 and band %0d kept over 4 us: %b",
                    mode, b0, stayed));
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
    bit  found, bad_band;
    real t_lock;
    n = 19;
    write_reg(3'd2, 8'd13);
    start(n, 2'd3);
    bad_band = 1'b0;
    fork
      check_release("hold", 1.0, 3'd0);
      repeat (1000) begin
        @(negedge ref_clk);
        if (en === 1'b1 && band !== 5'd13) bad_band = 1'b1;
      end
    join
    lock_result(found, t_lock);
    check(trim_now() === ref_trim && ref_trim !== 3'bx, "hold_trim_rule",
          $sformatf("trim %0d, the rule's for band %0d and N %0d: %0d", trim_now(), band, n, ref_trim));
    check(!bad_band, "hold_band_override", $sformatf("band %0d (override 13) whenever en is high", band));
    // no binary step: only the gain step's two windows, in the held band
    check_windows("hold", 0, 13);
    check_gain("hold");
    check(cal_fail === 1'b0, "hold_no_cal_fail", $sformatf("cal_fail %b", cal_fail));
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
    repeat (100) begin  // 2 us, so that the start after it still locks within 20 us of rst_n
      @(negedge ref_clk);
      if (!(en === 1'b0 && pre === 1'b0 && div_hold === 1'b0 && locked === 1'b0 &&
            lock_lost === 1'b0 && cal_fail === 1'b0 && mode === 2'd0 && outp === 1'b1 &&
            outn === 1'b1)) quiet = 1'b0;
    end
    check(quiet && u_top.n_fb == nfb0, "off_after_reset",
          $sformatf("en %b pre %b div_hold %b locked %b outp %b outn %b, %0d FB edges in 2 us", en,
                    pre, div_hold, locked, outp, outn, u_top.n_fb - nfb0));
    start(n, 2'd1);
    wait_until(now_s() + 19.5e-6);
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

  // trim_table: the rule (its own instance, u_tab_trim) on each line "band p dcnt ecnt code bad"
  // of the file +trim_table=FILE (written by benches/logic.py from the constants in the module's
  // text and the rule as its header states it; dcnt and ecnt signed, -128..127): one check a line
  // that the rule gives the code and the flag; a line that is not six numbers in range is a
  // failure of its own, and so is a missing or unreadable file or one with no line. Prints
  // "INFO trim_table_lines K". The cases trim_table (both ends of every input, each threshold's
  // two sides, p above P_MAX) and trim_bad (counts that can't occur: dcnt 0 and negative, each
  // flagged and SAFE) run it on their own files.
  task automatic case_trim_table();
    string fname, line;
    int    fin, b, pp, dd, ee, want, want_bad, got, count;
    if (!$value$plusargs("trim_table=%s", fname)) begin
      check(1'b0, "trim_table_file", "no +trim_table=FILE");
      return;
    end
    fin = $fopen(fname, "r");
    if (fin == 0) begin
      check(1'b0, "trim_table_file", {"cannot read ", fname});
      return;
    end
    count = 0;
    while (!$feof(fin)) begin
      line = "";
      if ($fgets(line, fin) == 0) break;
      if (line.len() == 0 || line[0] == "#" || line == "\n") continue;
      got = $sscanf(line, "%d %d %d %d %d %d", b, pp, dd, ee, want, want_bad);
      if (got != 6 || b < 0 || b > 31 || pp < 0 || pp > 15 || dd < -128 || dd > 127 ||
          ee < -128 || ee > 127 || want < 0 || want > 7 || want_bad < 0 || want_bad > 1) begin
        check(1'b0, "trim_table_line", {"garbled line: ", line});
        continue;
      end
      tab_band = 5'(b);
      tab_p    = 4'(pp);
      tab_dcnt = 8'(dd);
      tab_ecnt = 8'(ee);
      #1;
      check(tab_trim === 3'(want) && tab_bad === 1'(want_bad),
            $sformatf("trim_table_b%0d_n%0d_d%0d_e%0d", b, 16 + pp, dd, ee),
            $sformatf("band %0d, N %0d, dcnt %0d, ecnt %0d: trim %0d bad %b, the rule's from the constants %0d bad %0d",
                      b, 16 + pp, dd, ee, tab_trim, tab_bad, want, want_bad));
      count++;
    end
    $fclose(fin);
    check(count > 0, "trim_table_lines", $sformatf("%0d lines", count));
    $display("INFO trim_table_lines %0d", count);
  endtask

  // The gain step in the loop: a cold start at N (search), the gain step's pstep and VCTRL
  // (check_gain), its two windows after the five binary ones, the release, and lock within 20 us.
  task automatic case_gain_step();
    bit  found;
    real t_lock;
    start(n, 2'd1);
    check_release("gain_step", 1.0, 3'd0);
    check_gain("gain_step");
    check_windows("gain_step", 5, (u_win.n >= 6) ? u_win.bnd[5] : -2);
    check(u_win.n >= 6 && (int'(band) == u_win.bnd[5] || int'(band) == u_win.bnd[5] - 1),
          "gain_step_band", $sformatf("the gain step on band %0d (c + 1, or c = 31), the search ended on %0d",
                                      (u_win.n >= 6) ? u_win.bnd[5] : -1, band));
    wait_until(t_rel + 30e-6);
    lock_result(found, t_lock);
    check(found && t_lock - t_rel <= 20e-6 && cal_fail === 1'b0, "gain_step_lock",
          pick(found, $sformatf("N %0d lock %0.3f us after release", n, (t_lock - t_rel) * 1e6),
                  $sformatf("N %0d no lock point", n)));
  endtask

  // A count that can't occur, in the loop: the tuning rises to 1.5 times itself while pstep is
  // high (gain_scale), so the count at VPRE_LO rises over the count at VPRE and dcnt <= 0.
  //   search (N = 19): the calibration fails after the gain step: cal_fail, the safe state (state
  //   FAIL, en and pre high, locked low) held, no release (div_hold never high), the rule's bad
  //   high on the held counts.
  //   hold band (band 13, N = 19): the release through the hold with the rule's trim, which is
  //   SAFE (bad high), and cal_fail set from the release on.
  task automatic case_gain_bad(input bit search);
    bit held;
    n          = 19;
    gain_scale = 1.5;
    if (search) begin
      start(n, 2'd1);
      for (int i = 0; i < 1000 && u_top.u_ctrl.state !== 3'd6; i++) @(negedge ref_clk);
      check(u_top.u_ctrl.state === 3'd6 && cal_fail === 1'b1 && ref_bad === 1'b1 &&
            $signed(u_top.u_ctrl.dcnt) <= 0, "gain_bad_search_fail",
            $sformatf("state %0d cal_fail %b, dcnt %0d, the rule's bad %b", u_top.u_ctrl.state,
                      cal_fail, $signed(u_top.u_ctrl.dcnt), ref_bad));
      held = 1'b1;
      repeat (100) begin
        @(negedge ref_clk);
        if (!(cal_fail === 1'b1 && en === 1'b1 && pre === 1'b1 && locked === 1'b0 &&
              u_top.u_ctrl.state === 3'd6)) held = 1'b0;
      end
      check(held && hold_rises == 0 && pstep_rises == 1, "gain_bad_search_safe_state",
            $sformatf("the safe state held over 2 us: %b, div_hold rose %0d times, pstep %0d",
                      held, hold_rises, pstep_rises));
      check_windows("gain_bad_search", 5, (u_win.n >= 6) ? u_win.bnd[5] : -2);
    end else begin
      write_reg(3'd2, 8'd13);
      start(n, 2'd3);
      check_release("gain_bad_hold", 1.0, 3'd0);
      check(ref_bad === 1'b1 && $signed(u_top.u_ctrl.dcnt) <= 0 && trim_now() === ref_trim &&
            cal_fail === 1'b1 && band === 5'd13 && u_top.u_ctrl.state === 3'd5, "gain_bad_hold_safe",
            $sformatf("dcnt %0d, the rule's bad %b, trim %0d (the rule's %0d), cal_fail %b, band %0d, state %0d",
                      $signed(u_top.u_ctrl.dcnt), ref_bad, trim_now(), ref_trim, cal_fail, band,
                      u_top.u_ctrl.state));
      // SAFE itself: the bench's own rule instance with a count that can't occur
      tab_band = 5'd13;
      tab_p    = p_n;
      tab_dcnt = 8'd0;
      tab_ecnt = 8'd0;
      #1;
      check(trim_now() === tab_trim && tab_bad === 1'b1, "gain_bad_hold_trim_safe",
            $sformatf("trim %0d, the rule's SAFE %0d", trim_now(), tab_trim));
    end
    gain_scale = 1.0;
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

  // A nearest-band case (N and tuning scale s chosen so that the nearer band lies on the side
  // the case tests: near_premise prints the two bands at VPRE): the binary part ends on c, the
  // extra step counts 128 cycles on c + 1, the search ends on the nearer band, the release goes
  // through the hold, and the loop locks within 20 us on a usable band.
  task automatic case_near(input string tag, input int nn, input real s, input bit slower);
    bit  found;
    int  c, nearest;
    real t_lock;
    n      = nn;
    fscale = s;
    near_premise(tag, nn, s, c, nearest);
    check((nearest == c + 1) == slower, {tag, "_side"},
          $sformatf("the nearer band is c%s, as the case means to test", pick(slower, "+1", "")));
    start(nn, 2'd1);
    check_release(tag, s, 3'd0);
    check_windows(tag, 5, c + 1);
    check(int'(band) == nearest, {tag, "_band"},
          $sformatf("the search ended on band %0d, c = %0d, the nearer %0d", band, c, nearest));
    wait_until(t_rel + 30e-6);
    lock_result(found, t_lock);
    check(found && t_lock - t_rel <= 20e-6 && cal_fail === 1'b0, {tag, "_lock"},
          pick(found, $sformatf("lock %0.3f us after release", (t_lock - t_rel) * 1e6),
                  string'("no lock point")));
    check_band(tag, s);
  endtask

  // c = 31: no slower neighbour, no extra step (tuning x 1.55, N = 16: band 31 at VPRE runs
  // 833.4 MHz, +4.2 %, band 30 851.1 MHz, so every bit is kept), then the hold and lock.
  task automatic case_near_c31();
    bit  found;
    real t_lock;
    n      = 16;
    fscale = 1.55;
    check(ideal_band(n * fref, fscale) == 31 && vpre_error(31, n, fscale) > 0.0 &&
          vpre_error(31, n, fscale) < 7.0 / 32.0, "near_c31_premise",
          $sformatf("band 31 at VPRE %+0.2f %% (tuning x %0.2f, N %0d)",
                    100.0 * vpre_error(31, n, fscale), fscale, n));
    start(n, 2'd1);
    check_release("near_c31", fscale, 3'd0);
    check_windows("near_c31", 5, 31);
    check(band === 5'd31, "near_c31_band", $sformatf("band %0d", band));
    wait_until(t_rel + 30e-6);
    lock_result(found, t_lock);
    check(found && t_lock - t_rel <= 20e-6, "near_c31_lock",
          pick(found, $sformatf("lock %0.3f us after release", (t_lock - t_rel) * 1e6),
                  string'("no lock point")));
    check_band("near_c31", fscale);
  endtask

  // The rule on exact counts: the second pll_ctrl (u_syn) on the synthetic FB, each sub-case a
  // search from a mode write: count(c) = 33 (c at 33/32 of fref over W = 32 cycles), count(c + 1)
  // = q (q/128 over the gain step's W_NEAR = 128 cycles at VPRE): 4 x 33 + q against 256. c = 12
  // (bands under 12 at 6/5, over 13 at 4/5) with q = 124 (the tie: c), 125 (c + 1) and 123 (c);
  // c = 0 (reached by the sixth step, code 0: every band from 1 up counts under 32) with q = 125
  // (c + 1) and 124 (the tie: c).
  task automatic syn_case(input int c, input int q, input int expect_band);
    bit ok;
    for (int b = 0; b < 32; b++) begin
      syn_num[b] = (b < c) ? 6 : (b == c) ? 33 : 4;
      syn_den[b] = (b < c) ? 5 : (b == c) ? 32 : 5;
    end
    syn_sw_band = c + 1;                    // q/128 from the gain step on
    syn_sw_num  = q;
    syn_sw_den  = 128;
    syn_on = 1'b1;
    -> syn_kick;
    write_syn(3'd1, 8'd1);                  // search: a restart
    ok = 1'b0;
    for (int i = 0; i < 1500 && !ok; i++) begin
      @(negedge ref_clk);
      if (u_syn.state === 3'd5 && syn_pre === 1'b0) ok = 1'b1;
    end
    check(ok && int'(syn_band) == expect_band && u_syn_win.n == ((c == 0) ? 8 : 7) &&
          u_syn_win.len[u_syn_win.n - 2] == 128 && u_syn_win.bnd[u_syn_win.n - 2] == c + 1 &&
          u_syn_win.hi[u_syn_win.n - 2] == 128 &&
          u_syn_win.len[u_syn_win.n - 1] == 128 && u_syn_win.bnd[u_syn_win.n - 1] == c + 1 &&
          u_syn_win.hi[u_syn_win.n - 1] == 0 && syn_fail === 1'b0, "near_tie_rule",
          $sformatf("c %0d, count(c) 33, count(c+1) %0d: 4 x 33 + %0d = %0d against 256: band %0d (expected %0d), %0d windows, the last two %0d (pstep high %0d) and %0d (%0d) cycles on band %0d",
                    c, q, q, 132 + q, syn_band, expect_band, u_syn_win.n,
                    u_syn_win.len[u_syn_win.n - 2], u_syn_win.hi[u_syn_win.n - 2],
                    u_syn_win.len[u_syn_win.n - 1], u_syn_win.hi[u_syn_win.n - 1],
                    u_syn_win.bnd[u_syn_win.n - 1]));
  endtask

  task automatic case_near_tie();
    n = 19;
    write_syn(3'd0, 8'(n - 16));
    syn_case(12, 124, 12);
    syn_case(12, 125, 13);
    syn_case(12, 123, 12);
    syn_case(0, 125, 1);
    syn_case(0, 124, 0);
  endtask

  // Track mode from off (after reset): the bias wait, then the release through the hold in the
  // present band (16, the reset band; N = 16: 811.2 MHz at VPRE, +1.4 %), no search, and lock.
  task automatic case_release_track();
    bit  found;
    real t_lock;
    n = 16;
    start(n, 2'd2);
    check_release("release_track", 1.0, 3'd0);
    wait_until(t_rel + 30e-6);
    lock_result(found, t_lock);
    // no binary step: only the gain step's two windows, in the present band
    check_windows("release_track", 0, 16);
    check_gain("release_track");
    check(band === 5'd16 && mode === 2'd2, "release_track_no_search",
          $sformatf("band %0d, mode %0d", band, mode));
    check(found && t_lock - t_rel <= 20e-6, "release_track_lock",
          pick(found, $sformatf("lock %0.3f us after release", (t_lock - t_rel) * 1e6),
                  string'("no lock point")));
  endtask

  // A mode write that lands while the sequencer is in HOLD: waits for the gain step's last
  // decision (DECIDE after a COUNT of 128 cycles with pstep low, the count at VPRE), writes
  // register 1 with m on the next cycle so that the register takes it on the edge that enters
  // HOLD, and returns after the sequencer has seen it (hit: the sequencer was in HOLD with
  // div_hold high in between).
  task automatic write_mode_in_hold(input logic [7:0] m, output bit hit);
    int run, k;
    bit run_hi;
    run    = 0;
    run_hi = 1'b0;
    for (k = 0; k < 1500; k++) begin
      @(negedge ref_clk);
      if (u_top.u_ctrl.state === 3'd4 && run == 128 && !run_hi) break;
      if (u_top.u_ctrl.state === 3'd3) begin
        if (run == 0) run_hi = 1'b0;
        if (pstep === 1'b1) run_hi = 1'b1;
        run++;
      end else run = 0;
    end
    cfg_addr  = 3'd1;
    cfg_wdata = m;
    cfg_we    = 1'b1;
    @(negedge ref_clk);
    cfg_we = 1'b0;
    hit = (u_top.u_ctrl.state === 3'd7 && div_hold === 1'b1);
    @(negedge ref_clk);
  endtask

  // div_hold falls on every restart and mode change but a restart into track or hold band from a
  // preset: a restart during HOLD goes to search -> BIAS (pre high, a new search), off -> OFF (en
  // and pre low), track -> HOLD anew (div_hold high throughout, its two cycles counted from the
  // write), then TRACK with the rule's trim; and from the safe state (FAIL) a write of track mode
  // releases through HOLD too.
  task automatic case_hold_restart();
    bit  hit, stayed, fell;
    int  k;
    real t_write;
    n = 19;
    start(n, 2'd1);
    write_mode_in_hold(8'd1, hit);
    check(hit && div_hold === 1'b0 && u_top.u_ctrl.state === 3'd1 && pre === 1'b1 && en === 1'b1,
          "hold_restart_search", $sformatf("in HOLD %b; after the write: div_hold %b state %0d pre %b en %b",
                                           hit, div_hold, u_top.u_ctrl.state, pre, en));
    write_mode_in_hold(8'd0, hit);
    check(hit && div_hold === 1'b0 && u_top.u_ctrl.state === 3'd0 && pre === 1'b0 && en === 1'b0,
          "hold_restart_off", $sformatf("in HOLD %b; after the write: div_hold %b state %0d pre %b en %b",
                                        hit, div_hold, u_top.u_ctrl.state, pre, en));
    start(n, 2'd1);
    write_mode_in_hold(8'd2, hit);
    t_write = t_restart;
    check(hit && div_hold === 1'b1 && u_top.u_ctrl.state === 3'd7 && pre === 1'b1,
          "hold_restart_track_holds", $sformatf("in HOLD %b; after the write: div_hold %b state %0d pre %b",
                                                hit, div_hold, u_top.u_ctrl.state, pre));
    stayed = 1'b1;
    fell   = 1'b0;
    for (k = 0; k < 5 && !fell; k++) begin
      @(negedge ref_clk);
      if (div_hold !== 1'b1) fell = 1'b1;
      else if (!(u_top.u_ctrl.state === 3'd7 && pre === 1'b1)) stayed = 1'b0;
    end
    // on the reference edge two periods after the restart's: at once in RTL, a register's delay
    // later at gate level (less than a quarter period, as check_release takes it)
    check(stayed && fell && t_hold_fall - t_write - 2.0 * period > -1e-12 &&
          t_hold_fall - t_write - 2.0 * period < 0.25 * period && pre === 1'b0 &&
          $abs(t_pre_fall - t_hold_fall) < 1e-12 && u_top.u_ctrl.state === 3'd5 &&
          trim_now() === ref_trim, "hold_restart_track",
          $sformatf("div_hold fell %0.3f ns after the restart's edge with pre (%0.3f ns apart), state %0d, trim %0d (the rule's %0d)",
                    (t_hold_fall - t_write) * 1e9, (t_pre_fall - t_hold_fall) * 1e9,
                    u_top.u_ctrl.state, trim_now(), ref_trim));
    repeat (20) @(negedge ref_clk);
    check(div_hold === 1'b0 && u_top.u_ctrl.state === 3'd5, "hold_restart_track_stays",
          $sformatf("20 cycles on: div_hold %b state %0d", div_hold, u_top.u_ctrl.state));
    // the safe state, then track: every band too fast at N = 16 (as calfail_fast), mode track
    n      = 16;
    fscale = 2.0;
    start(n, 2'd1);
    wait_until(now_s() + 13e-6);
    check(cal_fail === 1'b1 && u_top.u_ctrl.state === 3'd6, "hold_restart_fail_first",
          $sformatf("cal_fail %b state %0d", cal_fail, u_top.u_ctrl.state));
    write_reg(3'd1, 8'd2);
    check_release("hold_restart_fail", fscale, 3'd0);
    fscale = 1.0;
  endtask

  task automatic rw(input logic [3:0] a, input logic [7:0] w, input logic [7:0] expect_d);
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
      read_reg(4'(a), d);
      check(d === rst_val[a], "regs_reset_value",
            $sformatf("addr %0d read 0x%02h expected 0x%02h", a, d, rst_val[a]));
    end
    rw(3'd0, 8'h02, 8'h02);
    rw(3'd0, 8'h06, 8'h06);
    rw(3'd0, 8'h07, 8'h06);
    rw(3'd0, 8'hff, 8'h06);
    rw(3'd0, 8'h00, 8'h00);
    // the modulus leaves from the modulator's register on fb_clk: in mode off no FB edge moves it,
    // and it keeps its reset value, 20 (N = 20)
    check(p === 5'd20, "regs_p_output", $sformatf("p %0d (no FB edge in mode off)", p));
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

  // ================================================================ the fractional-N cases
  // ---- a third pll_ctrl (u_frc) on an ideal feedback clock: an ideal oscillator of period
  // frc_tvco (ns) and an ideal divider that reads u_frc's modulus at count M - 1 of each cycle for
  // the next cycle (as pll_div_model does); FB high for one oscillator period. frc_m[k] is the modulus of the
  // cycle that ends at FB edge k, frc_tf[k] that edge's time (ns).
  localparam int FRC_MAX = 140000;
  logic       frc_we = 1'b0, frc_fb = 1'b0;
  logic [3:0] frc_addr = 4'd0;
  logic [7:0] frc_wdata = 8'd0, frc_rdata;
  logic [4:0] frc_p;
  logic [6:0] frc_dtc;
  pll_ctrl u_frc (
      .clk_ref(ref_clk), .rst_n(rst_n), .fb_clk(frc_fb), .cfg_addr(frc_addr),
      .cfg_wdata(frc_wdata), .cfg_we(frc_we), .cfg_rdata(frc_rdata), .early(1'b0), .band(),
      .p(frc_p), .dtc(frc_dtc), .trim_n(), .en(), .pre(), .pstep(), .div_hold(), .locked(),
      .lock_lost(), .cal_fail(), .mode()
  );
  int  frc_m[0:FRC_MAX-1];
  real frc_tf[0:FRC_MAX-1];
  int  frc_n = 0;

  task automatic write_frc(input logic [3:0] a, input logic [7:0] d);
    @(negedge ref_clk);
    frc_addr  = a;
    frc_wdata = d;
    frc_we    = 1'b1;
    @(negedge ref_clk);
    frc_we = 1'b0;
  endtask

  // ncyc FB edges, the first at t_first (ns), the oscillator's period tvco (ns)
  // (the divider's register: the word read one oscillator period before the edge that ends the
  // running cycle sets the next cycle, as pll_div_model does)
  task automatic frc_run(input real t_first, input real tvco, input int ncyc);
    real t;
    int  m, m_next, m_rd;
    t = t_first;
    m = 20;
    m_next = 20;
    frc_n = 0;
    for (int k = 0; k < ncyc && k < FRC_MAX; k++) begin
      #(t - $realtime);
      frc_fb = 1'b1;
      frc_m[k]  = m;
      frc_tf[k] = t;
      frc_n     = k + 1;
      #(tvco);
      frc_fb = 1'b0;
      #((m_next - 2) * tvco);   // count M - 1 of the cycle that FB edge k began
      m_rd = (frc_p === 5'bx) ? -1 : int'(frc_p);
      if (m_rd < 8) m_rd = 8;   // an illegal modulus is caught by the checks on frc_m
      m = m_next;
      t = t + m * tvco;
      m_next = m_rd;
    end
  endtask

  // the modulator's mean: N = nn, F = f (2^-16), dither on or off; K FB edges after 16 to set up.
  // Checks: every modulus within N - 1 .. N + 2, the first differences within -3 .. +3, the sum
  // over every prefix of L cycles within 2 (+ 2^-16, the dither's telescoped part) of L x N.F (e
  // in (-1, 1] at both ends); with the dither off, the sum over the whole run (a whole number of
  // the modulator's periods) exactly K x N.F.
  task automatic frac_mean(input string tag, input int nn, input int f, input bit dith, input int K);
    longint s, want, dev, worst;
    int     mn, mx, dmn, dmx;
    real    mean;
    write_frc(4'd0, 8'(nn - 16));
    write_frc(4'd8, 8'(f & 255));
    write_frc(4'd9, 8'(f >> 8));
    write_frc(4'd10, {5'd0, dith, 2'b01});
    repeat (4) @(negedge ref_clk);
    frc_run($realtime + 5.0, 0.125, K + 16);
    s = 0; worst = 0; mn = 99; mx = -99; dmn = 99; dmx = -99;
    for (int k = 16; k < K + 16; k++) begin
      s    += frc_m[k];
      want  = longint'(k - 15) * (longint'(nn) * 65536 + f);
      dev   = s * 65536 - want;
      if (dev < 0) dev = -dev;
      if (dev > worst) worst = dev;
      if (frc_m[k] < mn) mn = frc_m[k];
      if (frc_m[k] > mx) mx = frc_m[k];
      if (k > 16) begin
        if (frc_m[k] - frc_m[k-1] < dmn) dmn = frc_m[k] - frc_m[k-1];
        if (frc_m[k] - frc_m[k-1] > dmx) dmx = frc_m[k] - frc_m[k-1];
      end
    end
    mean = real'(s) / K;
    check(mn >= nn - 1 && mx <= nn + 2 && mn >= 8 && mx <= 31, {tag, "_range"},
          $sformatf("N %0d F %0d/65536 dither %0d: modulus %0d..%0d over %0d cycles (N-1..N+2: %0d..%0d)",
                    nn, f, dith, mn, mx, K, nn - 1, nn + 2));
    check(dmn >= -3 && dmx <= 3, {tag, "_steps"},
          $sformatf("first differences %0d..%0d (MASH 1-1: -3..+3)", dmn, dmx));
    check(worst <= 2 * 65536 + 1, {tag, "_prefix"},
          $sformatf("largest |sum of L moduli - L N.F| over every prefix %0.6f periods (at most 2 + 2^-16)",
                    real'(worst) / 65536.0));
    $display("INFO %s mean modulus %0.9f against N.F %0.9f (%0.3f ppm) over %0d cycles", tag, mean,
             nn + f / 65536.0, (mean / (nn + f / 65536.0) - 1.0) * 1e6, K);
    if (!dith)
      check(s * 65536 == longint'(K) * (longint'(nn) * 65536 + f), {tag, "_exact"},
            $sformatf("dither off: sum %0d over %0d cycles, K x N.F = %0.6f", s, K,
                      K * (nn + f / 65536.0)));
    write_frc(4'd10, 8'h04);
  endtask

  task automatic case_frac_mean();
    // F = 2^-16, 1/4, 1/2 and 0.9 with the dither on; 2^-16 and 1/4 with it off (periods 2^17
    // and 8 cycles: the run of 2^17 cycles holds whole periods)
    frac_mean("mean_lsb", 20, 1, 1'b1, 65536);
    frac_mean("mean_quarter", 20, 16384, 1'b1, 65536);
    frac_mean("mean_half", 20, 32768, 1'b1, 65536);
    frac_mean("mean_09", 21, 58982, 1'b1, 65536);
    frac_mean("mean_lsb_nodither", 20, 1, 1'b0, 131072);
    frac_mean("mean_quarter_nodither", 20, 16384, 1'b0, 131072);
    frac_mean("mean_n16", 16, 0, 1'b1, 65536);
    frac_mean("mean_n22", 22, 65535, 1'b1, 65536);
  endtask

  // The requantizer (pll_ctrl_frac's code stage) seen at each FB edge of u_frc: the code the edge
  // registers and its v = g (e + 1) (in 2^-10 of a code), while rq_on.
  bit  rq_on = 1'b0;
  int  rq_n = 0;
  int  rq_code[0:2999];
  int  rq_v[0:2999];
`ifndef GATE_LEVEL
  always @(posedge frc_fb) if (rq_on && rq_n < 3000) begin
    rq_code[rq_n] = int'(u_frc.u_frac.code_new);
    rq_v[rq_n]    = int'(u_frc.u_frac.v10);
    rq_n++;
  end
`endif

  // the code's mean over every window of RQ_W edges equal to v's within 1/64 of a code, each code
  // within 0..127 and within 1 + 2 x 60/1024 of its v (the carried fraction's range, the dither's
  // +-60/1024), and the code taking more than one value (the requantizer's dither and carry)
  localparam int RQ_W = 256;
  task automatic check_requant(input string tag, input int n0);
`ifdef GATE_LEVEL
    not_run({tag, "_requant_mean"},
            "needs u_frac.code_new and u_frac.v10 inside the RTL's modulator; the routed netlist is flat");
    not_run({tag, "_requant_range"},
            "needs u_frac.code_new and u_frac.v10 inside the RTL's modulator; the routed netlist is flat");
`else
    longint sc, sv;
    real    worst, dmax, d;
    int     cmin, cmax, nw;
    worst = 0.0; dmax = 0.0; cmin = 999; cmax = -999; nw = 0;
    for (int k = n0; k < rq_n; k++) begin
      if (rq_code[k] < cmin) cmin = rq_code[k];
      if (rq_code[k] > cmax) cmax = rq_code[k];
      d = $abs(rq_code[k] - rq_v[k] / 1024.0);
      if (d > dmax) dmax = d;
    end
    for (int k = n0; k + RQ_W <= rq_n; k += RQ_W / 4) begin
      sc = 0; sv = 0;
      for (int i = k; i < k + RQ_W; i++) begin
        sc += rq_code[i];
        sv += rq_v[i];
      end
      d = $abs(real'(sc) - real'(sv) / 1024.0) / RQ_W;
      if (d > worst) worst = d;
      nw++;
    end
    check(nw >= 4 && worst <= 1.0 / 64.0, {tag, "_requant_mean"},
          $sformatf("the code's mean against v's over %0d windows of %0d edges: within %0.5f code (1/64: %0.5f)",
                    nw, RQ_W, worst, 1.0 / 64.0));
    check(cmin >= 0 && cmax <= 127 && cmax > cmin && dmax < 1.0 + 120.0 / 1024.0 + 1e-9,
          {tag, "_requant_range"},
          $sformatf("codes %0d..%0d, |code - v| up to %0.4f (under 1 + 120/1024 = %0.4f)",
                    cmin, cmax, dmax, 1.0 + 120.0 / 1024.0));
`endif
  endtask

  // The pairing with an ideal oscillator at exactly N.F x fref: DREF_k = REF_k + 150 ps +
  // code_k x 25 ps (an ideal DTC, the code at REF_k's rise), g held by the override at
  // Tvco / 25 ps; FB edge k the one 0..10 ns after REF_k. d_k = FB_k - DREF_k must stay within the
  // requantizer's span, 2 + 240/1024 code steps, plus 2 ps over the run (its carried fraction
  // and dither, and g's rounding to 1/64); the same with the code
  // of the reference edge before or after would spread by the error's own steps (printed, and
  // checked to be over ten steps, so that the check can tell).
  task automatic frac_pair(input string tag, input int nn, input int f);
    real tvco, nf, step, t0, dmin, dmax, pmin, pmax, qmin, qmax, d;
    int  g64, j, kref, npair;
    real t_ref_k[0:2999];
    int  c_ref_k[0:2999];
    nf   = nn + f / 65536.0;
    tvco = period * 1e9 / nf;
    step = 0.025;
    t0   = 0.150;
    g64  = int'($floor(64.0 * tvco / step + 0.5));
    write_frc(4'd0, 8'(nn - 16));
    write_frc(4'd8, 8'(f & 255));
    write_frc(4'd9, 8'(f >> 8));
    write_frc(4'd11, 8'(g64 & 63));
    write_frc(4'd12, 8'(g64 >> 6));
    write_frc(4'd10, 8'h0d);                 // frac on, dither on, gain override
    repeat (3) @(negedge ref_clk);
    frc_run($realtime + 2.6, tvco, 64);      // the new word into the modulator, its pipeline full
    @(posedge ref_clk);
    kref = 0;
    rq_n  = 0;
    rq_on = 1'b1;
    fork
      frc_run($realtime + 2.6, tvco, 2400);
      begin
        for (int k = 0; k < 2400; k++) begin
          t_ref_k[k] = $realtime;
          c_ref_k[k] = int'(frc_dtc);
          @(posedge ref_clk);
        end
      end
    join
    rq_on = 1'b0;
    check_requant(tag, 100);
    // pair FB edge j with the reference edge just before it (0..10 ns)
    dmin = 1e9; dmax = -1e9; pmin = 1e9; pmax = -1e9; qmin = 1e9; qmax = -1e9; npair = 0;
    for (j = 100; j < frc_n - 2; j++) begin
      kref = int'($floor((frc_tf[j] - t_ref_k[0]) / (period * 1e9)));
      if (kref < 1 || kref >= 2398) continue;
      if (frc_tf[j] - t_ref_k[kref] < 0.0 || frc_tf[j] - t_ref_k[kref] > 10.0) continue;
      d = frc_tf[j] - (t_ref_k[kref] + t0 + c_ref_k[kref] * step);
      if (d < dmin) dmin = d;
      if (d > dmax) dmax = d;
      d = frc_tf[j] - (t_ref_k[kref] + t0 + c_ref_k[kref - 1] * step);
      if (d < pmin) pmin = d;
      if (d > pmax) pmax = d;
      d = frc_tf[j] - (t_ref_k[kref] + t0 + c_ref_k[kref + 1] * step);
      if (d < qmin) qmin = d;
      if (d > qmax) qmax = d;
      npair++;
    end
    check(npair > 2000 && dmax - dmin <= (2.0 + 240.0 / 1024.0) * step + 0.002, {tag, "_pairing"},
          $sformatf("N.F %0.5f, g %0.3f: FB - DREF within %0.1f ps (%0.3f .. %0.3f ns) over %0d edges; the requantizer's error spans %0.1f ps (2 + 240/1024 steps of %0.0f ps)",
                    nf, g64 / 64.0, (dmax - dmin) * 1e3, dmin, dmax, npair,
                    (2.0 + 240.0 / 1024.0) * step * 1e3, step * 1e3));
    check(pmax - pmin > 10.0 * step && qmax - qmin > 10.0 * step, {tag, "_pairing_sensitive"},
          $sformatf("with the code of the reference edge before: %0.1f ps, after: %0.1f ps",
                    (pmax - pmin) * 1e3, (qmax - qmin) * 1e3));
    write_frc(4'd10, 8'h04);
  endtask

  task automatic case_frac_pair();
    frac_pair("pair_quarter", 20, 16384);
    frac_pair("pair_09", 21, 58982);
    frac_pair("pair_lsb", 20, 1);
  endtask

  // ---- the model cases: a fractional cold start, N = nn, F = f, mode bits fm (register 10)
  task automatic start_frac(input int nn, input int f, input logic [7:0] fm);
    write_reg(4'd8, 8'(f & 255));
    write_reg(4'd9, 8'(f >> 8));
    write_reg(4'd10, fm);
    start(nn, 2'd1);
  endtask

  // DREF to FB in the model: d = t_FB - t_DREF of each FB edge within 10 ns of the DREF edge before
  // it; the spread over the last 50 edges, and the moduli the divider reads while mon_on
  real t_dref_last = -1.0;
  real dq[0:49];
  int  dq_n = 0;
  bit  mon_on = 1'b0;
  int  m_min = 99, m_max = -99;
  always @(posedge dref) t_dref_last = now_s();
  always @(posedge fb) if (t_dref_last > 0.0 && now_s() - t_dref_last < 10e-9) begin
    dq[dq_n % 50] = now_s() - t_dref_last;
    dq_n++;
  end
  always @(u_top.n_reads) if (mon_on) begin
    if (u_top.m_read < m_min) m_min = u_top.m_read;
    if (u_top.m_read > m_max) m_max = u_top.m_read;
  end
  function automatic real dq_spread();
    real lo, hi;
    lo = 1.0; hi = -1.0;
    for (int i = 0; i < 50; i++) begin
      if (dq[i] < lo) lo = dq[i];
      if (dq[i] > hi) hi = dq[i];
    end
    return hi - lo;
  endfunction

  // the DTC gain in use, from the registers (GAIN_HI, then GAIN_LO), codes per period
  task automatic read_gain(output real g);
    logic [7:0] hi, lo;
    read_reg(4'd12, hi);
    read_reg(4'd11, lo);
    g = (hi * 64 + lo[5:0]) / 64.0;
  endtask

  // the table's step (codes 0 to 127, a straight line's slope) and the true g at N.F
  function automatic real dtc_step();
    return (dtc_delay[127] - dtc_delay[0]) / 127.0;
  endfunction

  real t_lock_rise = -1.0;
  int  lock_rises = 0, lock_falls = 0;
  real g_at_lock = -1.0;
  always @(posedge locked) begin
    t_lock_rise = now_s();
    lock_rises++;
`ifndef GATE_LEVEL
    g_at_lock = u_top.u_ctrl.u_frac.gain_use / 64.0;
`endif
  end
  always @(negedge locked) if (rst_n === 1'b1) lock_falls++;

  // a fractional cold start: lock (locked rises) within 20 us of the release of rst_n and stays,
  // no cal_fail or lock_lost; the band the search (with the modulator running) ends on reaches
  // N.F x fref inside 0.3..1.5 V and VCTRL sits there; the moduli the divider reads from lock on
  // within N - 1 .. N + 2 (8..31); after the calibration, FB - DREF within two code steps plus 10 ps
  // over the last 50 edges; the calibrated g within 3 % of Tvco / step. gstart (codes per period,
  // 0: the reset value) is written first; t_end the run's end after the release.
  task automatic frac_cold(input string tag, input int nn, input int f, input real gstart,
                           input real t_end, input real g_tol);
    real nf, fnf, vl, vend, g, gt, t_conv, sp;
    int  g64;
    bit  conv;
    nf  = nn + f / 65536.0;
    fnf = nf * fref;
    gt  = 1.0 / fnf / dtc_step();
    if (gstart == -1.0) gstart = 0.7 * gt;   // 30 % low
    if (gstart == -2.0) gstart = 1.3 * gt;   // 30 % high
    if (gstart == 0.0) gstart = 28.0;        // the register's reset value
    else begin
      g64 = int'($floor(64.0 * gstart + 0.5));
      write_reg(4'd11, 8'(g64 & 63));
      write_reg(4'd12, 8'(g64 >> 6));
    end
    start_frac(nn, f, 8'h05);
    wait_until(t_rel + 20e-6);
    check(locked === 1'b1 && t_lock_rise > 0.0 && t_lock_rise - t_rel <= 20e-6, {tag, "_lock_time"},
          $sformatf("N.F %0.5f: locked rose %0.3f us after the release of rst_n", nf,
                    (t_lock_rise - t_rel) * 1e6));
    mon_on = 1'b1;
    m_min = 99; m_max = -99;
    conv = 1'b0;
    t_conv = -1.0;
    while (now_s() < t_rel + t_end) begin
      wait_until(now_s() + 1e-6);
      read_gain(g);
      if ($abs(g / gt - 1.0) <= g_tol) begin
        if (!conv) t_conv = now_s();
        conv = 1'b1;
      end else conv = 1'b0;
    end
    mon_on = 1'b0;
    sp = dq_spread();
    check(lock_rises == 1 && locked === 1'b1 && cal_fail === 1'b0 && lock_lost === 1'b0,
          {tag, "_lock_held"}, $sformatf("locked rose %0d times, locked %b, cal_fail %b, lock_lost %b at %0.1f us",
                                         lock_rises, locked, cal_fail, lock_lost, (now_s() - t_rel) * 1e6));
    vl   = lock_voltage(int'(band), fnf, 1.0);
    vend = u_top.vctrl_now();
    check(vl >= 0.3 && vl <= 1.5 && $abs(vend - vl) <= 0.02, {tag, "_band_usable"},
          $sformatf("band %0d reaches %0.3f MHz at %0.3f V; VCTRL %0.3f V at the end", band,
                    fnf * 1e-6, vl, vend));
    check(m_min >= nn - 1 && m_max <= nn + 2, {tag, "_moduli"},
          $sformatf("moduli read from lock on: %0d..%0d (N-1..N+2: %0d..%0d)", m_min, m_max,
                    nn - 1, nn + 2));
    check(conv && t_conv - t_lock_rise <= 40e-6, {tag, "_gain_converged"},
          $sformatf("g %0.3f against Tvco / step %0.3f (%+0.2f %%, start %0.3f), within %0.0f %% from %0.1f us after lock to the end",
                    g, gt, (g / gt - 1.0) * 100.0, gstart, g_tol * 100.0, (t_conv - t_lock_rise) * 1e6));
`ifdef GATE_LEVEL
    not_run({tag, "_gain_at_lock"},
            "needs u_frac.gain_use inside the RTL's modulator at locked's rise; the routed netlist is flat");
`else
    check(g_at_lock > 0.0 && $abs(g_at_lock / gt - 1.0) <= 0.02, {tag, "_gain_at_lock"},
          $sformatf("g %0.3f at locked's rise against Tvco / step %0.3f (%+0.2f %%, within 2 %%; the preset released %0.2f us before)",
                    g_at_lock, gt, (g_at_lock / gt - 1.0) * 100.0, (t_lock_rise - t_pre_fall) * 1e6));
`endif
    check(sp <= 2.0 * dtc_step() + 10e-12, {tag, "_cancelled"},
          $sformatf("FB - DREF within %0.1f ps over the last 50 edges (two steps + 10 ps: %0.1f)",
                    sp * 1e12, (2.0 * dtc_step() + 10e-12) * 1e12));
    $display("INFO %s lock %0.3f us, gain %0.3f (true %0.3f) converged %0.1f us after lock, FB-DREF spread %0.1f ps",
             tag, (t_lock_rise - t_rel) * 1e6, g, gt, (t_conv - t_lock_rise) * 1e6, sp * 1e12);
`ifdef GATE_LEVEL
    $display("INFO %s preset released %0.3f us after rst_n (g at locked's rise not probed at gate level)",
             tag, (t_pre_fall - t_rel) * 1e6);
`else
    $display("INFO %s preset released %0.3f us after rst_n, g at locked's rise %0.3f (%+0.2f %% of the true %0.3f)",
             tag, (t_pre_fall - t_rel) * 1e6, g_at_lock, (g_at_lock / gt - 1.0) * 100.0, gt);
`endif
  endtask

  // the override: g held at the written value while locked in the fractional mode
  task automatic case_frac_override();
    real g, gw;
    bit  held;
    gw = 35.5;
    write_reg(4'd11, 8'(2272 & 63));         // 35.5 x 64 = 2272
    write_reg(4'd12, 8'(2272 >> 6));
    start_frac(20, 16384, 8'h0d);            // frac on, dither on, override
    wait_until(t_rel + 20e-6);
    check(locked === 1'b1, "override_locked", $sformatf("locked %b at 20 us", locked));
    held = 1'b1;
    for (int i = 0; i < 15; i++) begin
      wait_until(now_s() + 1e-6);
      read_gain(g);
      if (g != gw) held = 1'b0;
    end
    check(held && locked === 1'b1, "override_held",
          $sformatf("g %0.4f over 15 us in lock, written %0.4f", g, gw));
    write_reg(4'd10, 8'h05);                 // override off: the calibration from the value held
    wait_until(now_s() + 30e-6);
    read_gain(g);
    check(locked === 1'b1 && $abs(g / (1.0 / (20.25 * fref) / dtc_step()) - 1.0) <= 0.03,
          "override_off_calibrates", $sformatf("g %0.3f 30 us after the override's release (true %0.3f)",
                                               g, 1.0 / (20.25 * fref) / dtc_step()));
  endtask

  // spread spectrum at N.F = nn (F = 0): locked within 20 us, then three triangle periods held in
  // lock; the output frequency averaged over 1 us windows, against N.F x fref: its least within
  // -5000..-4000 ppm, its greatest within -250..+100 ppm, its triangle's rate 30..33 kHz (the
  // midpoint's falling crossings); the moduli read within N - 2 .. N + 2 (the input spans
  // N - 0.5 % .. N) and 8..31.
  int  vco_n = 0;
  real vco_t = 0.0;
  always @(posedge vco_out) begin vco_n++; vco_t = now_s(); end
  task automatic case_spread(input int nn);
    real prof[0:199], tw[0:199], f0, lo, hi, mid, tc[0:15];
    int  nw, n0, nc;
    real t0;
    string tag;
    tag = $sformatf("spread_n%0d", nn);
    start_frac(nn, 0, 8'h07);                // frac, spread, dither on
    wait_until(t_rel + 20e-6);
    check(locked === 1'b1 && t_lock_rise - t_rel <= 20e-6, {tag, "_lock_time"},
          $sformatf("locked rose %0.3f us after the release", (t_lock_rise - t_rel) * 1e6));
    mon_on = 1'b1;
    m_min = 99; m_max = -99;
    f0 = nn * fref;
    wait_until(now_s() + 0.5e-6);
    n0 = vco_n; t0 = vco_t;
    nw = 0;
    while (nw < 100) begin                   // 100 us: three periods of 31.76 us and more
      wait_until(now_s() + 1e-6);
      prof[nw] = ((vco_n - n0) / (vco_t - t0)) / f0 - 1.0;
      tw[nw]   = 0.5 * (vco_t + t0);
      n0 = vco_n; t0 = vco_t;
      nw++;
    end
    mon_on = 1'b0;
    lo = 1.0; hi = -1.0;
    for (int i = 0; i < nw; i++) begin
      if (prof[i] < lo) lo = prof[i];
      if (prof[i] > hi) hi = prof[i];
    end
    mid = 0.5 * (lo + hi);
    nc = 0;
    for (int i = 1; i < nw && nc < 16; i++)
      if (prof[i-1] >= mid && prof[i] < mid) begin
        tc[nc] = tw[i-1] + (prof[i-1] - mid) / (prof[i-1] - prof[i]) * (tw[i] - tw[i-1]);
        nc++;
      end
    check(lock_rises == 1 && locked === 1'b1 && lock_lost === 1'b0 && cal_fail === 1'b0,
          {tag, "_held"}, $sformatf("locked rose %0d times, locked %b, lock_lost %b over 100 us of spread",
                                    lock_rises, locked, lock_lost));
    check(lo * 1e6 >= -5000.0 && lo * 1e6 <= -4000.0 && hi * 1e6 >= -250.0 && hi * 1e6 <= 100.0,
          {tag, "_depth"}, $sformatf("1 us averages from %0.0f to %0.0f ppm of N.F x fref", lo * 1e6,
                                     hi * 1e6));
    check(nc >= 3 && (nc - 1) / (tc[nc-1] - tc[0]) >= 30e3 && (nc - 1) / (tc[nc-1] - tc[0]) <= 33e3,
          {tag, "_rate"}, $sformatf("%0d falling crossings, rate %0.3f kHz", nc,
                                    (nc > 1) ? (nc - 1) / (tc[nc-1] - tc[0]) * 1e-3 : 0.0));
    check(m_min >= nn - 2 && m_max <= nn + 2 && m_min >= 8 && m_max <= 31, {tag, "_moduli"},
          $sformatf("moduli read: %0d..%0d (N-2..N+2: %0d..%0d)", m_min, m_max, nn - 2, nn + 2));
  endtask

  // the fractional registers: reset values, every field written and read back
  task automatic case_regs_frac();
    logic [7:0] d;
    logic [7:0] rst_val[8:15];
    rst_val = '{8'h00, 8'h00, 8'h04, 8'h00, 8'h1c, 8'h2d, 8'h00, 8'h00};
    for (int a = 8; a < 16; a++) begin
      if (a == 11) read_reg(4'd12, d);       // GAIN_LO reads the bits a GAIN_HI read took
      read_reg(4'(a), d);
      check(d === rst_val[a], "regsf_reset_value",
            $sformatf("addr %0d read 0x%02h expected 0x%02h", a, d, rst_val[a]));
    end
    write_reg(4'd8, 8'h5a);
    read_reg(4'd8, d);
    check(d === 8'h00, "regsf_frac_lo_staged", $sformatf("FRAC_LO 0x%02h before FRAC_HI's write", d));
    write_reg(4'd9, 8'hc3);
    read_reg(4'd8, d);
    check(d === 8'h5a, "regsf_frac_lo", $sformatf("FRAC_LO 0x%02h", d));
    read_reg(4'd9, d);
    check(d === 8'hc3, "regsf_frac_hi", $sformatf("FRAC_HI 0x%02h", d));
    for (int v = 0; v < 16; v++) begin
      write_reg(4'd10, {4'hf, 4'(v)});
      read_reg(4'd10, d);
      check(d === {4'h0, 4'(v)}, "regsf_fmode", $sformatf("FMODE wrote 0x%02h read 0x%02h", {4'hf, 4'(v)}, d));
    end
    write_reg(4'd10, 8'h00);
    write_reg(4'd11, 8'hff);                 // G = 127 x 64 + 63
    write_reg(4'd12, 8'hff);
    read_reg(4'd12, d);
    check(d === 8'h7f, "regsf_gain_hi", $sformatf("GAIN_HI 0x%02h", d));
    read_reg(4'd11, d);
    check(d === 8'h3f, "regsf_gain_lo", $sformatf("GAIN_LO 0x%02h", d));
    write_reg(4'd11, 8'h15);
    write_reg(4'd12, 8'h23);
    read_reg(4'd12, d);
    check(d === 8'h23, "regsf_gain_hi", $sformatf("GAIN_HI 0x%02h", d));
    read_reg(4'd11, d);
    check(d === 8'h15, "regsf_gain_lo", $sformatf("GAIN_LO 0x%02h", d));
    write_reg(4'd13, 8'd30);
    read_reg(4'd13, d);
    check(d === 8'd40, "regsf_amp_low", $sformatf("SSCAMP wrote 30 read %0d (0.40 %% the least)", d));
    write_reg(4'd13, 8'd60);
    read_reg(4'd13, d);
    check(d === 8'd50, "regsf_amp_high", $sformatf("SSCAMP wrote 60 read %0d (0.50 %% the most)", d));
    write_reg(4'd13, 8'd43);
    read_reg(4'd13, d);
    check(d === 8'd43, "regsf_amp", $sformatf("SSCAMP wrote 43 read %0d", d));
    write_reg(4'd14, 8'h55);
    read_reg(4'd14, d);
    check(d === {1'b0, dtc} && dtc === 7'd0, "regsf_dtc_read_only",
          $sformatf("DTC 0x%02h after a write of 0x55 (integer mode: 0)", d));
    write_reg(4'd15, 8'hff);
    read_reg(4'd15, d);
    check(d === 8'h00, "regsf_spare", $sformatf("addr 15 0x%02h", d));
    read_reg(4'd0, d);
    check(d === 8'h04, "regsf_n_unchanged", $sformatf("N 0x%02h after the fractional writes", d));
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
    else if (case_name == "trim_table") case_trim_table();
    else if (case_name == "gain_step") case_gain_step();
    else if (case_name == "gain_bad_search") case_gain_bad(1'b1);
    else if (case_name == "gain_bad_hold") case_gain_bad(1'b0);
    else if (case_name == "near_slow") case_near("near_slow", 20, 1.0, 1'b1);
    else if (case_name == "near_fast") case_near("near_fast", 17, 1.0, 1'b0);
    else if (case_name == "near_c31") case_near_c31();
    else if (case_name == "near_tie") case_near_tie();
    else if (case_name == "release_track") case_release_track();
    else if (case_name == "hold_restart") case_hold_restart();
    else if (case_name == "frac_mean") case_frac_mean();
    else if (case_name == "frac_pair") case_frac_pair();
    else if (case_name == "frac_cold") frac_cold("frac_cold", 20, 16384, 0.0, 60e-6, 0.03);
    else if (case_name == "frac_cal_low") frac_cold("frac_cal_low", 20, 16384, -1.0, 60e-6, 0.03);
    else if (case_name == "frac_cal_high") frac_cold("frac_cal_high", 20, 16384, -2.0, 60e-6, 0.03);
    else if (case_name == "frac_cal_lsb") frac_cold("frac_cal_lsb", 20, 1, 0.0, 60e-6, 0.03);
    else if (case_name == "frac_override") case_frac_override();
    else if (case_name == "spread_n16") case_spread(16);
    else if (case_name == "spread_n22") case_spread(22);
    else if (case_name == "regs_frac") case_regs_frac();
    else check(1'b0, "setup", {"unknown case ", case_name});
    check(u_top.n_errors == 0, "model_assertions",
          $sformatf("%0d assertion failures of the model", u_top.n_errors));
    $display("case_checks %0d", n_checks);
    $display("case_failures %0d", n_fail);
`ifdef GATE_LEVEL
    $display("case_not_run %0d", n_not_run);
`endif
    $display("CASE_DONE");
    $finish;
  end
endmodule

// logic_tb_windows: the counting windows of a band search, for logic_tb's checks: each run of the
// sequencer's COUNT state (code 3) since the last start of a search or a gain step (BIAS to
// SETTLE), its length in reference cycles (len), the band at its first cycle (bnd) and the cycles
// of it with pstep high (hi); n runs so far (up to 16 kept). Sampled at falling reference edges,
// half a cycle after the sequencer's outputs move.
module logic_tb_windows (
    input logic       ref_clk,
    input logic [2:0] state,
    input logic [4:0] band,
    input logic       pstep
);
  int n = 0, run = 0, run_hi = 0;
  int len[0:15];
  int bnd[0:15];
  int hi[0:15];
  logic [2:0] prev = 3'd0;
  always @(negedge ref_clk) begin
    if (state === 3'd2 && prev === 3'd1) n = 0;
    if (state === 3'd3) begin
      if (run == 0 && n < 16) bnd[n] = int'(band);
      run++;
      if (pstep === 1'b1) run_hi++;
    end else if (run > 0) begin
      if (n < 16) begin
        len[n] = run;
        hi[n]  = run_hi;
      end
      n++;
      run    = 0;
      run_hi = 0;
    end
    prev = state;
  end
endmodule
