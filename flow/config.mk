# ============================================================================
# config.mk  ORFS configuration of column_ctrl on sky130hd
# ============================================================================

FLOW_DIR     := $(dir $(abspath $(lastword $(MAKEFILE_LIST))))
PROJECT_DIR  := $(abspath $(FLOW_DIR)..)
LIBERTY_DIR  := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# ---------------------------------------------------------------- design
export DESIGN_NAME        = column_ctrl
export DESIGN_NICKNAME    = column_ctrl
export PLATFORM           = sky130hd
export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES      = $(PROJECT_DIR)/rtl/column_pkg.sv \
                            $(PROJECT_DIR)/rtl/column_seq.sv \
                            $(PROJECT_DIR)/rtl/column_digital.sv \
                            $(PROJECT_DIR)/rtl/column_ctrl.sv
export SDC_FILE           = $(FLOW_DIR)constraint.sdc

# ---------------------------------------------------------------- corners
export CORNERS            = slow fast
export SLOW_LIB_FILES     = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES     = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN  = 0.1

# ---------------------------------------------------------------- floorplan and placement
export CORE_UTILIZATION   = 40
export PLACE_DENSITY      = 0.60
export TNS_END_PERCENT    = 100

# ---------------------------------------------------------------- reports
# Adds the slack of each corner and the enable margin to the final reports.
export POST_FINAL_REPORT_TCL = $(FLOW_DIR)corners.tcl
