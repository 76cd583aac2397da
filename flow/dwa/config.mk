DWA_FLOW_DIR := $(dir $(abspath $(lastword $(MAKEFILE_LIST))))
DWA_PROJECT_DIR := $(abspath $(DWA_FLOW_DIR)/../..)

export DESIGN_NAME = dwa_top
export DESIGN_NICKNAME = dwa
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(DWA_PROJECT_DIR)/rtl/dwa.sv $(DWA_FLOW_DIR)dwa_top.sv
export SDC_FILE = $(DWA_FLOW_DIR)dwa.sdc
# the flow unsets SDC_FILE after synthesis
export DWA_SDC = $(DWA_FLOW_DIR)dwa.sdc
export SYNTH_HDL_FRONTEND = slang

# RUN
# One thread and a fixed router seed give the same layout on every run.
export NUM_CORES = 1
export OR_SEED = 7

# CORNERS
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib

# FLOORPLAN AND PLACEMENT
export CORE_UTILIZATION = 35
export PLACE_DENSITY = 0.60

# CLOCK TREE
# Liberty limits every net to a fanout of 8, clock nets too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# REPAIR
# Hold is repaired on estimated parasitics before routing, so 0.1 ns is kept in hand for the
# routed ones.
export HOLD_SLACK_MARGIN = 0.1
export TNS_END_PERCENT = 100

# ROUTING
export MAKE_TRACKS = $(DWA_FLOW_DIR)make_tracks.tcl
export FASTROUTE_TCL = $(DWA_FLOW_DIR)fastroute.tcl
export POST_GLOBAL_ROUTE_TCL = $(DWA_FLOW_DIR)restore_clock.tcl
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
