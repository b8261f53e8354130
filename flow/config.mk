# ============================================================================
# config.mk              ORFS design setup of the sequencer on asap7
# ============================================================================

export PLATFORM         = asap7
export DESIGN_NAME      = sequencer
export DESIGN_NICKNAME  = sequencer

export FLOW_ROOT       := $(patsubst %/,%,$(dir $(DESIGN_CONFIG)))
export VERILOG_FILES    = $(FLOW_ROOT)/../rtl/sequencer.sv
export SDC_FILE         = $(FLOW_ROOT)/sequencer.sdc
export SYNTH_HDL_FRONTEND = slang

# ----------------------------------------------------------------------------
# Corners
# ----------------------------------------------------------------------------
# Synthesis maps at the slow corner, because the platform's default is the
# fast one. Placement, tree and routing repair then see both.

export CORNER           = WC
export CORNERS          = slow fast
export SLOW_LIB_FILES   = $(WC_NLDM_LIB_FILES)
export FAST_LIB_FILES   = $(BC_NLDM_LIB_FILES)

# ----------------------------------------------------------------------------
# Floorplan and placement
# ----------------------------------------------------------------------------

export CORE_UTILIZATION = 55
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN      = 1
export PLACE_DENSITY    = 0.70

# One site of padding beside every cell eases pin access on M1, where most of
# the router's time goes on this block.
export CELL_PAD_IN_SITES_GLOBAL_PLACEMENT = 1
export CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 1

# ----------------------------------------------------------------------------
# Repair
# ----------------------------------------------------------------------------
# The hold margin covers the gap between the flow's last estimate and a
# fresh extraction at either corner.

export HOLD_SLACK_MARGIN  = 20
export SETUP_SLACK_MARGIN = 0
export SKIP_LAST_GASP     = 1

# ----------------------------------------------------------------------------
# Reports
# ----------------------------------------------------------------------------

export POST_FINAL_REPORT_TCL = $(FLOW_ROOT)/corners.tcl
