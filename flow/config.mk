# ============================================================================
# config.mk  --  ORFS settings of the search logic on sky130hd
# ============================================================================

FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
HD_LIB   := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# ---------------------------------------------------------------- design
export DESIGN_NAME        = cal_search
export PLATFORM           = sky130hd
CAL_SEARCH_RTL           ?= $(FLOW_DIR)/../rtl/cal_search.sv
export VERILOG_FILES      = $(CAL_SEARCH_RTL)
export SDC_FILE           = $(FLOW_DIR)/cal_search.sdc
export SYNTH_HDL_FRONTEND = slang

# ---------------------------------------------------------------- corners
# The Liberty nearest slow_cold (1.60 V for 1.62 V) and fast_hot (100 C for
# 85 C).
export CORNERS            = slow fast
export SLOW_LIB_FILES     = $(HD_LIB)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES     = $(HD_LIB)/sky130_fd_sc_hd__ff_100C_1v95.lib
export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.1

# ---------------------------------------------------------------- floorplan
export CORE_UTILIZATION   = 30
export PLACE_DENSITY      = 0.6
export TNS_END_PERCENT    = 100

# ---------------------------------------------------------------- ports
# Left to itself, buffer_ports picks clkdlybuf4s15_1, which adds 0.9 ns to
# strobe and sample at the slow corner.
export BUFFER_PORTS_ARGS  = -buffer_cell sky130_fd_sc_hd__buf_2
