FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))

# BLOCKS
# The counting core sits on the switched supply and the always-on part on VDDD, so each is a block
# of its own with its own rails.
BLOCK ?= sequencer_core

export DESIGN_NAME = $(BLOCK)
export PLATFORM    = ihp-sg13g2

export VERILOG_FILES = $(abspath $(FLOW_DIR)/../rtl/sequencer.sv)
export SDC_FILE      = $(FLOW_DIR)/$(BLOCK).sdc
export SYNTH_HDL_FRONTEND = slang

# CORNERS
# The flow repairs every corner it is given, so both extremes of the platform's SLOW_LIB_FILES
# and FAST_LIB_FILES go in.
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.1

# FLOORPLAN AND PLACEMENT
ifeq ($(BLOCK),sequencer_core)
export CORE_UTILIZATION = 35
export PLACE_DENSITY = 0.60
# SYNTHESIS CHECK
export SYNTH_CANONICALIZE_TCL = $(FLOW_DIR)/synth_check.tcl
else
# The platform's power ring needs a core of about 100 um, far more than the always-on cells take.
export DIE_AREA  = 0 0 140 140
export CORE_AREA = 20 20 120 120
export PLACE_DENSITY = 0.30
# Every cell here leaks in power-down, so the ports get no buffers of their own, and the clock of
# its three flops gets the smallest buffers and no dummy loads.
export DONT_BUFFER_PORTS = 1
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets -sink_clustering_size 8 \
    -root_buf sg13g2_buf_1 -buf_list sg13g2_buf_1 -dont_use_dummy_load
endif

# CLOCK TREE
# The Liberty fanout limit of 8 holds on the clock tree as well.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# ROUTING
# Tracks on the cells' own grid, which the platform's tracks miss.
export MAKE_TRACKS = $(FLOW_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

# No decap cells in the fill, to keep detailed routing clean.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
