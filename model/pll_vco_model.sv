`timescale 1ns / 1fs
// pll_vco_model: real-number model of pll_vco, the ring oscillator with its band bank.
//
// Equations: a phase accumulator in cycles,
//   phi(t) = phi(ta) + integral_ta^t fscale * f(VCTRL(s), band) ds,
// f from the parameter file's tuning points (pll_params::vco_freq: linear in VCTRL, clamped), and
// VCTRL(s) the filter's exact course, so the integral is exact between events (package pll_traj).
// A rising OUT edge falls where phi reaches the next integer; the edge time is found by Newton's
// method on phi(t) (to 1e-17 s), never by stepping time. At every event that changes the course of
// VCTRL, the band or fscale, the phase is carried to that instant on the old course and continued
// on the new one. EN low stops the ring (no edges, OUT low); after EN rises the ring stays still
// for vco_start and then gives its first full-swing edge (phase 0), then one edge a cycle. OUT is
// high for half a cycle.
//   fscale (real input, 1 normally) scales every tuning point: a model hook for the bench (a tuning
//   that misses every target, a disturbance).
//   preset_run = 1 (with ph0): the ring already runs at time 0 with phase ph0 (the phase-step run,
//   which starts from a running loop); go = 1 starts the model.
// Ports: the VCTRL course (vc_*, vc_seq), band[4:0], en, fscale, preset_run, ph0, go; out, f_now
// (frequency at the last edge, Hz), n_edges (edges so far).
module pll_vco_model (
    input  real        vc_ta,
    input  real        vc_c0,
    input  real        vc_c1,
    input  real        vc_l1,
    input  real        vc_c2,
    input  real        vc_l2,
    input  real        vc_c3,
    input  real        vc_l3,
    input  int         vc_seq,
    input  logic [4:0] band,
    input  logic       en,
    input  real        fscale,
    input  bit         preset_run,
    input  real        ph0,
    input  bit         go,
    output logic       out,
    output real        f_now,
    output int         n_edges
);
  import pll_params::*;
  import pll_traj::*;

  // the course in use since the anchor ta (copies of the inputs), and its coefficients taken to ta:
  // v(ta + x) = a_c0 + b1 exp(a_l1 x) + b2 exp(a_l2 x) + b3 exp(a_l3 x)
  real ta, pha, a_ta, a_c0, a_c1, a_l1, a_c2, a_l2, a_c3, a_l3, a_scale, b1, b2, b3;
  real v_ta, f_a, f_s;  // VCTRL at ta and the tuning line f = f_a + f_s v of its piece
  real seg_lo, seg_hi;  // that piece: seg_lo <= v < seg_hi
  int  a_band, seg_ta, seg_band = -1;
  bit  running = 1'b0, woken = 1'b0, waiting = 1'b0;
  real t_next, target, f_last;

  function real now_s();
    return $realtime * 1e-9;
  endfunction

  function int band_int(input logic [4:0] b);
    if ((^b) === 1'bx) return 16;  // the top's assertion reports an unknown band
    return int'(b);
  endfunction

  // one exponential term b exp(l x) of VCTRL's course at ta + x: returns its integral from ta to
  // ta + x, b (exp(l x) - 1) / l (b x (1 + y / 2 + y^2 / 6) by the series of expm1 when |y| =
  // |l x| < 1e-5, b x when l = 0), and sets term_v = b exp(l x), the term's value there
  real term_v;
  function real exp_term(input real b, input real l, input real x);
    real e, y;
    y      = l * x;
    e      = $exp(y);
    term_v = b * e;
    if (l == 0.0) return b * x;
    else if (y < 1e-5 && y > -1e-5) return b * x * (1.0 + 0.5 * y + y * y / 6.0);
    return b * (e - 1.0) / l;
  endfunction

  // phase at ta + x; sets f_last, the frequency there. (Static functions and the integral written
  // out: in Icarus a call is the costly part of a step. The functions and tasks here are not
  // re-entered: nothing in them waits.)
  function real phase_at(input real x);
    real v, iv;
    v  = a_c0;
    iv = a_c0 * x;
    if (b1 != 0.0) begin
      iv = iv + exp_term(b1, a_l1, x);
      v  = v + term_v;
    end
    if (b2 != 0.0) begin
      iv = iv + exp_term(b2, a_l2, x);
      v  = v + term_v;
    end
    if (b3 != 0.0) begin
      iv = iv + exp_term(b3, a_l3, x);
      v  = v + term_v;
    end
    if (v >= seg_lo && v < seg_hi) begin
      f_last = a_scale * (f_a + f_s * v);
      return pha + a_scale * (f_a * x + f_s * iv);
    end
    f_last = a_scale * vco_freq(v, a_band);
    return pha + vco_phase(ta, ta + x, a_band, a_scale, a_ta, a_c0, a_c1, a_l1, a_c2, a_l2,
                           a_c3, a_l3, 0);
  endfunction

  task copy_inputs();
    a_ta = vc_ta;  a_c0 = vc_c0;  a_c1 = vc_c1;  a_l1 = vc_l1;  a_c2 = vc_c2;  a_l2 = vc_l2;
    a_c3 = vc_c3;  a_l3 = vc_l3;  a_scale = fscale;  a_band = band_int(band);
    localise();
  endtask

  // the course's coefficients taken to the anchor ta, and the tuning line of VCTRL's piece there
  task localise();
    real d;
    d    = ta - a_ta;
    b1   = (a_c1 != 0.0) ? a_c1 * $exp(a_l1 * d) : 0.0;
    b2   = (a_c2 != 0.0) ? a_c2 * $exp(a_l2 * d) : 0.0;
    b3   = (a_c3 != 0.0) ? a_c3 * $exp(a_l3 * d) : 0.0;
    v_ta = a_c0 + b1 + b2 + b3;
    // (the tuning line is looked up again only when VCTRL has left its piece or the band changed:
    // the look-up is the slow part of a step in Icarus)
    if (a_band != seg_band || !(v_ta >= seg_lo && v_ta < seg_hi)) begin
      seg_ta   = vco_seg(v_ta, a_band);
      seg_band = a_band;
      f_a      = vco_icpt(seg_ta, a_band);
      f_s      = vco_slope(seg_ta, a_band);
      seg_lo   = (seg_ta == 0) ? -1.0e9 : vf_v[a_band][seg_ta-1];
      seg_hi   = (seg_ta >= vf_k[a_band]) ? 1.0e9 : vf_v[a_band][seg_ta];
    end
  endtask

  // carry the phase to t on the old course, then take the inputs as they are now (a crossing of an
  // integer on the way, which only the rounding of an event time to the 1 fs step can cause, gives
  // its edge now)
  task carry_to(input real t);
    real old;
    if (t < ta) t = ta;
    old = pha;
    pha = phase_at(t - ta);
    ta  = t;
    copy_inputs();
    if ($floor(pha) > $floor(old)) emit(t);
  endtask

  // time of the next integer phase: Newton's method on the exact phase
  function real next_edge();
    real x, dx, ph;
    int  it;
    target = $floor(pha) + 1.0;
    x      = (target - pha) / (a_scale * (f_a + f_s * v_ta));
    for (it = 0; it < 40; it++) begin
      ph = phase_at(x);
      dx = (target - ph) / f_last;
      x  = x + dx;
      if (x < 0.0) x = 0.0;
      if (dx < 1e-17 && dx > -1e-17) break;
    end
    return ta + x;
  endfunction

  task emit(input real t);
    real ph;
    ph      = phase_at(t - ta);  // sets f_last
    f_now   = f_last;
    n_edges = n_edges + 1;
    out     = 1'b1;
    out <= #(0.5e9 / f_now) 1'b0;
  endtask

  // every change of the inputs: carry the phase to now and wake the edge timer
  always @(vc_seq or band or en or fscale) begin
    if (running) begin
      carry_to(now_s());
      if (en !== 1'b1 && !preset_run) begin
        running = 1'b0;
        out     = 1'b0;
      end
    end
    if (waiting) begin
      woken = 1'b1;
      disable edge_timer;
    end
  end

  initial begin
    out     = 1'b0;
    f_now   = 0.0;
    n_edges = 0;
    wait (loaded && go);
    if (preset_run) begin
      ta  = now_s();
      copy_inputs();
      pha = ph0;
      running = 1'b1;
    end
    forever begin
      if (!running) begin
        if (en !== 1'b1) @(en);
        if (en === 1'b1) begin
          #(vco_start * 1e9);
          if (en === 1'b1 && !running) begin
            ta = now_s();
            copy_inputs();
            pha     = 0.0;
            running = 1'b1;
            emit(ta);
          end
        end
      end else begin
        // no time passes between working out the edge and waiting for it, so a change either
        // came before (and is in the course used) or wakes the timer
        t_next  = next_edge();
        woken   = 1'b0;
        waiting = 1'b1;
        begin : edge_timer
          #((t_next - now_s()) * 1e9);
        end
        waiting = 1'b0;
        if (!woken && running) begin
          pha = target;
          ta  = t_next;
          localise();
          emit(t_next);
        end
      end
    end
  end
endmodule
