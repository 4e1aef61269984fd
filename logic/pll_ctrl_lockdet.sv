// pll_ctrl_lockdet: lock and loss-of-lock detector of metxpll, by counting feedback edges.
//
// What it does
//   While enable is high it counts the feedback edges (delta, from pll_ctrl_fbcount) over
//   successive windows of LW = 32 reference cycles and compares the count with LW, the count of a
//   loop in lock (N x f_ref divided by N):
//     |count - LW| <= lock_tol   a good window; lock_cnt good windows in a row set locked.
//     |count - LW| >  unlock_tol a bad window; if locked was high, locked falls, lock_lost is set
//                                (sticky) and unlock_pulse is high for one cycle.
//     in between                 the run of good windows starts again; locked keeps its value
//                                (hysteresis between the two thresholds).
//   lock_lost stays set until clear_lost (a register write) clears it; a bad window before the
//   first lock (acquisition) sets nothing. While enable is low, and at a restart, locked is low and
//   the windows start again from the beginning.
//
// Ports
//   clk_ref, rst_n        reference clock, asynchronous active-low reset
//   enable                run the detector (the sequencer's track state)
//   delta[5:0]            feedback edges in the previous reference cycle
//   lock_tol[3:0]         largest |count - LW| of a good window (register)
//   unlock_tol[3:0]       |count - LW| beyond which a window is bad (register)
//   lock_cnt[3:0]         good windows in a row that set locked (register; 0 acts as 1)
//   clear_lost            one-cycle pulse: clears lock_lost
//   restart               one-cycle pulse of a sequencer restart: locked falls with it, at the
//                         edge where the sequencer leaves its state (so locked never outlasts en)
//   locked, lock_lost     status outputs
//   unlock_pulse          one cycle at the loss of lock (the sequencer restarts the search on it)
//
// Sizes
//   LW = 32 reference cycles (0.64 us): one count is 3.1 % of the frequency, and a loop in lock
//   counts LW exactly, or LW +- 1 when a feedback edge falls next to a window's end (the sampling
//   of the Gray counter can put it in either window), so lock_tol = 1 (reset value) accepts a locked
//   loop and three windows (reset value of lock_cnt) take 1.92 us. The count register has 11 bits:
//   LW x 63 (the most delta can carry) = 2016 < 2048, so it never wraps. The good-window run
//   counter has 4 bits, as lock_cnt.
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
  localparam int CW = 11;  // count width: LW * (2**GW - 1) < 2**CW
  logic [4:0]    wcnt;     // cycle within the window, 0 .. LW-1
  logic [CW-1:0] count;    // feedback edges in the window so far
  logic [3:0]    good;     // good windows in a row
  logic [CW-1:0] count_end;
  logic [CW-1:0] diff;
  logic          win_end, is_good, is_bad;
  logic [3:0]    need;

  assign count_end = count + CW'(delta);
  assign diff      = (count_end >= CW'(LW)) ? count_end - CW'(LW) : CW'(LW) - count_end;
  assign win_end   = (wcnt == 5'(LW - 1));
  assign is_good   = (diff <= CW'(lock_tol));
  assign is_bad    = (diff > CW'(unlock_tol));
  assign need      = (lock_cnt == 4'd0) ? 4'd1 : lock_cnt;

  always_ff @(posedge clk_ref or negedge rst_n) begin
    if (!rst_n) begin
      wcnt         <= '0;
      count        <= '0;
      good         <= '0;
      locked       <= 1'b0;
      lock_lost    <= 1'b0;
      unlock_pulse <= 1'b0;
    end else begin
      unlock_pulse <= 1'b0;
      if (clear_lost) lock_lost <= 1'b0;
      if (!enable || restart) begin
        wcnt   <= '0;
        count  <= '0;
        good   <= '0;
        locked <= 1'b0;
      end else if (!win_end) begin
        wcnt  <= wcnt + 1'b1;
        count <= count_end;
      end else begin
        wcnt  <= '0;
        count <= '0;
        if (is_good) begin
          if (good != 4'hf) good <= good + 1'b1;
          if ({1'b0, good} + 5'd1 >= {1'b0, need}) locked <= 1'b1;
        end else begin
          good <= '0;
          if (is_bad && locked) begin
            locked       <= 1'b0;
            lock_lost    <= 1'b1;
            unlock_pulse <= 1'b1;
          end
        end
      end
    end
  end
endmodule
