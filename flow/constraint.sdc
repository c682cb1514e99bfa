current_design sequencer

# CLOCK
set clock_period 100.0
create_clock -name clk -period $clock_period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# PORTS
# Inputs arrive and outputs are taken a fifth of the period from the edge.
set io_delay [expr {$clock_period * 0.2}]
set inputs [get_ports {rst_n start}]
set outputs [all_outputs]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X $inputs
set_load 0.02 $outputs
set_input_delay -max $io_delay -clock clk $inputs
set_input_delay -min 0.0 -clock clk $inputs
set_output_delay -max $io_delay -clock clk $outputs
set_output_delay -min 0.0 -clock clk $outputs

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05
