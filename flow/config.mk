# flow/config.mk: the design configuration of pll_ctrl (the logic of metxpll) for the stock
# OpenROAD-flow-scripts in $FLOW_HOME, platform sky130hd. flow/run.sh passes it as DESIGN_CONFIG
# and puts every output under build/flow/ (WORK_HOME); nothing is written into $FLOW_HOME.
#
# Settings, and why
#   VERILOG_FILES   the seven SystemVerilog files of logic/, the same files the logic bench compiles
#                   (model/files.f), read by Yosys's built-in slang front end (SYNTH_HDL_FRONTEND =
#                   slang, which this flow supports): a complete SystemVerilog elaborator, so that
#                   synthesis reads the language the bench compiles, not a subset of it.
#   SDC_FILE        flow/pll_ctrl.sdc: clk_ref 50 MHz, fb_clk, the ports and the crossings.
#   CORNERS         the flow repairs timing at both Liberty corners at once, not at its default
#                   typical one: slow = ss_100C_1v60, fast = ff_n40C_1v95, the kit's corners that
#                   bound the specification's supply (1.8 V +-5 %: 1.71 to 1.89 V) and temperature
#                   (-40 to 85 C) on the safe side (lower supply and hotter at the slow end, higher
#                   supply and colder at the fast end). Synthesis maps with the platform's typical
#                   LIB_FILES, as the stock flow does.
#   HOLD_SLACK_MARGIN  0.2 ns: hold repair aims past zero, so that what the final timing
#                   (flow/sta.tcl) adds, the 5 % derate, its own extraction at each corner's RC
#                   and one corner loaded at a time, keeps hold slack above zero. 0.1 ns did that
#                   by 0.032 ns only, once the sequencer had its divider hold: the removal check
#                   of the feedback counter's reset synchroniser onto the counter's clears
#                   (u_fbcount.rst_fb_n to bin_fb and gray_fb, fast corner), which the repair had
#                   left at 0.104 ns after clock tree synthesis; 0.2 ns gives 0.187 ns there,
#                   with 14 more hold buffers (`signoff sim signoff/metxpll.toml flow`, both
#                   runs).
#   SETUP_SLACK_MARGIN 1.2 ns, for the same reason on the setup side: the final timing's 5 %
#                   derate takes 1.0 ns of a 20 ns path, so setup repair aims past it. At 0.2 ns
#                   the fractional block's fb_clk path u_frac.r1 to u_frac.code_pf ended at
#                   -0.1861 ns at the slow corner once the trim rule's constants grew the design
#                   (the `.ci/run` of a4f710d).
#   CORE_UTILIZATION 40 %, PLACE_DENSITY 0.6: a small block with room for the hold buffers and
#                   tap cells; routes without congestion.
#   ABC_AREA        area-oriented mapping: 50 MHz leaves ample setup slack, and fewer cells
#                   leave less to place and route.
#   FASTROUTE_TCL   flow/fastroute.tcl: the platform's routing layers, met1 given less of the
#                   global router's capacity (the reason is in that file).
#   NUM_CORES       set by the caller (flow/run.sh: 1 in the bench, which runs on one core).

export PROJECT_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)

export DESIGN_NAME     = pll_ctrl
export DESIGN_NICKNAME = pll_ctrl
export PLATFORM        = sky130hd

export VERILOG_FILES = $(addprefix $(PROJECT_ROOT)/logic/, \
    pll_ctrl_regs.sv pll_ctrl_fbcount.sv pll_ctrl_trim.sv pll_ctrl_seq.sv pll_ctrl_lockdet.sv \
    pll_ctrl_frac.sv \
    pll_ctrl.sv)
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(PROJECT_ROOT)/flow/pll_ctrl.sdc

KIT_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib

export HOLD_SLACK_MARGIN  = 0.2
export SETUP_SLACK_MARGIN = 1.2

export CORE_UTILIZATION = 40
export PLACE_DENSITY    = 0.60
export ABC_AREA         = 1
export FASTROUTE_TCL    = $(PROJECT_ROOT)/flow/fastroute.tcl
