`timescale 1ns / 1fs
// tb_beat: the model's detector and pump at a steady frequency error, VCTRL held: the model's
// prediction of the mean charge a cycle that the pumpsweep bench measures on transistors
// (benches/pumpdeck.py, beat_deck), from the same edges.
//
// The edges (pumpdeck's beat deck, to the femtosecond): REF rises at t0 + k T (T = 1 / fref); FB
// rises at t0 + s + j T / (1 + e), s = -sign(e) |T - T / (1 + e)| / 2 (half a cycle's slip, so
// that no two edges meet). The detector is pll_pfd_model (enabled throughout), its pairs of edges
// turned into charge by pll_params::cp_charge(d, vc) with VCTRL held at vc, each pair's charge
// counted in the beat whose window holds the pair's end: beat b runs from t0 + T/2 + b M T to
// t0 + T/2 + (b + 1) M T, M = 1 / |e| reference cycles (a whole number).
// Plusargs: +params=FILE (a pump-only parameter file: fref, vdd, cp_q; pll_params::load_pump),
//   +out=FILE, +vc=V, +error=E (FB's frequency over REF's, minus 1), +beats=B, +t0=S (10e-9).
// Writes to +out (and prints) one line a beat, "QBEAT b q pairs" (q the beat's charge in C, pairs
// the pulse pairs that ended in it), and prints MODEL_DONE. A bad plusarg stops the run with
// MODEL_ERROR and a non-zero exit.
module tb_beat;
  import pll_params::*;
  logic  ref_clk = 1'b0, fb = 1'b0, en = 1'b1;
  real   pd_d;
  int    pd_seq;
  real   vc = -1.0, e = 0.0, t0 = 10e-9, period, tfb, slip, t_from, t_to;
  int    beats = 0, m, fd, b;
  string fname, out_name;
  real   q_beat[0:63];
  int    n_beat[0:63];
  bit    ready = 1'b0;

  pll_pfd_model u_pfd (.ref_clk(ref_clk), .fb(fb), .en(en), .pd_d(pd_d), .pd_seq(pd_seq));

  task automatic bad(input string msg);
    $display("MODEL_ERROR tb_beat: %s", msg);
    $fatal(1, "tb_beat: %s", msg);
  endtask

  initial begin
    if (!$value$plusargs("params=%s", fname)) bad("no +params=FILE");
    if (!$value$plusargs("out=%s", out_name)) bad("no +out=FILE");
    if (!$value$plusargs("vc=%g", vc)) bad("no +vc=V");
    if (!$value$plusargs("error=%g", e)) bad("no +error=E");
    if (!$value$plusargs("beats=%d", beats)) bad("no +beats=B");
    if (!$value$plusargs("t0=%g", t0)) t0 = 10e-9;
    load_pump(fname);
    if (beats < 1 || beats > 64) bad("+beats outside 1..64");
    if (!(e > -0.5 && e < 0.5) || e == 0.0) bad("+error outside -0.5..0.5 or zero");
    m = $rtoi(1.0 / (e < 0 ? -e : e) + 0.5);
    if ((m * (e < 0 ? -e : e) - 1.0) > 1e-9 || (m * (e < 0 ? -e : e) - 1.0) < -1e-9)
      bad("1 / |error| is not a whole number of cycles");
    if (vc < 0.0 || vc > vdd) bad("+vc outside 0..VDD");
    period = 1.0 / fref;
    tfb = period / (1.0 + e);
    slip = (period - tfb < 0) ? tfb - period : period - tfb;
    for (b = 0; b < beats; b++) begin
      q_beat[b] = 0.0;
      n_beat[b] = 0;
    end
    t_from = t0 + period / 2;
    t_to = t_from + beats * m * period;
    ready = 1'b1;
    fork
      begin : refs
        int k;
        for (k = 0; t0 + k * period <= t_to; k++) begin
          #((t0 + k * period) * 1e9 - $realtime);
          ref_clk = 1'b1;
          #(0.5e9 * period);
          ref_clk = 1'b0;
        end
      end
      begin : fbs
        int j;
        real s;
        s = (e > 0) ? -slip / 2 : slip / 2;
        for (j = 0; t0 + s + j * tfb <= t_to; j++) begin
          #((t0 + s + j * tfb) * 1e9 - $realtime);
          fb = 1'b1;
          #(0.25e9 * tfb);
          fb = 1'b0;
        end
      end
    join
    #1;
    fd = $fopen(out_name, "w");
    if (fd == 0) bad("cannot write +out");
    for (b = 0; b < beats; b++) begin
      $fdisplay(fd, "QBEAT %0d %0.9e %0d", b, q_beat[b], n_beat[b]);
      $display("QBEAT %0d %0.9e %0d", b, q_beat[b], n_beat[b]);
    end
    $fclose(fd);
    $display("MODEL_DONE");
    $finish;
  end

  // each pair's charge, in the beat whose window holds the pair's end
  always @(pd_seq) begin
    real t;
    int  k;
    t = $realtime * 1e-9;
    if (ready && t >= t_from && t < t_to) begin
      k = $rtoi((t - t_from) / (m * period));
      if (k >= 0 && k < beats) begin
        q_beat[k] = q_beat[k] + cp_charge(pd_d, vc);
        n_beat[k] = n_beat[k] + 1;
      end
    end
  end
endmodule
