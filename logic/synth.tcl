# Hodex sequencer: RTL to a gate netlist on sky130_fd_sc_hd (Yosys, yosys -c)
# Run from the project root; TMPDIR must be writable for abc.
yosys -import

set lib $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
set out [expr {[info exists ::env(SEQ_OUT)] ? $::env(SEQ_OUT) : "build/logic/hodex_seq.v"}]

# cells with no logic, or none worth simulating at transistor level
set dont_use {*__tap* *__fill* *__decap* *__diode* *__probe* *__lpflow* *__conb* *__clkdly* *__dlygate* *__dlymetal*}
set du {}
foreach c $dont_use { lappend du -dont_use $c }

read_liberty -lib $lib
read_slang rtl/hodex_seq.sv --top hodex_seq
hierarchy -check -top hodex_seq
synth -top hodex_seq -flatten
dfflibmap -liberty $lib {*}$du
# 25 ns period (40 MHz); half of it between the edges
abc -liberty $lib -D 12500 {*}$du
opt_clean -purge
# a constant left on a pin goes to a rail in gl2spice.py
setundef -zero
check -assert -noinit
select -assert-max 300 t:sky130_fd_sc_hd__*
stat -liberty $lib
tee -o [file rootname $out].stat stat -liberty $lib
write_verilog -noattr -noexpr -nohex -nodec $out
