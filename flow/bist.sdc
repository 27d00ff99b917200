current_design bist

# CLOCK
create_clock -name clk -period 10.0 [get_ports clk]
set_clock_uncertainty 0.1 [get_clocks clk]

# MACRO PORTS
# Q is valid within the macro's 4 ns read access after the capturing rise,
# and A, D and WRITE are given 2 ns of setup ahead of the rise.
set inputs [get_ports {q_hi q_lo qb_hi qb_lo}]
set outputs [all_outputs]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X $inputs
set_load 0.02 $outputs
set_input_delay -clock clk -max 4.0 $inputs
set_input_delay -clock clk -min 0.5 $inputs
set_output_delay -clock clk -max 2.0 $outputs
set_output_delay -clock clk -min 0.0 $outputs

# RESET
# rst_n must rise away from both CLK edges, so it is timed from 2 ns to 3 ns
# after the rise.
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [get_ports rst_n]
set_input_delay -clock clk -max 3.0 [get_ports rst_n]
set_input_delay -clock clk -min 2.0 [get_ports rst_n]

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05
