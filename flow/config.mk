# ----------------------------------------------------------------------------
# config.mk   ORFS settings of the duty counter on sky130hd
# ----------------------------------------------------------------------------

FLOW_DIR := $(abspath $(dir $(DESIGN_CONFIG)))
LIB_DIR  := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME     = duty_counter
export DESIGN_NICKNAME = duty_counter
export PLATFORM        = sky130hd

# Sources
export VERILOG_FILES      = $(FLOW_DIR)/../rtl/duty_counter.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(FLOW_DIR)/constraint.sdc

# Synthesis
export SYNTH_ARGS             = -noabc
export ABC_CLOCK_PERIOD_IN_PS = 17352

# Repair at both corners
export CORNERS           = slow fast
export SLOW_LIB_FILES    = $(LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES    = $(LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# Floorplan and placement
# A sparse core takes a quarter less detailed routing time, and the counter's
# area is not a limit.
export CORE_UTILIZATION = 30
export PLACE_DENSITY    = 0.50
