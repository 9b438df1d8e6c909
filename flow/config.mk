export DESIGN_NAME = ldo_ctrl
export PLATFORM    = sky130hd

PROJECT_DIR := $(abspath $(dir $(DESIGN_CONFIG))/..)

export VERILOG_FILES = $(PROJECT_DIR)/rtl/ldo_icg.sv \
                       $(PROJECT_DIR)/rtl/ldo_flag_catch.sv \
                       $(PROJECT_DIR)/rtl/ldo_ctrl.sv
export SYNTH_HDL_FRONTEND = slang
export VERILOG_DEFINES = -D SKY130_CELLS
export SDC_FILE = $(PROJECT_DIR)/flow/ldo_ctrl.sdc

# slow at or below the 1.5 V rail, fast at 1.95 V
KIT_LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(KIT_LIB_DIR)/sky130_fd_sc_hd__ss_n40C_1v44.lib
export FAST_LIB_FILES = $(KIT_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.6

export OR_SEED = 1
export DETAILED_ROUTE_END_ITERATION = 64
