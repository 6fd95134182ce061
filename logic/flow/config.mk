# hodex_seq on the stock ORFS flow, sky130hd; run by logic/flow.sh
FLOW_DIR := $(patsubst %/,%,$(dir $(DESIGN_CONFIG)))
SC_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = hodex_seq
export PLATFORM = sky130hd

export VERILOG_FILES = $(FLOW_DIR)/../../rtl/hodex_seq.sv
export SDC_FILE = $(FLOW_DIR)/hodex_seq.sdc
export HODEX_SDC = $(SDC_FILE)
export PRE_FLOORPLAN_TCL = $(FLOW_DIR)/pre_floorplan.tcl
export POST_GLOBAL_ROUTE_TCL = $(FLOW_DIR)/post_grt.tcl
export POST_FINAL_REPORT_TCL = $(FLOW_DIR)/post_final.tcl
export SYNTH_HDL_FRONTEND = slang

# the kit's slowest and fastest Liberty: ss at -40 C and 1.60 V is below the slow corner's 1.62 V;
# ff at -40 C and 1.95 V is faster than ff at 100 C
export CORNERS = slow fast
export SLOW_LIB_FILES = $(SC_LIB)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(SC_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1

# the outputs drive only the analog cells' input buffers through about 15 fF each, so no port buffers
export DONT_BUFFER_PORTS = 1

# a clock tree of small buffers for 35 sinks: the converter simulates it at transistor level, where the default
# five clkbuf_16 cost about 7 % more of the sequencer's time
export CTS_BUF_LIST = sky130_fd_sc_hd__clkbuf_4

export CORE_UTILIZATION = 35
export PLACE_DENSITY = 0.6
