export DESIGN_NAME = dwa
export PLATFORM    = ihp-sg13g2

FLOW_DIR    := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
PROJECT_DIR := $(abspath $(FLOW_DIR)/..)
KIT_LIB_DIR := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib

# DESIGN
export VERILOG_FILES      = $(PROJECT_DIR)/rtl/dwa.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(FLOW_DIR)/dwa.sdc

# LIBERTY
# The kit's libraries are newer than the platform's copies, so the flow repairs against the
# same views that the timing figures are taken from.
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(KIT_LIB_DIR)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(KIT_LIB_DIR)/sg13g2_stdcell_fast_1p32V_m40C.lib
export TYP_LIB_FILES  = $(KIT_LIB_DIR)/sg13g2_stdcell_typ_1p20V_25C.lib

# FLOORPLAN
# The core corner lies on the row grid and on both track grids (42 x 0.48 um, 54 x 0.42 um),
# and the margin holds the platform's power rings.
export DIE_AREA    = 0 0 100.8 100.8
export CORE_AREA   = 20.16 22.68 80.64 79.38
export MAKE_TRACKS = $(FLOW_DIR)/make_tracks.tcl

# CLOCK TREE
# Timing repair after the tree runs in POST_CTS_TCL, once the SDC has been read again with
# the tree built. The flow drops SDC_FILE before that step, so the path has a name of its own.
export CTS_CLUSTER_SIZE       = 8
export CTS_BUF_DISTANCE       = 100
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(FLOW_DIR)/post_cts.tcl
export DWA_SDC_FILE           = $(FLOW_DIR)/dwa.sdc
export HOLD_SLACK_MARGIN      = 0.2

# ROUTING
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

# FILL
# The platform's fill list also holds decap cells, which are left out.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
