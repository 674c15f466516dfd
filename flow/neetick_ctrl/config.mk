# ------------------------------------------------------------------------------
# config.mk  ORFS configuration of the loop logic
# ------------------------------------------------------------------------------
NEETICK_FLOW := $(realpath $(dir $(DESIGN_CONFIG)))
NEETICK_ROOT := $(realpath $(NEETICK_FLOW)/../..)

# ---------------------------------------------------------------- design
export PLATFORM           = asap7
export DESIGN_NAME        = neetick_ctrl
export DESIGN_NICKNAME    = neetick_ctrl
export ASAP7_USE_VT       = LVT
export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES      = $(sort $(wildcard $(NEETICK_ROOT)/rtl/*.sv))
export SDC_FILE           = $(NEETICK_FLOW)/constraint.sdc

# ---------------------------------------------------------------- corners
export CORNER            = WC
export CORNERS           = slow fast
export SLOW_LIB_FILES    = $(WC_NLDM_LIB_FILES)
export FAST_LIB_FILES    = $(BC_NLDM_LIB_FILES)
export HOLD_SLACK_MARGIN = 20

# ---------------------------------------------------------------- floorplan
export CORE_UTILIZATION  = 35
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN       = 1
export PLACE_DENSITY     = 0.35

# ---------------------------------------------------------------- run
export NUM_CORES         = 1

# Per-corner slack and the unconstrained count are written beside the
# stock final report, which gives the worst over both corners only.
export POST_FINAL_REPORT_TCL = $(NEETICK_FLOW)/final_checks.tcl
