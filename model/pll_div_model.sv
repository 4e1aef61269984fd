`timescale 1ns / 1fs
// pll_div_model: real-number model of pll_div, the modular 2/3 chain with its extended range
// (five cells' settings P4..P0, the modulus M itself).
//
// Equations: M = 16 P4 + 8 P3 + 4 P2 + 2 P1 + P0 = p, 8..31 (P4 = 0: three cells, M = 8..15);
// the divider counts rising edges of the oscillator; the M-th rising edge of a cycle gives the
// rising FB edge div_delay later (and starts the next cycle), the (M/2)-th the falling FB edge,
// div_delay later. pll_div's P register (clocked by X2's mod2, about one oscillator period before
// each FB rising edge) sets the NEXT cycle: here p is read at count M - 1 of the running cycle (one
// oscillator period before the edge that ends it, div_delay before FB) and is the modulus of the
// cycle that FB edge begins. So a word the logic launches after FB edge j sets the cycle from FB
// edge j + 1 to j + 2 (one cycle of latency). While HOLD is high (and while EN is low: here the
// word read at go) the register is open, and the release cycle (the first after HOLD's fall)
// takes the word present at HOLD's fall. Measured on
// the transistor cell (the divtiming bench, `signoff sim signoff/metxpll.toml divtiming --corner C`,
// schematic, pll_div's header): the register takes the word between 1.12 and 0.62 periods before
// each FB rising edge (tt: -0.51 and 0.29 periods after FB edge k set cycle k + 1 for 15 -> 18 and
// 18 -> 15; ss: -1.12 set cycle k, -0.62 .. 13.88 cycle k + 1, 14.38 cycle k + 2; ff -0.44 and
// 14.06, ff_hot -0.46 and 14.05, ss_cold -0.61 and 13.89: k + 1), the moduli 8..31 at tt and
// 12..26 at the other corners counted right, no mixed count. A modulus read outside 8..31 (or
// unknown) counts as 20 here and is reported by the top's assertion through m_read / n_reads. It
// keeps its count while the oscillator stands still. cnt0 is the count at time 0 (0 normally; the
// phase-step run sets it so that the first FB edge falls where it asks).
// Ports: ckin (the divider's clock, pll_divhold_model's ckout), p[4:0], hold (pll_ctrl's div_hold),
// cnt0, go; fb, n_fb (FB edges so far), m_read (the last modulus read, -1 if unknown), n_reads
// (reads so far).
module pll_div_model (
    input  logic       ckin,
    input  logic [4:0] p,
    input  logic       hold,
    input  int         cnt0,
    input  bit         go,
    output logic       fb,
    output int         n_fb,
    output int         m_read,
    output int         n_reads
);
  import pll_params::*;
  int cnt, n, n_next;
  bit ready = 1'b0;

  function automatic int m_of(input logic [4:0] pv);
    if ((^pv) === 1'bx) return -1;
    return int'(pv);
  endfunction

  task automatic take(output int m);
    m_read  = m_of(p);
    n_reads = n_reads + 1;
    m       = (m_read >= 8 && m_read <= 31) ? m_read : 20;
  endtask

  initial begin
    fb      = 1'b0;
    n_fb    = 0;
    n_reads = 0;
    m_read  = 20;
    wait (loaded && go);
    cnt    = cnt0;
    take(n);
    n_next = n;
    ready  = 1'b1;
  end

  // the register open while HOLD is high: the release cycle takes the word at HOLD's fall
  always @(negedge hold) begin
    if (ready && cnt == 0) begin
      take(n);
      n_next = n;
    end
  end

  always @(posedge ckin) begin
    if (ready) begin
      cnt = cnt + 1;
      if (cnt == n - 1) take(n_next);
      if (cnt >= n) begin
        fb <= #(div_delay * 1e9) 1'b1;
        n_fb = n_fb + 1;
        cnt  = 0;
        n    = n_next;
      end else if (cnt == n / 2) begin
        fb <= #(div_delay * 1e9) 1'b0;
      end
    end
  end
endmodule
