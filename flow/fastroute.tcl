# flow/fastroute.tcl: the global router's layers for pll_ctrl (FASTROUTE_TCL in flow/config.mk).
#
# The platform's own settings (its fastroute.tcl: every layer's capacity cut by 20 %, clocks on
# met3 and up), then met1's capacity cut by 60 %: met1 also carries the cells' rails and is
# where their li1 pins are reached, and with the platform's 20 % the detailed router began with
# some 450 violations, most of them met1 shorts, and needed five passes of about 75 s each on one
# core. With 60 % the horizontal wires move up to met3 and it finishes in three passes, in half
# the time, with no violation (tried on this block's placed and clock-tree-built design).
source $::env(PLATFORM_DIR)/fastroute.tcl
set_global_routing_layer_adjustment met1 0.6
