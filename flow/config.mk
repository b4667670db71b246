# Calibration logic on ihp-sg13g2, stock ORFS flow

FLOW_DIR := $(abspath $(dir $(DESIGN_CONFIG)))
PROJECT_DIR := $(abspath $(FLOW_DIR)/..)
STDCELL_LIB_DIR := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib

export DESIGN_NAME = calibration
export DESIGN_NICKNAME = calibration
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(PROJECT_DIR)/rtl/calibration.sv
export SDC_FILE = $(FLOW_DIR)/calibration.sdc
export SYNTH_HDL_FRONTEND = slang

# Corners
# The kit's Liberty covers 1.08 V to 1.32 V only, while the logic runs from
# VSTORE down to 0.8 V. The slow corner is therefore the 1.08 V view, and
# nothing here times the logic below it.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(STDCELL_LIB_DIR)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(STDCELL_LIB_DIR)/sg13g2_stdcell_fast_1p32V_m40C.lib
export LIB_FILES = $(SLOW_LIB_FILES)

# Floorplan
export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.6

# Clock tree
# The Liberty limits every net to a fanout of 8, the tree included.
export CTS_CLUSTER_SIZE = 8
export CTS_CLUSTER_DIAMETER = 50
export CTS_BUF_DISTANCE = 100

# Repair
export HOLD_SLACK_MARGIN = 0.1

# Fill and routing
# Decap cells break rule M1.b in the kit's DRC, so rows are filled with
# fill cells alone.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
export MAKE_TRACKS = $(FLOW_DIR)/tracks.tcl
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

# Reset reach and slack at each corner
export POST_FINAL_REPORT_TCL = $(FLOW_DIR)/final_checks.tcl

# Run
export OR_SEED = 5813
export NUM_CORES = 1
