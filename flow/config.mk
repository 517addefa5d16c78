# ==============================================================================
# config.mk                     Stock flow settings for the control logic
# ==============================================================================
ESSPEL_ROOT := $(abspath $(dir $(DESIGN_CONFIG))/..)
KIT_LIB     := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME     = esspel_logic
export DESIGN_NICKNAME = esspel_logic
export PLATFORM        = sky130hd

export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES      = $(sort $(wildcard $(ESSPEL_ROOT)/rtl/*.sv))
export SDC_FILE           = $(ESSPEL_ROOT)/flow/constraint.sdc

# Synthesis aims at the logic clock, where ORFS would take the first period
# in the SDC (REF's) as picoseconds
export ABC_CLOCK_PERIOD_IN_PS = 12800

# ------------------------------------------------------------------------------
# Corners
# ------------------------------------------------------------------------------
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.1

# ------------------------------------------------------------------------------
# Floorplan and timing repair after the tree
# ------------------------------------------------------------------------------
export CORE_UTILIZATION = 40
export PLACE_DENSITY    = 0.60

# The port budgets count from the tree's mean arrival, so the SDC is read
# again once the tree is built and timing is repaired only then.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(ESSPEL_ROOT)/flow/post_cts.tcl
export ESSPEL_SDC             = $(SDC_FILE)

# Tie cell padding, set again in each step that legalises
export PRE_DETAIL_PLACE_TCL = $(ESSPEL_ROOT)/flow/padding.tcl
export PRE_CTS_TCL          = $(ESSPEL_ROOT)/flow/padding.tcl
export PRE_GLOBAL_ROUTE_TCL = $(ESSPEL_ROOT)/flow/padding.tcl
