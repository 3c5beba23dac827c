set clk_period 10.0
create_clock -name clk -period $clk_period [get_ports clk]

# CONTROL PORTS
# start and rst_n come from registers on the same clock, and the results go back to them.
set control_inputs [get_ports {start rst_n}]
set results [get_ports {busy done fail fail_addr* fail_background fail_element* fail_bits*}]
set_input_delay -clock clk -max 2.0 $control_inputs
set_input_delay -clock clk -min 0.0 $control_inputs
set_output_delay -clock clk -max 2.0 $results
set_output_delay -clock clk -min 0.0 $results

# MACRO PORTS
# ORFS reads a copy of this file from its results folder, so the generated part is found by a path
# that config.mk and lazel/flow.py set, not beside this file.
source $::env(LAZEL_MACRO_SDC)

# DRIVE AND LOAD
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs -no_clocks]
set_load 0.010 [all_outputs]

set_timing_derate -early 0.95
set_timing_derate -late 1.05
