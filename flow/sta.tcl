# flow/sta.tcl: the final timing of pll_ctrl on its routed layout, at one Liberty corner.
#
# flow/run.sh runs it in openroad through the flow's `make run`, once with STA_CORNER=slow and
# once with STA_CORNER=fast, each in its own session, so that one corner's Liberty is loaded at
# a time (with several corners in one session, a clock's latency can mix them). The flow's
# variables (RESULTS_DIR, REPORTS_DIR, SLOW_LIB_FILES, FAST_LIB_FILES, PROJECT_ROOT) come from
# flow/config.mk through that make.
#
# What it does, and why
#   - reads the routed 6_final.odb and the corner's Liberty (slow: ss_100C_1v60, fast:
#     ff_n40C_1v95, as the flow repaired them) and the project's SDC, flow/pll_ctrl.sdc;
#   - clocks propagated (the built tree);
#   - extracts the routed wires afresh with the kit's OpenRCX rules, maximum RC at the slow
#     corner and minimum RC at the fast one (the flow's own 6_final.spef is one nominal set);
#   - derates every delay by 5 %, early 0.95 and late 1.05, cells and nets, clock and data
#     paths, as the specification asks;
#   - checks that the figures mean something: check_setup clean (no unclocked register, no
#     unconstrained endpoint, no input or output without a delay, no loop), and each bit of
#     the feedback counter's synchroniser a register chain: sync1 fed by one fb_clk register
#     alone (no logic that could mix Gray bits), sync2 fed by its own sync1 alone;
#   - writes REPORTS_DIR/7_sta_CORNER.rpt: "name = number" lines (setup_slack_ns, hold_slack_ns,
#     the checks, cells and area), then the worst paths for the record.
# Setup slack covers every late check (setup, recovery, the crossing's maximum delay, outputs);
# hold slack every early one (hold, removal, outputs). An empty timing graph is an error, never
# an infinite slack.

set corner $::env(STA_CORNER)
set kit_rcx $::env(PDK_ROOT)/sky130A/libs.tech/openlane
switch -- $corner {
  slow { set libs $::env(SLOW_LIB_FILES); set rcx $kit_rcx/rules.openrcx.sky130A.max.calibre }
  fast { set libs $::env(FAST_LIB_FILES); set rcx $kit_rcx/rules.openrcx.sky130A.min.calibre }
  default { error "STA_CORNER must be slow or fast, not '$corner'" }
}
set rpt $::env(REPORTS_DIR)/7_sta_$corner.rpt
file delete -force $rpt

foreach lib $libs { read_liberty $lib }
read_db $::env(RESULTS_DIR)/6_final.odb
read_sdc $::env(PROJECT_ROOT)/flow/pll_ctrl.sdc
set_propagated_clock [all_clocks]

define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $rcx

set_timing_derate -early 0.95
set_timing_derate -late 1.05

# ---- checks behind the figures
sta::redirect_string_begin
check_setup -verbose
set setup_findings [string trim [sta::redirect_string_end]]
set n_setup_findings [expr {$setup_findings eq "" ? 0 : [llength [split $setup_findings "\n"]]}]

proc d_startpoints { cell } {
  set d [get_pins -of_objects $cell -filter "direction==input && name==D"]
  return [get_fanin -to $d -startpoints_only -only_cells -flat]
}
set fb_regs [lmap c [all_registers -clock fb_clk -cells] { get_full_name $c }]
set sync_bits 0
set sync_bad 0
foreach s1 [get_cells u_fbcount.sync1*] {
  incr sync_bits
  set name1 [get_full_name $s1]
  set src1 [d_startpoints $s1]
  set s2 [get_cells [string map {sync1 sync2} $name1]]
  set src2 [d_startpoints $s2]
  if { [llength $src1] != 1 || [lsearch -exact $fb_regs [get_full_name [lindex $src1 0]]] < 0
       || [llength $src2] != 1 || [get_full_name [lindex $src2 0]] ne $name1 } {
    incr sync_bad
    puts "synchroniser bit $name1: fed by [lmap x $src1 {get_full_name $x}],\
          its sync2 by [lmap x $src2 {get_full_name $x}]"
  }
}
if { [llength [get_cells u_fbcount.sync2*]] != $sync_bits } { incr sync_bad }

# ---- figures
set setup [sta::worst_slack -max]
set hold  [sta::worst_slack -min]
if { abs($setup) > 1e6 || abs($hold) > 1e6 } {
  error "no timing path found at the $corner corner (setup $setup, hold $hold)"
}

set cells 0
set cell_area 0.0
set taps 0
set dbu [[ord::get_db_block] getDbUnitsPerMicron]
foreach inst [[ord::get_db_block] getInsts] {
  set m [$inst getMaster]
  switch -- [$m getType] {
    CORE {
      incr cells
      set cell_area [expr {$cell_area + double([$m getWidth]) * [$m getHeight] / $dbu / $dbu}]
    }
    CORE_WELLTAP { incr taps }
  }
}
set core [[ord::get_db_block] getCoreArea]
set core_area [expr {double([$core dx]) * [$core dy] / $dbu / $dbu}]

set f [open $rpt w]
puts $f "# pll_ctrl, routed (6_final.odb), $corner corner: [join $libs { }]"
puts $f "# RC: [file tail $rcx]; derate early 0.95, late 1.05; clocks propagated"
puts $f "corner = $corner"
puts $f [format "setup_slack_ns = %.4f" $setup]
puts $f [format "hold_slack_ns = %.4f" $hold]
puts $f "check_setup_findings = $n_setup_findings"
puts $f "synchroniser_bits = $sync_bits"
puts $f "synchroniser_bad = $sync_bad"
puts $f "cells = $cells"
puts $f "tap_cells = $taps"
puts $f [format "cell_area_um2 = %.1f" $cell_area]
puts $f [format "core_area_um2 = %.1f" $core_area]
if { $setup_findings ne "" } { puts $f "# check_setup:\n$setup_findings" }
puts $f "# ---- worst paths (for the record; the figures above are the lines that count)"
close $f

report_checks -path_delay max -group_path_count 3 -fields {slew cap} -digits 3 >> $rpt
report_checks -path_delay min -group_path_count 3 -fields {slew cap} -digits 3 >> $rpt
report_checks -to [get_pins u_fbcount.sync1*/D] -digits 3 >> $rpt
puts "flow/sta.tcl: $corner corner: setup [format %.4f $setup] ns, hold [format %.4f $hold] ns,\
      report $rpt"
