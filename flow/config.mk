# ----------------------------------------------------------------------------
# config.mk           Stock-flow settings of the SAR on ihp-sg13g2
# ----------------------------------------------------------------------------

FLOW_DIR := $(dir $(abspath $(lastword $(MAKEFILE_LIST))))
ROOT_DIR := $(abspath $(FLOW_DIR)/..)

# ---- design -----------------------------------------------------------------

export DESIGN_NAME        = sar
export DESIGN_NICKNAME    = sar
export PLATFORM           = ihp-sg13g2
export VERILOG_FILES      = $(ROOT_DIR)/rtl/sar.sv
export SDC_FILE           = $(FLOW_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# ---- corners ----------------------------------------------------------------

# The flow repairs every listed corner; synthesis maps against the slow one.
export CORNERS           = slow fast
export SLOW_LIB_FILES    = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES    = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export LIB_FILES         = $(SLOW_LIB_FILES)
export HOLD_SLACK_MARGIN = 0.2

# ---- floorplan and placement --------------------------------------------------

export CORE_UTILIZATION = 35
export PLACE_DENSITY    = 0.60

# ---- pins ---------------------------------------------------------------------

# Every pin on the top edge, 6 um apart, so that the assembly's straps leave
# each one upwards, clear of the block and of each other.
export PLACE_PINS_ARGS = -exclude left:* -exclude right:* -exclude bottom:* -min_distance 6

# ---- clock tree ---------------------------------------------------------------

# Liberty's fanout limit of 8 binds the tree's leaves, and the root needs a
# buffer distance of its own.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# ---- routing ------------------------------------------------------------------

# The platform's tracks miss the cells' grid; these pitches match it.
export MAKE_TRACKS   = $(FLOW_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

# Fill without decap cells, placed before detailed routing.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# ---- run ----------------------------------------------------------------------

export NUM_CORES = 2
