# Spikel control logic on sky130hd

# Take every path from DESIGN_CONFIG, so that a copy of the project runs its own sources.
SPIKEL_FLOW := $(patsubst %/,%,$(dir $(DESIGN_CONFIG)))
SPIKEL_ROOT := $(patsubst %/,%,$(dir $(SPIKEL_FLOW)))
LIB_DIR := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = spikel_ctrl
export PLATFORM = sky130hd

export VERILOG_FILES = $(sort $(wildcard $(SPIKEL_ROOT)/rtl/*.sv))
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(SPIKEL_FLOW)/spikel_ctrl.sdc

# Slow and fast corners, each repaired. No Liberty of the kit is at 1.71 V and 125 C, so the slow
# corner is 1.60 V at 100 C and the fast one 1.95 V at -40 C, both outside the 1.71 to 1.89 V supply.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1

export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.55

# per-corner worst slack, after the flow's own final report
export POST_FINAL_REPORT_TCL = $(SPIKEL_FLOW)/corner_slack.tcl
