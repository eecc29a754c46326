export DESIGN_NAME = sial_ctrl
export DESIGN_NICKNAME = sial_ctrl
export PLATFORM = ihp-sg13g2

FLOW_DIR := $(dir $(DESIGN_CONFIG))

export VERILOG_FILES = $(FLOW_DIR)../cells/sial_ctrl.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(FLOW_DIR)constraint.sdc

# TIMING CORNERS
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1

# FLOORPLAN
# The platform's power ring and stripes need a core of about 100 um, far more than these few cells.
export DIE_AREA = 0 0 140 140
export CORE_AREA = 20 20 120 120
export PLACE_DENSITY = 0.5

# DELAY LINES
export PRE_FLOORPLAN_TCL = $(FLOW_DIR)dont_touch.tcl

# ROUTING
# The platform's own tracks miss the cells' grid and slow the router down.
export MAKE_TRACKS = $(FLOW_DIR)make_tracks.tcl
export FASTROUTE_TCL = $(FLOW_DIR)fastroute.tcl

# Decap cells break rule M1.b, so rows are filled with fill cells alone.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

export NUM_CORES = 2
export OR_SEED = 7
