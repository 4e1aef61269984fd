"""scripts/gatesim.py's wrapper around a routed netlist (a made-up netlist of a few lines)."""

import os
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
