`timescale 1ns / 1fs
// pll_outbuf_model: real-number (logic-level) model of pll_outbuf, the CML output buffer.
//
// Equations: OUTP(t) = OUT(t - t_buf), OUTN(t) = NOT OUT(t - t_buf) while EN is high; EN low: both
// high (no tail current: both loads pull to VDD). t_buf is the module parameter T_BUF_NS; the
// parameter file has no buffer figure and nothing in the loop depends on the buffer, so it is 0.
// The duty correction of the cell is not modelled (the model's OUT has a 50 % duty).
// Ports: in (oscillator OUT), en; outp, outn.
module pll_outbuf_model #(
    parameter real T_BUF_NS = 0.0
) (
    input  logic in,
    input  logic en,
    output logic outp,
    output logic outn
);
  always @(in or en) begin
    if (en === 1'b1) begin
      outp <= #(T_BUF_NS) in;
      outn <= #(T_BUF_NS) ~in;
    end else begin
      outp <= 1'b1;
      outn <= 1'b1;
    end
  end
endmodule
