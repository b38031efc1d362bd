export DESIGN_NAME = trimctl
export PLATFORM    = ihp-sg13g2

export PROJECT_DIR   = $(abspath $(DESIGN_DIR)/..)
export VERILOG_FILES = $(PROJECT_DIR)/rtl/trimctl.sv
export SDC_FILE      = $(DESIGN_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# two threads, since the machine is shared and the design is small
export NUM_CORES = 2

# CORNERS
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.05

# FLOORPLAN
# A core under about 100 um leaves no room for the platform's TopMetal1 straps (PDN-0185).
export DIE_AREA  = 0 0 140 140
export CORE_AREA = 20 20 120 120
export PLACE_DENSITY = 0.60

# CLOCK TREE
# The stock repair after the tree is skipped and done again in the hook, with the SDC read back
# so that the propagated clock applies.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(DESIGN_DIR)/post_cts.tcl
export TRIMCTL_SDC  = $(DESIGN_DIR)/constraint.sdc

# ROUTING
export MAKE_TRACKS   = $(DESIGN_DIR)/tracks.tcl
export FASTROUTE_TCL = $(DESIGN_DIR)/fastroute.tcl
