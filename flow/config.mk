# kouvel_logic through the stock OpenROAD flow on sg13g2_stdcell

export DESIGN_NAME = kouvel_logic
export PLATFORM    = ihp-sg13g2

export VERILOG_FILES = $(KOUVEL_ROOT)/rtl/kouvel_logic.sv
export SDC_FILE      = $(KOUVEL_ROOT)/flow/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# both standard-cell corners repaired
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.1

export CORE_UTILIZATION = 35
export PLACE_DENSITY = 0.6

# fanout limit of 8 in the Liberty binds the tree too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# decap cells break rule M1.b
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# routing tracks on the cells' grid, and global routing with 30% of each layer held back
export MAKE_TRACKS = $(KOUVEL_ROOT)/flow/make_tracks.tcl
export FASTROUTE_TCL = $(KOUVEL_ROOT)/flow/fastroute.tcl
