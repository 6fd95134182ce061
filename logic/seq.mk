# Hodex sequencer: gate netlist, its SPICE subcircuit, its bench, reset test and flow.
# Included by the top Makefile; run from the project root.

SEQ_LIB_SPICE := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
SEQ_VLOG := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/verilog
SEQ_PORTS := clk pd cmp trk top fb1 fb2 fb3 lat \
  dac9 dac8 dac7 dac6 dac5 dac4 dac3 dac2 dac1 dac0 \
  dacn9 dacn8 dacn7 dacn6 dacn5 dacn4 dacn3 dacn2 dacn1 dacn0 \
  dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 done

.PHONY: seq logic logic-bench flow

seq: build/logic/hodex_seq.v build/logic/hodex_seq.spice

# The converter simulates the netlist that the flow signs off: the routed netlist, clock tree included
SEQ_FLOW := build/logic/flow
SEQ_FINAL := $(SEQ_FLOW)/results/sky130hd/hodex_seq/base/6_final.v
build/logic/hodex_seq.v: rtl/hodex_seq.sv $(wildcard logic/flow/*) logic/flow.sh
	@mkdir -p build/logic
	logic/flow.sh $(SEQ_FLOW) > build/logic/flow.log
	cp $(SEQ_FINAL) $@

build/logic/hodex_seq.spice: build/logic/hodex_seq.v logic/gl2spice.py
	python3 logic/gl2spice.py $< --top hodex_seq --ports "$(SEQ_PORTS)" \
	  --lib $(SEQ_LIB_SPICE) -o $@

# the kit's functional cell models, unit delays; the RTL instantiates the code clear's delay cells
SEQ_CELLS := $(SEQ_VLOG)/primitives.v $(SEQ_VLOG)/sky130_fd_sc_hd.v
SEQ_GATES := $(SEQ_CELLS) build/logic/hodex_seq.v
SEQ_GL := -g2012 -DFUNCTIONAL -DUNIT_DELAY=\#0.1
LOGIC_OUT ?= build/logic/bench

# self-checking bench: Verilator on the RTL (flip-flops start at random), Icarus on the gate netlist
build/logic/vl/tb_hodex_seq: rtl/hodex_seq.sv logic/tb_hodex_seq.sv
	@mkdir -p build/logic/vl
	verilator --binary --timing --x-initial unique -Wno-ZERODLY -j 2 --Mdir build/logic/vl \
	  -DFUNCTIONAL -DUNIT_DELAY=\#0.1 --top-module tb_hodex_seq -o tb_hodex_seq $(SEQ_CELLS) $^ \
	  > build/logic/vl/build.log 2>&1 \
	  || { cat build/logic/vl/build.log >&2; exit 1; }

build/logic/tb_hodex_seq_gl.vvp: logic/tb_hodex_seq.sv build/logic/hodex_seq.v
	iverilog $(SEQ_GL) -DGATES -o $@ $(SEQ_GATES) $<

# reset test, Icarus: RTL and gates
build/logic/tb_hodex_seq_reset.vvp: rtl/hodex_seq.sv logic/tb_hodex_seq_reset.sv
	@mkdir -p build/logic
	iverilog $(SEQ_GL) -o $@ $(SEQ_CELLS) $^

build/logic/tb_hodex_seq_reset_gl.vvp: logic/tb_hodex_seq_reset.sv build/logic/hodex_seq.v
	iverilog $(SEQ_GL) -o $@ $(SEQ_GATES) $<

# prints failures and unknown_outputs, each summed over its two runs
logic-bench: build/logic/vl/tb_hodex_seq build/logic/tb_hodex_seq_gl.vvp build/logic/tb_hodex_seq_reset.vvp \
    build/logic/tb_hodex_seq_reset_gl.vvp
	@mkdir -p $(LOGIC_OUT)
	build/logic/vl/tb_hodex_seq +verilator+seed+1 +verilator+rand+reset+2 > $(LOGIC_OUT)/bench_rtl.log
	vvp -n build/logic/tb_hodex_seq_gl.vvp > $(LOGIC_OUT)/bench_gates.log
	vvp -n build/logic/tb_hodex_seq_reset.vvp > $(LOGIC_OUT)/reset_rtl.log
	vvp -n build/logic/tb_hodex_seq_reset_gl.vvp > $(LOGIC_OUT)/reset_gates.log
	python3 -m hodex.logic --failures $(LOGIC_OUT)/bench_rtl.log $(LOGIC_OUT)/bench_gates.log \
	  --unknown_outputs $(LOGIC_OUT)/reset_rtl.log $(LOGIC_OUT)/reset_gates.log

# the stock OpenROAD flow into build/flow
flow:
	logic/flow.sh

logic: logic-bench flow
