# ==============================================================================
# constraint.sdc                       mode decoder against a virtual clock
# ==============================================================================

current_design sapdet_mode

# ------------------------------------------------------------------------------
# Virtual clock
# ------------------------------------------------------------------------------
# The decoder has no clock. Its pins are static but are set by registers in
# the chip's logic, so the decode is timed within one 10 ns cycle of a virtual
# clock, the 100 MHz at which the logic of the disturbance bench toggles.

set clk_period 10.0
create_clock -name vclk -period $clk_period
set_clock_uncertainty -setup 0.2 [get_clocks vclk]
set_clock_uncertainty -hold  0.05 [get_clocks vclk]

# ------------------------------------------------------------------------------
# Inputs
# ------------------------------------------------------------------------------
# 40% of the cycle for the source register and the wire across the chip

set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_input_delay -clock vclk -max [expr {0.4 * $clk_period}] [all_inputs]
set_input_delay -clock vclk -min 0.0 [all_inputs]

# ------------------------------------------------------------------------------
# Outputs
# ------------------------------------------------------------------------------
# 20% of the cycle is kept at the outputs. Loads are the testmux switch gates
# at about 3 fF per um of width plus 10 fF of wire, and sel_tap and sel_tap_b
# also drive the wide tin gate.

set_output_delay -clock vclk -max [expr {0.2 * $clk_period}] [all_outputs]
set_output_delay -clock vclk -min 0.0 [all_outputs]

set_load 0.135 [get_ports sel_tap]
set_load 0.075 [get_ports sel_tap_b]
set_load 0.016 [get_ports {sel_det sel_det_b}]
set_load 0.013 [get_ports {sel_rep sel_rep_b}]

# ------------------------------------------------------------------------------
# Derate
# ------------------------------------------------------------------------------

set_timing_derate -early 0.95
set_timing_derate -late  1.05
