# =============================================================================
# reg.mk: ORFS configuration of the control register
# =============================================================================

# DESIGN_NAME and every REG_ variable come from reg_flow.sh
export PLATFORM           = sky130hd
export DESIGN_NICKNAME    = $(DESIGN_NAME)
export VERILOG_FILES      = $(sort $(wildcard $(REG_ROOT)/rtl/*.sv))
ifeq ($(DESIGN_NAME),hauclamp_reg_pair)
export VERILOG_FILES     += $(REG_ROOT)/flow/reg_pair.sv
endif
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(REG_ROOT)/flow/reg.sdc
export REG_SDC            = $(SDC_FILE)

# Floorplan
export CORE_UTILIZATION   = 35
export CORE_ASPECT_RATIO  = 1
export CORE_MARGIN        = 2
export PLACE_DENSITY      = 0.55

# Corners of vccd
export CORNERS            = slow fast
export SLOW_LIB_FILES     = $(REG_SLOW_LIB)
export FAST_LIB_FILES     = $(REG_FAST_LIB)
export HOLD_SLACK_MARGIN  = 0.1

# The port budgets follow the built tree, so timing is repaired once the
# SDC has been read again after clock tree synthesis.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL       = $(REG_WORK)/post_cts.tcl
