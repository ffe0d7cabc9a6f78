export DESIGN_NAME     = casel_logic
export DESIGN_NICKNAME = casel_logic
export PLATFORM        = ihp-sg13g2

export PROJECT_ROOT := $(abspath $(dir $(DESIGN_CONFIG))/..)
export FLOW_DIR     := $(PROJECT_ROOT)/flow

# SOURCES
# The package goes first. The two co-simulation tops are benches and stay out.
export VERILOG_FILES = $(PROJECT_ROOT)/rtl/casel_pkg.sv \
  $(filter-out %/casel_pkg.sv %/casel_lane_cosim.sv %/casel_clockpath_cosim.sv, \
    $(sort $(wildcard $(PROJECT_ROOT)/rtl/*.sv)))
export SDC_FILE = $(FLOW_DIR)/constraint.sdc

# The gearbox's modelled clock-to-output is a simulation delay, so slang drops timing controls.
export SYNTH_HDL_FRONTEND = slang
export SYNTH_SLANG_ARGS   = --ignore-timing
export ABC_CLOCK_PERIOD_IN_PS = 6250

# CORNERS
# Repair works on both corners and aims 50 ps past zero.
export CORNERS = slow fast
export HOLD_SLACK_MARGIN  = 0.05
export SETUP_SLACK_MARGIN = 0.05

# FLOORPLAN
# Synthesis gives about 88,000 um2 of cells, which puts the core near 343 um square. The stock
# 17.5 um margin holds the power ring. The floorplan step reads FASTROUTE_TCL and keeps its
# layer adjustments in the database, so a change to it needs the flow rerun from here.
export CORE_UTILIZATION  = 75
export CORE_ASPECT_RATIO = 1
export MAKE_TRACKS   = $(FLOW_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

# PLACEMENT
export PLACE_DENSITY = 0.80

# CLOCK TREE
# Liberty limits every net to a fanout of 8, clock nets too.
export CTS_CLUSTER_SIZE  = 8
export CTS_BUF_DISTANCE  = 100

# ROUTING
export POST_GLOBAL_ROUTE_TCL = $(FLOW_DIR)/global_route_antennas.tcl

# FILL
# Decap cells carry metal of their own, so only plain fillers are used.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2 sg13g2_fill_4 sg13g2_fill_8
export USE_FILL = 1

# REPORTS
export POST_FINAL_REPORT_TCL = $(FLOW_DIR)/corner_report.tcl
