# flow/power.tcl: the power of pll_ctrl, the logic of metxpll, on its routed layout, in lock at
# 50 MHz (make logic-power).
#
#   openroad -no_init -threads 1 -exit flow/power.tcl
#
# Environment (make logic-power sets them; each has this default):
#   POWER_RESULTS  the flow's results, build/flow/results/sky130hd/pll_ctrl/base (6_final.odb and
#                  6_final.spef, the routed design and the flow's own extraction of it)
#   POWER_VCD      the switching activity, build/flow/power/pll_ctrl_lock.vcd (flow/power_vcd.py:
#                  the logic bench's cold start on the routed netlist, a locked stretch)
#   POWER_SCOPE    the netlist's instance in the VCD, logic_tb/u_top/u_ctrl/u_gl
#   POWER_ACTIVITY when set, no VCD is read: set_power_activity -global -activity X instead (X
#                  transitions per clock_ref cycle on every net that no clock drives)
#   POWER_REPORT   where the figures go, build/flow/power/power.rpt
#
# What it does, and why
#   - reads the typical Liberty of the platform, sky130_fd_sc_hd__tt_025C_1v80 ($FLOW_HOME's
#     sky130hd platform: 25 C, 1.8 V, the corner of the analog blocks' tt power), the routed
#     6_final.odb, the project's SDC (flow/pll_ctrl.sdc: clk_ref and fb_clk at 50 MHz, 20 fF on
#     every output) and the flow's 6_final.spef; clocks propagated (the built tree);
#   - reads the VCD and reports how many pins it annotated (report_activity_annotation), or sets
#     the stated global activity;
#   - report_power: internal, switching and leakage power by group, and the total;
#   - writes "name = number" lines (power_total_mw, power_internal_mw, power_switching_mw,
#     power_leakage_mw, the activity's source) into POWER_REPORT, then the full report.

proc env_or { name default } {
  if { [info exists ::env($name)] && $::env($name) ne "" } { return $::env($name) }
  return $default
}
set root [file normalize [file dirname [info script]]/..]
set results [env_or POWER_RESULTS $root/build/flow/results/sky130hd/pll_ctrl/base]
set vcd     [env_or POWER_VCD $root/build/flow/power/pll_ctrl_lock.vcd]
set scope   [env_or POWER_SCOPE logic_tb/u_top/u_ctrl/u_gl]
set act     [env_or POWER_ACTIVITY ""]
set rpt     [env_or POWER_REPORT $root/build/flow/power/power.rpt]
set lib     $::env(FLOW_HOME)/platforms/sky130hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib

foreach f [list $lib $results/6_final.odb $results/6_final.spef] {
  if { ![file isfile $f] } { error "flow/power.tcl: missing $f (make flow writes the design)" }
}
read_liberty $lib
read_db $results/6_final.odb
read_sdc $root/flow/pll_ctrl.sdc
read_spef $results/6_final.spef
set_propagated_clock [all_clocks]

if { $act ne "" } {
  set_power_activity -global -activity $act
  set source "set_power_activity -global -activity $act"
} else {
  if { ![file isfile $vcd] } { error "flow/power.tcl: missing $vcd (flow/power_vcd.py writes it)" }
  read_vcd -scope $scope $vcd
  set source "read_vcd -scope $scope [file tail $vcd]"
}
sta::redirect_string_begin
report_activity_annotation
set annotation [sta::redirect_string_end]

# report_power's design line: group, internal, switching, leakage, total (W)
sta::redirect_string_begin
report_power -digits 6
set power [sta::redirect_string_end]
set total ""
foreach line [split $power "\n"] {
  if { [regexp {^\s*Total\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)} $line -> pi ps pl pt] } {
    set total [list $pi $ps $pl $pt]
  }
}
if { $total eq "" } { error "flow/power.tcl: no Total line in report_power" }
lassign $total pi ps pl pt

file mkdir [file dirname $rpt]
set f [open $rpt w]
puts $f "# pll_ctrl, routed (6_final.odb, 6_final.spef), [file tail $lib], clocks propagated"
puts $f "# activity: $source"
puts $f [format "power_total_mw = %.5f" [expr {$pt * 1e3}]]
puts $f [format "power_internal_mw = %.5f" [expr {$pi * 1e3}]]
puts $f [format "power_switching_mw = %.5f" [expr {$ps * 1e3}]]
puts $f [format "power_leakage_mw = %.7f" [expr {$pl * 1e3}]]
puts $f "# ---- report_activity_annotation"
puts $f $annotation
puts $f "# ---- report_power"
puts $f $power
close $f
puts $power
puts $annotation
puts [format "flow/power.tcl: total %.4f mW (internal %.4f, switching %.4f, leakage %.6f), %s; report %s" \
        [expr {$pt * 1e3}] [expr {$pi * 1e3}] [expr {$ps * 1e3}] [expr {$pl * 1e3}] $source $rpt]
