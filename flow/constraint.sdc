# Controller timing constraints

current_design biphase_ctrl

set clk_period 2.5
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.1 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# drivers and loads
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.02 [all_outputs]
set_max_fanout 8 [current_design]

# derate
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Port delays count from the registers' mean clock arrival once the tree is built.
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk]

# inputs from registers on the same clock
set synchronous_inputs [get_ports {burst_request pol_data strobe wake_count[*]}]
set_input_delay {*}$outside -max 0.6 $synchronous_inputs
set_input_delay {*}$outside -min 0.1 $synchronous_inputs

# The macro pins are not clocked. Each output must reach its port within 1.0 ns of
# the clock, so that POL has crossed the output buffer and settled in the gap.
set_output_delay {*}$outside -max [expr {$clk_period - 1.0}] [all_outputs]
set_output_delay {*}$outside -min 0.0 [all_outputs]

# The reset is asserted asynchronously and released through the synchroniser,
# so its path keeps only a bound of one period and no hold check.
set_input_delay {*}$outside -max 0.6 [get_ports rst_n]
set_max_delay -ignore_clock_latency $clk_period -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]
