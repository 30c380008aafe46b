# ============================================================================
# config.mk    ORFS design configuration of the control logic
# ============================================================================
# RINTH_ROOT is set by flow/flow.tcl to the repository root.
export DESIGN_NAME     = control
export DESIGN_NICKNAME = control
export PLATFORM        = sky130hd

export VERILOG_FILES      = $(RINTH_ROOT)/rtl/control.sv
export SDC_FILE           = $(RINTH_ROOT)/flow/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# ----------------------------------------------------------------------------
# Timing corners
# ----------------------------------------------------------------------------
LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export CORNERS           = slow fast
export SLOW_LIB_FILES    = $(LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES    = $(LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# ----------------------------------------------------------------------------
# Floorplan
# ----------------------------------------------------------------------------
# About 25 cells. The die is set by the 26 pins and by the met4 and met5
# straps, whose pitch is 27 um, so that each axis holds two of them.
export DIE_AREA      = 0 0 80 80
export CORE_AREA     = 10 10 70 70
export PLACE_DENSITY = 0.3

export NUM_CORES = 2
