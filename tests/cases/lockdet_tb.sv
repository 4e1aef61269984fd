`timescale 1ns / 1ps
// lockdet_tb: the lock detector pll_ctrl_lockdet alone, driven with typed delta sequences (feedback
// edges a reference cycle) whose answers are known (tests/test_lockdet.py runs it in Icarus).
// Thresholds as the register block's reset values unless a case sets its own: lock_tol 1,
// unlock_tol 4, lock_cnt 8 (256 cycles). Prints "CHECK PASS|FAIL name: detail", "RESULT name
// value" for the figures the test compares, and "DONE".
module lockdet_tb;
  logic       clk = 1'b0, rst_n = 1'b0, enable = 1'b0, clear_lost = 1'b0, restart = 1'b0;
  logic [5:0] delta = 6'd1;
  logic [3:0] lock_tol = 4'd1, unlock_tol = 4'd4, lock_cnt = 4'd8;
  logic       locked, lock_lost, unlock_pulse;
  int         n_fail = 0;

  pll_ctrl_lockdet #(.GW(6), .LW(32)) dut (
      .clk_ref(clk), .rst_n(rst_n), .enable(enable), .delta(delta), .lock_tol(lock_tol),
      .unlock_tol(unlock_tol), .lock_cnt(lock_cnt), .clear_lost(clear_lost), .restart(restart),
      .locked(locked), .lock_lost(lock_lost), .unlock_pulse(unlock_pulse)
  );

  always #10 clk = ~clk;

  task automatic check(input bit ok, input string name, input string detail);
    if (!ok) n_fail++;
    $display("CHECK %s %s: %s", ok ? "PASS" : "FAIL", name, detail);
  endtask

  // a fresh start: reset, then enable with the given thresholds
  task automatic fresh(input logic [3:0] tol, input logic [3:0] cnt);
    @(negedge clk);
    rst_n = 1'b0;
    enable = 1'b0;
    delta = 6'd1;
    lock_tol = tol;
    lock_cnt = cnt;
    unlock_tol = 4'd4;
    @(negedge clk);
    rst_n = 1'b1;
    @(negedge clk);
    enable = 1'b1;
  endtask

  // one reference cycle with this delta; returns 1 if locked is high after its edge
  task automatic cycle(input int d, output bit lk);
    delta = 6'(d);
    @(posedge clk);
    #1 lk = (locked === 1'b1);
    @(negedge clk);
  endtask

  // the pattern of steps (an extra edge +1, a missing one -1) a case drives: every `per` cycles
  // from `first` with sign `sgn` (per = 0: none), and up to 8 listed cycles with their steps
  int per = 0, first = 0, sgn = 1, n_list = 0;
  int list_at[0:7], list_val[0:7];

  function automatic int step_at(input int k);
    int s;
    s = 0;
    if (per > 0 && k >= first && (k - first) % per == 0) s = sgn;
    for (int j = 0; j < n_list; j++) if (list_at[j] == k) s = list_val[j];
    return s;
  endfunction

  task automatic pattern(input int p, input int f, input int g);
    per = p;
    first = f;
    sgn = g;
    n_list = 0;
  endtask

  task automatic listed(input int k, input int v);
    list_at[n_list] = k;
    list_val[n_list] = v;
    n_list++;
  endtask

  // the cycles k = 1..limit with delta = 1 + step_at(k); when: the cycle at which locked rose
  // (1-based), -1 if it did not within limit
  task automatic run_until_lock(input int limit, output int when);
    bit lk;
    when = -1;
    for (int k = 1; k <= limit; k++) begin
      cycle(1 + step_at(k), lk);
      if (lk && when < 0) when = k;
    end
  endtask

  int when;
  bit lk, lost_seen, pulse_seen;

  initial begin
    // 1. a settled loop: one edge every cycle: lock after exactly 256 cycles
    fresh(4'd1, 4'd8);
    pattern(0, 0, 1);
    run_until_lock(600, when);
    check(when == 256, "settled_lock_at_run", $sformatf("locked after %0d cycles", when));
    $display("RESULT settled %0d", when);

    // 2. a locked loop with the sampling's dither (0 then 2, every 7 cycles): lock after 256 too
    fresh(4'd1, 4'd8);
    pattern(0, 0, 1);
    for (int k = 0; k < 4; k++) begin listed(3 + 7 * k, -1); listed(4 + 7 * k, 1); end
    run_until_lock(600, when);
    check(when == 256, "dither_lock_at_run", $sformatf("locked after %0d cycles", when));

    // 3. the slow loop's pattern (model bench, ss_cold, N = 21: acc +1 at 8, back at 163, +1 at
    //    244, back at 305 cycles after the preset's release): only the sampling's two values,
    //    so the run ends at 256, not at 96 (3 windows, the former reset value)
    fresh(4'd1, 4'd8);
    pattern(0, 0, 1);
    listed(8, 1); listed(163, -1); listed(244, 1); listed(305, -1);
    run_until_lock(600, when);
    check(when == 256, "slow_pattern_8_windows", $sformatf("locked after %0d cycles", when));
    $display("RESULT slow8 %0d", when);
    fresh(4'd1, 4'd3);
    pattern(0, 0, 1);
    listed(8, 1); listed(163, -1); listed(244, 1); listed(305, -1);
    run_until_lock(600, when);
    check(when == 96, "slow_pattern_3_windows", $sformatf("locked after %0d cycles", when));
    $display("RESULT slow3 %0d", when);

    // 4. a frequency error of one cycle in 128 (0.78 %), fast and slow: never locked
    for (int s = -1; s <= 1; s += 2) begin
      fresh(4'd1, 4'd8);
      pattern(128, 50, s);
      run_until_lock(2000, when);
      check(when < 0, s > 0 ? "fast_0p78pct_refused" : "slow_0p78pct_refused",
            $sformatf("locked after %0d cycles (-1: never in 2000)", when));
      $display("RESULT %s %0d", s > 0 ? "fast128" : "slow128", when);
    end

    // 5. one cycle in 512 (0.2 %): below the run's resolution, locked
    fresh(4'd1, 4'd8);
    pattern(512, 100, 1);
    run_until_lock(2000, when);
    check(when == 256, "fast_0p2pct_locks", $sformatf("locked after %0d cycles", when));

    // 6. a run broken by a second step in the same direction starts again at the break
    fresh(4'd1, 4'd8);
    pattern(0, 0, 1);
    listed(40, -1); listed(90, -1);
    run_until_lock(800, when);
    check(when == 90 + 256, "run_restarts_at_break", $sformatf("locked after %0d cycles", when));
    $display("RESULT restart %0d", when);

    // 6b. a drift over three values (+1, then back and one below): refused at the third, though
    //     |acc| never passes 1 (the run keeps the largest and least, not the distance from 0)
    fresh(4'd1, 4'd8);
    pattern(0, 0, 1);
    listed(40, 1); listed(90, -1); listed(140, -1);
    run_until_lock(800, when);
    check(when == 140 + 256, "drift_over_three_values", $sformatf("locked after %0d cycles", when));
    $display("RESULT drift %0d", when);

    // 7. in lock: four extra edges are kept, a fifth loses lock (both signs); clear_lost clears
    for (int s = -1; s <= 1; s += 2) begin
      fresh(4'd1, 4'd8);
      pattern(0, 0, 1);
      run_until_lock(256, when);
      lost_seen  = 1'b0;
      pulse_seen = 1'b0;
      for (int k = 0; k < 4; k++) cycle(1 + s, lk);
      check(lk && lock_lost === 1'b0, s > 0 ? "four_extra_kept" : "four_missing_kept",
            $sformatf("locked %b lock_lost %b", lk, lock_lost));
      delta = 6'(1 + s);
      @(posedge clk);
      #1 pulse_seen = (unlock_pulse === 1'b1);
      lost_seen = (lock_lost === 1'b1);
      check(pulse_seen && lost_seen && locked === 1'b0, s > 0 ? "fifth_extra_loses" : "fifth_missing_loses",
            $sformatf("unlock_pulse %b lock_lost %b locked %b", pulse_seen, lost_seen, locked));
      @(negedge clk);
      delta = 6'd1;
      clear_lost = 1'b1;
      @(negedge clk);
      clear_lost = 1'b0;
      check(lock_lost === 1'b0, "clear_lost_clears", $sformatf("lock_lost %b", lock_lost));
    end

    // 8. lock_cnt = 0 acts as 1 window (32 cycles); enable low drops lock at once
    fresh(4'd1, 4'd0);
    pattern(0, 0, 1);
    run_until_lock(100, when);
    check(when == 32, "count_zero_is_one_window", $sformatf("locked after %0d cycles", when));
    @(negedge clk);
    enable = 1'b0;
    @(posedge clk);
    #1 check(locked === 1'b0 && lock_lost === 1'b0, "disable_drops_lock",
             $sformatf("locked %b lock_lost %b", locked, lock_lost));

    $display("failures %0d", n_fail);
    $display("DONE");
    $finish;
  end
endmodule
