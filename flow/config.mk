# ilocap_cal in the stock sky130hd flow
export DESIGN_NAME = ilocap_cal
export DESIGN_NICKNAME = ilocap_cal
export PLATFORM = sky130hd

CONFIG_DIR := $(abspath $(dir $(DESIGN_CONFIG)))

export VERILOG_FILES = $(CONFIG_DIR)/../rtl/ilocap_cal.sv
export SDC_FILE = $(CONFIG_DIR)/ilocap_cal.sdc
export SYNTH_HDL_FRONTEND = slang

# timing and repair at both Liberty extremes
LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ff_100C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# a core of at least two power straps each way
export DIE_AREA = 0 0 80 80
export CORE_AREA = 10 10 70 70
export PLACE_DENSITY = 0.45

export OR_SEED = 1
