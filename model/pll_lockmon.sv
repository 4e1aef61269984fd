`timescale 1ns / 1fs
// pll_lockmon: bench monitor of the model runs (not a block model): records the REF and FB edges,
// the rises of locked, the starts of the band search and the falls of pre, and works out the lock
// point of a cold start.
//
// Phase error per reference edge: err_k = t_FB - t_REF with the FB edge nearest to REF edge k
// within +-T/2 (T = 1/fref); an edge without one is unpaired.
// Lock point (the contract's lock time): the earliest REF edge k at or after the last rise of
// locked (locked high from there to the end) such that every err from k to the end is paired and
// max - min of them is at most BAND_S = 20 ps, and the run goes on at least 50 reference cycles
// past k. No such k: no lock. The lock time is the lock point less the release of rst_n.
// The split: bias wait = search start - release; search = fall of pre - search start; settle =
// lock point - fall of pre (the last search start and fall of pre before the lock point).
// Sizes: MAXR reference edges (200 us at 50 MHz) and MAXF feedback edges (four a reference cycle).
module pll_lockmon #(
    parameter int MAXR = 10000,
    parameter int MAXF = 40000
) (
    input logic       ref_clk,
    input logic       fb,
    input logic       locked,
    input logic       pre,
    input logic [2:0] seq_state
);
  import pll_params::*;
  localparam real BAND_S = 20e-12;
  localparam int  HOLD = 50;

  real t_ref[0:MAXR-1];
  real t_fb [0:MAXF-1];
  real err  [0:MAXR-1];
  bit  ok   [0:MAXR-1];
  int  nr = 0, nf = 0;
  real t_lock_rise = -1.0;
  real t_starts[0:63];
  real t_pfalls[0:63];
  int  n_starts = 0, n_pfalls = 0;
  logic [2:0] prev_state = 3'd0;

  always @(posedge ref_clk) if (nr < MAXR) begin t_ref[nr] = $realtime * 1e-9; nr++; end
  always @(posedge fb) if (nf < MAXF) begin t_fb[nf] = $realtime * 1e-9; nf++; end
  always @(posedge locked) t_lock_rise = $realtime * 1e-9;
  always @(negedge pre) if (n_pfalls < 64) begin t_pfalls[n_pfalls] = $realtime * 1e-9; n_pfalls++; end
  always @(seq_state) begin
    if (seq_state == 3'd2 && prev_state == 3'd1 && n_starts < 64) begin
      t_starts[n_starts] = $realtime * 1e-9;
      n_starts++;
    end
    prev_state = seq_state;
  end

  // pair every reference edge with its nearest feedback edge
  task automatic pair();
    int  k, j;
    real half, d0, d1;
    half = 0.5 / fref;
    j = 0;
    for (k = 0; k < nr; k++) begin
      while (j + 1 < nf && t_fb[j+1] <= t_ref[k]) j++;
      ok[k] = 1'b0;
      err[k] = 0.0;
      if (nf > 0) begin
        d0 = t_fb[j] - t_ref[k];
        d1 = (j + 1 < nf) ? t_fb[j+1] - t_ref[k] : 1.0;
        if ($abs(d1) < $abs(d0)) d0 = d1;
        if ($abs(d0) <= half) begin
          ok[k]  = 1'b1;
          err[k] = d0;
        end
      end
    end
  endtask

  // lock point; returns 0 when there is none
  task automatic lock_point(input logic locked_end, output bit found, output real t_lock,
                            output int k_lock);
    int  k;
    real mx, mn;
    found  = 1'b0;
    t_lock = -1.0;
    k_lock = -1;
    pair();
    if (locked_end !== 1'b1 || t_lock_rise < 0.0 || nr == 0) return;
    mx = -1.0;
    mn = 1.0;
    for (k = nr - 1; k >= 0; k--) begin
      if (!ok[k] || t_ref[k] < t_lock_rise) break;
      if (err[k] > mx) mx = err[k];
      if (err[k] < mn) mn = err[k];
      if (mx - mn > BAND_S) break;
      if (nr - 1 - k >= HOLD) begin
        found  = 1'b1;
        k_lock = k;
        t_lock = t_ref[k];
      end
    end
  endtask

  function automatic real last_before(input int which, input real t);
    int  i;
    real r;
    r = -1.0;
    if (which == 0) begin
      for (i = 0; i < n_starts; i++) if (t_starts[i] <= t) r = t_starts[i];
    end else begin
      for (i = 0; i < n_pfalls; i++) if (t_pfalls[i] <= t) r = t_pfalls[i];
    end
    return r;
  endfunction

  // spread (max - min) of err over the last n paired reference edges (-1 if any is unpaired)
  function automatic real spread_last(input int n);
    int  k;
    real mx, mn;
    mx = -1.0;
    mn = 1.0;
    if (nr < n) return -1.0;
    for (k = nr - n; k < nr; k++) begin
      if (!ok[k]) return -1.0;
      if (err[k] > mx) mx = err[k];
      if (err[k] < mn) mn = err[k];
    end
    return mx - mn;
  endfunction
endmodule
