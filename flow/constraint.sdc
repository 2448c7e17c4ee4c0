# Decimator constraints

current_design sinc3_decimator

# Clock at 1 MHz
create_clock -name clk -period 1000 [get_ports clk]
set_clock_uncertainty 0.2 [get_clocks clk]

# Derate cells and nets by 5%
set_timing_derate -early -cell_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -net_delay 1.05

# Drive and load the ports
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [get_ports {rst_n bs}]
set_load 0.01 [all_outputs]

# Budget the ports from the mean clock arrival
source $::env(CLOCK_ARRIVAL_TCL)
set outside [at_mean_arrival clk]

# BS moves up to 50 ns after CLK rises and is captured on the falling edge.
set_input_delay {*}$outside -max 50 [get_ports bs]
set_input_delay {*}$outside -min 0 [get_ports bs]

# Reset and outputs belong to the rising-edge logic around the block
set_input_delay {*}$outside -max 200 [get_ports rst_n]
set_input_delay {*}$outside -min 0 [get_ports rst_n]
set_output_delay {*}$outside -max 200 [all_outputs]
set_output_delay {*}$outside -min 0 [all_outputs]
