# tupix_ctrl on ihp-sg13g2: the design's settings for the stock OpenROAD-flow-scripts
# (make -f $FLOW_HOME/Makefile DESIGN_CONFIG=flow/config.mk; tupix/flow.py runs it, from the
# project's root, in build/flow)

FLOW_DIR := $(dir $(abspath $(lastword $(MAKEFILE_LIST))))
TUPIX    := $(abspath $(FLOW_DIR)/..)

export DESIGN_NAME     = tupix_ctrl
export DESIGN_NICKNAME = tupix_ctrl
export PLATFORM        = ihp-sg13g2

export VERILOG_FILES      = $(TUPIX)/rtl/tupix_ctrl.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(FLOW_DIR)tupix_ctrl.sdc

# both ends of the supply and temperature range: slow 1.08 V 125 degC, fast 1.32 V -40 degC; the
# flow repairs setup and hold at both, hold with 0.1 ns to spare
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1

# about 30 registers and a 12-bit adder: a small square core, loosely placed
export CORE_UTILIZATION = 35
export PLACE_DENSITY    = 0.60

# Liberty's fanout limit of 8 binds the clock tree too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# routing tracks on the cells' grid (0.48 um in x, 0.42 um in y on Metal1 to Metal5) and a layer
# adjustment of 0.3 for the global router
export MAKE_TRACKS   = $(FLOW_DIR)make_tracks.tcl
export FASTROUTE_TCL = $(FLOW_DIR)fastroute.tcl

# fillers without decaps, placed before detailed routing so that the router sees them
export FILL_CELLS           = sg13g2_fill_1 sg13g2_fill_2
export PRE_DETAIL_ROUTE_TCL = $(FLOW_DIR)fill.tcl
