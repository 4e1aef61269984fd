`timescale 1ns / 1fs
// pll_lpf_model: real-number model of pll_lpf, the loop filter with the preset switch and the
// loop-gain trim of its resistor.
//
// Network: C2 from VCTRL (v2) to VSS; the series branch C1 from VCTRL to NZ, R from NZ to VSS;
// while PRE is high, VCTRL is also tied to VPRE through r_pre (bias output impedance and preset
// switch). The state is v2 and v1, C1's voltage (VCTRL - NZ; NZ = v2 - v1 sits at 0 V in lock):
// the branch's current is NZ / R = (v2 - v1) / R, so the equations are those of R in series with
// C1 in either order:
//   C2 dv2/dt = -(v2 - v1)/R - p (v2 - u(t))/r_pre          p = 1 while PRE is high, else 0
//   C1 dv1/dt =  (v2 - v1)/R
// R, C1 and C2 are those the parameter file gives for the trim code T = ~tn (tn the cell's
// TN2..TN0: a line high switches its filter unit in): lpf_r[T], lpf_c1[T], lpf_c2[T]. A change of
// tn is an event: the state (both capacitors' voltages) carries over, the rates are solved anew.
// That is exact for units switched out: pll_lpf's units share one R C1, so every unit in holds
// the same voltage (the same equation from the same start under the preset) and C1's voltage
// is that of each of them. A unit switched in with another voltage (pll_lpf header) makes a
// step at VCTRL that this model does not hold.
//   u(t) = U + D exp(mu (t - ta)), mu = -1/tau_vpre          (VPRE's course, pll_bias_model)
// A pump packet q lands on C2 at once: v2 -> v2 + q/C2 (v1 unchanged).
// Between events the solution is exact:
//   PRE low:  v2(t) = vm + (v2(ta) - vm) exp(ls (t - ta)),  v1(t) = vm + (v1(ta) - vm) exp(ls (t - ta)),
//             vm = (C2 v2(ta) + C1 v1(ta)) / (C1 + C2),  ls = -(1/C1 + 1/C2)/R.
//   PRE high: x = (v2, v1), x' = A x + b u(t),
//             A = [ -(1/R + 1/r_pre)/C2   1/(R C2) ;  1/(R C1)   -1/(R C1) ],  b = [ 1/(r_pre C2) ; 0 ];
//             x(t) = [U; U] + xe exp(mu (t - ta)) + k1 w1 exp(l1 (t - ta)) + k2 w2 exp(l2 (t - ta)),
//             xe = D (mu I - A)^-1 b,  l1,2 = tr/2 +- sqrt(tr^2/4 - det) (eigenvalues of A, real and
//             negative: an R-C network), w_i = [1; (l_i - A11)/A12], k from x(ta) - [U; U] - xe = k1 w1 + k2 w2.
//             (If mu comes within 1e-6 of an eigenvalue, mu is moved by 1e-5 of itself, a change far
//             below the model's accuracy.)
// The filter publishes VCTRL as its exact course v2(t) = c0 + sum c_i exp(l_i (t - ta)) (package
// pll_traj) and increments vc_seq at every event: a packet, a change of PRE, a change of VPRE's
// course, a change of the trim. v1 follows the same rates with its own coefficients (n0..n3),
// kept here.
// Ports: pre (logic), tn[2:0] (the trim bus, TN2..TN0), VPRE's course (vp_*), the pump packet
// (q, q_seq), the initial v2 and v1 (v2_init, v1_init, V, read at time 0), VCTRL's course
// (vc_*, vc_seq), vc1 (C1's voltage at the last event).
module pll_lpf_model (
    input  logic pre,
    input  logic [2:0] tn,
    input  real  vp_inf,
    input  real  vp_d,
    input  real  vp_t0,
    input  real  vp_tau,
    input  int   vp_seq,
    input  real  q,
    input  int   q_seq,
    input  real  v2_init,
    input  real  v1_init,
    output real  vc_ta,
    output real  vc_c0,
    output real  vc_c1,
    output real  vc_l1,
    output real  vc_c2,
    output real  vc_l2,
    output real  vc_c3,
    output real  vc_l3,
    output int   vc_seq,
    output real  vc1
);
  import pll_params::*;
  import pll_traj::*;

  real n0, n1, n2, n3;  // v1 (C1's voltage) coefficients, same rates as VCTRL's
  real v2a, v1a;        // state at the anchor
  real r, c1, c2;       // the filter at the present trim code
  bit  ready = 1'b0;

  // R, C1, C2 of the trim code ~tn. An unknown bus (before the logic's reset) keeps the last
  // known code; pll_top_model's code assertion flags an unknown trim once rst_n is high.
  task automatic set_trim();
    logic [2:0] code;
    int t;
    if ($isunknown(tn)) return;
    code = ~tn;
    t    = code;  // (through a 3-bit variable: Icarus sign-extends int'(~tn))
    r  = lpf_r[t];
    c1 = lpf_c1[t];
    c2 = lpf_c2[t];
  endtask

  function automatic real now_s();
    return $realtime * 1e-9;
  endfunction

  // state at time t from the present course
  task automatic reanchor(input real t);
    v2a   = traj_v(t, vc_ta, vc_c0, vc_c1, vc_l1, vc_c2, vc_l2, vc_c3, vc_l3);
    v1a   = traj_v(t, vc_ta, n0, n1, vc_l1, n2, vc_l2, n3, vc_l3);
    vc_ta = t;
  endtask

  // coefficients from the state at vc_ta, PRE and VPRE's course
  task automatic solve_net();
    real vm, ls, a11, a12, a21, a22, tr, det, disc, l1, l2, s1, s2, mu, dd, u, h2, h1, k1, k2;
    real den, xe2, xe1;
    if (pre !== 1'b1) begin
      vm    = (c2 * v2a + c1 * v1a) / (c1 + c2);
      ls    = -(1.0 / c1 + 1.0 / c2) / r;
      vc_c0 = vm;  vc_c1 = v2a - vm;  vc_l1 = ls;  vc_c2 = 0.0;  vc_l2 = 0.0;  vc_c3 = 0.0;  vc_l3 = 0.0;
      n0    = vm;  n1 = v1a - vm;  n2 = 0.0;  n3 = 0.0;
    end else begin
      a11  = -(1.0 / r + 1.0 / r_pre) / c2;
      a12  = 1.0 / (r * c2);
      a21  = 1.0 / (r * c1);
      a22  = -1.0 / (r * c1);
      tr   = a11 + a22;
      det  = a11 * a22 - a12 * a21;
      disc = $sqrt(tr * tr / 4.0 - det);
      l1   = tr / 2.0 + disc;  // slow
      l2   = tr / 2.0 - disc;  // fast
      s1   = (l1 - a11) / a12;
      s2   = (l2 - a11) / a12;
      u    = vp_inf;
      if (vp_tau > 0.0) begin
        dd = vp_d * $exp(-(vc_ta - vp_t0) / vp_tau);
        mu = -1.0 / vp_tau;
        if ($abs(mu - l1) < 1e-6 * $abs(l1) || $abs(mu - l2) < 1e-6 * $abs(l2)) mu = mu * (1.0 + 1e-5);
        den = (mu - a11) * (mu - a22) - a12 * a21;
        xe2 = dd * (mu - a22) / (r_pre * c2) / den;
        xe1 = dd * a21 / (r_pre * c2) / den;
      end else begin
        mu  = 0.0;
        xe2 = 0.0;
        xe1 = 0.0;
      end
      h2 = v2a - u - xe2;
      h1 = v1a - u - xe1;
      k1 = (h1 - s2 * h2) / (s1 - s2);
      k2 = h2 - k1;
      vc_c0 = u;  vc_c1 = xe2;  vc_l1 = mu;  vc_c2 = k1;  vc_l2 = l1;  vc_c3 = k2;  vc_l3 = l2;
      n0    = u;  n1 = xe1;  n2 = k1 * s1;  n3 = k2 * s2;
    end
    vc1    = v1a;
    vc_seq = vc_seq + 1;
  endtask

  initial begin
    vc_ta = 0.0; vc_c0 = 0.0; vc_c1 = 0.0; vc_l1 = 0.0; vc_c2 = 0.0; vc_l2 = 0.0;
    vc_c3 = 0.0; vc_l3 = 0.0; vc_seq = 0; vc1 = 0.0;
    n0 = 0.0; n1 = 0.0; n2 = 0.0; n3 = 0.0;
    wait (loaded);
    wait (!$isunknown(tn));  // the trim is known once the logic is reset (or a bench sets it)
    set_trim();
    vc_ta = now_s();
    v2a   = v2_init;
    v1a   = v1_init;
    solve_net();
    ready = 1'b1;
  end

  // initial values that arrive later in time step 0 (a bench sets them): start again from them
  always @(v2_init or v1_init) begin
    if (ready && $realtime == 0 && q_seq == 0) begin
      vc_ta = 0.0;
      v2a   = v2_init;
      v1a   = v1_init;
      solve_net();
    end
  end

  always @(q_seq) begin
    wait (ready);
    reanchor(now_s());
    v2a = v2a + q / c2;
    solve_net();
  end

  always @(tn) begin
    wait (ready);
    reanchor(now_s());
    set_trim();
    solve_net();
  end

  always @(pre or vp_seq) begin
    wait (ready);
    reanchor(now_s());
    solve_net();
  end
endmodule
