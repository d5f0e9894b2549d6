current_design cal_sar

# 50 MHz calibration clock from the chip
create_clock -name clk -period 20.0 [get_ports clk]
set_clock_uncertainty 0.2 [get_clocks clk]
set_clock_transition 0.2 [get_clocks clk]

# comparator outputs and the request are asynchronous and go through two-flop synchronisers
set_input_delay 4.0 -clock clk [get_ports {cmp_a cmp_b cal_req rst_n}]
set_output_delay 4.0 -clock clk [all_outputs]
set_load 0.01 [all_outputs]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 [all_inputs]
