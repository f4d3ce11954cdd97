# Sequencer constraints

set clk_period 50.0

current_design leywake_sequencer

# define the clock with a margin for jitter
create_clock -name CLK -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.25 [get_clocks CLK]
set_clock_uncertainty -hold 0.05 [get_clocks CLK]

# set drive and load
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
# The up shifters' input gates, about 7.5 um2 of thick oxide each, and their wire.
set_load 0.03 [all_outputs]

# The input delays only tie the exceptions below to CLK.
set_input_delay 0.0 -clock CLK [all_inputs -no_clocks]

# en and alive are asynchronous, and their release must reach every register well before run rises.
set_max_delay -ignore_clock_latency [expr {0.5 * $clk_period}] -from [get_ports {en alive}]
# Removal is not checked, because the synchroniser holds run low for two edges after the release.
set_false_path -hold -from [get_ports {en alive}]

# boost_cycles and ready_cycles are static inputs, changed only while EN is low, so they are not timed.
set_false_path -from [get_ports {boost_cycles[*] ready_cycles[*]}]

# boost and ready feed unclocked level shifters, so only their delay after the clock edge is bounded.
set_output_delay -max [expr {0.2 * $clk_period}] -clock CLK [all_outputs]
set_output_delay -min 0.0 -clock CLK [all_outputs]
