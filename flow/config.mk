export DESIGN_NAME = atrivo_decim
export PLATFORM    = ihp-sg13g2

export VERILOG_FILES      = $(DESIGN_DIR)/../rtl/atrivo_decim.sv
export SDC_FILE           = $(DESIGN_DIR)/atrivo_decim.sdc
export SYNTH_HDL_FRONTEND = slang

# CORNERS
# The stock flow repairs one corner unless it is given both, with some hold margin to spare.
export CORNERS           = slow fast
export SLOW_LIB_FILES    = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES    = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1

# FLOORPLAN AND PLACEMENT
export CORE_UTILIZATION = 40
export PLACE_DENSITY    = 0.6

# CLOCK TREE
# The Liberty fanout limit of 8 holds for the tree too, at the leaves and at the root.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# ROUTING
# The platform's tracks miss the cells' 0.48 by 0.42 grid, and routing runs about three times faster on it.
export MAKE_TRACKS   = $(DESIGN_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(DESIGN_DIR)/fastroute.tcl

# Decap cells are left out of the fill.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# REPORT FOR THE BENCH
export POST_FINAL_REPORT_TCL = $(DESIGN_DIR)/final_report.tcl
