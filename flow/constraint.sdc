#-----------------------------------------------------------------------
# constraint.sdc : timing constraints of the March C- controller
#-----------------------------------------------------------------------

# The platform reads the period for ABC from a variable of this name
set clk_period 2.5

create_clock -name clock -period $clk_period [get_ports clock]

# Derate of 5% on every cell and net
set_timing_derate -early 0.95
set_timing_derate -late  1.05

# Start and reset
set_input_delay  -clock clock -max 0.4 [get_ports {start reset_n}]
set_input_delay  -clock clock -min 0.0 [get_ports {start reset_n}]

# Macro inputs and results
set_output_delay -clock clock -max 0.4 [all_outputs]
set_output_delay -clock clock -min 0.0 [all_outputs]
set_load 0.010 [all_outputs]

# RDATA is valid 3.5 ns after RCLK rise, which leaves its flip-flop
# about 0.5 ns after the clock edge. It is taken three cycles after that
# edge and holds until the next RCLK rise, six cycles after it, so hold
# is checked against the capture three cycles before the launch.
set_input_delay  -clock clock -max 4.0 [get_ports {rdata[*]}]
set_input_delay  -clock clock -min 0.0 [get_ports {rdata[*]}]
set_multicycle_path -setup 3 -from [get_ports {rdata[*]}]
set_multicycle_path -hold  5 -from [get_ports {rdata[*]}]
