export DESIGN_NAME = trevik_ctrl
export PLATFORM    = ihp-sg13g2

export VERILOG_FILES = $(DESIGN_DIR)/trevik_ctrl.sv
export SDC_FILE      = $(DESIGN_DIR)/trevik_ctrl.sdc
export SYNTH_HDL_FRONTEND = slang

# The platform takes ABC's period from the first -period in the SDC, which is a Tcl variable there, so the
# SCLK period is given here.
export ABC_CLOCK_PERIOD_IN_PS = 100000

# FLOORPLAN
export CORE_UTILIZATION = 30
export PLACE_DENSITY    = 0.60
export MAKE_TRACKS      = $(DESIGN_DIR)/make_tracks.tcl
export FASTROUTE_TCL    = $(DESIGN_DIR)/fastroute.tcl

# Decap cells break rule M1.b of the kit's deck, so the rows are filled with fill cells alone.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# TIMING
# The stock flow repairs one corner unless it is given both.
export CORNERS           = slow fast
# Hold is repaired to 0.1 ns, so that the 5 % derate of the final timing does not use it up.
export HOLD_SLACK_MARGIN = 0.1
export TNS_END_PERCENT   = 100

# The Liberty fanout limit of 8 holds for the clock tree too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

export OR_SEED = 1
