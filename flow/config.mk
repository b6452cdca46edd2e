# ---------------------------------------------------------------------------
# config.mk  OpenROAD-flow-scripts settings of mt_cal
# ---------------------------------------------------------------------------
FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))

# design
export DESIGN_NAME        = mt_cal
export PLATFORM           = ihp-sg13g2
export VERILOG_FILES      = $(FLOW_DIR)/../rtl/mt_cal.sv
export SDC_FILE           = $(FLOW_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# corners
# The stock flow repairs one corner unless it loads both.
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib

# floorplan
export CORE_UTILIZATION = 35
export PLACE_DENSITY    = 0.60

# timing repair
export SETUP_SLACK_MARGIN = 0.2
export HOLD_SLACK_MARGIN  = 0.1

# clock tree
# Liberty's fanout limit of 8 binds the tree too: leaves of 8 at most, and
# buffers along the root.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# routing
# The platform's tracks miss the cells' 0.48 by 0.42 grid.
export MAKE_TRACKS   = $(FLOW_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

# fill
# Decap cells in the fill after routing are not clean; fillers only.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# reports
export POST_FINAL_REPORT_TCL = $(FLOW_DIR)/corners.tcl
