# ============================================================================
# config.mk -- OpenROAD flow settings of refdrive_cal
# ============================================================================

FLOW_DIR := $(dir $(lastword $(MAKEFILE_LIST)))
ROOT_DIR := $(abspath $(FLOW_DIR)/..)

export DESIGN_NAME   = refdrive_cal
export PLATFORM      = ihp-sg13g2
export VERILOG_FILES = $(ROOT_DIR)/rtl/refdrive_cal.sv
export SDC_FILE      = $(ROOT_DIR)/flow/refdrive_cal.sdc
export SYNTH_HDL_FRONTEND = slang

# Both Liberty corners in every repair step
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib

# The power ring needs a core of 100 um or more, 20 um inside the die
export DIE_AREA  = 0 0 150 150
export CORE_AREA = 20 20 130 130

export PLACE_DENSITY     = 0.45
export HOLD_SLACK_MARGIN = 0.1
export TNS_END_PERCENT   = 100

# Liberty's fanout limit of 8 also binds the clock tree
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 50

export MAKE_TRACKS   = $(ROOT_DIR)/flow/tracks.tcl
export FASTROUTE_TCL = $(ROOT_DIR)/flow/fastroute.tcl

# Decap cells break rule M1.b once placed, so fill cells only
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

export OR_SEED = 1
