# ------------------------------------------------------------------------------
# config.mk    ORFS design configuration of selftest_seq
# ------------------------------------------------------------------------------

# ------------------------------------------------------------------------------
# Design
# ------------------------------------------------------------------------------
export DESIGN_NAME        = selftest_seq
export PLATFORM           = ihp-sg13g2
export VERILOG_FILES      = $(abspath $(DESIGN_DIR)/../rtl/selftest_seq.sv)
export SDC_FILE           = $(abspath $(DESIGN_DIR)/selftest_seq.sdc)
export SYNTH_HDL_FRONTEND = slang

# ------------------------------------------------------------------------------
# Timing corners
# ------------------------------------------------------------------------------
# Each corner reads the platform's own SLOW_LIB_FILES or FAST_LIB_FILES.
export CORNERS           = slow fast
export HOLD_SLACK_MARGIN = 0.1

# ------------------------------------------------------------------------------
# Floorplan
# ------------------------------------------------------------------------------
# The power ring needs a core of at least 100 um and 20 um between core and
# die edge. The floorplan snaps the core to whole sites (0.48 um) and rows
# (3.78 um) counted from the die origin, so both corners sit on that grid.
export DIE_AREA    = 0 0 141.12 147.42
export CORE_AREA   = 20.16 22.68 120.96 124.74
export MAKE_TRACKS = $(abspath $(DESIGN_DIR)/tracks.tcl)

# ------------------------------------------------------------------------------
# Clock tree
# ------------------------------------------------------------------------------
# The Liberty fanout limit of 8 binds the clock tree as well
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# ------------------------------------------------------------------------------
# Route and fill
# ------------------------------------------------------------------------------
export FASTROUTE_TCL = $(abspath $(DESIGN_DIR)/fastroute.tcl)
export OR_SEED       = 1

# Decap cells are left out of the fill
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
