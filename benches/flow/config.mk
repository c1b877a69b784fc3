export DESIGN_NAME     = intank_seq
export DESIGN_NICKNAME = intank_seq
export PLATFORM        = ihp-sg13g2

export VERILOG_FILES = $(INTANK_ROOT)/rtl/intank_seq.sv
export SDC_FILE      = $(INTANK_ROOT)/benches/flow/constraint.sdc

# SDC_FILE is erased before the clock tree stage, so the hook takes the path under its own name
export INTANK_SDC = $(SDC_FILE)

export CORNERS = slow fast

export DIE_AREA  = 0 0 100 100
export CORE_AREA = 20 20 80 80
export PLACE_DENSITY = 0.55

# The Liberty fanout limit of 8 binds the clock tree too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100
export HOLD_SLACK_MARGIN = 0.1

# Timing repair after the tree
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(INTANK_ROOT)/benches/flow/post_cts.tcl

# Tracks on the cell grid, since the platform's own tracks miss it
export MAKE_TRACKS   = $(INTANK_ROOT)/benches/flow/make_tracks.tcl
export FASTROUTE_TCL = $(INTANK_ROOT)/benches/flow/fastroute.tcl

# Filler without decap cells
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
