# Averaging logic on IHP SG13G2

export DESIGN_NAME = dwa
export DESIGN_NICKNAME = dwa
export PLATFORM = ihp-sg13g2

DWA_FLOW_DIR := $(realpath $(dir $(DESIGN_CONFIG)))

export VERILOG_FILES = $(DWA_FLOW_DIR)/../rtl/dwa.sv
export SDC_FILE = $(DWA_FLOW_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang
export ABC_CLOCK_PERIOD_IN_PS = 25000

# repair at both corners
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.1

# floorplan
export CORE_UTILIZATION = 50
export PLACE_DENSITY = 0.7

# Liberty's fanout limit of 8 holds on the clock tree as well.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# The platform's tracks are off the cells' grid, so routing is given tracks on it.
export MAKE_TRACKS = $(DWA_FLOW_DIR)/tracks.tcl
export FASTROUTE_TCL = $(DWA_FLOW_DIR)/fastroute.tcl

# Decap cells are left out of the fill to keep the routed design clean.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2 sg13g2_fill_4 sg13g2_fill_8
