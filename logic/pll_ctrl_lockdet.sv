// pll_ctrl_lockdet: lock and loss-of-lock detector of metxpll, by counting feedback edges.
//
// What it does
//   While enable is high it follows the phase of the feedback against the reference in whole
//   cycles: acc, the sum of (delta - 1) over the reference cycles (delta: feedback edges in the
//   previous reference cycle), is the number of feedback cycles gained (+) or lost (-).
//   Before lock: a run of reference cycles in which |acc| never exceeds lock_tol; when it does,
//     the run and acc start again from zero. A run of lock_cnt x LW cycles sets locked.
//   In lock: acc goes on from zero; |acc| > unlock_tol means the loop slipped more than
//     unlock_tol cycles since it locked: locked falls, lock_lost is set (sticky) and
//     unlock_pulse is high for one cycle.
//   A loop in lock keeps acc within +-1: delta is 1 each cycle, or 0 and 2 in turn when a
//   feedback edge falls next to the reference edge that samples the Gray counter. A frequency
//   error e (a fraction) moves acc by e a cycle, so it is refused when e x lock_cnt x LW
//   exceeds lock_tol + 1 (with the reset values, 1 and 3 windows of 32 cycles: about 2 %), and
//   a locked loop that drifts is flagged after (unlock_tol + 1) / e cycles at most. (A count of
//   edges over separate windows, compared window by window with the same tolerance of one count,
//   took a loop 3 % off frequency for locked: one count in 32 is 3.1 %.)
//   lock_lost stays set until clear_lost (a register write) clears it; before the first lock
//   (acquisition) nothing is flagged. While enable is low, and at a restart, locked is low and
//   the run starts again.
//
// Ports
//   clk_ref, rst_n        reference clock, asynchronous active-low reset
//   enable                run the detector (the sequencer's track state)
//   delta[5:0]            feedback edges in the previous reference cycle
//   lock_tol[3:0]         largest |acc| of a run that sets locked (register)
//   unlock_tol[3:0]       |acc| beyond which a locked loop has lost lock (register)
//   lock_cnt[3:0]         length of that run, in windows of LW cycles (register; 0 acts as 1)
//   clear_lost            one-cycle pulse: clears lock_lost
//   restart               one-cycle pulse of a sequencer restart: locked falls with it, at the
//                         edge where the sequencer leaves its state (so locked never outlasts en)
//   locked, lock_lost     status outputs
//   unlock_pulse          one cycle at the loss of lock (the sequencer restarts the search on it)
//
// Sizes
//   LW = 32 reference cycles (0.64 us), the unit of lock_cnt: three (reset value) take 1.92 us.
//   acc has 8 bits, signed: |acc| <= 15 before each step and delta <= 63, so acc + delta - 1
//   lies within -16 .. 77. The run counter has 9 bits: 15 x 32 = 480 < 512.
module pll_ctrl_lockdet #(
    parameter int GW = 6,
    parameter int LW = 32
) (
    input  logic          clk_ref,
    input  logic          rst_n,
    input  logic          enable,
    input  logic [GW-1:0] delta,
    input  logic [3:0]    lock_tol,
    input  logic [3:0]    unlock_tol,
    input  logic [3:0]    lock_cnt,
    input  logic          clear_lost,
    input  logic          restart,
    output logic          locked,
    output logic          lock_lost,
    output logic          unlock_pulse
);
  localparam int AW = 8;   // phase accumulator width, signed
  localparam int RW = 9;   // run counter width
  logic signed [AW-1:0] acc, acc_next;
  logic        [AW-1:0] mag;
  logic        [RW-1:0] run, need;
  logic        [3:0]    windows;

  assign acc_next = acc + $signed({{(AW - GW){1'b0}}, delta}) - 8'sd1;
  assign mag      = acc_next[AW-1] ? AW'(-acc_next) : AW'(acc_next);
  assign windows  = (lock_cnt == 4'd0) ? 4'd1 : lock_cnt;
  assign need     = RW'(windows) * RW'(LW);

  always_ff @(posedge clk_ref or negedge rst_n) begin
    if (!rst_n) begin
      acc          <= '0;
      run          <= '0;
      locked       <= 1'b0;
      lock_lost    <= 1'b0;
      unlock_pulse <= 1'b0;
    end else begin
      unlock_pulse <= 1'b0;
      if (clear_lost) lock_lost <= 1'b0;
      if (!enable || restart) begin
        acc    <= '0;
        run    <= '0;
        locked <= 1'b0;
      end else if (!locked) begin
        if (mag > AW'(lock_tol)) begin
          acc <= '0;
          run <= '0;
        end else if (run + 1'b1 >= need) begin
          acc    <= '0;
          run    <= '0;
          locked <= 1'b1;
        end else begin
          acc <= acc_next;
          run <= run + 1'b1;
        end
      end else if (mag > AW'(unlock_tol)) begin
        acc          <= '0;
        locked       <= 1'b0;
        lock_lost    <= 1'b1;
        unlock_pulse <= 1'b1;
      end else begin
        acc <= acc_next;
      end
    end
  end
endmodule
