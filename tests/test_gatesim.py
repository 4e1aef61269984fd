"""scripts/gatesim.py's wrapper around a routed netlist (a made-up netlist of a few lines)."""

import os
import re
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "scripts"))

import gatesim  # noqa: E402

NETLIST = """module pll_ctrl (clk,
    rst_n,
    q);
 input clk;
 input rst_n;
 output [1:0] q;
 wire restart;
 sky130_fd_sc_hd__dfrtp_1 \\u_seq.state[0]$_DFF_PN0_  (.D(a), .Q(s0));
 sky130_fd_sc_hd__dfrtp_1 \\u_seq.state[1]$_DFF_PN0_  (.D(b), .Q(s1));
 sky130_fd_sc_hd__dfrtp_2 \\u_seq.state[2]$_DFF_PN0_  (.D(c), .Q(s2));
 sky130_fd_sc_hd__dfrtp_1 \\u_regs.restart$_DFF_PN0_  (.D(d), .Q(restart));
""" + "".join(f" sky130_fd_sc_hd__dfrtp_1 \\u_seq.dcnt[{i}]$_DFFE_PN0P_  (.D(e{i}), .Q(d{i}));\n"
              for i in range(8)) + "".join(
    f" sky130_fd_sc_hd__dfrtp_1 \\u_seq.ecnt[{i}]$_DFFE_PN0P_  (.D(f{i}), .Q(g{i}));\n"
    for i in (0, 1, 2, 3, 4, 5, 7)) + "endmodule\n"


def test_wrapper_exposes_state_in_order_and_restart(tmp_path):
    src = tmp_path / "6_final.v"
    src.write_text(NETLIST)
    gl, wrap, tied = gatesim.gate_files(str(src), str(tmp_path))
    text = open(wrap).read()
    assert "module pll_ctrl (clk, rst_n, q);" in text
    assert "output [1:0] q;" in text
    # state[2] is the top bit: a swapped order would put state[0] first
    assert ("wire [2:0] state = {u_gl.\\u_seq.state[2]$_DFF_PN0_ .Q, u_gl.\\u_seq.state[1]$_DFF_PN0_ .Q, "
            "u_gl.\\u_seq.state[0]$_DFF_PN0_ .Q};") in text
    assert "wire restart = u_gl.\\u_regs.restart$_DFF_PN0_ .Q;" in text
    # the gain step's counts, bit 7 first; ecnt[6] is not in the netlist: tied 0 and reported
    assert ("wire [7:0] dcnt = {u_gl.\\u_seq.dcnt[7]$_DFFE_PN0P_ .Q, u_gl.\\u_seq.dcnt[6]$_DFFE_PN0P_ .Q, "
            in text)
    assert "wire [7:0] ecnt = {u_gl.\\u_seq.ecnt[7]$_DFFE_PN0P_ .Q, 1'b0, u_gl.\\u_seq.ecnt[5]" in text
    assert tied == [6] and "ecnt bits tied to 0" in text
    assert open(gl).read().count("module pll_ctrl_gates") == 1


def test_a_missing_register_or_module_stops_it(tmp_path):
    src = tmp_path / "6_final.v"
    src.write_text(NETLIST.replace("\\u_regs.restart$_DFF_PN0_", "_0001_"))
    with pytest.raises(RuntimeError, match="u_regs.restart"):
        gatesim.gate_files(str(src), str(tmp_path))
    src.write_text(NETLIST.replace("\\u_seq.state[1]$_DFF_PN0_", "_0002_"))
    with pytest.raises(RuntimeError, match=r"state\[1\]"):
        gatesim.gate_files(str(src), str(tmp_path))
    src.write_text(NETLIST.replace("\\u_seq.dcnt[3]$_DFFE_PN0P_", "_0003_"))
    with pytest.raises(RuntimeError, match=r"dcnt\[3\]"):
        gatesim.gate_files(str(src), str(tmp_path))
    src.write_text(NETLIST.replace("module pll_ctrl ", "module other "))
    with pytest.raises(RuntimeError, match="one 'module pll_ctrl'"):
        gatesim.gate_files(str(src), str(tmp_path))


CASE_TAIL = "case_checks 2\ncase_failures 0\n"


def test_not_run_checks_are_listed_with_their_reasons():
    text = ("CHECK PASS pair_lsb_pairing: ok\n"
            "NOT_RUN pair_lsb_requant_mean: needs u_frac.code_new; the routed netlist is flat\n"
            "NOT_RUN pair_lsb_requant_range: needs u_frac.v10\n"
            "CHECK PASS model_assertions: 0\n" + CASE_TAIL + "case_not_run 2\nCASE_DONE\n")
    assert gatesim.parse_not_run(text) == [
        ("pair_lsb_requant_mean", "needs u_frac.code_new; the routed netlist is flat"),
        ("pair_lsb_requant_range", "needs u_frac.v10")]
    # a case that runs every check at gate level still says so
    assert gatesim.parse_not_run("CHECK PASS a: ok\n" + CASE_TAIL + "case_not_run 0\nCASE_DONE\n") == []


def test_not_run_needs_the_gate_level_count_and_agreement():
    # no count: the bench was not compiled with GATE_LEVEL, so nothing says what was left out
    with pytest.raises(ValueError, match="case_not_run"):
        gatesim.parse_not_run("CHECK PASS a: ok\n" + CASE_TAIL + "CASE_DONE\n")
    with pytest.raises(ValueError, match="case_not_run 1 but 0"):
        gatesim.parse_not_run(CASE_TAIL + "case_not_run 1\nCASE_DONE\n")
    with pytest.raises(ValueError, match="case_not_run 0 but 1"):
        gatesim.parse_not_run("NOT_RUN x: reason\n" + CASE_TAIL + "case_not_run 0\nCASE_DONE\n")
    with pytest.raises(ValueError, match="without its reason"):
        gatesim.parse_not_run("NOT_RUN x: \n" + CASE_TAIL + "case_not_run 1\nCASE_DONE\n")


def rtl_probes_outside_rtl_only_code(bench):
    """Lines of the bench that reach inside the RTL's modulator (a hierarchical reference through
    an instance's u_frac) outside `ifndef GATE_LEVEL (or the `else of `ifdef GATE_LEVEL)."""
    stack, bad = [], []
    for line in bench.splitlines():
        s = line.strip()
        m = re.match(r"`(ifdef|ifndef)\s+(\w+)", s)
        if m:
            stack.append((m.group(1) == "ifndef", m.group(2)))
        elif s.startswith("`else"):
            stack[-1] = (not stack[-1][0], stack[-1][1])
        elif s.startswith("`endif"):
            stack.pop()
        elif re.search(r"\bu_\w+\.(\w+\.)*u_frac\.", s.split("//")[0]) \
                and (True, "GATE_LEVEL") not in stack:
            bad.append(line)
    return bad


def test_the_bench_is_compiled_without_rtl_probes_at_gate_level():
    assert "-DGATE_LEVEL" in gatesim.BENCH_DEFINES
    bench = open(os.path.join(HERE, "..", "benches", "logic_tb.sv")).read()
    assert rtl_probes_outside_rtl_only_code(bench) == []
    # the check sees a probe left unguarded
    assert rtl_probes_outside_rtl_only_code(
        bench + "\nmodule x; initial $display(u_top.u_ctrl.u_frac.gain_use); endmodule\n") != []
