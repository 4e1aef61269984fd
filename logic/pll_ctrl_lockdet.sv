// pll_ctrl_lockdet: lock and loss-of-lock detector of metxpll, by counting feedback edges.
//
// What it does
//   While enable is high it follows the phase of the feedback against the reference in whole
//   cycles: acc, the sum of (delta - 1) over the reference cycles (delta: feedback edges in the
//   previous reference cycle), is the number of feedback cycles gained (+) or lost (-).
//   Before lock: a run of reference cycles over which acc, counted from zero at the run's start,
//     keeps its largest and least values (hi, lo) within lock_tol of each other; when hi - lo
//     passes lock_tol, the run starts again from zero. A run of lock_cnt x LW cycles sets locked.
//   In lock: acc goes on from zero; |acc| > unlock_tol means the loop slipped more than
//     unlock_tol cycles since it locked: locked falls, lock_lost is set (sticky) and
//     unlock_pulse is high for one cycle.
//   A loop in lock keeps acc on two adjacent values: delta is 1 each cycle, or 0 and 2 in turn
//   when a feedback edge falls next to the reference edge that samples the Gray counter; so
//   lock_tol = 1 is the least that a locked loop always meets. A frequency error e (a fraction)
//   moves acc by e a cycle: a run of L = lock_cnt x LW cycles refuses every e of (lock_tol + 1) / L
//   or more (2 / 256 = 0.8 % with the reset values; below it a run may pass, as its start falls
//   against the sampling), and a locked loop that drifts is flagged after (unlock_tol + 1) / e
//   cycles at most.
//   What the count can't see: the phase inside a cycle. The counter is sampled at the reference
//   edge, where a locked loop's feedback edge lies, so acc tells only on which side of that edge
//   the feedback edge is (or was, cycles ago); a phase that rings by many ns inside +-T/2, or
//   crosses T/2 and comes back (a slip and its return), leaves acc on its two values. The run
//   must therefore outlast the loop's slowest settling: lock_cnt = 8 (reset value, 256 cycles,
//   5.12 us). In the model bench's cold starts at N = 16..22 at the five corners (the present
//   oscillator; design note: the lock declared during a slow loop's overshoot) the phase error
//   after the preset's release last leaves +-T/2 2.64 us and +-1 ns 4.56 us later (ss_cold,
//   N = 21); with 3 windows (1.92 us) lock was declared there at 4.3 ns and the phase then
//   slipped a cycle; with 8 windows the largest phase error after lock, over all 35 starts, is
//   0.68 ns, and no start slips.
//   lock_lost stays set until clear_lost (a register write) clears it; before the first lock
//   (acquisition) nothing is flagged. While enable is low, and at a restart, locked is low and
//   the run starts again.
//
// Ports
//   clk_ref, rst_n        reference clock, asynchronous active-low reset
//   enable                run the detector (the sequencer's track state)
//   delta[5:0]            feedback edges in the previous reference cycle
//   lock_tol[3:0]         largest hi - lo of acc over a run that sets locked (register)
//   unlock_tol[3:0]       |acc| beyond which a locked loop has lost lock (register)
//   lock_cnt[3:0]         length of that run, in windows of LW cycles (register; 0 acts as 1)
//   clear_lost            one-cycle pulse: clears lock_lost
//   restart               one-cycle pulse of a sequencer restart: locked falls with it, at the
//                         edge where the sequencer leaves its state (so locked never outlasts en)
//   locked, lock_lost     status outputs
//   unlock_pulse          one cycle at the loss of lock (the sequencer restarts the search on it)
//
// Sizes
//   LW = 32 reference cycles (0.64 us), the unit of lock_cnt: eight (reset value) take 5.12 us,
//   fifteen (the most) 9.6 us. acc, lo and hi have 8 bits, signed: before lock lo <= 0 <= hi and
//   hi - lo <= 15 before each step, so |acc| <= 15, and in lock |acc| <= 15; with delta <= 63,
//   acc + delta - 1 lies within -16 .. 77, and hi - lo within 0 .. 93. The run counter has 9
//   bits: 15 x 32 = 480 < 512.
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
  logic signed [AW-1:0] acc, acc_next, lo, hi, lo_next, hi_next, span;
  logic        [AW-1:0] mag;
  logic        [RW-1:0] run, need;
  logic        [3:0]    windows;

  assign acc_next = acc + $signed({{(AW - GW){1'b0}}, delta}) - 8'sd1;
  assign mag      = acc_next[AW-1] ? AW'(-acc_next) : AW'(acc_next);
  assign lo_next  = (acc_next < lo) ? acc_next : lo;
  assign hi_next  = (acc_next > hi) ? acc_next : hi;
  assign span     = hi_next - lo_next;
  assign windows  = (lock_cnt == 4'd0) ? 4'd1 : lock_cnt;
  assign need     = RW'(windows) * RW'(LW);

  always_ff @(posedge clk_ref or negedge rst_n) begin
    if (!rst_n) begin
      acc          <= '0;
      lo           <= '0;
      hi           <= '0;
      run          <= '0;
      locked       <= 1'b0;
      lock_lost    <= 1'b0;
      unlock_pulse <= 1'b0;
    end else begin
      unlock_pulse <= 1'b0;
      if (clear_lost) lock_lost <= 1'b0;
      if (!enable || restart) begin
        acc    <= '0;
        lo     <= '0;
        hi     <= '0;
        run    <= '0;
        locked <= 1'b0;
      end else if (!locked) begin
        if (span > $signed({4'd0, lock_tol})) begin
          acc <= '0;
          lo  <= '0;
          hi  <= '0;
          run <= '0;
        end else if (run + 1'b1 >= need) begin
          acc    <= '0;
          lo     <= '0;
          hi     <= '0;
          run    <= '0;
          locked <= 1'b1;
        end else begin
          acc <= acc_next;
          lo  <= lo_next;
          hi  <= hi_next;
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
