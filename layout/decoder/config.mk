# dtf_decoder stock flow settings

DECODER_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
PROJECT_DIR := $(abspath $(DECODER_DIR)/../..)

export DESIGN_NAME = dtf_decoder
export DESIGN_NICKNAME = dtf_decoder
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(PROJECT_DIR)/rtl/dtf_decoder.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(DECODER_DIR)/constraint.sdc

# ORFS unsets SDC_FILE before clock tree synthesis, so the post-CTS step reads it under this name
export DECODER_SDC = $(DECODER_DIR)/constraint.sdc

# Floorplan
export CORE_UTILIZATION = 35
export PLACE_DENSITY = 0.60

# Repair both corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export SETUP_SLACK_MARGIN = 0.1
export HOLD_SLACK_MARGIN = 0.1

# Port delays count from the built tree, so repair runs after the SDC is read again
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(DECODER_DIR)/post_cts.tcl

# Liberty limits fanout to 8, on the clock tree too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Put the tracks on the cells' grid
export MAKE_TRACKS = $(DECODER_DIR)/tracks.tcl
export FASTROUTE_TCL = $(DECODER_DIR)/fastroute.tcl

# Leave the decap cells out of the fill
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
