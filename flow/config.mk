# reset_hold on sky130hd

FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(DESIGN_CONFIG))))
PROJECT_DIR := $(patsubst %/,%,$(dir $(FLOW_DIR)))
LIB_DIR := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = reset_hold
export PLATFORM = sky130hd

export VERILOG_FILES = $(PROJECT_DIR)/rtl/reset_hold.sv
export SDC_FILE = $(FLOW_DIR)/reset_hold.sdc
export SYNTH_HDL_FRONTEND = slang

# small fixed die, about 80 cells
export DIE_AREA = 0 0 80 80
export CORE_AREA = 10 10 70 70
export PLACE_DENSITY = 0.4

# repair at both sign-off corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.3
export SETUP_SLACK_MARGIN = 0.5
