`timescale 1ns / 1fs
// pll_bias_model: real-number model of pll_bias, the control-voltage preset VPRE.
//
// Equations (t in s): at each change of EN or PSTEP, at t0, VPRE heads for its new target V:
//   VPRE(t) = V + (VPRE(t0) - V) exp(-(t - t0) / tau_vpre),
//   V = vpre_lo  with EN high and PSTEP high (the preset step down, the gain step's VPRE_LO),
//   V = vpre     with EN high and PSTEP low,
//   V = 0        with EN low, whatever PSTEP is.
//   (tau_vpre = 0: VPRE steps at once.) VPRE is 0 before EN first rises. vpre and vpre_lo are
//   the parameter file's, each measured with pll_lpf under the preset; the step's settling is
//   taken with VPRE's own rise, tau_vpre (the filter's part of it is the filter model's, through
//   r_pre).
// VPRE is passed on as its exact course: vp(t) = vp_inf + vp_d exp(-(t - vp_t0) / vp_tau); every
// change increments vp_seq. The filter's preset switch loads it through r_pre, which the filter
// model carries (tau_vpre is VPRE's own rise, unloaded by the filter). VBN (the buffer's bias) is not
// modelled: the output buffer model has no bias input.
// Ports: en, pstep (logic), vp_inf, vp_d, vp_t0, vp_tau (V, V, s, s), vp_seq (change count).
module pll_bias_model (
    input  logic en,
    input  logic pstep,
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

  always @(en or pstep) begin
    wait (ready);
    t = $realtime * 1e-9;
    u = (vp_tau > 0.0) ? vp_inf + vp_d * $exp(-(t - vp_t0) / vp_tau) : vp_inf;
    vp_inf = (en !== 1'b1) ? 0.0 : (pstep === 1'b1) ? vpre_lo : vpre;
    vp_d   = (vp_tau > 0.0) ? u - vp_inf : 0.0;
    vp_t0  = t;
    vp_seq = vp_seq + 1;
  end
endmodule
