#!/usr/bin/env bash
# flow/run.sh: the OpenROAD flow of pll_ctrl, the logic of metxpll, from its SystemVerilog to a
# routed, timed layout on sky130hd. `make flow` and the flow bench (benches/flow.py) run it.
#
#   flow/run.sh [WORK]     WORK defaults to build/flow (emptied first: every run starts from
#                          the RTL); NUM_CORES (default 2) is the flow's thread count
#
# Steps
#   1. The stock OpenROAD-flow-scripts in $FLOW_HOME, target finish (synthesis to the routed
#      6_final.odb, 6_final.v, 6_final.spef and 6_final.gds), with flow/config.mk; WORK_HOME is
#      WORK, so results, logs and reports land there, never in $FLOW_HOME.
#   2. flow/sta.tcl on the routed design, once for each corner (slow, then fast), each in its own
#      openroad session, so that only one corner's Liberty is loaded: worst setup and hold
#      slack with a 5 % derate, in WORK/reports/.../7_sta_CORNER.rpt.
# The route DRC report (5_route_drc.rpt) and the antenna report (drt_antennas.log) are the
# flow's own, written by its detailed-route step.
set -euo pipefail

root="$(cd "$(dirname "$0")/.." && pwd)"
work="$(realpath -m "${1:-$root/build/flow}")"
cores="${NUM_CORES:-2}"
: "${FLOW_HOME:?FLOW_HOME is not set (the OpenROAD-flow-scripts flow directory)}"
: "${PDK_ROOT:?PDK_ROOT is not set (the folder that holds sky130A)}"

case "$work" in "$FLOW_HOME"*) echo "flow/run.sh: WORK may not lie in \$FLOW_HOME" >&2; exit 2;; esac
rm -rf "$work"
mkdir -p "$work"

orfs=(make -C "$FLOW_HOME" --no-print-directory DESIGN_CONFIG="$root/flow/config.mk"
      WORK_HOME="$work" NUM_CORES="$cores")

"${orfs[@]}" finish
for corner in slow fast; do
  STA_CORNER="$corner" "${orfs[@]}" run RUN_SCRIPT="$root/flow/sta.tcl" \
    RUN_LOG_NAME_STEM="7_sta_$corner"
done
echo "flow/run.sh: done; reports in $work/reports/sky130hd/pll_ctrl/base"
