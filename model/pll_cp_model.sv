`timescale 1ns / 1fs
// pll_cp_model: real-number model of the charge-transfer pump of pll_pfdcp.
//
// Equation: at the end of each detector pulse pair (offset d = t_FB - t_REF) the pump moves the
// net charge
//   q = Q(d, VCTRL)   (C, positive raises VCTRL)
// into the filter, Q from the parameter file's cp_q tables (pll_params::cp_charge): linear in d
// within each table; five tables over +-3 ns (a cycle an offset: Cp recharges in the 17 ns or more
// between pulse pairs) and three of them on over the whole period to +-18 ns (steady offsets,
// each the second of two cycles at that d, so that the cycle finds Cp and the detector as the
// cycle before left them: near +-T little time is left to recharge Cp and |Q| falls, at 0.9 V to
// +59.8 fC at +18 ns from +84.3 fC at +10 ns with the keeper's detector: `signoff sim
// signoff/metxpll.toml model --corner tt`, its extracted drawing); linear in VCTRL between the tables that span
// d, clamped; d beyond every table is taken at the widest tables' end. Bounded so that a packet
// can't push VCTRL past a rail (Cp (VDD - VC) up and Cp VC down). The tables are measured with
// FB a pulse of the oscillator period (the corner's FB high time, model bench), into pll_lpf at
// the preset trim with pll_core's wire. VCTRL is taken at the end of the pulse pair, from the
// filter's exact course. The packet itself lands on the filter's C2 at that instant (the filter
// model); the ns over which the real pump shares Cp with the filter are not resolved.
// Ports: pd_d, pd_seq (from the detector), the VCTRL course (vc_*), q (C), q_seq (packet count).
module pll_cp_model (
    input  real pd_d,
    input  int  pd_seq,
    input  real vc_ta,
    input  real vc_c0,
    input  real vc_c1,
    input  real vc_l1,
    input  real vc_c2,
    input  real vc_l2,
    input  real vc_c3,
    input  real vc_l3,
    output real q,
    output int  q_seq
);
  import pll_params::*;
  import pll_traj::*;
  real vc;

  initial begin
    q     = 0.0;
    q_seq = 0;
  end

  always @(pd_seq) begin
    vc    = traj_v($realtime * 1e-9, vc_ta, vc_c0, vc_c1, vc_l1, vc_c2, vc_l2, vc_c3, vc_l3);
    q     = cp_charge(pd_d, vc);
    q_seq = q_seq + 1;
  end
endmodule
