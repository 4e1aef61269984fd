# flow/fastroute.tcl: the global router's layers for pll_ctrl (FASTROUTE_TCL in flow/config.mk).
#
# The platform's own settings (its fastroute.tcl: every layer's capacity cut by 20 %, clocks on
# met3 and up), then met1's capacity cut by 60 %: met1 also carries the cells' rails and is
# where their li1 pins are reached, and with the platform's 20 % the detailed router began with
# some 450 violations, most of them met1 shorts, and took 5 min 14 s on one core (four passes of
# about 75 s and a short fifth). With 60 % more horizontal wire moves up to met3, and on the same
# placement it took 2 min 36 s (four shorter passes), with no violation left (docs/flow.md).
source $::env(PLATFORM_DIR)/fastroute.tcl
set_global_routing_layer_adjustment met1 0.6
