# gaurel_ctrl on sky130hd

GAUREL_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)
SKY130HD_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = gaurel_ctrl
export PLATFORM    = sky130hd

export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES = $(sort $(wildcard $(GAUREL_ROOT)/rtl/*.sv))
export SDC_FILE      = $(GAUREL_ROOT)/flow/gaurel_ctrl.sdc

# Liberty corners
# Timing is repaired at both together, since the stock flow otherwise repairs
# the typical view alone.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(SKY130HD_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(SKY130HD_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib

export CORE_UTILIZATION = 35
export PLACE_DENSITY = 0.55

# Sites left free beside each cell. They shorten detailed routing, and at
# every legalisation they keep conb_1 clear of its neighbours, which would
# otherwise break npc.2 in the kit's DRC deck.
export CELL_PAD_IN_SITES_GLOBAL_PLACEMENT = 3
export CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 1

export SETUP_SLACK_MARGIN = 0.05
export HOLD_SLACK_MARGIN = 0.1

# Timing repair after the tree
# The port budgets follow the tree, so the constraints are read again once it
# is built and the repair runs in our own hook. SDC_FILE is unset by then.
export SKIP_CTS_REPAIR_TIMING = 1
export GAUREL_SDC = $(SDC_FILE)
export POST_CTS_TCL = $(GAUREL_ROOT)/flow/post_cts.tcl

# Detailed routing reuses the pin access that global routing stored in the
# database instead of computing it again.
export DETAILED_ROUTE_ARGS = -droute_end_iter 64 -verbose 1 -drc_report_iter_step 5 -no_pin_access

export POST_FINAL_REPORT_TCL = $(GAUREL_ROOT)/flow/corners.tcl
