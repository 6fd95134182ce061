# hodex_seq timing: 40 MHz mode, 45 % duty, slow and fast Liberty with a 5 % derate

# 25 ns period, 11.25 ns high: the shortest high time of the 45 to 55 % duty range. Rising-edge state
# feeds the falling-edge flip-flops through logic within it; the one fall-to-rise register path
# (latn to latp) has no logic
create_clock -name clk -period 25 -waveform {0 11.25} [get_ports clk]
set_input_transition 0.5 [get_ports {clk pd cmp}]

set_timing_derate -early 0.95
set_timing_derate -late 1.05

# PD: asynchronous, through the two-stage reset synchroniser
set_false_path -from [get_ports pd]

# outputs drive only gates: the analog cells' input buffers and a 15 fF route each;
# each reaches its pin within 3 ns of the clock edge at CLK that launches it
set_load 0.015 [all_outputs]
set_max_delay 3.0 -from [get_clocks clk] -to [all_outputs]

# cmp: the decision comes within 20 ns of the DAC edge, itself at most 3 ns after the rising edge;
# it moves no earlier than the strobe, at the falling edge, 11.25 ns after the rising edge
set_input_delay -max 23.0 -clock clk [get_ports cmp]
set_input_delay -min 11.25 -clock clk [get_ports cmp]
