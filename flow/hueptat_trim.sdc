# CLOCK
create_clock -name clk -period 20.0 [get_ports clk]
set_clock_uncertainty -setup 0.25 [get_clocks clk]
set_clock_uncertainty -hold 0.10 [get_clocks clk]

# DERATES
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# PORTS
# The MCU's registers drive the words, the mode, enable and the reset release from the same clock.
set words [get_ports {code[*] gain[*] offset[*] one_point enable rst_n}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_input_delay -clock clk -max 4.0 $words
set_input_delay -clock clk -min 1.0 $words
set_load 0.01 [all_outputs]
set_output_delay -clock clk -max 4.0 [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]

# ASYNCHRONOUS INPUT
# ok comes from the analog start-up with no clock. The input delay only marks the port
# as constrained, and the bound of one period below replaces its setup check.
set_input_delay -clock clk 0.0 [get_ports ok]
set_max_delay 20.0 -ignore_clock_latency -from [get_ports ok]
set_false_path -hold -from [get_ports ok]

# OUTPUT TO THE FRONT END
# en goes to the analog macro, which has no clock. It keeps the output delays above,
# which only bound it within the period, and drives 50 fF for its route to the macro.
set_load 0.05 [get_ports en]
