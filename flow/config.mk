export DESIGN_NAME = trim_search
export PLATFORM = ihp-sg13g2

# SOURCES
export VERILOG_FILES ?= $(DESIGN_DIR)/../rtl/trim_search.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(DESIGN_DIR)/trim_search.sdc
export TRIM_SEARCH_SDC = $(SDC_FILE)

# CORNERS
# The platform's SLOW_LIB_FILES and FAST_LIB_FILES are timed and repaired together.
export CORNERS = slow fast
# Repair aims 50 ps past zero, so that the final extraction does not turn a thin pass into a miss.
export HOLD_SLACK_MARGIN = 0.05
export SETUP_SLACK_MARGIN = 0.05
export TNS_END_PERCENT = 100

# FLOORPLAN
export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.6
export MAKE_TRACKS = $(DESIGN_DIR)/make_tracks.tcl
# Pins stay off the left and right edges, where the via stacks from the rails to the ring sit
# on every row and one Metal3 pin beside them cost the router twenty iterations.
export PLACE_PINS_ARGS = -exclude left:* -exclude right:*

# CLOCK TREE
# Liberty's fanout limit of 8 binds the tree as well, so leaf clusters stay at 8 sinks and
# the root is buffered every 100 um.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100
# Timing is repaired in POST_CTS_TCL instead, after the port budgets have moved to the tree.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(DESIGN_DIR)/post_cts.tcl

# ROUTING
export FASTROUTE_TCL = $(DESIGN_DIR)/fastroute.tcl
# Decap cells stay out of the fill, because they gave rule violations on this kit.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# FINAL REPORT
export POST_FINAL_REPORT_TCL = $(DESIGN_DIR)/corner_slack.tcl
