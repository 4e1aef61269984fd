`timescale 1ns / 1fs
// pll_divhold_model: real-number model of pll_divhold, the divider hold in the oscillator's clock
// path to pll_div (the release from the preset in phase).
//
// Equations (events; the cell adds no delay of its own here: its delay is part of div_delay,
// which the benches measure from the oscillator's edge to FB's, pll_div_model):
//   stop    set at a rising FB edge while HOLD is high; cleared as soon as HOLD is low.
//   ckout   the divider's clock: rises with a rising oscillator edge while stop is clear, falls
//           with every falling oscillator edge. While stop is set no rising edge reaches the
//           divider, which keeps its state (the one just after its FB rising edge, FB held high).
//           Once stop clears (HOLD's fall at t_clr), the divider's next edge is the first rising
//           oscillator edge t_r with t_r - t_clr >= restart_setup (pll_params, the parameter
//           file's key: the cell's setup window, measured on the transistor cell by the model
//           and loop benches at their corner, benches/blocks/restart.py): a clear less than
//           restart_setup before a rising edge passes no edge until the next one, as the cell's
//           latch, which HOLD's fall reaches through the stop flip-flop, misses an edge that rises
//           before run and g are up; a clear while the oscillator is high passes no edge before
//           the next rising one either (a whole cycle). So the first FB rising edge after the
//           release comes N oscillator periods after the first edge passed, plus div_delay: N
//           or N + 1 edges after HOLD's fall. Measured window (the divhold bench's
//           restart_setup_ps, `signoff sim signoff/metxpll.toml divhold --corner C`, the 1 GHz
//           case's band at VPRE, the schematic cell, to +-16 ps: half a step of the sweep): tt
//           344, ss 451, ff 281, ss_cold 500, ff_hot 256 ps (a second run: 341, 449, 280, 499,
//           280, the brackets overlapping); within that resolution the same in
//           the bands of N = 16 and 22 (0.8 and 1.1 GHz). The model and loop benches measure
//           their own at their corner and band. With it the loop bench's release model gives the
//           transistors' count (N + 1 edges at tt and ff, N at ss_cold and ff_hot) and a first
//           pairing 70 / 60 / 121 / 51 ps before theirs at tt / ff / ss_cold / ff_hot (one
//           oscillator period, 1.17 and 1.22 ns, off at tt and ff before: design note on the
//           model's restart). Rising oscillator
//           edges between the N-th edge of a cycle and its FB edge (div_delay later) reach the
//           divider before stop is set, as in the cell, whose gate closes on FB (none where
//           div_delay is shorter than an oscillator period: 0.17 ns against 0.45 ns or more at
//           tt, model parameter file tests/cases/model_params_tt.txt).
//   pd_en   the detector's enable: en and not stop. The FB edge that sets stop is still seen by
//           the detector (stop is set just after it, a non-blocking update), then the detector is
//           held reset until HOLD falls. HOLD falls on a reference edge (pll_ctrl's registered
//           div_hold), after the detector has seen that edge with pd_en low: the release edge is
//           not paired, and the first pairing is that of the first FB edge after the release
//           with the reference edge next to it. Through pll_dtc the release edge reaches the
//           detector (DREF) after HOLD's fall: pll_pden_model, between pd_en and the detector as
//           pll_pden in pll_core, holds it until DREF's first fall after HOLD's fall.
// Ports: ckin (oscillator OUT), fb (pll_div_model's FB), hold (pll_ctrl's div_hold), en;
//   ckout (to pll_div_model's ckin), pd_en (to pll_pfd_model's en), stop (the flag, for benches).
module pll_divhold_model (
    input  logic ckin,
    input  logic fb,
    input  logic hold,
    input  logic en,
    output logic ckout,
    output logic pd_en,
    output logic stop
);
  initial begin
    stop  = 1'b0;
    ckout = 1'b0;
  end

  real t_clr = -1.0e30;       // HOLD's last fall that cleared stop (ns)

  always @(posedge fb) if (hold === 1'b1) stop <= 1'b1;
  always @(hold) if (hold !== 1'b1) begin
    if (stop) t_clr = $realtime;
    stop = 1'b0;
  end

  always @(posedge ckin)
    if (!stop && $realtime - t_clr >= pll_params::restart_setup * 1e9) ckout = 1'b1;
  always @(negedge ckin) ckout = 1'b0;

  assign pd_en = (en === 1'b1) && !stop;
endmodule
