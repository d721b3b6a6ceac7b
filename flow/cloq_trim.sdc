#------------------------------------------------------------------------------
# cloq_trim.sdc   timing constraints of the trim logic
#------------------------------------------------------------------------------
set period       100.0
set input_share  0.3
set output_share 0.3
set pin_inputs   [get_ports {start load load_code[*] load_half}]
set async_inputs [get_ports {rst_n code2 sign}]
set outputs      [all_outputs]

# clock
create_clock -name clk -period $period [get_ports clk]

# derates
set_timing_derate -early -cell_delay 0.95
set_timing_derate -early -net_delay  0.95
set_timing_derate -late  -cell_delay 1.05
set_timing_derate -late  -net_delay  1.05

# electrical
set_driving_cell -lib_cell sg13g2_buf_2 -pin X [all_inputs]
set_load         0.01 $outputs
set_max_fanout   8 [current_design]

# ports
set_input_delay  -clock clk -max [expr {$input_share * $period}]  $pin_inputs
set_input_delay  -clock clk -min 0.0                              $pin_inputs
set_output_delay -clock clk -max [expr {$output_share * $period}] $outputs
set_output_delay -clock clk -min 0.0                              $outputs

# Asynchronous inputs keep the budget of the other inputs but no hold check.
# RST_N clears the registers at any time, and CODE2 and SIGN come from the
# comparators and meet two-stage synchronisers. With START and LOAD low the
# logic idles after reset, so a late release changes only the synchronisers.
set_max_delay  -ignore_clock_latency [expr {(1.0 - $input_share) * $period}] -from $async_inputs
set_false_path -hold -from $async_inputs
