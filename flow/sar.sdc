current_design sar

# 500 kHz, the SAR works on the falling edge
create_clock -name clk -period 2000 [get_ports clk]
set_clock_uncertainty 0.25 [get_clocks clk]
set_clock_transition 5 [get_clocks clk]

# cmp is valid 50 ns after the rising edge, and sel must reach the array
# within 200 ns of the falling edge, ahead of ph2
set_input_delay 50 -clock clk [get_ports cmp]
set_input_delay 200 -clock clk [get_ports {start rst_n}]
set_output_delay 800 -clock clk [all_outputs]
set_load 0.05 [all_outputs]
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_2 [all_inputs]

set_timing_derate -early 0.95
set_timing_derate -late 1.05
