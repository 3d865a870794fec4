export PLATFORM    = asap7
export DESIGN_NAME = lq_ctrl

export VERILOG_FILES      = $(sort $(wildcard $(LQ_ROOT)/rtl/*.sv))
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(LQ_ROOT)/flow/lq_ctrl.sdc

# LIBRARIES
# Low-threshold cells, as the analog blocks use. Synthesis maps at the slow corner; placement,
# the tree and routing are repaired and timed at slow and fast together.
export ASAP7_USE_VT    = LVT
export CORNER          = WC
export CORNERS         = slow fast
export SLOW_LIB_FILES  = $(WC_NLDM_LIB_FILES)
export FAST_LIB_FILES  = $(BC_NLDM_LIB_FILES)

# FLOORPLAN
export CORE_UTILIZATION = 55
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN      = 1
export PLACE_DENSITY    = 0.60

# REPAIR
export SETUP_SLACK_MARGIN = 20
export HOLD_SLACK_MARGIN  = 20

# RUN
# One thread, so that placement and routing repeat exactly from run to run.
export NUM_CORES = 1
