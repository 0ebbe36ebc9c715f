FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
HD_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = imasar_sar
export PLATFORM = sky130hd

export VERILOG_FILES = $(FLOW_DIR)/../rtl/imasar_sar.sv
export SDC_FILE = $(FLOW_DIR)/imasar_sar.sdc

# SYNTH_HDL_FRONTEND is left unset, so the RTL is read by yosys' own reader, because slang takes
# no flip-flop with both a set and a clear (the pd synchroniser)

# The kit's nearest supplies outside 1.7 to 1.9 V are 1.60 V and 1.95 V. Both are taken at -40 C,
# because at 1.60 V the cells are slower cold than at 100 C and at 1.95 V the flip-flops are faster.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(HD_LIB)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(HD_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib

export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.60

export SETUP_SLACK_MARGIN = 0.1
export HOLD_SLACK_MARGIN = 0.1
