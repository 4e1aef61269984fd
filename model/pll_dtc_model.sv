`timescale 1ns / 1fs
// pll_dtc_model: real-number model of pll_dtc, the digital-to-time converter on the reference path
// and its bang-bang sampler.
//
// Equations: each rising REF edge gives a rising DREF edge dtc_delay(code) later, code = D6..D0 at
// that REF edge (the logic changes the code on REF's falling edges, 10 ns from every rising edge
// that goes through the cell); DREF falls with REF's falling edge, delayed by the same table at
// the code then (only rising edges reach the detector). dtc_delay is the parameter file's table
// (the delay from REF's 50 % crossing at the cell's input to DREF's at pll_pfdcp's input, measured
// on transistors at the corner), so t0 and the step are whatever the table holds. A code outside
// the file's table (a file of dtc_codes 1, code 0 only, for the integer mode) stops the run
// (pll_params::dtc_delay_at).
// Sampler (a kit flip-flop clocked by DREF, data FB): EARLY = 1 when FB's rising edge came more
// than dtc_early_offset before DREF's rising edge (the offset may be negative: then FB may come
// up to |offset| after DREF and still read early), among FB rising edges within half a reference
// period of DREF's edge (FB a pulse; an FB edge further away is another cycle's); otherwise 0.
// EARLY takes its value at DREF's edge, or |offset| after it when the offset is negative (the
// decision point), and holds it to the next decision. EN low: DREF low, EARLY low.
// Ports: ref_clk, code[6:0], en, fb (logic in); dref, early (logic out).
module pll_dtc_model (
    input  logic       ref_clk,
    input  logic [6:0] code,
    input  logic       en,
    input  logic       fb,
    output logic       dref,
    output logic       early
);
  import pll_params::*;
  real t_fb_last = -1.0;   // the last FB rising edge, s

  initial begin
    dref  = 1'b0;
    early = 1'b0;
  end

  function automatic real delay_of(input logic [6:0] c);
    if ((^c) === 1'bx) return dtc_delay_at(0);   // the top's assertion reports an unknown code
    return dtc_delay_at(int'(c));               // a code the file's table lacks stops the run
  endfunction

  always @(posedge fb) t_fb_last = $realtime * 1e-9;

  always @(posedge ref_clk) begin
    if (en === 1'b1 && loaded) begin
      real dl;
      dl = delay_of(code);
      dref <= #(dl * 1e9) 1'b1;
      fork
        decide($realtime * 1e-9 + dl);
      join_none
    end
  end

  always @(negedge ref_clk) begin
    if (en === 1'b1 && loaded) dref <= #(delay_of(code) * 1e9) 1'b0;
    else dref <= 1'b0;
  end

  always @(en) if (en !== 1'b1) early <= 1'b0;

  // the sampler's decision for the DREF edge at t_dref (s)
  task automatic decide(input real t_dref);
    real t_dec, half;
    half  = 0.5 / fref;
    t_dec = (dtc_early_offset < 0.0) ? t_dref - dtc_early_offset : t_dref;
    #((t_dec - $realtime * 1e-9) * 1e9);
    if (en === 1'b1)
      early = (t_fb_last >= 0.0 && t_fb_last > t_dref - half && t_fb_last < t_dref - dtc_early_offset);
  endtask
endmodule
