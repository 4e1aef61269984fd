# The logic's OpenROAD flow: pll_ctrl on sky130hd

pll_ctrl (logic/, the top of the logic) goes through the stock OpenROAD-flow-scripts in
`$FLOW_HOME` for platform sky130hd by one short flow in `flow/`, five small files:

| file | what it is |
|---|---|
| `flow/config.mk` | the design configuration: the five SystemVerilog files of logic/ (the ones the logic bench compiles) read by Yosys's slang front end, `CORNERS = slow fast` with the kit's ss_100C_1v60 and ff_n40C_1v95 Liberty, hold and setup repair margins of 0.2 and 0.2 ns, 40 % core utilisation |
| `flow/pll_ctrl.sdc` | the constraints (below) |
| `flow/fastroute.tcl` | the platform's global-routing layers, with met1's capacity cut by 60 % |
| `flow/sta.tcl` | the final timing of the routed layout, one corner a session |
| `flow/run.sh` | the driver: the flow's `finish`, then `flow/sta.tcl` at slow and at fast |

Every output lands under `build/flow/` (the flow's WORK_HOME; never committed, never in
`$FLOW_HOME`). `make flow` runs it; the `flow` bench of `signoff/metxpll.toml`
(`benches/flow.py`) runs it from the RTL on one core under sign-off and reads its reports.

## Constraints (flow/pll_ctrl.sdc)

- clk_ref: 50 MHz (20 ns). fb_clk, the divided clock, is its own clock at 5 ns (200 MHz): in lock
  it runs at 50 MHz, but during a band search, or in a hold band or a failed calibration, it runs
  wherever the band and VCTRL put it. The fastest band at the fast corner reaches 2943 MHz at 1.5 V
  (pll_vco header, schematic), 184 MHz divided by N = 16; 200 MHz bounds that with room. Its domain
  is the feedback counter alone, so the short period costs nothing.
- Uncertainty 0.2 ns setup, 0.05 ns hold.
- Every data input and output against clk_ref: at most 4 ns (20 % of the period) outside, at
  least 0 (so inputs get hold repair); driving cell sky130_fd_sc_hd__buf_4 on every input, clocks
  too; 20 fF on every output. rst_n has the inputs' delays (its release is in step with clk_ref),
  so the clk_ref registers get recovery and removal checks.
- The two clocks are asynchronous, and two kinds of path join them, each with its exception and
  reason in the SDC: the Gray register into the synchroniser's first flops (sync1), bounded by a
  datapath-only maximum delay of 2.5 ns (half the fastest fb_clk period, so that the Gray bits
  arrive within one fb_clk period of each other) with no hold check; and rst_n into the fb_clk
  domain's reset synchroniser (asynchronous assertion, release through two flops), a false path.
  Any other path between the clocks would be timed as synchronous; none exists.
- The final timing checks what stands behind its figures: check_setup clean (no unclocked
  register, unconstrained endpoint, port without a delay or loop), and each of the six synchroniser
  bits a plain register chain (sync1 fed by one fb_clk register alone, sync2 by its own sync1
  alone: nothing merged, retimed or mixed in). The bench fails when either is not so.

## Figures

From `signoff sim signoff/metxpll.toml flow` (the flow bench: `flow/run.sh` from the RTL, one
core), run on commit f1756c6 (later commits change comments and documents only) on this 8-core
machine, nearly idle by its end. The same bench on 97be8b3 (the same flow; only the name of the
check_setup count in the timing report differed), with other work on the machine (load 4 to 7),
gave the same figures, and `NUM_CORES=1 make flow` on 97be8b3 the same databases and reports; the
picture and the gate-level run below come from that `make flow` run.
Timing: openroad on 6_final.odb, wires extracted afresh with the kit's OpenRCX rules (maximum RC at
slow, minimum at fast), clocks propagated, derate early 0.95 and late 1.05 on every delay.

| figure | slow (ss_100C_1v60, RC max) | fast (ff_n40C_1v95, RC min) | row's bound | bench figure |
|---|---|---|---|---|
| worst setup slack, ns | 1.353 | 2.159 | at least 0 | setup_slack_ns = 1.3533 |
| worst hold slack, ns | 0.590 | 0.144 | at least 0 | hold_slack_ns = 0.1435 |

| figure | value | row's bound |
|---|---|---|
| detailed-route DRC violations (5_route_drc.rpt, the router's last count 0) | 0 | at most 0 |
| antenna violations (drt_antennas.log: 0 nets, 0 pins) | 0 | at most 0 |
| logic cells (no tap or fill cells) | 1141 (157 registers), 275 tap cells | |
| their area | 9792 um^2 in a 21021 um^2 core (148.6 x 148.6 um die) | |
| CPU time of the whole flow, one core | 445.0 s (7.4 CPU-minutes); 501.9 s on the loaded machine | |
| wall time | 444.5 s, 25 % of sign-off's 30-minute time-out; 503.9 s loaded | |

The worst setup slack is the synchroniser's own bound (the 2.5 ns maximum delay, met with the 0.84
ns clock-to-output of the Gray register at slow: the wire adds nothing); the worst clk_ref path has
11.2 ns. (Synthesis merged the Gray register's top bit into the binary counter's, since they hold
the same value, so sync1[5] samples bin_fb[5]: still one register, no logic.) The worst hold slack
is sync1 to sync2 at the fast corner. The four rows met, the `flow` entry and the four `flow_*` rows
left `signoff/pending`.

Where the CPU goes (the flow's logs of the f1756c6 run): pin access, done twice by the stock flow
(in global routing, 102 s, and again in detailed routing, 116 s), half of it; the detailed
router's four passes 125 s; everything else (synthesis, floorplan, placement, clock tree, fill,
the final report, the GDS and the two timing sessions) about 100 s. On the loaded machine the
two pin-access steps took 155 and 108 s. In the sign-off run of `.ci/run` on a clean clone of
d017f0a the flow bench gave the same figures (setup 1.3533 ns, hold 0.1435 ns, no route or
antenna violation, 1141 cells) in 544.7 CPU-seconds (9.1 CPU-minutes) of the run's 110.7.

Tried while choosing the settings (each on one core, this machine):
- the stock platform's routing layers (every layer's capacity cut by 20 %) and place density 0.6:
  the detailed router began with 450 violations, mostly met1 shorts, and needed four passes of
  74 to 81 s and a short fifth (5 min 14 s, its pin access of 3 min besides); the whole flow 12.9
  minutes;
- place density 0.4 instead: 369 violations at first, seven passes, 3 min 45 s; the flow 11.0
  minutes;
- met1's capacity cut by 60 % (the present flow/fastroute.tcl), density 0.6: 378 violations at
  first on the same placement, four passes, 2 min 36 s. Kept.

## With the loop-gain trim (the present logic)

The logic has grown by the trim rule (pll_ctrl_trim: a 5 x 6-bit product and its comparisons),
the trim registers and the lock detector's spread check. The flow bench in the sign-off run of
`.ci/run` on a clean clone of 6203ba5 (the same flow files): setup slack 1.3553 ns (slow), hold
slack 0.1440 ns (fast; slow 0.5896, fast setup 2.1597), no route or antenna violation; 1488 logic
cells, 12461 um^2 of cells in a 27176 um^2 core; 704.3 CPU-seconds (11.7 CPU-minutes) on one core,
wall 705.8 s (39 % of the sign-off's 30-minute time-out). Of it, detailed routing 463 s (its pin
access 166 s, four passes 58 to 81 s) and global routing 133 s (its pin access 119 s). The four
flow rows are met.

## Gate-level simulation

`make gatesim` (scripts/gatesim.py) runs every case of the logic bench (benches/logic_tb.sv, the
cases, arguments and parameter file of benches/logic.py, with its parser) and the reset test
(benches/logic_reset_tb.sv) in Icarus on the routed netlist `6_final.v`, with the kit's cell
models (`$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/verilog/primitives.v` and `sky130_fd_sc_hd.v`,
`-DFUNCTIONAL -DUNIT_DELAY=#1`: no timing checks, each register's output 1 ns after its clock)
in place of the RTL pll_ctrl. The routed netlist, not synthesis's 1_2_yosys.v: it is what the
layout holds, clock trees, hold buffers, tie cells and every resizing included. The script
copies the netlist under build/gatesim with its module renamed, and writes a wrapper named
pll_ctrl around it with no logic, which also exposes the sequencer's state (the bench reads it)
from the three state registers.

Run on the netlist of the `make flow` run above: **11 cases of 11 passed (79 checks, 0
failed), reset test 0 unknown output bits** (`build/gatesim/summary.txt`; 1.3 CPU-minutes).
On the present logic, `python3 scripts/gatesim.py` on the routed netlist of the flow bench in the
sign-off run of 6203ba5 (above): **14 cases of 14 passed (100 checks, 0 failed), reset test 0
unknown output bits**. The bench's reference rule (u_ref_trim, which gives the trim each trim
check expects) stays RTL beside the flat netlist (scripts/gatesim.py, BENCH_RTL). No
case fails at gate level, so there is no miss to explain. As a control, `python3 scripts/gatesim.py` on a
scratch copy of that netlist (not kept) whose first three nand2_1 cells were replaced by nor2_1
failed 42 checks in 10 of the 11 cases: the cases see the gates.

On the present logic and bench (2026-12-21): `python3 scripts/gatesim.py NETLIST OUT` on the routed
netlist of the flow bench in the sign-off run of 0f8d798 (1651 cells) first failed to compile:
the logic bench had come to read the restart pulse (u_ctrl.restart, in its hold_restart case),
which the wrapper did not expose; the wrapper now takes it from the restart register's output, as
it takes the state from the state registers' (scripts/gatesim.py; tests/test_gatesim.py). Then 20
cases, 1 failure: hold_restart_track, "div_hold fell 41.000 ns after the restart's edge", where
the check asked for exactly two reference periods (40 ns) from the restart's reference edge; at
gate level the hold register's output moves 1 ns (UNIT_DELAY) after its clock edge, so the check
now takes the fall on that edge or less than a quarter period after it, as check_release takes the
release edge (benches/logic_tb.sv). Rerun: **20 cases, failures 0, reset test 0 unknown output
bits** (258 CPU-seconds); the logic bench in RTL with the changed check (`signoff sim
signoff/metxpll.toml logic`): 20 cases, 0 failures; the planted logic fault
(tests/faults/logic_search_compare.patch) on a copy with the changed check: 78 failures.

What gatesim runs at gate level and what it does not: every case of the logic bench and the reset
test, each check as in RTL, except the few that read signals inside the RTL's modulator, which the
flat netlist has neither as an instance nor as nets. scripts/gatesim.py compiles the bench with
GATE_LEVEL defined (BENCH_DEFINES; flow/power_vcd.py too), which leaves out those probes (u_frac's
code_new and v10, the requantizer's code and its v, and gain_use, the DTC gain in use) and the
checks that need them: frac_pair's `<tag>_requant_mean` and `<tag>_requant_range` (three tags) and
`<tag>_gain_at_lock` of frac_cold, frac_cal_low, frac_cal_high and frac_cal_lsb. Each prints
`NOT_RUN name: reason` in its place, and the summary lists it, with its case and reason, and counts
it as not_run: neither passed nor failed. Every other check of those cases runs (frac_pair's
pairing of FB with DREF, the frac_cold cases' lock, band, moduli, gain read back through the
registers and cancellation). In RTL (`signoff sim`, no GATE_LEVEL) the bench is unchanged.

On the present logic and bench (2026-12-23): `make gatesim` on the routed netlist of the
`NUM_CORES=1 make flow` run in build/flow (abd9127's logic, 6075 cells): **35 cases, failures 0,
not_run 10, reset test 0 unknown output bits** (452 checks run and 10 not run of the RTL bench's
462; 560 CPU-seconds). The logic bench in RTL (`signoff sim signoff/metxpll.toml logic --corner
tt`) on a clean clone before the change and on one with it: failures 0, cases 35,
reset_unknown_outputs 0 both times, every case's log the same but for the line number of
`$finish`. `make logic-power` with the define in place of its former stub (three signals of that
name held at 0): the same VCD (but its date) and 2.834 mW.

## What was not run

- This configuration is of kind models: the sign-off does not extract, time, DRC or LVS the logic
  itself. Its rows take the flow's figures: the router's DRC and the antenna checker, not a
  KLayout or Magic DRC deck, and OpenSTA on the flow's layout with the kit's OpenRCX rules.
- The flow's `make drc` (KLayout deck on the GDS) and `make lvs` (which fails as installed) were
  not run.
- No timing at the typical corner, and none at the other kit corners between these two.
- Gate-level simulation is functional with unit delay; the timing is OpenSTA's.
- At gate level, the logic bench's checks that read signals inside the RTL's modulator (10 of
  its 462: frac_pair's requantizer checks, the frac_cold cases' gain at lock) are not run: the
  netlist is flat (Gate-level simulation, above).

## With the nearest-band step and the divider hold (the present logic)

The sequencer has grown by the nearest-band step (a 13-bit window count, the 14-bit sum and its
comparison), the HOLD state, the div_hold output and the lock detector's enable delay. The flow
bench, `signoff sim signoff/metxpll.toml flow` on one core, with the hold repair's margin at 0.1 ns
as before: setup slack 1.3559 ns (slow), hold slack 0.0322 ns (fast; slow 0.0561), no route or
antenna violation, 1665 logic cells, 13463 um^2 in a 29796 um^2 core, 685.3 CPU-seconds. The worst
hold path had moved to the removal check of the feedback counter's reset synchroniser onto the
counter's clears (u_fbcount.rst_fb_n to bin_fb[4], fast corner), which the repair had left at
0.104 ns after clock tree synthesis. With the margin at 0.2 ns (flow/config.mk): setup slack
1.3559 ns (slow; fast 2.1598), hold slack 0.1874 ns (fast; slow 0.7160), no route or antenna
violation, 1679 logic cells (14 more hold buffers), 13603 um^2 in the same core, 531.7
CPU-seconds. The logic bench's 20 cases on that run's routed netlist (`python3 scripts/gatesim.py
NETLIST OUT`, unit delay): failures 0, reset_unknown_outputs 0.
