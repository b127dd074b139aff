export DESIGN_NAME = gain_search
export PLATFORM = ihp-sg13g2

export GAIN_SEARCH_FLOW := $(abspath $(dir $(DESIGN_CONFIG)))
export VERILOG_FILES = $(GAIN_SEARCH_FLOW)/../rtl/gain_search.sv
export SDC_FILE = $(GAIN_SEARCH_FLOW)/gain_search.sdc
export GAIN_SEARCH_SDC = $(SDC_FILE)

# SYNTHESIS
# Yosys's own reader keeps the signed ports, which OpenROAD's netlist reader rejects.
export SYNTH_HDL_FRONTEND = slang
# The area script gives a fifth fewer cells, and the 20 ns period leaves ample slack.
export ABC_AREA = 1

# CORNERS
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib

# FLOORPLAN
export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.60
# A free site beside each cell halves the router's pin-access time and its first-pass violations.
export CELL_PAD_IN_SITES_GLOBAL_PLACEMENT = 1
export CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 1

# ROUTING
# The platform's Metal1 and Metal2 tracks miss the cells' grid, so the tracks follow the technology LEF's pitches.
export MAKE_TRACKS = $(GAIN_SEARCH_FLOW)/tracks.tcl
export FASTROUTE_TCL = $(GAIN_SEARCH_FLOW)/fastroute.tcl

# CLOCK TREE
# Liberty limits every net to a fanout of 8, and the tree's nets too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Port delays count from the built tree, so the SDC is read again after it and only then is timing repaired.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(GAIN_SEARCH_FLOW)/post_cts.tcl
export HOLD_SLACK_MARGIN = 0.1

# FILL
# Fill cells go in after routing, and the decap cells' Metal1 could short to the routes.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
export USE_FILL = 1

# FINAL REPORT
export POST_FINAL_REPORT_TCL = $(GAIN_SEARCH_FLOW)/corner_slack.tcl
