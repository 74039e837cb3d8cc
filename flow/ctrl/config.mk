# Canter controller on the stock ORFS flow, sky130hd
CTRL_FLOW_DIR := $(abspath $(dir $(DESIGN_CONFIG)))

export DESIGN_NAME = canter_ctrl
export PLATFORM = sky130hd

export VERILOG_FILES = $(abspath $(CTRL_FLOW_DIR)/../../rtl/canter_ctrl.sv)
export SDC_FILE = $(CTRL_FLOW_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# one thread a tool, as every other run of the project
export NUM_CORES = 1

# floorplan
export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.55

# Repair at both corners that are judged. The slow and fast Liberty are the kit's usual sign-off pair
# (ss 100 C 1.60 V, ff -40 C 1.95 V).
KIT_LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(KIT_LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(KIT_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1
export TNS_END_PERCENT = 100
