# Sequencer flow configuration

FLOW_CONFIG_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))

export DESIGN_NAME = sar_sequencer
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(FLOW_CONFIG_DIR)/../rtl/sar_sequencer.sv
export SDC_FILE = $(FLOW_CONFIG_DIR)/constraint.sdc

# Read the RTL with slang, because the platform's default reader
# (read_verilog -sv) stops at the return statements in its functions
export SYNTH_HDL_FRONTEND = slang

# floorplan
export CORE_UTILIZATION = 55
export PLACE_DENSITY = 0.68

# Repair at the kit's slow and fast corners, not at typical alone
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1

# clock tree
# Keep every clock buffer within the Liberty fanout limit of 8. At 100 um
# between buffers the root drove all 16 leaf buffers itself.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 50

# routing
# sequencer_flow.py writes both scripts into the run folder. The tracks sit
# on the cells' 0.48 um by 0.42 um grid, which the platform's own tracks miss.
export MAKE_TRACKS = $(WORK_HOME)/make_tracks.tcl
export FASTROUTE_TCL = $(WORK_HOME)/fastroute.tcl

# Fill without decaps, which the platform's list contains
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2 sg13g2_fill_4 sg13g2_fill_8

export NUM_CORES = 2
