# pa_ctrl on IHP SG13G2

export DESIGN_NAME     = pa_ctrl
export DESIGN_NICKNAME = pa_ctrl
export PLATFORM        = ihp-sg13g2

export FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
export PROJECT_DIR := $(abspath $(FLOW_DIR)/..)

# sources and constraints
export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES      = $(PROJECT_DIR)/rtl/pa_ctrl.sv
export SDC_FILE           = $(FLOW_DIR)/pa_ctrl.sdc

# both timing corners, so that repair sees the slow setup and the fast hold
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib

# floorplan
# The core is 100 um square although the logic needs far less, because the
# platform's power ring sits in the 17.5 um margin around it.
export DIE_AREA  = 0 0 135 135
export CORE_AREA = 17.5 17.5 117.5 117.5
export PLACE_DENSITY = 0.30

# routing tracks on the cells' own grid
export MAKE_TRACKS   = $(FLOW_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

# clock tree within Liberty's fanout of 8
export CTS_CLUSTER_SIZE  = 8
export CTS_BUF_DISTANCE  = 100

# repair margins
export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.1

# plain fill only, no decap cells
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# per-corner slacks for the figures
export POST_FINAL_REPORT_TCL = $(FLOW_DIR)/corner_slack.tcl

# metal fill for the density rules
export USE_FILL = 1
