# radmote_ctrl on sky130hd, for the stock OpenROAD-flow-scripts flow
# RADMOTE_ROOT is the repository's root, set by flow/run_flow.py.
export DESIGN_NAME = radmote_ctrl
export PLATFORM = sky130hd

export VERILOG_FILES = $(RADMOTE_ROOT)/rtl/radmote_ctrl.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(RADMOTE_ROOT)/flow/radmote_ctrl.sdc

# The flow drops SDC_FILE before the tree is built, so the timing repair after it reads this one
export RADMOTE_SDC = $(RADMOTE_ROOT)/flow/radmote_ctrl.sdc

export CORE_UTILIZATION = 35
export PLACE_DENSITY = 0.6

# Corners
# Repair sees the slow and fast corners. The typical one is only there so that the
# final report gives the power at the typical corner.
LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast typ
export SLOW_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export TYP_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__tt_025C_1v80.lib

# Timing repair
export HOLD_SLACK_MARGIN = 0.2
export SETUP_SLACK_MARGIN = 0.1
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(RADMOTE_ROOT)/flow/post_cts.tcl

# Routing
export PRE_GLOBAL_ROUTE_TCL = $(RADMOTE_ROOT)/flow/pre_global_route.tcl
export DETAILED_ROUTE_ARGS = -droute_end_iter 64 -min_access_points 1 -verbose 1
