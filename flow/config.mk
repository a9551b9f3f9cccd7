# ------------------------------------------------------------------------------
# config.mk: ORFS design configuration of the self-test logic
# ------------------------------------------------------------------------------
# Read by the stock ORFS Makefile from flow/run.py, which sets PROJECT_ROOT and
# BIST_PORT_DELAYS and points WORK_HOME into build/flow.

export DESIGN_NAME     = sram_bist
export DESIGN_NICKNAME = sram_bist
export PLATFORM        = ihp-sg13g2

export VERILOG_FILES = $(PROJECT_ROOT)/rtl/sram_bist.sv
export SDC_FILE      = $(PROJECT_ROOT)/flow/sram_bist.sdc
export BIST_SDC_FILE = $(SDC_FILE)

# ------------------------------------------------------------------------------
# Timing corners
# ------------------------------------------------------------------------------
# The kit has no Liberty at 1.08 V and 85 C or at 1.32 V and 85 C. The slow
# view (1.08 V, 125 C) and the fast view (1.32 V, -40 C) are its nearest to the
# macro's supply ends, and both lie outside its temperature range.

STDCELL_LIB = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib

export CORNERS        = slow fast
export SLOW_LIB_FILES = $(STDCELL_LIB)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(STDCELL_LIB)/sg13g2_stdcell_fast_1p32V_m40C.lib

# ------------------------------------------------------------------------------
# Floorplan and placement
# ------------------------------------------------------------------------------

export CORE_UTILIZATION = 35
export PLACE_DENSITY    = 0.60

# The platform's tracks miss the cells' grid, which slows detailed routing.
export MAKE_TRACKS   = $(PROJECT_ROOT)/flow/make_tracks.tcl
export FASTROUTE_TCL = $(PROJECT_ROOT)/flow/fastroute.tcl

# The instantiated clock gate and reset buffer must survive buffer removal.
export PRE_FLOORPLAN_TCL = $(PROJECT_ROOT)/flow/keep_cells.tcl

# ------------------------------------------------------------------------------
# Clock tree and repair
# ------------------------------------------------------------------------------
# Liberty's fanout limit of 8 holds on the clock tree too.

export CTS_CLUSTER_SIZE  = 8
export CTS_BUF_DISTANCE  = 100
export HOLD_SLACK_MARGIN = 0.05

# Repair after the tree runs in post_cts.tcl, with the constraints read again
# against the built tree.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(PROJECT_ROOT)/flow/post_cts.tcl

# ------------------------------------------------------------------------------
# Finishing
# ------------------------------------------------------------------------------
# The kit's decap cells are clean only when placed before detailed routing, so
# the fill after it takes fillers alone.

export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
