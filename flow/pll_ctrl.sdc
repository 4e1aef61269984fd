# flow/pll_ctrl.sdc: timing constraints of pll_ctrl, the logic of metxpll (read by the OpenROAD
# flow at every step, flow/config.mk, and by the final timing, flow/sta.tcl).
#
# Clocks
#   clk_ref  the 50 MHz reference (20 ns): the clock of everything but the feedback counter.
#   fb_clk   the divided oscillator clock from pll_core, its own clock, asynchronous to clk_ref
#            until lock. In lock it runs at N x 50 MHz / N = 50 MHz, but a band search, a hold band
#            that can't lock or a failed calibration leave it wherever the band and VCTRL put it:
#            the fastest band at the fast corner reaches 2943 MHz at 1.5 V (pll_vco header,
#            schematic), 184 MHz divided by the smallest N, 16 (pll_ctrl_fbcount header: about
#            170 MHz during a search). 5 ns (200 MHz) bounds that with room; extracted rings run
#            slower than their schematics. Its domain is a 6-bit counter with its Gray register
#            and a reset synchroniser, so the short period costs nothing.
#   Uncertainty 0.2 ns for setup and 0.05 ns for hold: the reference's and the divider's jitter
#   (tens of ps) with margin.
#
# Ports: every data input comes from, and every output goes to, logic clocked by clk_ref
#   (the register port from the chip's host; band, p, en, pre, pstep, div_hold and trim_n to
#   pll_core, whose switches, preset step and divider settings change only on reference edges
#   between search steps or at the release; status to the host). pstep, an output like the
#   others, takes the same output delay and load through [all_outputs].
#   Input and output delay 4 ns (20 % of the period) at most outside the block, 0 at least (no
#   credit for the outside's clock-to-output, so that inputs get hold repair).
#   Driving cell sky130_fd_sc_hd__buf_4 at every input, clocks too; load 20 fF at every output
#   (a few analog switch gates of pll_core or a host register, and the wire to them).
#   rst_n is asserted asynchronously, and released in step with clk_ref by the chip's reset
#   synchroniser: it has the inputs' delays, so the clk_ref registers get recovery and removal
#   checks.
#
# Crossings: the clocks are asynchronous, and exactly two kinds of path join them; each has its
# exception below, and every other path between them would be timed as synchronous (none exists).
set ref_period 20.0
set fb_period  5.0
set io_max     [expr {0.2 * $ref_period}]

create_clock -name clk_ref -period $ref_period [get_ports clk_ref]
create_clock -name fb_clk  -period $fb_period  [get_ports fb_clk]
set_clock_uncertainty -setup 0.2  [all_clocks]
set_clock_uncertainty -hold  0.05 [all_clocks]

set data_inputs [get_ports {rst_n cfg_addr* cfg_wdata* cfg_we}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X [all_inputs]
set_input_delay  -clock clk_ref -max $io_max $data_inputs
set_input_delay  -clock clk_ref -min 0.0     $data_inputs
set_output_delay -clock clk_ref -max $io_max [all_outputs]
set_output_delay -clock clk_ref -min 0.0     [all_outputs]
set_load 0.020 [all_outputs]

# Crossing 1, fb_clk to clk_ref: the Gray register of the feedback counter into the first
# synchroniser flops sync1 (pll_ctrl_fbcount). A Gray code changes one bit an edge, so a sample
# is off by at most one count as long as the bits arrive within one fb_clk period of each
# other: the bound is a datapath-only maximum delay of half the fastest fb_clk period (2.5 ns),
# which keeps their skew well under the period; no hold check (the clocks have no phase
# relation). sync1 to sync2 is a clk_ref path, timed as usual: the whole of clk_ref's period is
# left for the first flop to resolve.
set_max_delay 2.5 -ignore_clock_latency -from [get_clocks fb_clk] \
    -to [get_pins u_fbcount.sync1*/D]
set_false_path -hold -from [get_clocks fb_clk] -to [get_pins u_fbcount.sync1*/D]

# Crossing 2, clk_ref to fb_clk: rst_n into the fb_clk domain's reset synchroniser
# (pll_ctrl_fbcount, two flops with asynchronous clear). Its assertion is asynchronous by
# design and its release reaches the counter only through the two flops, so the clear pins of
# those two flops have no recovery or removal check to meet against fb_clk.
set_false_path -from [get_ports rst_n] -to [get_clocks fb_clk]
