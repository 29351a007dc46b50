PROJECT_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)

export DESIGN_NAME = controller
export PLATFORM    = ihp-sg13g2

export VERILOG_FILES = $(PROJECT_DIR)/rtl/controller.sv
export SDC_FILE      = $(PROJECT_DIR)/flow/constraint.sdc

# CORNERS
# Repair covers both ends, since the routed block is timed at slow and at fast.
export CORNERS           = slow fast
export HOLD_SLACK_MARGIN = 0.05

# FLOORPLAN
export CORE_UTILIZATION = 35
export PLACE_DENSITY    = 0.60

# CLOCK TREE
# The Liberty fanout limit of 8 holds on the clock net as well.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# ROUTING
# Tracks on the cell grid (0.48 by 0.42) replace the platform's, and global routing keeps
# 30% of every layer in reserve. Together they cut routing time to a third on this block.
export MAKE_TRACKS   = $(PROJECT_DIR)/flow/make_tracks.tcl
export FASTROUTE_TCL = $(PROJECT_DIR)/flow/fastroute.tcl

# Decap cells are left out of the fill, which goes in after detailed routing.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

export NUM_CORES ?= 2
