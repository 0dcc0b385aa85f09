current_design dr_calctl

set period 100.0
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.25 [get_clocks clk]
set_clock_uncertainty -hold 0.10 [get_clocks clk]

set_timing_derate -early 0.95
set_timing_derate -late 1.05

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X [all_inputs]
set_load 0.010 [all_outputs]
set_load 0.030 [get_ports sdo]

# sclk sdi csb trig and rst_n are asynchronous to clk and enter only synchronisers:
# a bound from the pin, with no hold check
set async_in [get_ports {sclk sdi csb trig rst_n}]
set_max_delay 10.0 -ignore_clock_latency -from $async_in
set_false_path -hold -from $async_in

# the outputs drive level shifters, slow analog switches and a slow read-back
set_output_delay -clock clk -max 20.0 [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]
