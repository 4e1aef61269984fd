"""The switching activity of pll_ctrl's routed netlist in lock, as a VCD for flow/power.tcl
(make logic-power).

    python3 flow/power_vcd.py [NETLIST] [OUT]

NETLIST defaults to the flow's routed netlist build/flow/results/sky130hd/pll_ctrl/base/6_final.v
(make flow writes it), OUT to build/flow/power. It runs the logic bench's cold start at N = 20
(benches/logic_tb.sv, case cold, +n=20, the model's parameter file tests/cases/model_params_tt.txt:
the blocks as the model bench measured them at tt) with pll_ctrl replaced by that netlist and the
kit's cell models, as scripts/gatesim.py does (its wrapper and defines: functional, unit delay, so
a flip-flop's output moves 1 ns after its clock and a gate has no delay; no glitch is simulated).
A second top module, power_dump, waits for the logic's locked output to rise, lets SETTLE_NS more
pass, then dumps every net of the netlist's instance (logic_tb.u_top.u_ctrl.u_gl) for WINDOW_NS
into OUT/pll_ctrl_lock.vcd and ends the run: the VCD holds a locked stretch alone, integer mode,
clk_ref and fb_clk at 50 MHz. The bench is compiled with scripts/gatesim.py's BENCH_DEFINES
(GATE_LEVEL), as make gatesim compiles it: without its probes inside the RTL's modulator, which the
flat netlist lacks (the cold start's checks need none of them).

Prints vcd = PATH, scope = the instance path for read_vcd, window_ns and lock_ns (when locked rose),
and exits non-zero when a compile or the run fails or the run never locks.
"""

import os
import re
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "scripts"))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import gatesim  # noqa: E402  (scripts/gatesim.py: the netlist's wrapper, the cell models)
import logic  # noqa: E402  (benches/logic.py: the bench's parameter file)

SCOPE = "logic_tb/u_top/u_ctrl/u_gl"   # the netlist's instance, as read_vcd's -scope names it
SETTLE_NS = 2000.0                     # after locked rises, before the dump starts
WINDOW_NS = 10000.0                    # the dumped stretch: 500 reference cycles
N = 20

DUMP = """`timescale 1ns / 1fs
// power_dump: written by flow/power_vcd.py. Dumps the routed pll_ctrl's nets over a locked
// stretch of the logic bench's cold start, then ends the run.
module power_dump;
  initial begin
    wait (logic_tb.locked === 1'b1);
    $display("power_dump: locked at %0.1f ns", $realtime);
    #({settle});
    $dumpfile("{vcd}");
    $dumpvars(0, logic_tb.u_top.u_ctrl.u_gl);
    #({window});
    $dumpflush;
    $display("power_dump: dumped %0.1f ns from %0.1f ns", {window}, $realtime - {window});
    $finish;
  end
endmodule
"""


def main(argv):
    netlist = os.path.abspath(argv[1]) if len(argv) > 1 else gatesim.NETLIST
    out = os.path.abspath(argv[2]) if len(argv) > 2 else os.path.join(ROOT, "build", "flow",
                                                                      "power")
    if not os.path.isfile(netlist):
        print(f"power_vcd: no netlist {netlist} (make flow writes it)", file=sys.stderr)
        return 1
    os.makedirs(out, exist_ok=True)
    vcd = os.path.join(out, "pll_ctrl_lock.vcd")
    if os.path.exists(vcd):
        os.remove(vcd)
    gl, wrap, _ = gatesim.gate_files(netlist, out)
    dump = os.path.join(out, "power_dump.sv")
    with open(dump, "w") as f:
        f.write(DUMP.replace("{settle}", f"{SETTLE_NS:.1f}").replace("{window}", f"{WINDOW_NS:.1f}")
                .replace("{vcd}", vcd))
    cells = [os.path.join(gatesim.CELLS, "primitives.v"),
             os.path.join(gatesim.CELLS, "sky130_fd_sc_hd.v")]
    sim = os.path.join(out, "logic_tb_power.vvp")
    cmd = ["iverilog", "-g2012", *gatesim.DEFINES, *gatesim.BENCH_DEFINES, "-s", "logic_tb",
           "-s", "power_dump", "-o", sim, *gatesim.model_files(), *cells, gl, wrap,
           os.path.join(ROOT, "benches", "logic_tb.sv"), dump]
    rc, text = gatesim.run(cmd, ROOT)
    if rc != 0:
        print(text)
        print("power_vcd: compile failed", file=sys.stderr)
        return 1
    rc, text = gatesim.run(["vvp", "-n", sim, "+params=" + logic.PARAMS, "+soft_assert",
                            "+case=cold", f"+n={N}"], out)
    with open(os.path.join(out, "power_vcd.log"), "w") as f:
        f.write(text)
    m = re.search(r"power_dump: locked at (\S+) ns", text)
    if rc != 0 or not m or "power_dump: dumped" not in text or not os.path.isfile(vcd):
        print(text[-2000:])
        print("power_vcd: the run did not lock and dump a window (power_vcd.log)", file=sys.stderr)
        return 1
    print(f"vcd = {vcd}")
    print(f"scope = {SCOPE}")
    print(f"lock_ns = {float(m.group(1)):.1f}")
    print(f"window_ns = {WINDOW_NS:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
