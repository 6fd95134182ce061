###############################################################################
# Created by write_sdc
###############################################################################
current_design hodex_seq
###############################################################################
# Timing Constraints
###############################################################################
create_clock -name clk -period 25.0000 -waveform {0.0000 11.2500} [get_ports {clk}]
set_propagated_clock [get_clocks {clk}]
set_input_delay 11.2500 -clock [get_clocks {clk}] -min -add_delay [get_ports {cmp}]
set_input_delay 23.0000 -clock [get_clocks {clk}] -max -add_delay [get_ports {cmp}]
set_timing_derate -early 0.9500
set_timing_derate -late 1.0500
