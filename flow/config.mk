export DESIGN_NAME     = dubcol_logic
export DESIGN_NICKNAME = dubcol_logic
export PLATFORM        = sky130hd

DUBCOL_ROOT := $(abspath $(dir $(DESIGN_CONFIG))/..)

export VERILOG_FILES      = $(addprefix $(DUBCOL_ROOT)/rtl/,dubcol_cal.sv dubcol_read.sv dubcol_logic.sv)
export SDC_FILE           = $(DUBCOL_ROOT)/flow/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

export CORE_UTILIZATION = 35

# Slow and fast corners of the read-out's 1.62-1.98 V and 0-85 C, both repaired
LIB_DIR := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS           = slow fast
export SLOW_LIB_FILES    = $(LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES    = $(LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1
