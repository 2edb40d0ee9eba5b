# Sinc3 decimator on the stock flow

export DESIGN_NAME     = sinc3_decimator
export DESIGN_NICKNAME = sinc3_decimator
export PLATFORM        = ihp-sg13g2

export SUWARA_FLOW := $(abspath $(dir $(DESIGN_CONFIG)))
export VERILOG_FILES = $(abspath $(SUWARA_FLOW)/../rtl/sinc3_decimator.sv)
export SDC_FILE      = $(SUWARA_FLOW)/sinc3_decimator.sdc
export SYNTH_HDL_FRONTEND = slang

# Time both of the platform's corners
export CORNERS = slow fast

# Floorplan
export CORE_UTILIZATION = 55
export PLACE_DENSITY    = 0.70

# Clock tree
# Liberty's fanout limit of 8 binds the tree too, so leaves are capped at 8 sinks.
export CTS_CLUSTER_SIZE  = 8
export CTS_BUF_DISTANCE  = 100
export HOLD_SLACK_MARGIN = 0.1

# Routing
# The platform's tracks miss the cells' grid, so Metal1 to Metal5 get the cells' pitch and global routing a layer adjustment of 0.3.
export MAKE_TRACKS   = $(SUWARA_FLOW)/make_tracks.tcl
export FASTROUTE_TCL = $(SUWARA_FLOW)/fastroute.tcl

# Fill
# Decap cells break M1.b in the kit's deck, so only plain fill is used.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# Synthesis
# The platform reads ABC's period from the SDC with a pattern that misses a variable, so it is given here.
export ABC_CLOCK_PERIOD_IN_PS = 3906250
