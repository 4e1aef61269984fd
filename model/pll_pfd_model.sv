`timescale 1ns / 1fs
// pll_pfd_model: real-number model of the dual-reset phase-frequency detector of pll_pfdcp.
//
// Equations: a rising REF edge sets UP, a rising FB edge sets DN; when both are set the detector
// resets, and the pulse pair ends with the offset
//   d = t_FB - t_REF   (s; d > 0: FB lags, the up pulse is the longer one)
// measured between the two edges that set it. A second REF edge while UP is already set (or FB
// while DN is set) does nothing, as in the flip-flops: one pulse pair, hence one charge packet,
// per detector cycle, however long. EN low holds both flops reset (no pulse). At the end of each
// pulse pair pd_d = d and pd_seq increments; the pump model turns it into charge.
// Memory: this pairing holds a pending state until the other edge comes, over the whole period
// and beyond (|d| up to T in a phase error, past T in a frequency error's slipped cycle). What the
// transistor detector does with a pending state, holds it (pll_pfdcp with its keeper) or loses it
// (the first drawing, whose flop cleared itself when its own clock fell: FB's pulse is one
// oscillator period wide, so a down state lasted about 1 ns and the reference then set up and
// held it for 10 ns), is not modelled here but measured: the pump tables (pll_params, cp_q) are
// the charge a cycle at a steady offset d over the whole period, -18..+18 ns, with FB driven
// as the loop's pulse of one oscillator period, so a detector that loses its state shows as a
// charge of the wrong sign at those d (the first drawing's extraction, model bench at tt: at 0.9 V
// +17 fC at -5 ns and +85 fC at -10 ns of FB lead, against -76 and -86 fC with the keeper's
// drawing) and the model's loop answers as the transistors do. Nearer than 2 ns to a period the
// keeper's detector, still recovering from a reset, can lose the next edge and take the other
// pairing (ss: at 19 ns); the ideal pairing here changes at T, and the tables stop at 18 ns
// (benches/blocks/pump.py, WIDE). FB's own width does
// not enter here (only rising edges count; pll_div_model's FB is a 50 % wave).
// Ports: ref_clk, fb, en (logic); pd_d (s), pd_seq (count of pulse pairs).
module pll_pfd_model (
    input  logic ref_clk,
    input  logic fb,
    input  logic en,
    output real  pd_d,
    output int   pd_seq
);
  bit  up_set = 1'b0, dn_set = 1'b0;
  real t_up, t_dn;

  initial begin
    pd_d   = 0.0;
    pd_seq = 0;
  end

  always @(posedge ref_clk) begin
    if (en === 1'b1) begin
      if (dn_set) begin
        pd_d   = t_dn - $realtime * 1e-9;
        dn_set = 1'b0;
        pd_seq = pd_seq + 1;
      end else if (!up_set) begin
        up_set = 1'b1;
        t_up   = $realtime * 1e-9;
      end
    end
  end

  always @(posedge fb) begin
    if (en === 1'b1) begin
      if (up_set) begin
        pd_d   = $realtime * 1e-9 - t_up;
        up_set = 1'b0;
        pd_seq = pd_seq + 1;
      end else if (!dn_set) begin
        dn_set = 1'b1;
        t_dn   = $realtime * 1e-9;
      end
    end
  end

  always @(en) begin
    if (en !== 1'b1) begin
      up_set = 1'b0;
      dn_set = 1'b0;
    end
  end
endmodule
