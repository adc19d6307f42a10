# ==============================================================================
# config.mk    OpenROAD flow settings of the soft-start sequencer
# ==============================================================================

FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))

export DESIGN_NAME        = soft_start
export PLATFORM           = ihp-sg13g2
export VERILOG_FILES      = $(abspath $(FLOW_DIR)/../rtl/soft_start.sv)
export SDC_FILE           = $(FLOW_DIR)/soft_start.sdc
export SYNTH_HDL_FRONTEND = slang

# corners
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib

# floorplan
export DIE_AREA      = 0 0 110.4 113.4
export CORE_AREA     = 20.16 22.68 89.76 90.72
export PLACE_DENSITY = 0.5
export MAKE_TRACKS   = $(FLOW_DIR)/make_tracks.tcl

# clock tree
# Liberty's fanout limit of 8 also binds the tree's leaves.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# repair
export HOLD_SLACK_MARGIN = 0.1

# routing and fill
# The platform's list holds decap cells; only plain fill is placed.
export FASTROUTE_TCL         = $(FLOW_DIR)/fastroute.tcl
export FILL_CELLS            = sg13g2_fill_1 sg13g2_fill_2 sg13g2_fill_4 sg13g2_fill_8
export PRE_DETAIL_ROUTE_TCL  = $(FLOW_DIR)/fill_before_route.tcl

# final report
export POST_FINAL_REPORT_TCL = $(FLOW_DIR)/corner_report.tcl
