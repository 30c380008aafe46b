# ============================================================================
# constraint.sdc    phi2 at 5 MHz for the control logic
# ============================================================================
current_design control

set period 200.0
create_clock -name phi2 -period $period [get_ports phi2]
set_clock_uncertainty 0.2 [get_clocks phi2]

# ----------------------------------------------------------------------------
# Inputs
# ----------------------------------------------------------------------------
# sel, trim and rst_n settle at least 40 ns before the rising edge of phi2
# that loads them, and never change within 20 ns after it.
set inputs [get_ports {sel* trim* rst_n}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X $inputs
set_input_delay -clock phi2 -max [expr {$period - 40.0}] $inputs
set_input_delay -clock phi2 -min 20.0 $inputs
set_input_transition 0.5 [get_ports phi2]

# ----------------------------------------------------------------------------
# Outputs
# ----------------------------------------------------------------------------
# The enables and the code must settle within 5 ns of the rising edge,
# early in the hold that the new code trims.
set outputs [all_outputs]
set_load 0.05 $outputs
set_output_delay -clock phi2 -max [expr {$period - 5.0}] $outputs
set_output_delay -clock phi2 -min 0.0 $outputs

# ----------------------------------------------------------------------------
# Derate
# ----------------------------------------------------------------------------
set_timing_derate -early -cell_delay 0.95
set_timing_derate -early -net_delay  0.95
set_timing_derate -late  -cell_delay 1.05
set_timing_derate -late  -net_delay  1.05
