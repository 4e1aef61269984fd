"""Gate-level simulation of pll_ctrl: the logic bench's cases on the routed netlist (make gatesim).

    python3 scripts/gatesim.py [NETLIST] [OUT]

NETLIST defaults to the flow's routed netlist build/flow/results/sky130hd/pll_ctrl/base/6_final.v
(make flow writes it: flow/run.sh): the netlist of the layout itself, with its clock trees, hold
buffers, tie cells and every resizing, which synthesis's 1_2_yosys.v lacks. OUT defaults to
build/gatesim.

It runs, in Icarus, every case of benches/logic_tb.sv as the logic bench does (benches/logic.py:
the same cases, arguments, parameter file and parser), and the reset test benches/logic_reset_tb.sv,
with the RTL pll_ctrl replaced by that netlist and the kit's cell models,
$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/verilog (primitives.v, sky130_fd_sc_hd.v), functional
(FUNCTIONAL: no timing checks) with unit delay (UNIT_DELAY = #1: each flip-flop's output moves
1 ns after its clock; gates have none), so that a clock tree of buffers races no register.

The netlist is copied to OUT with its module renamed pll_ctrl_gates, under a wrapper named
pll_ctrl (written there too) with the same ports and no logic: it exposes the sequencer's state,
which the bench reads at u_ctrl.state, from the three state registers' outputs, the restart
pulse, which it reads at u_ctrl.restart, from the restart register's, and the gain step's held
counts, which it reads at u_ctrl.dcnt and u_ctrl.ecnt (the trim rule's inputs), from their eight
registers each (each found by name in the netlist; a missing state, restart or dcnt register
stops the run). A bit of ecnt whose register synthesis removed (no output depends on it: the
rule's weights of E and |E| are 0) is tied to 0 in the wrapper, and the run prints and records
which bits those are; a rule that reads E keeps them.

The bench is compiled with GATE_LEVEL defined (BENCH_DEFINES): it then leaves out its probes of
signals inside the RTL's modulator (u_frac's code_new, v10 and gain_use), which the flat netlist
lacks, and the checks that need them (frac_pair's requantizer checks, the frac_cold cases'
gain at lock); each of those prints "NOT_RUN name: reason" instead, and the case "case_not_run K".
Those checks are neither passed nor failed here: each is listed, with its case and reason, in the
summary and its count printed as not_run (parse_not_run refuses a case without its count, or
whose count disagrees with its NOT_RUN lines).

Prints each case's checks and failures, then cases, failures, not_run and reset_unknown_outputs,
and writes OUT/summary.txt. Exits non-zero when a compile or run fails, a case's output can't be
parsed, or any check fails (a failed case is a miss, and is listed).
"""

import os
import re
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import logic  # noqa: E402  (the logic bench: cases and parsers)

NETLIST = os.path.join(ROOT, "build", "flow", "results", "sky130hd", "pll_ctrl", "base",
                       "6_final.v")
CELLS = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A", "libs.ref",
                     "sky130_fd_sc_hd", "verilog")
DEFINES = ["-DFUNCTIONAL", "-DUNIT_DELAY=#1"]
# the logic bench at gate level: no probe inside the RTL (benches/logic_tb.sv, GATE_LEVEL)
BENCH_DEFINES = ["-DGATE_LEVEL"]


# The bench's own reference for the trim it expects (benches/logic_tb.sv instantiates the rule as
# u_ref_trim on pll_ctrl's band and p outputs): kept as RTL beside the netlist, which is flat (one
# module pll_ctrl), so no name clashes and the netlist's own rule is what the checks compare.
BENCH_RTL = ("logic/pll_ctrl_trim.sv",)


def model_files():
    """model/files.f without the RTL of the logic (logic/*.sv), but the bench's reference rule."""
    with open(logic.FILES_F) as f:
        names = [s.strip() for s in f if s.strip() and not s.strip().startswith("//")]
    return [os.path.join(ROOT, n) for n in names if not n.startswith("logic/") or n in BENCH_RTL]


def gate_files(netlist, out):
    """(renamed netlist, wrapper): both written into out."""
    with open(netlist) as f:
        text = f.read()
    text, n = re.subn(r"^module pll_ctrl\b", "module pll_ctrl_gates", text, flags=re.M)
    if n != 1:
        raise RuntimeError(f"{netlist}: expected one 'module pll_ctrl', found {n}")
    header = re.search(r"^module pll_ctrl_gates\s*\((.*?)\);", text, flags=re.M | re.S)
    ports = [p.strip() for p in header.group(1).split(",")]
    state = []
    for i in range(3):
        m = re.search(r"^\s*sky130_fd_sc_hd__\w+\s+(\\u_seq\.state\[%d\]\S*)\s" % i, text,
                      flags=re.M)
        if not m:
            raise RuntimeError(f"{netlist}: no register u_seq.state[{i}]")
        state.append(m.group(1))
    m = re.search(r"^\s*sky130_fd_sc_hd__\w+\s+(\\u_regs\.restart\S*)\s", text, flags=re.M)
    if not m:
        raise RuntimeError(f"{netlist}: no register u_regs.restart")
    restart = m.group(1)
    counts = {}
    for name in ("dcnt", "ecnt"):
        bits = []
        for i in range(8):
            m = re.search(r"^\s*sky130_fd_sc_hd__\w+\s+(\\u_seq\.%s\[%d\]\S*)\s" % (name, i), text,
                          flags=re.M)
            if not m and name == "dcnt":
                raise RuntimeError(f"{netlist}: no register u_seq.dcnt[{i}]")
            bits.append(m.group(1) if m else None)
        counts[name] = bits
    tied = [i for i, b in enumerate(counts["ecnt"]) if b is None]
    decls = re.findall(r"^\s*(input|output)\s+(\[\d+:\d+\]\s+)?(\w+)\s*;", text, flags=re.M)
    gl = os.path.join(out, "pll_ctrl_gates.v")
    with open(gl, "w") as f:
        f.write(f"// {netlist}, module renamed pll_ctrl_gates (scripts/gatesim.py)\n" + text)
    wrap = os.path.join(out, "pll_ctrl_gl.sv")
    with open(wrap, "w") as f:
        f.write("// pll_ctrl around the routed netlist, for the logic bench at gate level; written by\n"
                "// scripts/gatesim.py. No logic: the ports pass through; state, restart, dcnt and\n"
                "// ecnt (read by the bench) are the three state registers' outputs, the restart\n"
                "// register's and the gain step's count registers'.\n")
        if tied:
            f.write("// ecnt bits tied to 0, their registers removed by synthesis (no output depends\n"
                    f"// on them): {' '.join(str(i) for i in tied)}\n")
        f.write(f"module pll_ctrl ({', '.join(ports)});\n")
        for direction, width, name in decls:
            f.write(f"  {direction} {width or ''}{name};\n")
        f.write(f"  pll_ctrl_gates u_gl ({', '.join(f'.{p}({p})' for p in ports)});\n")
        f.write("  wire [2:0] state = {" + ", ".join(f"u_gl.{s} .Q" for s in reversed(state))
                + "};\n")
        f.write(f"  wire restart = u_gl.{restart} .Q;\n")
        for name, bits in counts.items():
            f.write(f"  wire [7:0] {name} = {{" + ", ".join(f"u_gl.{b} .Q" if b else "1'b0"
                                                          for b in reversed(bits)) + "};\n")
        f.write("endmodule\n")
    return gl, wrap, tied


def parse_not_run(text):
    """[(check, reason)] of one gate-level logic_tb run's output: its 'NOT_RUN name: reason'
    lines, which must agree with its one 'case_not_run K' line. Raises ValueError when that line is
    missing (the bench was not compiled with GATE_LEVEL), garbled or inconsistent."""
    found = re.findall(r"^NOT_RUN (\S+): (.*?)\s*$", text, flags=re.M)
    count = logic._int_field(text, "case_not_run")
    if count != len(found):
        raise ValueError(f"case_not_run {count} but {len(found)} NOT_RUN lines")
    if any(not reason for _, reason in found):
        raise ValueError("a NOT_RUN line without its reason")
    return found


def run(cmd, cwd):
    r = subprocess.run(cmd, cwd=cwd, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    return r.returncode, r.stdout


def main(argv):
    netlist = os.path.abspath(argv[1]) if len(argv) > 1 else NETLIST
    out = os.path.abspath(argv[2]) if len(argv) > 2 else os.path.join(ROOT, "build", "gatesim")
    if not os.path.isfile(netlist):
        print(f"gatesim: no netlist {netlist} (make flow writes it)", file=sys.stderr)
        return 1
    cells = [os.path.join(CELLS, "primitives.v"), os.path.join(CELLS, "sky130_fd_sc_hd.v")]
    for path in (cells + [logic.PARAMS] + sorted(set(logic.CASE_PARAMS.values()))
                 + sorted(set(logic.CASE_DTC.values()))):
        if not os.path.isfile(path):
            print(f"gatesim: missing {path}", file=sys.stderr)
            return 1
    os.makedirs(out, exist_ok=True)
    try:
        gl, wrap, tied = gate_files(netlist, out)
    except RuntimeError as e:
        print(f"gatesim: {e}", file=sys.stderr)
        return 1
    gates = cells + [gl, wrap]
    sim = os.path.join(out, "logic_tb_gl.vvp")
    rsim = os.path.join(out, "logic_reset_tb_gl.vvp")
    compiles = [
        ["iverilog", "-g2012", *DEFINES, *BENCH_DEFINES, "-s", "logic_tb", "-o", sim,
         *model_files(), *gates,
         os.path.join(ROOT, "benches", "logic_tb.sv")],
        ["iverilog", "-g2012", *DEFINES, "-s", "logic_reset_tb", "-o", rsim, *gates,
         os.path.join(ROOT, "benches", "logic_reset_tb.sv")],
    ]
    lines = [f"netlist: {netlist}", f"cell models: {CELLS} ({' '.join(DEFINES)})",
             f"bench: benches/logic_tb.sv ({' '.join(BENCH_DEFINES)}: no probe inside the RTL)",
             "ecnt bits tied to 0 (registers removed by synthesis): "
             + (" ".join(str(i) for i in tied) if tied else "none")]
    print(lines[-1])
    for cmd in compiles:
        lines.append("compile: " + " ".join(os.path.relpath(c, ROOT) if c.startswith(ROOT) else c
                                             for c in cmd))
        rc, text = run(cmd, ROOT)
        if rc != 0:
            print(text)
            print("gatesim: compile failed", file=sys.stderr)
            return 1

    failures = 0
    cases = 0
    missed = []
    skipped = []    # (case, check, reason): the checks the bench does not run at gate level
    for name, args in logic.CASES:
        pfile = logic.case_params(name, out)    # the trim cases' corner files, the DTC cases' file
        args = logic.case_args(name, args, out)  # trim_table: its table in out
        rc, text = run(["vvp", "-n", sim, "+params=" + pfile, "+soft_assert"] + args, out)
        with open(os.path.join(out, name + ".log"), "w") as f:
            f.write(text)
        for line in text.splitlines():
            if line.startswith(("CHECK FAIL", "MODEL_ERROR")):
                print(f"{name}: {line}")
        if rc != 0:
            print(f"gatesim: case {name} ended with exit code {rc}", file=sys.stderr)
            return 1
        try:
            checks, failed = logic.parse_case(text)
            not_run = parse_not_run(text)
        except ValueError as e:
            print(f"gatesim: case {name}: {e}", file=sys.stderr)
            return 1
        lines.append(f"case {name}: {checks} checks, {failed} failed"
                     + (f", {len(not_run)} not run at gate level" if not_run else ""))
        print(lines[-1])
        skipped += [(name, check, reason) for check, reason in not_run]
        failures += failed
        cases += 1
        if failed:
            missed.append(name)

    rc, text = run(["vvp", "-n", rsim], out)
    with open(os.path.join(out, "reset.log"), "w") as f:
        f.write(text)
    if rc != 0:
        print(f"gatesim: reset test ended with exit code {rc}", file=sys.stderr)
        return 1
    try:
        unknown = logic.parse_reset(text)
    except ValueError as e:
        print(f"gatesim: reset test: {e}", file=sys.stderr)
        return 1
    lines += [line for line in text.splitlines() if line.startswith("reset_case")]
    lines += [f"not run at gate level: case {c}: {check} ({reason})" for c, check, reason in skipped]
    tail = [f"cases = {cases}", f"failures = {failures}", f"not_run = {len(skipped)}",
            f"reset_unknown_outputs = {unknown}",
            "missed: " + (", ".join(missed) if missed else "none")]
    lines += tail
    with open(os.path.join(out, "summary.txt"), "w") as f:
        f.write("\n".join(lines) + "\n")
    for c, check, reason in skipped:
        print(f"not run at gate level: case {c}: {check} ({reason})")
    for line in tail:
        print(line)
    return 1 if failures or unknown else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
