DIGITAL_FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
DIGITAL_LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# DESIGN
export DESIGN_NAME = yermod_digital
export DESIGN_NICKNAME = yermod_digital
export PLATFORM = sky130hd
export VERILOG_FILES = $(addprefix $(abspath $(DIGITAL_FLOW_DIR)/../rtl)/, \
	reset_synchronizer.sv sinc3.sv rc_search.sv yermod_digital.sv)
export SDC_FILE = $(DIGITAL_FLOW_DIR)/constraint.sdc

# Yosys's own reader keeps the signed output port, which OpenSTA's netlist reader refuses.
export SYNTH_HDL_FRONTEND = slang

# CORNERS
# The stock flow repairs the typical corner only. Both sign-off corners are given, so that
# setup is repaired at the slow one and hold at the fast one.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(DIGITAL_LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(DIGITAL_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# FLOORPLAN AND PLACEMENT
export CORE_UTILIZATION = 35
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN = 4
export PLACE_DENSITY = 0.55

# LEGALISATION HOOKS
export PRE_DETAIL_PLACE_TCL = $(DIGITAL_FLOW_DIR)/tie_padding.tcl
export PRE_REPAIR_TIMING_POST_PLACE_TCL = $(DIGITAL_FLOW_DIR)/tie_padding.tcl
export PRE_CTS_TCL = $(DIGITAL_FLOW_DIR)/tie_padding.tcl
export PRE_GLOBAL_ROUTE_TCL = $(DIGITAL_FLOW_DIR)/tie_padding.tcl

# CLOCK TREE
# Timing is repaired after the tree in post_cts.tcl instead, once the port delays have been
# moved to the registers' mean clock arrival.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(DIGITAL_FLOW_DIR)/post_cts.tcl
# SDC_FILE is unset in the flow's session by then.
export DIGITAL_SDC = $(DIGITAL_FLOW_DIR)/constraint.sdc
