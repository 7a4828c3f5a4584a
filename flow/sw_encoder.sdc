current_design sw_encoder

set period 40.0
set decisions [get_ports {therm[*]}]

# clock
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# drivers and loads
set_driving_cell -lib_cell sky130_fd_sc_hd__clkbuf_8 -pin X [get_ports clk]
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_2 -pin Y [get_ports rst_n]
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_2 -pin Y $decisions
set_load 0.02 [all_outputs]

# decisions settle 25 ns after the sampling edge, which leaves the encoder and its register setup 15 ns
set_input_delay -max 25.0 -clock clk $decisions
set_input_delay -max 25.0 -clock clk [get_ports rst_n]

# a comparator takes about 2 ns to regenerate, so no decision moves within 1 ns of the edge
set_input_delay -min 1.0 -clock clk $decisions
set_input_delay -min 1.0 -clock clk [get_ports rst_n]

# DOUT settles within 5 ns after the rising edge and holds until it
set_output_delay -max [expr {$period - 5.0}] -clock clk [all_outputs]
set_output_delay -min 0.0 -clock clk [all_outputs]

# on-chip variation
set_timing_derate -early -cell_delay 0.95
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -late -net_delay 1.05
