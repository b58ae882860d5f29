# Stock ORFS flow of the sinc3 decimator on ihp-sg13g2

FLOW_FOLDER := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
PROJECT     := $(abspath $(FLOW_FOLDER)/../..)

export DESIGN_NAME        = decimator
export DESIGN_NICKNAME    = decimator
export PLATFORM           = ihp-sg13g2
export VERILOG_FILES      = $(PROJECT)/rtl/decimator.sv
export SDC_FILE           = $(FLOW_FOLDER)/decimator.sdc
export SYNTH_HDL_FRONTEND = slang

# both corners through every repair
export CORNERS           = slow fast
export HOLD_SLACK_MARGIN = 0.2

# floorplan and placement
# The margin keeps the supply ring's via stacks clear of the pins at the die's
# edge. At the platform's 17.5 um a clk pin on Metal3 kept the router busy
# for 16 iterations.
export CORE_UTILIZATION = 40
export CORE_MARGIN      = 20
export PLACE_DENSITY    = 0.60
export MAKE_TRACKS      = $(FLOW_FOLDER)/make_tracks.tcl
export FASTROUTE_TCL    = $(FLOW_FOLDER)/fastroute.tcl

# Liberty's fanout limit of 8 holds on the clock tree too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# The port budgets count from the built tree, so timing repair after the tree
# runs from post_cts.tcl, once the SDC has been read again. SDC_FILE is unset
# by then.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(FLOW_FOLDER)/post_cts.tcl
export DECIMATOR_SDC          = $(SDC_FILE)

# no decap cells among the fillers
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
