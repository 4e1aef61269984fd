`timescale 1ns / 1ps
// tb_trim: the loop-gain trim rule (logic/pll_ctrl_trim.sv, the logic's own module) evaluated on a
// list of inputs, for the benches (benches/blocks/modelfile.py, rule_trims) and for
// scripts/trim_rule.py's check of the constants.
//
// Plusargs: +in=FILE, lines "band p dcnt ecnt" (band 0..31, p 0..15, N = 16 + p; dcnt and ecnt
//   the gain step's counts, -128..127; '#' lines skipped); +out=FILE, written with one line
//   "band p dcnt ecnt trim bad" for each input line, in order.
// Prints MODEL_DONE at the end; a missing plusarg, an unreadable file or a value out of range
// prints MODEL_ERROR and stops with $fatal.
module tb_trim;
  logic [4:0] band;
  logic [3:0] p;
  logic [7:0] dcnt, ecnt;
  logic [2:0] trim;
  logic       bad;
  string      in_name, out_name, line;
  int         fin, fout, b, pp, d, e, got, count;

  pll_ctrl_trim u_rule (.band(band), .p(p), .dcnt(dcnt), .ecnt(ecnt), .trim(trim), .bad(bad));

  task automatic stop(input string msg);
    $display("MODEL_ERROR tb_trim: %s", msg);
    $fatal(1, "tb_trim: %s", msg);
  endtask

  initial begin
    if (!$value$plusargs("in=%s", in_name)) stop("no +in=FILE");
    if (!$value$plusargs("out=%s", out_name)) stop("no +out=FILE");
    fin = $fopen(in_name, "r");
    if (fin == 0) stop({"cannot read ", in_name});
    fout = $fopen(out_name, "w");
    if (fout == 0) stop({"cannot write ", out_name});
    count = 0;
    while (!$feof(fin)) begin
      line = "";
      if ($fgets(line, fin) == 0) break;
      if (line.len() == 0 || line[0] == "#" || line == "\n") continue;
      got = $sscanf(line, "%d %d %d %d", b, pp, d, e);
      if (got != 4) stop({"garbled line: ", line});
      if (b < 0 || b > 31 || pp < 0 || pp > 15 || d < -128 || d > 127 || e < -128 || e > 127)
        stop($sformatf("band %0d, p %0d, dcnt %0d or ecnt %0d out of range", b, pp, d, e));
      band = 5'(b);
      p    = 4'(pp);
      dcnt = 8'(d);
      ecnt = 8'(e);
      #1;
      $fdisplay(fout, "%0d %0d %0d %0d %0d %0d", band, p, $signed(dcnt), $signed(ecnt), trim, bad);
      count++;
    end
    $fclose(fin);
    $fclose(fout);
    if (count == 0) stop("no input line");
    $display("MODEL_DONE %0d", count);
    $finish;
  end
endmodule
