# ORFS configuration of the sequencer hoist_seq on sky130hd

HOIST_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)
PDK_ROOT ?= /opt/pdk
HOIST_LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = hoist_seq
export DESIGN_NICKNAME = hoist_seq
export PLATFORM = sky130hd

export VERILOG_FILES = $(HOIST_ROOT)/rtl/hoist_seq.sv
export SDC_FILE = $(HOIST_ROOT)/flow/hoist_seq.sdc

# Synthesis
# The 400 ns period leaves every path slack, so ABC maps for area.
export ABC_AREA = 1

# Floorplan
export CORE_UTILIZATION = 35
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN = 2
export PLACE_DENSITY = 0.60

# Repair corners
# The logic supply spans 1.62 V to 1.98 V and -20 C to 85 C. At 1.60 V the cells are
# slower cold than hot, so ss_n40C_1v60 is the slow view. ff_n40C_1v95 is the fastest
# ff view that the kit has. It is 30 mV short of 1.98 V, which the hold margin is kept for.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(HOIST_LIB_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(HOIST_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# Tie cells padded at every legalisation
export PRE_DETAIL_PLACE_TCL = $(HOIST_ROOT)/flow/padding.tcl
export PRE_CTS_TCL = $(HOIST_ROOT)/flow/padding.tcl
export PRE_GLOBAL_ROUTE_TCL = $(HOIST_ROOT)/flow/padding.tcl
export PRE_REPAIR_TIMING_POST_PLACE_TCL = $(HOIST_ROOT)/flow/padding.tcl
