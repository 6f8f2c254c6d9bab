# CLOCK
# Fast mode, 16 MHz. Slow mode runs the same logic at 2 MHz.
create_clock -name clk -period 62.5 [get_ports clk]
set_clock_uncertainty -setup 0.25 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# INPUTS
# The comparator sets bs 0.5 to 8 ns after the rising edge of clk. rst_n comes from a synchroniser
# clocked by the same rising edge.
set_input_delay -clock clk -max 8.0 [get_ports bs]
set_input_delay -clock clk -min 0.5 [get_ports bs]
set_input_delay -clock clk -max 12.5 [get_ports rst_n]
set_input_delay -clock clk -min 0.0 [get_ports rst_n]
set_driving_cell -lib_cell sg13g2_buf_2 [get_ports {bs rst_n}]

# OUTPUTS
set_output_delay -clock clk -max 12.5 [get_ports {dout[*] dout_valid}]
set_output_delay -clock clk -min 0.0 [get_ports {dout[*] dout_valid}]
set_load 0.01 [get_ports {dout[*] dout_valid}]
