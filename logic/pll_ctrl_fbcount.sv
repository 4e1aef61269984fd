// pll_ctrl_fbcount: counts rising edges of the feedback clock and hands the count to the
// reference clock domain.
//
// What it does
//   In the fb_clk domain a 6-bit counter runs on every rising edge of fb_clk and is kept in Gray
//   code in its own register (one bit changes per edge, and the register output is glitch-free).
//   A two-flop synchroniser samples that Gray register at clk_ref; the sampled code is converted to
//   binary, and the difference to the previous cycle's value (modulo 64) is the number of
//   feedback edges seen in the last reference cycle, delta. A sample taken while one Gray bit is
//   changing resolves to either neighbouring code, so no edge is lost or counted twice over any
//   run of cycles: an edge missed in one cycle appears in the next.
//   The fb_clk domain has its own reset synchroniser (asynchronous assert by rst_n, release after
//   two fb_clk edges), so a reset release never lands asynchronously on the counter's flops.
//
// Ports
//   fb_clk      divided clock from pll_core; asynchronous to clk_ref until lock (up to about
//               170 MHz during a band search at the fast corner)
//   clk_ref     50 MHz reference clock (the logic's clock)
//   rst_n       asynchronous active-low reset (both domains)
//   delta[5:0]  feedback edges counted in the previous reference cycle (clk_ref domain, registered)
//
// Sizes
//   GW = 6 bits: the per-cycle difference is taken modulo 64, so it is exact while fewer than 64
//   feedback edges arrive in one reference cycle, i.e. fb_clk below 63 x 50 MHz = 3.15 GHz; the
//   fastest band at the fast corner gives about 2.7 GHz / 16 = 168 MHz (3.4 edges a cycle), and a
//   tuning scaled up by a factor of 4 still counts right.
//   Latency: an fb_clk edge shows in delta three clk_ref edges later (two synchroniser flops and
//   the delta register); the band search waits more than that after each band change.
module pll_ctrl_fbcount #(
    parameter int GW = 6
) (
    input  logic          fb_clk,
    input  logic          clk_ref,
    input  logic          rst_n,
    output logic [GW-1:0] delta
);
  // ---------------- fb_clk domain
  logic          rst_fb_q1, rst_fb_n;
  logic [GW-1:0] bin_fb;   // binary count
  logic [GW-1:0] gray_fb;  // its Gray code, registered: the only signal that crosses

  always_ff @(posedge fb_clk or negedge rst_n) begin
    if (!rst_n) begin
      rst_fb_q1 <= 1'b0;
      rst_fb_n  <= 1'b0;
    end else begin
      rst_fb_q1 <= 1'b1;
      rst_fb_n  <= rst_fb_q1;
    end
  end

  logic [GW-1:0] bin_next;
  assign bin_next = bin_fb + 1'b1;

  always_ff @(posedge fb_clk or negedge rst_fb_n) begin
    if (!rst_fb_n) begin
      bin_fb  <= '0;
      gray_fb <= '0;
    end else begin
      bin_fb  <= bin_next;
      gray_fb <= bin_next ^ (bin_next >> 1);
    end
  end

  // ---------------- clk_ref domain: two-flop synchroniser, Gray to binary, difference
  logic [GW-1:0] sync1, sync2;  // synchroniser flops
  logic [GW-1:0] bin_ref, bin_prev;

  always_ff @(posedge clk_ref or negedge rst_n) begin
    if (!rst_n) begin
      sync1 <= '0;
      sync2 <= '0;
    end else begin
      sync1 <= gray_fb;
      sync2 <= sync1;
    end
  end

  // Gray to binary: bit i is the parity of the Gray bits i and above.
  for (genvar i = 0; i < GW; i++) begin : g_bin
    assign bin_ref[i] = ^(sync2 >> i);
  end

  always_ff @(posedge clk_ref or negedge rst_n) begin
    if (!rst_n) begin
      bin_prev <= '0;
      delta    <= '0;
    end else begin
      bin_prev <= bin_ref;
      delta    <= bin_ref - bin_prev;
    end
  end
endmodule
