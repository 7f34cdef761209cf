# ----------------------------------------------------------------------------
# config.mk  Stock asap7 flow settings of the cerd2d_tx logic
# ----------------------------------------------------------------------------

export PLATFORM            = asap7
export DESIGN_NAME         = cerd2d_tx
export DESIGN_NICKNAME     = cerd2d_tx

# ---- sources
export VERILOG_FILES       = $(CERD2D_ROOT)/rtl/cerd2d_pkg.sv \
                             $(filter-out %/cerd2d_pkg.sv,$(sort $(wildcard $(CERD2D_ROOT)/rtl/*.sv)))
export SDC_FILE            = $(CERD2D_ROOT)/flow/cerd2d_tx/constraint.sdc
export SYNTH_HDL_FRONTEND  = slang

# ---- corners
# Synthesis maps at the slow corner, and every repair sees both.
export CORNER              = WC
export CORNERS             = slow fast
export SLOW_LIB_FILES      = $(WC_NLDM_LIB_FILES)
export FAST_LIB_FILES      = $(BC_NLDM_LIB_FILES)
export HOLD_SLACK_MARGIN   = 20

# ---- floorplan
export CORE_UTILIZATION    = 45
export CORE_ASPECT_RATIO   = 1
export CORE_MARGIN         = 2

# ---- run time
include $(CERD2D_ROOT)/flow/runtime.mk
