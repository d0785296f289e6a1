# kuscal_ctrl flow configuration

FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
LIBERTY_DIR := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = kuscal_ctrl
export DESIGN_NICKNAME = kuscal_ctrl
export PLATFORM = sky130hd

# Sources and constraints
# run_flow.sh passes in the sources that rtl/rtl.mk lists.
export VERILOG_FILES = $(KUSCAL_SOURCES)
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(FLOW_DIR)/constraint.sdc
export ABC_CLOCK_PERIOD_IN_PS = 10000

# Map adders to plain gates. A ripple of fa_2 cells takes over 4 ns at the
# slow corner on the path from cmp to the stored word.
export ADDER_MAP_FILE :=

# Slow and fast corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_100C_1v95.lib

# Floorplan and placement
export CORE_UTILIZATION = 35
export PLACE_DENSITY = 0.50

# Timing repair
# The port budgets count from the built tree, so timing is repaired only once
# the SDC has been read again at the end of clock tree synthesis. The repair
# after global routing is skipped, because it spent minutes on the cmp paths
# without gain and once left the incremental router stopped at GRT-0232.
# Setup is repaired to 0.5 ns on placement estimates to leave room for the
# routed wires.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_DIR)/post_cts.tcl
export KUSCAL_SDC = $(SDC_FILE)
export SKIP_INCREMENTAL_REPAIR = 1
export SKIP_LAST_GASP = 1
export SETUP_SLACK_MARGIN = 0.5
export HOLD_SLACK_MARGIN = 0.1
