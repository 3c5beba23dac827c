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
# The macro latches its inputs at the rising edge and needs them from 1.0 ns before it to 0.3 ns
# after it. Its read word is valid 5 ns after the edge at worst and moves no earlier than 1 ns after it.
set macro_inputs [get_ports {mem_cs mem_we mem_addr* mem_din*}]
set_output_delay -clock clk -max 1.0 $macro_inputs
set_output_delay -clock clk -min -0.3 $macro_inputs
set_input_delay -clock clk -max 5.0 [get_ports mem_dout*]
set_input_delay -clock clk -min 1.0 [get_ports mem_dout*]

# DRIVE AND LOAD
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs -no_clocks]
set_load 0.010 [all_outputs]

set_timing_derate -early 0.95
set_timing_derate -late 1.05
