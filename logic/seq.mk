# Hodex sequencer: gate netlist, its SPICE subcircuit and the RTL bench.
# Included by the top Makefile; run from the project root.

SEQ_LIB_SPICE := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
SEQ_VLOG := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/verilog
SEQ_PORTS := clk pd cmp trk top fb1 fb2 fb3 lat \
  dac9 dac8 dac7 dac6 dac5 dac4 dac3 dac2 dac1 dac0 \
  dacn9 dacn8 dacn7 dacn6 dacn5 dacn4 dacn3 dacn2 dacn1 dacn0 \
  dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 done

.PHONY: seq seq-test seq-gl-test

seq: build/logic/hodex_seq.v build/logic/hodex_seq.spice

build/logic/hodex_seq.v: rtl/hodex_seq.sv logic/synth.tcl
	@mkdir -p build/logic
	yosys -q -l build/logic/hodex_seq.synth.log -c logic/synth.tcl
	@test -s $@

build/logic/hodex_seq.spice: build/logic/hodex_seq.v logic/gl2spice.py
	python3 logic/gl2spice.py $< --top hodex_seq --ports "$(SEQ_PORTS)" \
	  --lib $(SEQ_LIB_SPICE) -o $@

# RTL bench: fails on any error
seq-test: build/logic/tb_hodex_seq.vvp
	vvp -n $< | tee build/logic/tb_hodex_seq.log
	@grep -q '^failures = 0$$' build/logic/tb_hodex_seq.log
	@grep -q '^unknown_outputs = 0$$' build/logic/tb_hodex_seq.log

build/logic/tb_hodex_seq.vvp: rtl/hodex_seq.sv logic/tb_hodex_seq.sv
	@mkdir -p build/logic
	iverilog -g2012 -Wall -o $@ $^

# the same bench on the gate netlist (kit's Verilog models), random states left out
seq-gl-test: build/logic/hodex_seq.v logic/tb_hodex_seq.sv
	iverilog -g2012 -DGATES -DFUNCTIONAL -DUNIT_DELAY=#0.1 -o build/logic/tb_hodex_seq_gl.vvp \
	  $(SEQ_VLOG)/primitives.v $(SEQ_VLOG)/sky130_fd_sc_hd.v $^
	vvp -n build/logic/tb_hodex_seq_gl.vvp | tee build/logic/tb_hodex_seq_gl.log
	@grep -q '^failures = 0$$' build/logic/tb_hodex_seq_gl.log
	@grep -q '^unknown_outputs = 0$$' build/logic/tb_hodex_seq_gl.log
