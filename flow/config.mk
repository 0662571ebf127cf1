FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
LIB_DIR := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = ccii_trim
export PLATFORM = sky130hd

export VERILOG_FILES = $(FLOW_DIR)/../rtl/ccii_trim.sv
export SDC_FILE = $(FLOW_DIR)/ccii_trim.sdc
export SYNTH_HDL_FRONTEND = slang

export DIE_AREA = 0 0 60 60
export CORE_AREA = 5 5 55 55
export PLACE_DENSITY = 0.5

# corners of the 1.8 V supply, 1.62 to 1.98 V over 0 to 85 C
# the kit has no library at those points, so each corner takes the nearest one outside the range
# slow is ss at 1.60 V and -40 C, because at that supply the registers are slower cold than hot
# fast is ff at 1.95 V and -40 C, the highest supply in the kit, and the 5 % early derate covers
# the 30 mV up to 1.98 V
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.2
export SETUP_SLACK_MARGIN = 0.2
