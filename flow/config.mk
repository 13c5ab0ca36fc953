# therm_ctrl on ihp-sg13g2: make -f $FLOW_HOME/Makefile DESIGN_CONFIG=<this file>, from a work folder

export THERM_ROOT ?= $(abspath $(dir $(DESIGN_CONFIG))..)

export DESIGN_NAME = therm_ctrl
export DESIGN_NICKNAME = therm_ctrl
export PLATFORM = ihp-sg13g2

# RTL and constraints
# Kit cells instantiated in the RTL come from the Liberty that Yosys reads, so the RTL
# is read as it is, with no stub.
export VERILOG_FILES = $(THERM_ROOT)/rtl/therm_ctrl.sv
export SDC_FILE = $(THERM_ROOT)/flow/therm_ctrl.sdc

# SDC_FILE is unset after synthesis, so the hook after the clock tree reads this name.
export THERM_SDC = $(THERM_ROOT)/flow/therm_ctrl.sdc

# Corners
# The stock flow repairs one corner unless both Liberty corners are named.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
# Hold is repaired to 0.1 ns, so that the extraction after routing leaves it positive.
export HOLD_SLACK_MARGIN = 0.1

# Floorplan
export CORE_UTILIZATION = 25
export PLACE_DENSITY = 0.6
export MAKE_TRACKS = $(THERM_ROOT)/flow/make_tracks.tcl

# Clock tree
# The Liberty fanout limit of 8 holds on the clock nets too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(THERM_ROOT)/flow/post_cts.tcl

# Routing
export FASTROUTE_TCL = $(THERM_ROOT)/flow/fastroute.tcl
export OR_SEED = 42

# Fill cells, no decaps
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# Worst slack at each corner, into reports/.../6_corner_slack.rpt
export POST_FINAL_REPORT_TCL = $(THERM_ROOT)/flow/corner_slack.tcl
