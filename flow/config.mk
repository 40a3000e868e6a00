PROJECT_DIR := $(realpath $(dir $(DESIGN_CONFIG))..)

export DESIGN_NAME = duitune_ctrl
export DESIGN_NICKNAME = duitune
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(PROJECT_DIR)/rtl/duitune_ctrl.sv $(PROJECT_DIR)/rtl/duitune_therm.sv
export SDC_FILE = $(PROJECT_DIR)/flow/duitune_ctrl.sdc
export SYNTH_HDL_FRONTEND = slang

# timing at both of the platform's corners, slow_1p08V_125C and fast_1p32V_m40C
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.1

# floorplan
# The power ring needs a core of at least 100 um, 20 um inside the die.
export DIE_AREA = 0 0 140 140
export CORE_AREA = 20 20 120 120
export PLACE_DENSITY = 0.6

# clock tree
# The kit's fanout limit of 8 holds for clock buffers too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# routing hooks, written by flow.sh into the work folder
export MAKE_TRACKS = $(WORK_HOME)/make_tracks.tcl
export FASTROUTE_TCL = $(WORK_HOME)/fastroute.tcl

# The decap cells break the kit's rule M1.b, so only fill cells are used.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

export NUM_CORES = 2
export OR_SEED = 7
