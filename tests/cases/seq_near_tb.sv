`timescale 1ns / 1ps
// seq_near_tb: pll_ctrl_seq alone on typed feedback counts (tests/test_seq_near.py runs it).
//
// The sequencer runs in search mode with the shortest bias wait (7 x 16 cycles); its delta input
// is typed here: in band b, delta(k) = floor((k + 1) num[b] / den[b]) - floor(k num[b] / den[b])
// for the reference cycle k, so that any den[b] consecutive cycles carry exactly num[b] edges and
// a window of W = 32 (or W_NEAR = 128) cycles counts exactly W num / den when den divides it;
// while pstep is high (the gain step's count at VPRE_LO) the ratio is 8/9 of the band's (the
// preset stepped down slows the ring), so the gain step's difference is positive.
// Each sub-case sets the table, commands a restart and follows the search to TRACK or FAIL
// (at most 2000 cycles), then prints one line
//   RESULT name state S band B windows L1@B1,L2@B2,... hold H pstep P
// (S the state code, the windows each run of COUNT as cycles@band, with ^ after the band when
// pstep was high at every cycle of it, H the cycles div_hold was high, P those pstep was high)
// and, for a release, one line
//   RELEASE name hold_cycles H same_edge E trim_before T0 trim_after T1 rule R det_delay D
// (E 1 when pre and div_hold fell on one edge, the release: both high in the cycle before it,
// both low in the cycle after; T0 / T1 the trim in those two cycles, R the rule's code on the
// band and p, D the reference edges from the release to det_en's rise).
// Sub-cases (c the band the binary search ends on, count(c) over W = 32 cycles, count(c + 1) over
// the gain step's W_NEAR = 128 at VPRE; the rule takes c + 1 when 4 count(c) + count(c + 1) >
// 256):
//   slower     c = 12 at 33/32 (33), 13 at 125/128 (125): 257, band 13
//   tie        the same with 124/128 (124): 256, band 12
//   faster     123/128 (123): 255, band 12
//   wide_slow  c = 12 at 35/32 (35), 13 at 118/128 (118): 258, band 13
//   wide_fast  c = 12 at 9/8 (36), 13 at 110/128 (110): 254, band 12
//   code0      every band from 1 up slow: code 0 measured by the sixth step at 33/32 (33),
//              band 1 at 125/128 (125): 257, band 1
//   c31        every band at 33/32: c = 31, the gain step on band 31 itself, no decision, band 31
//   too_fast   every band at 5/4 (40 > 32 + 7): FAIL with band 31, no gain step
//   too_slow   every band at 4/5: code 0 slower than the target: FAIL with band 0
//   wide_count c = 12 (33); band 13 slow in the binary part (25 or 26 of 32, as in every
//              sub-case) and then, from the gain step on, at 4196/128 (4196 over 128 cycles at VPRE, a count past 12 bits):
//              4 x 33 + 4196 > 256, band 13 (a 12-bit window count would wrap to 100: band 12)
module seq_near_tb;
  logic       clk = 1'b0, rst_n = 1'b1, restart = 1'b0;
  logic [5:0] delta = 6'd0;
  logic [4:0] band;
  logic [2:0] trim, state, rule;
  logic       en, pre, pstep, div_hold, cal_fail, det_en;
  logic [7:0] dcnt, ecnt;
  logic       rule_bad;
  int         num[0:31], den[0:31];
  longint     k = 0;

  pll_ctrl_seq u_seq (
      .clk_ref(clk), .rst_n(rst_n), .mode(2'd1), .restart(restart), .band_ovr(5'd16),
      .p(4'd3), .trim_ovr(3'd0), .trim_ovr_en(1'b0), .bias_wait(8'd7), .delta(delta),
      .locked(1'b0), .unlock_pulse(1'b0), .band(band), .trim(trim), .en(en), .pre(pre),
      .pstep(pstep), .div_hold(div_hold), .cal_fail(cal_fail), .det_en(det_en), .dcnt(dcnt),
      .ecnt(ecnt), .state(state)
  );
  pll_ctrl_trim u_rule (.band(band), .p(4'd3), .dcnt(dcnt), .ecnt(ecnt), .trim(rule), .bad(rule_bad));

  always #10 clk = ~clk;

  // the typed count of the cycle that ends at the next rising edge
  always @(negedge clk) begin
    if (pstep === 1'b1)
      delta = 6'((((k + 1) * 8 * num[band]) / (9 * den[band])) - ((k * 8 * num[band]) / (9 * den[band])));
    else
      delta = 6'((((k + 1) * num[band]) / den[band]) - ((k * num[band]) / den[band]));
    k     = k + 1;
  end

  // bands under c at 6/5, c at nc/dc, over c at 4/5; c + 1 switches to n1/d1 once the five
  // binary steps are over (run: sw_band, sw_num, sw_den), so that the binary step on c + 1, a
  // count of 32 cycles that a ratio of q/128 would make 31 or 32 by the phase of k, stays slow
  // (25 or 26), and the gain step counts it over whole periods of its ratio
  int sw_band = -1, sw_num = 0, sw_den = 1;
  task automatic set_table(input int c, input int nc, input int dc, input int n1, input int d1);
    for (int b = 0; b < 32; b++) begin
      num[b] = (b < c) ? 6 : (b == c) ? nc : 4;
      den[b] = (b < c) ? 5 : (b == c) ? dc : 5;
    end
    sw_band = c + 1;
    sw_num  = n1;
    sw_den  = d1;
  endtask

  task automatic all_bands(input int nb, input int db);
    for (int b = 0; b < 32; b++) begin
      num[b] = nb;
      den[b] = db;
    end
    sw_band = -1;
  endtask

  // restart, follow the search to TRACK or FAIL, print RESULT (and RELEASE)
  task automatic run(input string name);
    int    wins, run_len, run_hi, hold, phigh, after, det_delay;
    bit    released, same_edge;
    logic  pre_before;
    string list;
    logic [2:0] trim_before, trim_after, rule_at;
    @(negedge clk);
    restart = 1'b1;
    @(negedge clk);
    restart = 1'b0;
    wins = 0;
    run_len = 0;
    run_hi = 0;
    hold = 0;
    phigh = 0;
    list = "";
    released = 1'b0;
    same_edge = 1'b0;
    det_delay = -1;
    trim_before = 3'bx;
    for (int i = 0; i < 2000 && state !== 3'd5 && state !== 3'd6; i++) begin
      @(negedge clk);
      if (pstep === 1'b1) phigh++;
      if (state === 3'd3) begin
        run_len++;
        if (pstep === 1'b1) run_hi++;
      end else if (run_len > 0) begin
        if (wins > 0) list = {list, ","};
        list = {list, $sformatf("%0d@%0d", run_len, band)};
        if (run_hi == run_len) list = {list, "^"};
        wins++;
        run_len = 0;
        run_hi  = 0;
        if (wins == 5 && sw_band >= 0) begin
          num[sw_band] = sw_num;
          den[sw_band] = sw_den;
        end
      end
      if (state === 3'd5 && hold > 0) begin
        released  = 1'b1;
        same_edge = (pre_before === 1'b1 && pre === 1'b0 && div_hold === 1'b0);
        trim_after = trim;
        rule_at    = rule;
      end
      if (div_hold === 1'b1) begin
        hold++;
        trim_before = trim;
      end
      pre_before = pre;
    end
    $display("RESULT %s state %0d band %0d windows %s hold %0d pstep %0d", name, state, band, list,
             hold, phigh);
    if (released) begin
      for (after = 0; after < 10 && det_en !== 1'b1; after++) @(negedge clk);
      det_delay = (det_en === 1'b1) ? after : -1;
      $display("RELEASE %s hold_cycles %0d same_edge %0d trim_before %0d trim_after %0d rule %0d det_delay %0d",
               name, hold, same_edge, trim_before, trim_after, rule_at, det_delay);
    end
  endtask

  initial begin
    all_bands(1, 1);
    #5 rst_n = 1'b0;
    #40 rst_n = 1'b1;
    set_table(12, 33, 32, 125, 128);
    run("slower");
    set_table(12, 33, 32, 124, 128);
    run("tie");
    set_table(12, 33, 32, 123, 128);
    run("faster");
    set_table(12, 35, 32, 118, 128);
    run("wide_slow");
    set_table(12, 9, 8, 110, 128);
    run("wide_fast");
    set_table(0, 33, 32, 125, 128);
    run("code0");
    all_bands(33, 32);
    run("c31");
    all_bands(5, 4);
    run("too_fast");
    all_bands(4, 5);
    run("too_slow");
    set_table(12, 33, 32, 4196, 128);
    run("wide_count");
    $display("SEQ_DONE");
    $finish;
  end
endmodule
