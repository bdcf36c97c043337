# ------------------------------------------------------------------
# config.mk    ORFS design configuration of the window sequencer
# ------------------------------------------------------------------

BHANU_FLOW := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
BHANU_ROOT := $(patsubst %/,%,$(dir $(BHANU_FLOW)))

export DESIGN_NAME = bhanu_sequencer
export PLATFORM    = ihp-sg13g2

# ------------------------------------------------------------------
# Sources and constraints
# ------------------------------------------------------------------

export VERILOG_FILES        = $(BHANU_ROOT)/logic/bhanu_sequencer.sv
export VERILOG_INCLUDE_DIRS = $(BHANU_ROOT)/logic
export SYNTH_HDL_FRONTEND   = slang
export SDC_FILE             = $(BHANU_FLOW)/constraint.sdc

# ------------------------------------------------------------------
# Corners
# ------------------------------------------------------------------

# Without CORNERS the flow repairs the typical corner alone.
export CORNERS           = slow fast
export HOLD_SLACK_MARGIN = 0.1

# ------------------------------------------------------------------
# Floorplan
# ------------------------------------------------------------------

# The platform's power ring needs a core of 100 um or more, 20 um
# inside the die.
export DIE_AREA  = 0 0 140 140
export CORE_AREA = 20 20 120 120

# The platform's tracks miss the cells' grid.
export MAKE_TRACKS   = $(BHANU_FLOW)/tracks.tcl
export FASTROUTE_TCL = $(BHANU_FLOW)/fastroute.tcl

# ------------------------------------------------------------------
# Clock tree
# ------------------------------------------------------------------

# Liberty's fanout limit of 8 binds the clock tree too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# ------------------------------------------------------------------
# Routing and fill
# ------------------------------------------------------------------

# Decap cells break rule M1.b, so fill uses the fill cells alone, and
# they are placed before detailed routing so the router sees them.
export FILL_CELLS           = sg13g2_fill_1 sg13g2_fill_2
export PRE_DETAIL_ROUTE_TCL = $(BHANU_FLOW)/fill.tcl

export OR_SEED = 1
