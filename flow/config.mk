# ----------------------------------------------------------------------------
# config.mk  ORFS configuration of the clock generator logic
# ----------------------------------------------------------------------------

FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))

# ---------------------------------------------------------------- design
export PLATFORM           = asap7
export DESIGN_NAME        = clock_generator_logic
export DESIGN_NICKNAME    = clock_generator_logic
export VERILOG_FILES      = $(sort $(wildcard $(FLOW_DIR)/../rtl/*.sv))
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(FLOW_DIR)/clock_generator_logic.sdc

# ---------------------------------------------------------------- synthesis
# The band search's four record products map to Booth multipliers. On their
# array form the generic ABC pass inside synth spent about 420 s in its
# equivalence sweep (&fraig), against 37 s for the whole synthesis here.
export SYNTH_ARGS = -booth

# ---------------------------------------------------------------- corners
# The platform synthesises at its fast corner unless told otherwise.
export CORNER            = WC
export CORNERS           = slow fast
export SLOW_LIB_FILES    = $(WC_NLDM_LIB_FILES)
export FAST_LIB_FILES    = $(BC_NLDM_LIB_FILES)
export HOLD_SLACK_MARGIN = 10

# ---------------------------------------------------------------- floorplan
export CORE_UTILIZATION  = 30
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN       = 2
export PLACE_DENSITY     = 0.35

# ---------------------------------------------------------------- repair
# Timing before routing reads 60 to 190 ps worse than the extracted layout, so
# repair after global routing only churns.
export SKIP_LAST_GASP          = 1
export SKIP_INCREMENTAL_REPAIR = 1
export SKIP_REPORT_METRICS     = 1

# Only the repair after the clock trees is held to the worst path, which gives
# the same layout here and keeps a failing SDC from working through every
# endpoint. The floorplan's repair of every endpoint must stay, or the routed
# setup slack is lost.
ifneq ($(filter do-4_1_cts,$(MAKECMDGOALS)),)
export TNS_END_PERCENT = 0
endif
