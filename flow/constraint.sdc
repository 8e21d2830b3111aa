current_design clasp_sar

# the platform takes the period for ABC from this line, so it keeps the name clk_period
set clk_period 10000
set tester_inputs [get_ports {rst_n start pair fuse_code_p[*] fuse_code_n[*] fuse_valid}]

# bench clock, 100 kHz
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

set_timing_derate -early 0.95
set_timing_derate -late 1.05

set_driving_cell -lib_cell sg13g2_buf_1 -pin X [all_inputs]
set_load 0.02 [all_outputs]

# the tester moves its inputs within 2 us after the rising edge
set_input_delay -clock clk -max 2000 $tester_inputs
set_input_delay -clock clk -min 0 $tester_inputs

# the latch decides after strobe rises in the middle of the compare clock, and resets when
# strobe falls at the next rising edge
set_input_delay -clock clk -max 6000 [get_ports cmp]
set_input_delay -clock clk -min 0 [get_ports cmp]

# the tester and the analog blocks read the outputs up to 2 us before the next rising edge
set_output_delay -clock clk -max 2000 [all_outputs]
set_output_delay -clock clk -min 0 [all_outputs]
