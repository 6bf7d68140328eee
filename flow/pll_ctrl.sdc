# PLL logic constraints

# Clocks
create_clock -name clk -period 10.0 [get_ports clk]
# The divided DCO reaches 109 MHz at the top of the ff band, so 9 ns covers every band
create_clock -name div -period 9.0 [get_ports div]
set_clock_uncertainty -setup 0.2 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]

# Gray count into the reference domain and reset into the divided domain.
# Both are synchronised, so hold is cut and setup is bounded by the faster period.
set_max_delay 9.0 -ignore_clock_latency -from [get_clocks div] -to [get_clocks clk]
set_max_delay 9.0 -ignore_clock_latency -from [get_clocks clk] -to [get_clocks div]
set_false_path -hold -from [get_clocks div] -to [get_clocks clk]
set_false_path -hold -from [get_clocks clk] -to [get_clocks div]

# Drivers and loads
set_driving_cell -lib_cell sky130_fd_sc_hd__clkbuf_8 -pin X [get_ports {clk div}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [get_ports {dec run addr* wdata* we rst_n}]
set_load 0.02 [all_outputs]

# Detector decision, retimed on the falling edge of ref
set_input_delay -clock clk -clock_fall -max 1.0 [get_ports dec]
set_input_delay -clock clk -clock_fall -min 0.2 [get_ports dec]

# Host register port, launched and sampled on clk
# The read data is combinational from addr, so the host and this block share the cycle.
set_input_delay -clock clk -max 3.0 [get_ports {run addr* wdata* we}]
set_input_delay -clock clk -min 0.3 [get_ports {run addr* wdata* we}]
set_output_delay -clock clk -max 3.0 [get_ports {rdata* gear* locked fine_rail cal_fail}]
set_output_delay -clock clk -min 0.0 [get_ports {rdata* gear* locked fine_rail cal_fail}]

# Bank drivers, divider preset and bias enable
# The DCO must settle within the cycle after a code changes, so the analog side keeps 3 ns.
set_output_delay -clock clk -max 3.0 [get_ports {fine_cells* fine_low* coarse* preset* div_rst_n bias_en}]
set_output_delay -clock clk -min 0.0 [get_ports {fine_cells* fine_low* coarse* preset* div_rst_n bias_en}]

# Asynchronous reset, released through a two-flop synchroniser
set_max_delay 10.0 -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]

# Derate, early and late
set_timing_derate -early -cell_delay -net_delay 0.95
set_timing_derate -late -cell_delay -net_delay 1.05
