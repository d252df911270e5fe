FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
STDCELL_LIB := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell

export DESIGN_NAME = dcm_ctrl
export PLATFORM = ihp-sg13g2
export VERILOG_FILES = $(FLOW_DIR)/../rtl/dcm_ctrl.sv
export SDC_FILE = $(FLOW_DIR)/dcm_ctrl.sdc
export DCM_CTRL_SDC = $(SDC_FILE)

# CORNERS
export CORNERS = slow fast
export SLOW_LIB_FILES = $(STDCELL_LIB)_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(STDCELL_LIB)_fast_1p32V_m40C.lib
# Synthesis maps against the slow corner
export LIB_FILES = $(SLOW_LIB_FILES)

# FLOORPLAN
export CORE_UTILIZATION = 45
export CORE_MARGIN = 4
export PLACE_DENSITY = 0.7
export PDN_TCL = $(FLOW_DIR)/pdn.tcl
export MAKE_TRACKS = $(FLOW_DIR)/tracks.tcl

# CLOCK TREE
# Liberty's fanout limit of 8 binds the tree as well
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_DIR)/post_cts.tcl

# REPAIR
export SETUP_SLACK_MARGIN = 0.05
export HOLD_SLACK_MARGIN = 0.05

# ROUTING
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl
# Decap cells are left out of the fill
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# REPORTS
export POST_FINAL_REPORT_TCL = $(FLOW_DIR)/final_slack.tcl
