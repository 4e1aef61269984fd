# flow/pll_ctrl.sdc: timing constraints of pll_ctrl, the logic of metxpll (read by the OpenROAD
# flow at every step, flow/config.mk, and by the final timing, flow/sta.tcl).
#
# Clocks
#   clk_ref  the 50 MHz reference (20 ns): the clock of everything but the feedback counter's
#            first stage and the modulator (pll_ctrl_frac). Some registers take its falling edge:
#            the launch of the modulator's inputs, dtc, and EARLY's sample (pll_ctrl_frac).
#   fb_clk   pll_div's FB from pll_core, its own clock: its real waveform in lock, a period of
#            20 ns (N.F oscillator periods of N.F x 50 MHz) and high for one oscillator period,
#            about 1 ns (0.91..1.25 ns at 1.1..0.8 GHz: the waveform's 1 ns). The modulator's
#            modulus (p) and the DTC code leave its rising edge once a cycle, so its paths (the
#            accumulators, the code's multiplier) are timed at that period. A band search, a hold
#            band that can't lock or a failed calibration leave FB wherever the band and VCTRL put
#            it, up to some 184 MHz (the fastest band at the fast corner, 2943 MHz at 1.5 V,
#            pll_vco header, schematic, divided by 16): there the feedback counter (a 6-bit
#            counter with its Gray register, a few gates deep) still counts, but the modulator's
#            paths are not timed for it; it serves the search as the mean modulus only when the
#            trial band is near the target (a band far too fast is refused however it counts,
#            pll_ctrl_seq), and the lock, where FB is back at 20 ns.
#   Uncertainty 0.2 ns for setup and 0.05 ns for hold: the reference's and the divider's jitter
#   (tens of ps) with margin.
#
# Ports: every data input but early comes from, and every output but p goes to, logic clocked by
#   clk_ref (the register port from the chip's host; band, en, pre, pstep, div_hold, trim_n and
#   dtc to pll_core, whose switches, preset step and DTC code change only on reference edges; status
#   to the host). pstep, an output like the others, takes the same output delay and load.
#   dtc leaves clk_ref's falling edge, so its output delay leaves it half a period less: 6 ns to
#   settle before the rising edge that goes through pll_dtc.
#   p (the modulus to P4..P0) leaves the modulator's register on fb_clk: pll_div's P register
#   takes it 0.62 to 1.12 oscillator periods before the next FB rise (pll_div's header, the
#   divtiming bench), at least (14 - 1.12) periods = 11.7 ns after fb_clk's rise at M = 14 and
#   1.1 GHz; the constraint stays the tighter one of the earlier count-4 read: p settles within
#   3.0 ns of fb_clk's rise (output delay 17 ns of its 20), and may change at once after it (min 0).
#   early (pll_dtc's EARLY) is sampled on clk_ref's falling edge: it is stable from DREF +
#   clk-to-q (DREF 0.2..5 ns after REF, a kit flip-flop's 0.5 ns) to the next DREF, so its input
#   delay is 5.5 ns at most and 0.2 ns at least after clk_ref's rise (4.5 ns to the falling edge).
#   Input and output delay 4 ns (20 % of the period) at most outside the block, 0 at least (no
#   credit for the outside's clock-to-output, so that inputs get hold repair).
#   Driving cell sky130_fd_sc_hd__buf_4 at every input, clocks too; load 20 fF at every output
#   (a few analog switch gates of pll_core or a host register, and the wire to them).
#   rst_n is asserted asynchronously, and released in step with clk_ref by the chip's reset
#   synchroniser: it has the inputs' delays, so the clk_ref registers get recovery and removal
#   checks.
#
# Crossings: the clocks are asynchronous until lock, and exactly four kinds of path join them;
# each has its exception below, and every other path between them would be timed as synchronous
# (none exists).
set ref_period 20.0
set fb_period  20.0
set fb_high    1.0
set io_max     [expr {0.2 * $ref_period}]

create_clock -name clk_ref -period $ref_period [get_ports clk_ref]
create_clock -name fb_clk  -period $fb_period  -waveform [list 0 $fb_high] [get_ports fb_clk]
set_clock_uncertainty -setup 0.2  [all_clocks]
set_clock_uncertainty -hold  0.05 [all_clocks]

set data_inputs [get_ports {rst_n cfg_addr* cfg_wdata* cfg_we}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X [all_inputs]
set_input_delay  -clock clk_ref -max $io_max $data_inputs
set_input_delay  -clock clk_ref -min 0.0     $data_inputs
set_input_delay  -clock clk_ref -max 5.5     [get_ports early]
set_input_delay  -clock clk_ref -min 0.2     [get_ports early]
set ref_outputs [get_ports {cfg_rdata* band* trim_n* en pre pstep div_hold locked lock_lost cal_fail mode* dtc*}]
set_output_delay -clock clk_ref -max $io_max $ref_outputs
set_output_delay -clock clk_ref -min 0.0     $ref_outputs
# (p's five bits by name: a pattern p* would take pre and pstep too)
set fb_outputs [get_ports {p[0] p[1] p[2] p[3] p[4]}]
set_output_delay -clock fb_clk  -max [expr {$fb_period - 3.0}] $fb_outputs
set_output_delay -clock fb_clk  -min 0.0     $fb_outputs
set_load 0.020 [all_outputs]

# Crossing 1, fb_clk to clk_ref: the Gray register of the feedback counter into the first
# synchroniser flops sync1 (pll_ctrl_fbcount). A Gray code changes one bit an edge, so a sample
# is off by at most one count as long as the bits arrive within one fb_clk period of each
# other: the bound is a datapath-only maximum delay of half the fastest fb_clk period (5.4 ns in a
# search, above; 2.5 ns),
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

# Crossing 3, clk_ref to fb_clk: the modulator's inputs (N's p, F, the spread offset, the DTC gain
# and the mode bits), launched from one register on clk_ref's falling edge that changes every
# second reference cycle, into the fb_clk domain's sample register s1 and its word w, which takes
# s1 only when the launched word still equals it at the next FB edge (pll_ctrl_frac). In lock FB
# rises 0.2..5 ns after clk_ref's rise, so 10.2..15 ns after the launch: a datapath-only maximum
# delay of 8 ns keeps the word settled at every FB edge of the lock with room for the skew; no hold
# check (a sample that catches the word changing, asynchronous before lock or early in lock, is
# dropped by the two-sample rule, and the word then stands for two reference cycles).
set_max_delay 8.0 -ignore_clock_latency -from [get_clocks clk_ref] -to [get_clocks fb_clk]
set_false_path -hold -from [get_clocks clk_ref] -to [get_clocks fb_clk]

# Crossing 4, fb_clk to clk_ref: the DTC code, the sign of e and its |e| >= 1/4 flag, registered on
# FB's rise, into dtc and its two companions on clk_ref's falling edge (pll_ctrl_frac), used only
# with the loop released in the fractional mode (pre low), when FB rises 0.2..5 ns after clk_ref
# does: 5..9.8 ns before that falling edge. A datapath-only maximum delay of 4 ns (the code's
# register to the three flops' D, through dtc's mode multiplexer) leaves 1 ns of that; no hold
# check (the falling edge comes 10.2 ns and more before the next FB rise in lock).
set frac_capture [get_pins {u_frac.dtc*/D u_frac.sgn_q*/D u_frac.big_q*/D}]
set_max_delay 4.0 -ignore_clock_latency -from [get_clocks fb_clk] -to $frac_capture
set_false_path -hold -from [get_clocks fb_clk] -to $frac_capture
