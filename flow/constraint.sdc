current_design counter

# CLOCK
create_clock -name clk -period 10.0 [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# DERATES
set_timing_derate -early 0.95 -cell_delay -net_delay
set_timing_derate -late 1.05 -cell_delay -net_delay

# PORTS
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 [all_inputs]
set_load 0.01 [all_outputs]

# DEC comes from the latch, which is clocked by the same column clock and resolves within 4 ns of the rising edge.
set_input_delay -clock clk -max 4.0 [get_ports dec]
set_input_delay -clock clk -min 0.2 [get_ports dec]

# Row logic
set row_inputs [get_ports {rst_n load clear up preset[*]}]
set_input_delay -clock clk -max 3.0 $row_inputs
set_input_delay -clock clk -min 0.1 $row_inputs

# Column readout
set_output_delay -clock clk -max 2.0 [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]
