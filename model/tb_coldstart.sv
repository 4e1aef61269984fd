`timescale 1ns / 1fs
// tb_coldstart: cold start of metxpll, the real logic around the block models (pll_top_model).
//
// Plusargs: +params=FILE (the model parameter file), +out=FILE, +n=N (16..22; written to the N
//   register after the release of rst_n, then the mode register is set to search), +cycles=C
//   (reference cycles after the release; default 1500, 30 us), +fscale=S (tuning scale, default 1).
// rst_n falls at 1 ns; the reference runs from 10 ns at fref; rst_n is released at a falling REF edge after 5 cycles.
// Writes to +out (and prints):
//   lock_time_s X   release of rst_n to the lock point (pll_lockmon: the later of the rise of locked
//                   and the phase error staying within a 20 ps band to the end, which runs at least
//                   50 reference cycles past it); "inf" when there is no lock point in the run
//   band B          the band at the end
//   trim T          the loop-gain trim code at the end (pll_lpf's, 0..7: the complement of trim_n)
//   bias_wait_s X   release to the start of the (last) band search: the register writes and the bias wait
//   search_s X      the band search, to the fall of pre (the gain step, which also decides the
//                   band nearest the target, and the divider hold before the release included)
//   settle_s X      fall of pre to the lock point ("inf" without lock)
//   locked 0|1      1 when a lock point was found (locked high from its last rise to the end)
//   vctrl_v X       VCTRL at the end
// and prints MODEL_DONE at the end. Lock time = bias_wait_s + search_s + settle_s.
module tb_coldstart;
  import pll_params::*;
  logic       ref_clk = 1'b0, rst_n = 1'b1, cfg_we = 1'b0;
  logic [3:0] cfg_addr = 4'd0;
  logic [7:0] cfg_wdata = 8'd0;
  logic [7:0] cfg_rdata;
  logic [4:0] band;
  logic [4:0] p;
  logic [6:0] dtc;
  logic       early, dref;
  logic [2:0] trim_n, trim_code;
  assign trim_code = ~trim_n;
  logic       en, pre, pstep, div_hold, locked, lock_lost, cal_fail, fb, vco_out, outp, outn;
  logic [1:0] mode;
  real        fscale = 1.0;
  int         n = 20, cycles = 1500, fd, k_lock;
  string      out_name;
  real        t_rel, t_lock, t_start, t_pfall, period;
  bit         found;

  pll_top_model u_top (
      .ref_clk(ref_clk), .rst_n(rst_n), .cfg_addr(cfg_addr), .cfg_wdata(cfg_wdata),
      .cfg_we(cfg_we), .cfg_rdata(cfg_rdata), .fscale(fscale), .band(band), .p(p), .trim_n(trim_n),
      .en(en), .pre(pre), .pstep(pstep), .div_hold(div_hold), .locked(locked),
      .lock_lost(lock_lost), .cal_fail(cal_fail), .mode(mode), .dtc(dtc), .early(early),
      .dref(dref), .fb(fb), .vco_out(vco_out), .outp(outp), .outn(outn)
  );

  pll_lockmon u_mon (.ref_clk(ref_clk), .fb(fb), .locked(locked), .pre(pre),
                     .seq_state(u_top.u_ctrl.state));

  task automatic write_reg(input logic [3:0] a, input logic [7:0] d);
    @(negedge ref_clk);
    cfg_addr  = a;
    cfg_wdata = d;
    cfg_we    = 1'b1;
    @(negedge ref_clk);
    cfg_we = 1'b0;
  endtask

  function automatic string num_or_inf(input bit ok, input real x);
    if (!ok) return "inf";
    return $sformatf("%0.9e", x);
  endfunction

  initial begin
    if (!$value$plusargs("out=%s", out_name)) begin
      $display("MODEL_ERROR no +out=FILE given");
      $fatal(1, "no +out=FILE");
    end
    if (!$value$plusargs("n=%d", n)) n = 20;
    if (!$value$plusargs("cycles=%d", cycles)) cycles = 1500;
    if (!$value$plusargs("fscale=%g", fscale)) fscale = 1.0;
    if (n < 16 || n > 22) begin
      $display("MODEL_ERROR +n=%0d outside 16..22", n);
      $fatal(1, "bad +n");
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
    t_rel = $realtime * 1e-9;
    write_reg(4'd0, 8'(n - 16));
    write_reg(4'd1, 8'd1);
    #((t_rel + cycles * period) * 1e9 - $realtime);
    u_mon.lock_point(locked, found, t_lock, k_lock);
    t_start = u_mon.last_before(0, found ? t_lock : 1.0);
    t_pfall = u_mon.last_before(1, found ? t_lock : 1.0);
    fd = $fopen(out_name, "w");
    if (fd == 0) begin
      $display("MODEL_ERROR cannot write %s", out_name);
      $fatal(1, "cannot write +out");
    end
    $fdisplay(fd, "lock_time_s %s", num_or_inf(found, t_lock - t_rel));
    $fdisplay(fd, "band %0d", band);
    $fdisplay(fd, "trim %0d", trim_code);
    $fdisplay(fd, "dcnt %0d", $signed(u_top.u_ctrl.dcnt));
    $fdisplay(fd, "ecnt %0d", $signed(u_top.u_ctrl.ecnt));
    $fdisplay(fd, "bias_wait_s %s", num_or_inf(t_start >= 0.0, t_start - t_rel));
    $fdisplay(fd, "search_s %s", num_or_inf(t_start >= 0.0 && t_pfall >= t_start, t_pfall - t_start));
    $fdisplay(fd, "settle_s %s", num_or_inf(found && t_pfall >= 0.0, t_lock - t_pfall));
    $fdisplay(fd, "locked %0d", found ? 1 : 0);
    $fdisplay(fd, "vctrl_v %0.6f", u_top.vctrl_now());
    $fclose(fd);
    $display("lock_time_s %s", num_or_inf(found, t_lock - t_rel));
    $display("band %0d", band);
    $display("trim %0d", trim_code);
    $display("dcnt %0d", $signed(u_top.u_ctrl.dcnt));
    $display("ecnt %0d", $signed(u_top.u_ctrl.ecnt));
    $display("bias_wait_s %s", num_or_inf(t_start >= 0.0, t_start - t_rel));
    $display("search_s %s", num_or_inf(t_start >= 0.0 && t_pfall >= t_start, t_pfall - t_start));
    $display("settle_s %s", num_or_inf(found && t_pfall >= 0.0, t_lock - t_pfall));
    $display("locked %0d", found ? 1 : 0);
    $display("vctrl_v %0.6f", u_top.vctrl_now());
    $display("MODEL_DONE");
    $finish;
  end
endmodule
