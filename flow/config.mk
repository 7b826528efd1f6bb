FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))

export DESIGN_NAME = wef_calctrl
export DESIGN_NICKNAME = wef_calctrl
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(FLOW_DIR)/../rtl/wef_calctrl.sv
export SDC_FILE = $(FLOW_DIR)/wef_calctrl.sdc
export SYNTH_HDL_FRONTEND = slang

# both liberty corners are repaired and reported
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1

export CORE_UTILIZATION = 35
export PLACE_DENSITY = 0.60

# no decap cells, whose gate leakage would outweigh the logic's own
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# the liberty fanout limit of 8 binds the clock tree too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# the platform tracks miss the cell grid
export MAKE_TRACKS = $(FLOW_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

export WEF_SDC_FILE = $(SDC_FILE)
export POST_GLOBAL_ROUTE_TCL = $(FLOW_DIR)/restore_clock.tcl
