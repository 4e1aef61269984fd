// pll_traj: the control voltage between events, as the models pass it to each other.
//
// Between two events (a pump packet, a change of PRE, EN or VPRE's own course) the filter is a
// linear R-C network driven by a constant and at most one decaying exponential (VPRE), so its
// control voltage is exactly
//     v(t) = c0 + c1 exp(l1 (t - ta)) + c2 exp(l2 (t - ta)) + c3 exp(l3 (t - ta)),   t >= ta,
// with the anchor time ta and rates l1..l3 <= 0 (the filter's header derives the coefficients).
// pll_lpf_model publishes these eight numbers; the pump evaluates v at a packet, and the
// oscillator integrates its frequency over v(t) exactly:
//     phase(t0, t1) = scale * integral_t0^t1 f(v(t), band) dt,
// where f is piecewise linear in v (pll_params::vco_freq), f = a + s v on each piece, so on a
// stretch where v stays on one piece the integral is a (t1 - t0) + s integral v dt, and
//     integral_t0^t1 exp(l (t - ta)) dt = exp(l (t0 - ta)) expm1(l (t1 - t0)) / l   (t1 - t0 if l = 0).
// A stretch on which v crosses a tuning point is halved until each half lies on one piece, or is
// shorter than 1 fs (or after 40 halvings), where the piece at its middle is taken for all of it.
// f is continuous across a tuning point, so that misses at most (change of slope) x |dv/dt| x
// (1 fs)^2: with slopes under 2e9 Hz/V and VCTRL slewing under 1e9 V/s (the preset's first
// nanoseconds), below 1e-11 cycles a crossing. (Halving on to 40 levels, some 1e-21 s of a 1 ns stretch, gave the same cold-start
// outputs, every printed digit, at N = 16 and 22 with tests/cases/model_params_tt.txt, in 41 %
// more run time.) Each half is handed the pieces of v at its two ends, which its parent has
// already found, so a halving evaluates v once, at its middle (with each half evaluating v at both
// ends and the middle, as first written, the halvings took some 80 % of a cold start's run time
// for the same result).
// All times in seconds.
package pll_traj;
  import pll_params::*;

  function automatic real expm1(input real x);
    if (x < 1e-5 && x > -1e-5) return x + 0.5 * x * x + x * x * x / 6.0;
    return $exp(x) - 1.0;
  endfunction

  function automatic real traj_v(input real t, input real ta, input real c0, input real c1,
                                 input real l1, input real c2, input real l2, input real c3,
                                 input real l3);
    real dt;
    dt = t - ta;
    return c0 + c1 * $exp(l1 * dt) + c2 * $exp(l2 * dt) + c3 * $exp(l3 * dt);
  endfunction

  function automatic real exp_int(input real t0, input real t1, input real ta, input real l);
    if (l == 0.0) return t1 - t0;
    return $exp(l * (t0 - ta)) * expm1(l * (t1 - t0)) / l;
  endfunction

  // integral of v over [t0, t1]
  function automatic real traj_int(input real t0, input real t1, input real ta, input real c0,
                                   input real c1, input real l1, input real c2, input real l2,
                                   input real c3, input real l3);
    return c0 * (t1 - t0) + c1 * exp_int(t0, t1, ta, l1) + c2 * exp_int(t0, t1, ta, l2)
           + c3 * exp_int(t0, t1, ta, l3);
  endfunction

  // phase in cycles over [t0, t1] of band b, tuning scaled by scale
  function automatic real vco_phase(input real t0, input real t1, input int b, input real scale,
                                    input real ta, input real c0, input real c1, input real l1,
                                    input real c2, input real l2, input real c3, input real l3,
                                    input int depth);
    real va, vb;
    if (t1 <= t0) return 0.0;
    va = traj_v(t0, ta, c0, c1, l1, c2, l2, c3, l3);
    vb = traj_v(t1, ta, c0, c1, l1, c2, l2, c3, l3);
    return vco_phase_in(t0, t1, vco_seg(va, b), vco_seg(vb, b), b, scale, ta, c0, c1, l1, c2, l2,
                        c3, l3, depth);
  endfunction

  // the same, given the segments sa and sb of VCTRL at t0 and t1
  function automatic real vco_phase_in(input real t0, input real t1, input int sa, input int sb,
                                       input int b, input real scale, input real ta,
                                       input real c0, input real c1, input real l1,
                                       input real c2, input real l2, input real c3,
                                       input real l3, input int depth);
    real tm, a, s;
    int  sm;
    if (t1 <= t0) return 0.0;
    tm = 0.5 * (t0 + t1);
    sm = vco_seg(traj_v(tm, ta, c0, c1, l1, c2, l2, c3, l3), b);
    if ((sa == sb && sa == sm) || depth >= 40 || t1 - t0 < 1e-15) begin
      a = vco_icpt(sm, b);
      s = vco_slope(sm, b);
      return scale * (a * (t1 - t0) + s * traj_int(t0, t1, ta, c0, c1, l1, c2, l2, c3, l3));
    end
    return vco_phase_in(t0, tm, sa, sm, b, scale, ta, c0, c1, l1, c2, l2, c3, l3, depth + 1)
         + vco_phase_in(tm, t1, sm, sb, b, scale, ta, c0, c1, l1, c2, l2, c3, l3, depth + 1);
  endfunction
endpackage
