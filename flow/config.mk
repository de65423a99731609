# Gain-control flow settings
FLOW_OWN_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
KIT_LIB_DIR = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib

export DESIGN_NAME = gain_ctrl
export DESIGN_NICKNAME = gain_ctrl
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(FLOW_OWN_DIR)/../rtl/gain_ctrl.sv
export SDC_FILE = $(FLOW_OWN_DIR)/gain_ctrl.sdc
export GAIN_CTRL_SDC = $(FLOW_OWN_DIR)/gain_ctrl.sdc

# slow and fast corners, both repaired
export CORNERS = slow fast
export SLOW_LIB_FILES = $(KIT_LIB_DIR)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(KIT_LIB_DIR)/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1

# floorplan
# The stock power grid needs a core at least 53.6 um wide for its TopMetal1 straps, so the
# core is 60 um square although the cells fill only a small part of it.
export DIE_AREA = 0 0 96 96
export CORE_AREA = 18 18 78 78
export PLACE_DENSITY = 0.5

# clock tree, with timing repair in the post-CTS hook
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_OWN_DIR)/post_cts.tcl

# routing
export MAKE_TRACKS = $(FLOW_OWN_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(FLOW_OWN_DIR)/fastroute.tcl
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2 sg13g2_fill_4 sg13g2_fill_8
