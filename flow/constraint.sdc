current_design dwa

# CLOCK
create_clock -name clk -period 12.5 [get_ports clk]

# DRIVE AND LOAD
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# THERM AND DWA_EN
# THERM can change 0.26 ns after CLK at ff_cold, the earliest change measured on the earlier
# comparator, so hold is checked from there. The present comparator's fastest decision in the
# comparator bench is 0.29 ns at ff_cold. dwa_en is static while converting and is timed like
# THERM.
set_input_delay -clock clk -max 2.0 [get_ports {therm[*] dwa_en}]
set_input_delay -clock clk -min 0.26 [get_ports {therm[*] dwa_en}]

# RESET
# rst_n is asserted asynchronously and its release is caught by the two-stage synchroniser,
# so it has no timing against clk.
set_input_delay -clock clk 0 [get_ports rst_n]
set_false_path -from [get_ports rst_n]

# SEL TO THE RETIMER
# The retimer samples SEL on the falling edge, which needs 0.55 ns of setup and duty error.
# The same 0.55 ns after the edge covers its hold.
set_output_delay -clock clk -clock_fall -max 0.55 [get_ports {sel[*]}]
set_output_delay -clock clk -clock_fall -min -0.55 [get_ports {sel[*]}]

# DOUT OFF CHIP
# Half a period goes to the output pad and the trace to the next stage's rising edge.
set_output_delay -clock clk -max 6.25 [get_ports {dout[*]}]
set_output_delay -clock clk -min 0 [get_ports {dout[*]}]

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05
