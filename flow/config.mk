# dobrix_ctrl on ihp-sg13g2

FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
RTL_DIR := $(abspath $(FLOW_DIR)/../rtl)

export DESIGN_NAME = dobrix_ctrl
export DESIGN_NICKNAME = dobrix_ctrl
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(RTL_DIR)/ctrl_sync.sv $(RTL_DIR)/ctrl_counter.sv $(RTL_DIR)/ctrl_watchdog.sv $(RTL_DIR)/dobrix_ctrl.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(FLOW_DIR)/constraint.sdc

# Synthesis
export SYNTH_ARGS = -noabc
# ABC takes a single delay target, so it gets CNT_CLK's period, the tighter clock
export ABC_CLOCK_PERIOD_IN_PS = 2990

# Timing corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export SETUP_SLACK_MARGIN = 0.1
export HOLD_SLACK_MARGIN = 0.1
export TNS_END_PERCENT = 100

# Floorplan
export CORE_UTILIZATION = 35
export PLACE_DENSITY = 0.6
export MAKE_TRACKS = $(FLOW_DIR)/make_tracks.tcl

# Clock tree. The kit's Liberty limits every net to a fanout of 8, clock nets included.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_DIR)/post_cts.tcl
export DOBRIX_SDC = $(SDC_FILE)

# Routing
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl
export OR_SEED = 7

# Decap cells break rule M1.b of the kit's deck, so fill with plain fill cells only
export FILL_CELLS = sg13g2_fill_8 sg13g2_fill_4 sg13g2_fill_2 sg13g2_fill_1

# The flow's netlist for LVS, written with the kit's own cell netlists
export CDL_FILE = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/cdl/sg13g2_stdcell.cdl

# Bench figures
export POST_FINAL_REPORT_TCL = $(FLOW_DIR)/final_figures.tcl
