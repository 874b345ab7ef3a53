current_design calsar

# CLOCK
create_clock -name clk -period 12.5 [get_ports clk]
set_clock_uncertainty 0.1 [get_clocks clk]

# DERATES
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# INPUTS
# det resolves within 4 ns of the read edge and is taken on the next rising edge.
# rst_n has no synchroniser. Its recovery is timed as if it were released in step with clk.
# A release near an edge is still safe, because on the first edge after it every register
# but count[0] loads the value that reset left in it, so the search starts at most one cycle late.
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [get_ports {det rst_n}]
set_input_delay -clock clk -max 4.0 [get_ports {det rst_n}]
set_input_delay -clock clk -min 0.3 [get_ports {det rst_n}]

# OUTPUTS
# arm leaves on the falling edge for the release latch's next rising edge. The code and
# the enables drive kit buffers ahead of the switches.
set_load 0.01 [all_outputs]
set_output_delay -clock clk -max 2.0 [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]
