current_design melca_logic

# CLOCK
set clk_period 100.0
create_clock -name clk -period $clk_period [get_ports {in[0]}]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# PORTS
set data_inputs [get_ports {in[2] in[3] in[4]}]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]
set_input_delay -clock clk -max 20.0 $data_inputs
set_input_delay -clock clk -min 0.5 $data_inputs
set_output_delay -clock clk -max 20.0 [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]

# The reset is released through the synchronizer, so its input keeps a
# bound but no hold check.
set_max_delay $clk_period -ignore_clock_latency -from [get_ports {in[1]}]
set_false_path -hold -from [get_ports {in[1]}]

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05
