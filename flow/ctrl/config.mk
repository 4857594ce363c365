CTRL_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/../..)
KIT_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = ctrl
export DESIGN_NICKNAME = ctrl
export PLATFORM = sky130hd
export WORK_HOME = $(CTRL_ROOT)/build/ctrl_flow

export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES = $(CTRL_ROOT)/rtl/ctrl.sv
export SDC_FILE = $(CTRL_ROOT)/flow/ctrl/ctrl.sdc

# the stock flow drops SDC_FILE before the post-tree script
export CTRL_SDC_FILE = $(SDC_FILE)

# slow at the ss_cold corner's -40 C and 1.60 V, fast at the kit's fastest, 1.95 V and -40 C
export CORNERS = slow fast
export SLOW_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib

export CORE_UTILIZATION = 20
export PLACE_DENSITY = 0.5
export HOLD_SLACK_MARGIN = 0.1

# timing repair after the tree runs in post_cts.tcl, against the constraints read again
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(CTRL_ROOT)/flow/ctrl/post_cts.tcl
