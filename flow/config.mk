FLOW_DIR := $(patsubst %/,%,$(dir $(DESIGN_CONFIG)))
LIBERTY := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = hueptat_trim
export DESIGN_NICKNAME = hueptat_trim
export PLATFORM = sky130hd

export VERILOG_FILES = $(FLOW_DIR)/../rtl/hueptat_trim.sv
export VERILOG_INCLUDE_DIRS = $(FLOW_DIR)/../rtl
export SDC_FILE = $(FLOW_DIR)/hueptat_trim.sdc

export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.60

# TIMING CORNERS
# At 1.60 V the cold ss view is slower than the hot one.
# The kit has no view at 1.98 V, so ff at 1.95 V stands for the fast end.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIBERTY)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export SETUP_SLACK_MARGIN = 0.5
export HOLD_SLACK_MARGIN = 0.15
