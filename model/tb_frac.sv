`timescale 1ns / 1fs
// tb_frac: a fractional-N (or spread-spectrum) run of metxpll from a cold start, the real logic
// around the block models (pll_top_model), started as the product starts it: rst_n low, the
// reference running, rst_n released at a falling REF edge after 5 cycles, then the register
// writes (the N register, the fraction F, the fractional mode with the spread spectrum on or off)
// and the mode register set to search; then it runs on in lock to the end.
//
// Plusargs: +params=FILE (the model parameter file), +out=FILE, +n=N (16..22, the N register:
//   the word's integer part), +f16=F (0..65535, the fraction F / 2^16), +ssc=0|1 (spread spectrum
//   off / on), +cycles=C (reference cycles after the release; default 10300), +soft_assert (the
//   model's assertions print and count, pll_top_model).
// Writes to +out (fracmeas.parse_frac reads it; SI units):
//   release_s X      the release of rst_n
//   locked_rise_s X  the last rise of locked ("inf" when locked never rose or is low at the end)
//   locked_end 0|1   locked at the end
//   band B, trim T, dcnt D, ecnt E   the band and the loop-gain trim code at the end (trim: pll_lpf's
//                    code, the complement of trim_n) and the gain step's counts
//   g_final G        the DTC gain at the end (codes per oscillator period)
//   dtc_step_s X     the DTC's mean step, (delay(127) - delay(0)) / 127, from the parameter file
//   assertions A     the model's assertion failures in the run (pll_top_model's n_errors)
//   n_reg, f_reg, ssc  the words written
//   E k t_ref phi word d locked g   one line a rising REF edge k (0 the first after the release):
//                    t_ref its time; phi the oscillator's phase then, its rising edges counted (the
//                    m-th edge at phase m) and the fraction interpolated linearly in time between
//                    the edges before and after it (0 before the ring's first edge); word the
//                    modulator's input of that cycle (N + F / 2^16 + the spread offset, oscillator
//                    periods a reference cycle), sampled at the REF edge; d = DREF - FB, DREF's
//                    first rising edge at or after t_ref and the FB rising edge nearest it within
//                    half a reference period ("nan" when there is none); locked at the edge; g the
//                    DTC gain then
// and prints MODEL_DONE at the end.
// The logic's names this bench reads (pll_ctrl_regs' map: F at addresses 8 and 9, FMODE at 10;
// pll_ctrl_frac's launched word and gain) are the FRAC_* macros below.
//   word: pll_ctrl_frac's launch register's xbase field (its top 22 of 37 bits), the word the
//         modulator takes less its dither, N.F - s in 2^-17, as it stands at the REF edge
//   gain: pll_ctrl_frac's gain_use, G = 64 g
`ifndef FRAC_ADDR_F_LO
`define FRAC_ADDR_F_LO 4'd8           // FRAC_LO, the fraction's low byte (staged)
`endif
`ifndef FRAC_ADDR_F_HI
`define FRAC_ADDR_F_HI 4'd9           // FRAC_HI: F = {this byte, the staged low byte}
`endif
`ifndef FRAC_ADDR_MODE
`define FRAC_ADDR_MODE 4'd10          // FMODE: bit 0 frac on, bit 1 spread on, bit 2 dither on
`endif
`ifndef FRAC_MODE_BITS
`define FRAC_MODE_BITS(s) (8'd5 | ((s) ? 8'd2 : 8'd0))  // frac on, dither on (its reset), spread
`endif
`ifndef FRAC_WORD
`define FRAC_WORD (real'(u_top.u_ctrl.u_frac.launch[36:15]) / 131072.0)   // xbase: N.F - s, 2^-17
`endif
`ifndef FRAC_GAIN
`define FRAC_GAIN (real'(u_top.u_ctrl.u_frac.gain_use) / 64.0)
`endif
`ifndef FRAC_DTC_STEP
`define FRAC_DTC_STEP ((dtc_delay_at(127) - dtc_delay_at(0)) / 127.0)
`endif
module tb_frac;
  import pll_params::*;
  localparam int MAXR = 20000;        // reference edges (400 us)
  localparam int MAXF = 80000;        // FB and DREF edges
  logic       ref_clk = 1'b0, rst_n = 1'b1, cfg_we = 1'b0;
  logic [3:0] cfg_addr = 4'd0;
  logic [7:0] cfg_wdata = 8'd0;
  logic [7:0] cfg_rdata;
  logic [4:0] band;
  logic [4:0] p;
  logic [6:0] dtc;
  logic [2:0] trim_n, trim_code;
  assign trim_code = ~trim_n;
  logic       en, pre, pstep, div_hold, locked, lock_lost, cal_fail, fb, vco_out, outp, outn;
  logic       early, dref;
  logic [1:0] mode;
  real        fscale = 1.0;
  int         n = 20, f16 = 0, ssc = 0, cycles = 10300, fd;
  string      out_name;
  real        period, t_rel = -1.0, t_rise = -1.0;

  pll_top_model u_top (
      .ref_clk(ref_clk), .rst_n(rst_n), .cfg_addr(cfg_addr), .cfg_wdata(cfg_wdata),
      .cfg_we(cfg_we), .cfg_rdata(cfg_rdata), .fscale(fscale), .band(band), .p(p), .trim_n(trim_n),
      .dtc(dtc), .early(early), .dref(dref),
      .en(en), .pre(pre), .pstep(pstep), .div_hold(div_hold), .locked(locked),
      .lock_lost(lock_lost), .cal_fail(cal_fail), .mode(mode),
      .fb(fb), .vco_out(vco_out), .outp(outp), .outn(outn)
  );

  // ---- records
  real t_ref [0:MAXR-1];
  real phi   [0:MAXR-1];
  real word  [0:MAXR-1];
  real gain  [0:MAXR-1];
  bit  lk    [0:MAXR-1];
  real t_fb  [0:MAXF-1];
  real t_dr  [0:MAXF-1];
  int  nr = 0, nf = 0, nd = 0, n_osc = 0, pend = -1;
  real t_osc = 0.0;

  function real now_s();
    return $realtime * 1e-9;
  endfunction

  always @(posedge ref_clk) begin
    if (t_rel >= 0.0 && nr < MAXR) begin
      t_ref[nr] = now_s();
      word[nr]  = `FRAC_WORD;
      gain[nr]  = `FRAC_GAIN;
      lk[nr]    = (locked === 1'b1);
      phi[nr]   = real'(n_osc);     // until the next oscillator edge gives its fraction
      if (n_osc > 0) pend = nr;
      nr++;
    end
  end
  always @(posedge vco_out) begin
    if (pend >= 0) begin
      // the edge before the REF edge at t_osc (phase n_osc), this one at now (phase n_osc + 1);
      // an edge at the REF edge's own instant, seen after it, gives phase n_osc + 1 exactly
      phi[pend] = real'(n_osc) + (t_ref[pend] - t_osc) / (now_s() - t_osc);
      pend = -1;
    end
    n_osc++;
    t_osc = now_s();
  end
  always @(posedge fb) if (t_rel >= 0.0 && nf < MAXF) begin t_fb[nf] = now_s(); nf++; end
  always @(posedge dref) if (t_rel >= 0.0 && nd < MAXF) begin t_dr[nd] = now_s(); nd++; end
  always @(posedge locked) t_rise = now_s();

  task automatic write_reg(input logic [3:0] a, input logic [7:0] d);
    @(negedge ref_clk);
    cfg_addr  = a;
    cfg_wdata = d;
    cfg_we    = 1'b1;
    @(negedge ref_clk);
    cfg_we = 1'b0;
  endtask

  // DREF - FB of reference edge k as text ("nan" unpaired); i, j walk the DREF and FB records
  int i_dr = 0, j_fb = 0;
  function automatic string offset_of(input int k);
    real td, d0, d1;
    while (i_dr < nd && t_dr[i_dr] < t_ref[k]) i_dr++;
    if (i_dr >= nd || t_dr[i_dr] >= t_ref[k] + 0.5 * period) return "nan";
    td = t_dr[i_dr];
    while (j_fb + 1 < nf && t_fb[j_fb + 1] <= td) j_fb++;
    if (nf == 0) return "nan";
    d0 = td - t_fb[j_fb];
    d1 = (j_fb + 1 < nf) ? td - t_fb[j_fb + 1] : 1.0;
    if ($abs(d1) < $abs(d0)) d0 = d1;
    if ($abs(d0) > 0.5 * period) return "nan";
    return $sformatf("%0.6e", d0);
  endfunction

  initial begin
    if (!$value$plusargs("out=%s", out_name)) begin
      $display("MODEL_ERROR no +out=FILE given");
      $fatal(1, "no +out=FILE");
    end
    if (!$value$plusargs("n=%d", n)) n = 20;
    if (!$value$plusargs("f16=%d", f16)) f16 = 0;
    if (!$value$plusargs("ssc=%d", ssc)) ssc = 0;
    if (!$value$plusargs("cycles=%d", cycles)) cycles = 10300;
    if (n < 16 || n > 22 || f16 < 0 || f16 > 65535 || (ssc != 0 && ssc != 1)) begin
      $display("MODEL_ERROR +n=%0d +f16=%0d +ssc=%0d: N 16..22, F 0..65535, ssc 0 or 1", n, f16, ssc);
      $fatal(1, "bad word");
    end
    if (cycles < 1 || cycles > MAXR) begin
      $display("MODEL_ERROR +cycles=%0d outside 1..%0d", cycles, MAXR);
      $fatal(1, "bad +cycles");
    end
    #1 rst_n = 1'b0;  // a falling edge, so that every flip-flop sees the reset
    wait (loaded);
    period = 1.0 / fref;
    fork
      begin
        #10;
        forever begin
          ref_clk = 1'b1;
          #(0.5e9 * period);
          ref_clk = 1'b0;
          #(0.5e9 * period);
        end
      end
    join_none
    repeat (5) @(posedge ref_clk);
    @(negedge ref_clk);
    rst_n = 1'b1;
    t_rel = now_s();
    write_reg(4'd0, 8'(n - 16));
    write_reg(`FRAC_ADDR_F_LO, 8'(f16 & 255));
    write_reg(`FRAC_ADDR_F_HI, 8'((f16 >> 8) & 255));
    write_reg(`FRAC_ADDR_MODE, `FRAC_MODE_BITS(ssc != 0));
    write_reg(4'd1, 8'd1);
    #((t_rel + (cycles - 0.25) * period) * 1e9 - $realtime);
    fd = $fopen(out_name, "w");
    if (fd == 0) begin
      $display("MODEL_ERROR cannot write %s", out_name);
      $fatal(1, "cannot write +out");
    end
    $fdisplay(fd, "# tb_frac: N %0d, F %0d / 65536, spread spectrum %0d, %0d reference cycles",
              n, f16, ssc, nr);
    $fdisplay(fd, "release_s %0.12e", t_rel);
    if (t_rise >= 0.0 && locked === 1'b1) $fdisplay(fd, "locked_rise_s %0.12e", t_rise);
    else $fdisplay(fd, "locked_rise_s inf");
    $fdisplay(fd, "locked_end %0d", (locked === 1'b1) ? 1 : 0);
    $fdisplay(fd, "band %0d", band);
    $fdisplay(fd, "trim %0d", trim_code);
    $fdisplay(fd, "dcnt %0d", $signed(u_top.u_ctrl.dcnt));
    $fdisplay(fd, "ecnt %0d", $signed(u_top.u_ctrl.ecnt));
    $fdisplay(fd, "g_final %0.6f", `FRAC_GAIN);
    $fdisplay(fd, "dtc_step_s %0.6e", `FRAC_DTC_STEP);
    $fdisplay(fd, "assertions %0d", u_top.n_errors);
    $fdisplay(fd, "n_reg %0d", n);
    $fdisplay(fd, "f_reg %0d", f16);
    $fdisplay(fd, "ssc %0d", ssc);
    for (int k = 0; k < nr; k++)
      $fdisplay(fd, "E %0d %0.12e %0.9f %0.10f %s %0d %0.4f", k, t_ref[k], phi[k], word[k],
                offset_of(k), lk[k], gain[k]);
    $fclose(fd);
    $display("tb_frac: N %0d F %0d ssc %0d: band %0d trim %0d locked %0d, %0d assertion(s)", n,
             f16, ssc, band, trim_code, (locked === 1'b1) ? 1 : 0, u_top.n_errors);
    $display("MODEL_DONE");
    $finish;
  end
endmodule
