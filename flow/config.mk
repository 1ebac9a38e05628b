# ----------------------------------------------------------------------------
# config.mk
# OpenROAD flow settings of the frame sequencer
# ----------------------------------------------------------------------------

SEQUENCER_FLOW := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
SEQUENCER_ROOT := $(abspath $(SEQUENCER_FLOW)/..)

export DESIGN_NAME     = rssi_sequencer
export DESIGN_NICKNAME = rssi_sequencer
export PLATFORM        = ihp-sg13g2

# ----------------------------------------------------------------------------
# Sources and constraints
# ----------------------------------------------------------------------------

export VERILOG_FILES      = $(SEQUENCER_ROOT)/rtl/rssi_sequencer.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(SEQUENCER_FLOW)/rssi_sequencer.sdc

# SDC_FILE is no longer set when the POST_CTS_TCL hook runs.
export SEQUENCER_SDC      = $(SDC_FILE)

# ----------------------------------------------------------------------------
# Corners
# ----------------------------------------------------------------------------

export CORNERS        = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib

# ----------------------------------------------------------------------------
# Floorplan and placement
# ----------------------------------------------------------------------------

export CORE_UTILIZATION = 30
export PLACE_DENSITY    = 0.60
export MAKE_TRACKS      = $(SEQUENCER_FLOW)/tracks.tcl

# plain fillers, no decap cells
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# ----------------------------------------------------------------------------
# Clock tree and repair
# ----------------------------------------------------------------------------

# The Liberty fanout limit of 8 binds the clock tree as well. With 62 flops
# the tree has 16 leaf buffers, and a buffer every 20 um puts branch buffers
# between them and the root in this small core.
export CTS_CLUSTER_SIZE  = 8
export CTS_BUF_DISTANCE  = 20
export HOLD_SLACK_MARGIN = 0.1

# Timing is repaired after the tree from the SDC sourced again, so that the
# port budgets count from the built tree.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(SEQUENCER_FLOW)/post_cts.tcl

# ----------------------------------------------------------------------------
# Routing and reports
# ----------------------------------------------------------------------------

export FASTROUTE_TCL         = $(SEQUENCER_FLOW)/fastroute.tcl
export POST_FINAL_REPORT_TCL = $(SEQUENCER_FLOW)/final_checks.tcl
