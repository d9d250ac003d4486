CAL_CTRL_FLOW := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
LIBERTY_DIR   := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME     = cal_ctrl
export DESIGN_NICKNAME = cal_ctrl
export PLATFORM        = sky130hd

export VERILOG_FILES      = $(CAL_CTRL_FLOW)/../rtl/cal_ctrl.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(CAL_CTRL_FLOW)/constraint.sdc

# TIMING CORNERS
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# FLOORPLAN
export CORE_UTILIZATION = 35

# REPAIR AFTER THE TREE
# Timing repair after the tree runs in post_cts.tcl, once the SDC has been read
# again with the tree built. SDC_FILE is unset by then, so the path goes under
# a name of the design's own.
export CAL_CTRL_SDC           = $(SDC_FILE)
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(CAL_CTRL_FLOW)/post_cts.tcl
export HOLD_SLACK_MARGIN      = 0.1
