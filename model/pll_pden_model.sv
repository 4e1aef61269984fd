`timescale 1ns / 1fs
// pll_pden_model: real-number model of pll_pden, the phase detector's enable after the divider
// hold's release, retimed to the detector's reference (DREF, pll_dtc's delayed REF).
//
// Equations (events, no delay of its own): a flip-flop q, reset while HOLD is high (at HOLD's rise
// and at every DREF fall while HOLD is high), set on DREF's falling edge while HOLD is low;
//   pden = den AND q
// with den pll_divhold's detector enable (en and not its stop flag, pll_divhold_model's pd_en).
// So the detector is held reset from HOLD's rise (a pending pulse pair is dropped there), and after
// HOLD's fall it waits for the first DREF fall: the release edge, which reaches the detector
// t0 + code x step after REF through the DTC (after HOLD's fall and den's rise), is seen with the
// detector held and not paired, and the first FB edge after the release pairs with the next DREF
// rise, half a reference period after that fall (design notes on the DTC and the divider hold's
// release edge, and on the model's slip at the release).
// Q_INIT is q at time 0: 0 is the operating point's choice in the cell (with HOLD low from the
// start q rises on DREF's first fall, as pll_pden's header has it for a bench with no logic); 1 is
// a run that starts with the detector already enabled (tb_step: the detector runs from time 0,
// under the preset or in lock, and a HOLD pulse resets q as in the cell).
// Ports: den (pll_divhold_model's pd_en), dref (the detector's reference), hold (pll_core's
//   HOLD, pll_ctrl's div_hold); pden (pll_pfd_model's en), q (the flop, for benches).
module pll_pden_model #(
    parameter bit Q_INIT = 1'b0
) (
    input  logic den,
    input  logic dref,
    input  logic hold,
    output logic pden,
    output logic q
);
  initial q = Q_INIT;

  always @(negedge dref or posedge hold) begin
    if (hold === 1'b1) q <= 1'b0;
    else q <= 1'b1;
  end

  assign pden = (den === 1'b1) && (q === 1'b1);
endmodule
