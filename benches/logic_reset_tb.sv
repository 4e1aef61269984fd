`timescale 1ns / 1fs
// logic_reset_tb: reset test of pll_ctrl in Icarus.
//
// Case 0: rst_n low with every other input unknown (clk_ref, fb_clk, cfg_addr, cfg_wdata,
// cfg_we, early all x). Cases 1..6: rst_n low with one input unknown in turn and the rest known (clk_ref
// and fb_clk running unless unknown). In each case the outputs are checked at the end of the reset
// pulse (rst_n still low, 5 reference cycles long), and again 3 cycles after a release with every
// input known (cfg_we low). Counted: output bits that are x or z at a check (cfg_rdata 8, band 5,
// p 5, dtc 7, trim_n 3, en, pre, pstep, div_hold, locked, lock_lost, cal_fail, mode 2: 37 bits a
// check, 14 checks).
// Prints "reset_case K unknown_bits M" per case, then "reset_unknown_outputs K" (the sum) and
// "RESET_DONE".
module logic_reset_tb;
  logic       clk_ref, rst_n, fb_clk, cfg_we, early;
  logic [3:0] cfg_addr;
  logic [7:0] cfg_wdata;
  logic [7:0] cfg_rdata;
  logic [4:0] band;
  logic [4:0] p;
  logic [6:0] dtc;
  logic [2:0] trim_n;
  logic       en, pre, pstep, div_hold, locked, lock_lost, cal_fail;
  logic [1:0] mode;
  bit         clk_x, fb_x;
  int         total = 0;

  pll_ctrl dut (
      .clk_ref(clk_ref), .rst_n(rst_n), .fb_clk(fb_clk), .cfg_addr(cfg_addr),
      .cfg_wdata(cfg_wdata), .cfg_we(cfg_we), .cfg_rdata(cfg_rdata), .early(early), .band(band),
      .p(p), .dtc(dtc),
      .trim_n(trim_n), .en(en), .pre(pre), .pstep(pstep), .div_hold(div_hold), .locked(locked),
      .lock_lost(lock_lost), .cal_fail(cal_fail), .mode(mode)
  );

  // clocks: 50 MHz reference, 95 MHz feedback; x while their case asks
  initial begin
    clk_ref = 1'b0;
    forever begin
      #10 clk_ref = clk_x ? 1'bx : 1'b1;
      #10 clk_ref = clk_x ? 1'bx : 1'b0;
    end
  end
  initial begin
    fb_clk = 1'b0;
    #3;
    forever begin
      #5.26 fb_clk = fb_x ? 1'bx : 1'b1;
      #5.26 fb_clk = fb_x ? 1'bx : 1'b0;
    end
  end

  function automatic int unknown_bits();
    logic [36:0] o;
    int c;
    o = {cfg_rdata, band, p, dtc, trim_n, en, pre, pstep, div_hold, locked, lock_lost, cal_fail,
         mode};
    c = 0;
    for (int i = 0; i < 37; i++) if (o[i] !== 1'b0 && o[i] !== 1'b1) c++;
    return c;
  endfunction

  task automatic run_case(input int k);
    int u1, u2;
    clk_x = (k == 0 || k == 1);
    fb_x  = (k == 0 || k == 2);
    cfg_addr  = (k == 0 || k == 3) ? 4'bxxxx : 4'd6;
    cfg_wdata = (k == 0 || k == 4) ? 8'hxx : 8'h5a;
    cfg_we    = (k == 0 || k == 5) ? 1'bx : 1'b0;
    early     = (k == 0 || k == 6) ? 1'bx : 1'b0;
    rst_n = 1'b1;
    #7 rst_n = 1'b0;
    #100;
    u1 = unknown_bits();
    // release with every input known
    clk_x = 1'b0;
    fb_x  = 1'b0;
    cfg_addr  = 4'd6;
    cfg_wdata = 8'h00;
    cfg_we    = 1'b0;
    early     = 1'b0;
    #15 rst_n = 1'b1;
    #60;
    u2 = unknown_bits();
    $display("reset_case %0d unknown_bits %0d (in reset %0d, after release %0d)", k, u1 + u2, u1, u2);
    total += u1 + u2;
  endtask

  initial begin
    // everything unknown at first, reset included: the outputs can't be known yet
    rst_n = 1'bx;
    clk_x = 1'b1;
    fb_x  = 1'b1;
    cfg_addr = 'x;
    cfg_wdata = 'x;
    cfg_we = 1'bx;
    early = 1'bx;
    #50;
    for (int k = 0; k <= 6; k++) run_case(k);
    $display("reset_unknown_outputs %0d", total);
    $display("RESET_DONE");
    $finish;
  end
endmodule
