export DESIGN_NAME = bhima_ctrl
export PLATFORM    = sky130hd

export FLOW_DIR      := $(abspath $(dir $(DESIGN_CONFIG)))
export VERILOG_FILES  = $(FLOW_DIR)/../rtl/bhima_ctrl.sv
export SDC_FILE       = $(FLOW_DIR)/bhima_ctrl.sdc
export SYNTH_HDL_FRONTEND = slang

# TIMING CORNERS
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# FLOORPLAN
export CORE_UTILIZATION = 40
