CTRL_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))

export DESIGN_NAME = rieva_ctrl
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(abspath $(CTRL_DIR)/../../rtl/rieva_ctrl.sv)
export SYNTH_HDL_FRONTEND = slang
export SYNTH_SLANG_ARGS = --threads 2
export SDC_FILE = $(CTRL_DIR)/constraint.sdc

# timing repair sees both corners, not the typical one alone
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1

# floorplan
export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.6
export MAKE_TRACKS = $(CTRL_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(CTRL_DIR)/fastroute.tcl

# clock tree
# The Liberty fanout limit of 8 binds the tree's leaves too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Decap cells fill the rows too. The Activ fill finds no room between the rows' well edges, so the
# decaps' own Activ is what brings the block up to the 35 % global minimum of AFil.g. Placed after
# routing, a decap can break M1.b, which the DRC of the filled GDS would report.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2 sg13g2_decap_4 sg13g2_decap_8
