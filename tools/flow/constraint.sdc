current_design tp_sequencer

set period 1000.0
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# ports
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 [all_inputs]
set_load 0.01 [all_outputs]

set controls [get_ports {rst_n challenge[*] enrol}]
set_input_delay -max [expr {0.2 * $period}] -clock clk $controls
set_input_delay -min 0.0 -clock clk $controls

# q is sampled a period after latch_clk rises, and the latch is given half of it to decide
set_input_delay -max [expr {0.5 * $period}] -clock clk [get_ports q]
set_input_delay -min 0.0 -clock clk [get_ports q]

set_output_delay -max [expr {0.2 * $period}] -clock clk [all_outputs]
set_output_delay -min 0.0 -clock clk [all_outputs]

# wake is asynchronous and enters a two-flop synchroniser, so its delay is only bounded and hold is not checked
set_input_delay 0.0 -clock clk [get_ports wake]
set_max_delay -ignore_clock_latency [expr {0.1 * $period}] -from [get_ports wake]
set_false_path -hold -from [get_ports wake]
