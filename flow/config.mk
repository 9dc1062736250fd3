# ---------------------------------------------------------------------------
# config.mk    ORFS design configuration of the calibration logic
# ---------------------------------------------------------------------------
FLOW_DIR := $(abspath $(dir $(DESIGN_CONFIG)))

export DESIGN_NAME        = calibration
export DESIGN_NICKNAME    = calibration
export PLATFORM           = ihp-sg13g2

export VERILOG_FILES      = $(FLOW_DIR)/../rtl/calibration.sv
export SDC_FILE           = $(FLOW_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# ---------------------------------------------------------------------------
# corners
# ---------------------------------------------------------------------------
export CORNERS            = slow fast
export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.1

# The comparator clock gate's checks name its pins, so they must not swap.
export SKIP_PIN_SWAP      = 1

# ---------------------------------------------------------------------------
# floorplan and placement
# ---------------------------------------------------------------------------
export CORE_UTILIZATION   = 35
export PLACE_DENSITY      = 0.60

# ---------------------------------------------------------------------------
# clock tree
# ---------------------------------------------------------------------------
# The Liberty fanout limit of 8 holds on the clock nets too, so the leaf
# clusters stay at 8 sinks.
export CTS_CLUSTER_SIZE   = 8
export CTS_BUF_DISTANCE   = 100

# ---------------------------------------------------------------------------
# routing
# ---------------------------------------------------------------------------
# With the platform's tracks, which miss the cells' pin grid, detailed routing
# took fifteen times as long and still left a violation.
export MAKE_TRACKS        = $(FLOW_DIR)/tracks.tcl
export FASTROUTE_TCL      = $(FLOW_DIR)/fastroute.tcl
export DETAILED_ROUTE_END_ITERATION = 20

# Decap cells are left out because they break the deck when placed after
# detailed routing.
export FILL_CELLS         = sg13g2_fill_1 sg13g2_fill_2
