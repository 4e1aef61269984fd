`timescale 1ns / 1fs
// pll_div_model: real-number model of pll_div, the divide-by-N chain of four 2/3 cells.
//
// Equations: N = 16 + p (p = 8 P3 + 4 P2 + 2 P1 + P0), taken at the start of each output cycle;
// the divider counts rising edges of the oscillator; the N-th rising edge of a cycle gives the
// rising FB edge div_delay later (and starts the next cycle), the (N/2)-th the falling FB edge,
// div_delay later. It keeps its count while the oscillator stands still. cnt0 is the count at
// time 0 (0 normally; the phase-step run sets it so that the first FB edge falls where it asks).
// Ports: ckin (oscillator OUT), p[3:0], cnt0, go; fb, n_fb (FB edges so far).
module pll_div_model (
    input  logic       ckin,
    input  logic [3:0] p,
    input  int         cnt0,
    input  bit         go,
    output logic       fb,
    output int         n_fb
);
  import pll_params::*;
  int cnt, n;
  bit ready = 1'b0;

  function automatic int n_of(input logic [3:0] pv);
    if ((^pv) === 1'bx) return 20;  // the top's assertion reports an unknown p
    return 16 + int'(pv);
  endfunction

  initial begin
    fb   = 1'b0;
    n_fb = 0;
    wait (loaded && go);
    cnt   = cnt0;
    n     = n_of(p);
    ready = 1'b1;
  end

  always @(posedge ckin) begin
    if (ready) begin
      cnt = cnt + 1;
      if (cnt >= n) begin
        fb <= #(div_delay * 1e9) 1'b1;
        n_fb = n_fb + 1;
        cnt  = 0;
        n    = n_of(p);
      end else if (cnt == n / 2) begin
        fb <= #(div_delay * 1e9) 1'b0;
      end
    end
  end
endmodule
