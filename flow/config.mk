# Ranzo controller on sky130hd

ifndef RANZO_ROOT
RANZO_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)
endif
SKY130HD_LIB = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export PLATFORM = sky130hd
export DESIGN_NAME = ranzo_ctrl
export DESIGN_NICKNAME = ranzo_ctrl

export VERILOG_FILES = $(RANZO_ROOT)/rtl/ranzo_ctrl.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(RANZO_ROOT)/flow/ranzo_ctrl.sdc
export RANZO_SDC = $(SDC_FILE)

# ABC gets its own target, because the flow would take the SDC's period in ns as ps.
export ABC_CLOCK_PERIOD_IN_PS = 20000

# Of the two ss libraries at 1.60 V, -40 C is the slower on this block.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(SKY130HD_LIB)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(SKY130HD_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.3
export SETUP_SLACK_MARGIN = 1

# floorplan and placement
export CORE_UTILIZATION = 35
export CORE_MARGIN = 4
export PLACE_DENSITY = 0.55

# Timing repair after the tree is done by the POST_CTS_TCL hook, on propagated clocks.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(RANZO_ROOT)/flow/post_cts.tcl
