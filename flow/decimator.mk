FLOW_SOURCE_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
FLOW_REPO_DIR := $(abspath $(FLOW_SOURCE_DIR)/..)

export DESIGN_NAME = decimator
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(FLOW_REPO_DIR)/rtl/decimator.sv
export SDC_FILE = $(FLOW_SOURCE_DIR)/decimator.sdc
export SYNTH_HDL_FRONTEND = slang

# area-oriented mapping, since the longest register path takes a small part of the period
export ABC_AREA = 1

# both corners in every timing step
export CORNERS = slow fast

# floorplan on the cells' grid, about half the core in cells
export DIE_AREA = 0 0 237.12 238.14
export CORE_AREA = 17.76 18.9 219.36 219.24
export PLACE_DENSITY = 0.6

# tracks on the cells' own grid
export MAKE_TRACKS = $(FLOW_SOURCE_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(FLOW_SOURCE_DIR)/fastroute.tcl

# clock tree within the kit's fanout of 8
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

export HOLD_SLACK_MARGIN = 0.1

# fillers, no decap cells
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

export POST_FINAL_REPORT_TCL = $(FLOW_SOURCE_DIR)/design_report.tcl
