`timescale 1ns / 1fs
// pll_div_model: real-number model of pll_div, the modular 2/3 chain with its extended range
// (five cells' settings P4..P0, the modulus M itself).
//
// Equations: M = 16 P4 + 8 P3 + 4 P2 + 2 P1 + P0 = p, 8..31 (P4 = 0: three cells, M = 8..15);
// the divider counts rising edges of the oscillator; the M-th rising edge of a cycle gives the
// rising FB edge div_delay later (and starts the next cycle), the (M/2)-th the falling FB edge,
// div_delay later. M is read at a fixed count after the cycle's start, the P_READ = 4th input edge
// of the cycle (the count at which the chain's cells take their P inputs), and serves that whole
// cycle. Assumption, until the divider's transistor bench has measured the window in which pll_div
// accepts a change of P: p must be stable from the cycle's input count 4 to its end (the logic
// changes it only on FB's rising edge plus a register's delay, within the first input edge). A
// modulus read outside 8..31 (or unknown) counts as 20 here and is reported by the top's
// assertion through m_read / n_reads. It keeps its count while the oscillator stands still. cnt0
// is the count at time 0 (0 normally; the phase-step run sets it so that the first FB edge falls
// where it asks).
// Ports: ckin (oscillator OUT), p[4:0], cnt0, go; fb, n_fb (FB edges so far), m_read (the last
// modulus read, -1 if unknown), n_reads (reads so far).
module pll_div_model (
    input  logic       ckin,
    input  logic [4:0] p,
    input  int         cnt0,
    input  bit         go,
    output logic       fb,
    output int         n_fb,
    output int         m_read,
    output int         n_reads
);
  import pll_params::*;
  localparam int P_READ = 4;
  int cnt, n;
  bit ready = 1'b0;

  function automatic int m_of(input logic [4:0] pv);
    if ((^pv) === 1'bx) return -1;
    return int'(pv);
  endfunction

  task automatic take();
    m_read  = m_of(p);
    n_reads = n_reads + 1;
    n       = (m_read >= 8 && m_read <= 31) ? m_read : 20;
  endtask

  initial begin
    fb      = 1'b0;
    n_fb    = 0;
    n_reads = 0;
    m_read  = 20;
    wait (loaded && go);
    cnt   = cnt0;
    take();
    ready = 1'b1;
  end

  always @(posedge ckin) begin
    if (ready) begin
      cnt = cnt + 1;
      if (cnt == P_READ) take();
      if (cnt >= n) begin
        fb <= #(div_delay * 1e9) 1'b1;
        n_fb = n_fb + 1;
        cnt  = 0;
      end else if (cnt == n / 2) begin
        fb <= #(div_delay * 1e9) 1'b0;
      end
    end
  end
endmodule
