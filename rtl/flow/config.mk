flow_dir := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))

export DESIGN_NAME = sequencer
export PLATFORM    = ihp-sg13g2

export VERILOG_FILES = $(flow_dir)/../sequencer.sv
export SDC_FILE      = $(flow_dir)/constraint.sdc
export SEQUENCER_SDC_FILE = $(flow_dir)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# repair and report both corners
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.1

# small core
export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.6

# the Liberty fanout limit of 8 binds the clock tree too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# the platform's tracks miss the cell grid, which slows routing
export MAKE_TRACKS   = $(flow_dir)/make_tracks.tcl
export FASTROUTE_TCL = $(flow_dir)/fastroute.tcl

# filler cells go in after routing, and the decap cells carry Metal1 inside, so fill with fillers only
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# the flow loses the clock's 45 ns high time after global routing
export POST_GLOBAL_ROUTE_TCL = $(flow_dir)/restore_clock.tcl

export NUM_CORES = 2
