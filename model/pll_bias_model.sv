`timescale 1ns / 1fs
// pll_bias_model: real-number model of pll_bias, the control-voltage preset VPRE.
//
// Equations (t in s):
//   EN rises at t0:  VPRE(t) = vpre + (VPRE(t0) - vpre) exp(-(t - t0) / tau_vpre)
//   EN falls at t0:  VPRE(t) =  0   + (VPRE(t0) -  0  ) exp(-(t - t0) / tau_vpre)
//   (tau_vpre = 0: VPRE steps at once.) VPRE is 0 before EN first rises.
// VPRE is passed on as its exact course: vp(t) = vp_inf + vp_d exp(-(t - vp_t0) / vp_tau); every
// change increments vp_seq. The filter's preset switch loads it through r_pre, which the filter
// model carries (tau_vpre is VPRE's own rise, unloaded by the filter). VBN (the buffer's bias) is not
// modelled: the output buffer model has no bias input.
// Ports: en (logic), vp_inf, vp_d, vp_t0, vp_tau (V, V, s, s), vp_seq (change count).
module pll_bias_model (
    input  logic en,
    output real  vp_inf,
    output real  vp_d,
    output real  vp_t0,
    output real  vp_tau,
    output int   vp_seq
);
  import pll_params::*;
  real t, u;
  bit  ready = 1'b0;

  initial begin
    vp_inf = 0.0;
    vp_d   = 0.0;
    vp_t0  = 0.0;
    vp_tau = 0.0;
    vp_seq = 0;
    wait (loaded);
    vp_tau = tau_vpre;
    vp_seq = vp_seq + 1;
    ready  = 1'b1;
  end

  always @(en) begin
    wait (ready);
    t = $realtime * 1e-9;
    u = (vp_tau > 0.0) ? vp_inf + vp_d * $exp(-(t - vp_t0) / vp_tau) : vp_inf;
    vp_inf = (en === 1'b1) ? vpre : 0.0;
    vp_d   = (vp_tau > 0.0) ? u - vp_inf : 0.0;
    vp_t0  = t;
    vp_seq = vp_seq + 1;
  end
endmodule
