current_design ormira_ctrl

# CLOCK
set clk_period 25.0
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# PORTS
set inputs [get_ports {rx_on chan[*] wide chan_load high_side_below[*]}]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]
set_input_delay -max [expr {0.3 * $clk_period}] -clock clk $inputs
set_input_delay -min 0.0 -clock clk $inputs
set_output_delay -max [expr {0.3 * $clk_period}] -clock clk [all_outputs]
set_output_delay -min 0.0 -clock clk [all_outputs]

# rst_n is asynchronous and only clears the synchroniser, whose second stage releases the
# rest, so its path keeps a bound for the assertion and no hold check.
set_max_delay -ignore_clock_latency -from [get_ports rst_n] 5.0
set_false_path -hold -from [get_ports rst_n]
