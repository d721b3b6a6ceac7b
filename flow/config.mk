#------------------------------------------------------------------------------
# config.mk   OpenROAD flow settings of the trim logic
#------------------------------------------------------------------------------
FLOW_CONFIG_DIR := $(realpath $(dir $(lastword $(MAKEFILE_LIST))))
PROJECT_DIR     := $(realpath $(FLOW_CONFIG_DIR)/..)

# design
export DESIGN_NAME        = cloq_trim
export DESIGN_NICKNAME    = cloq_trim
export PLATFORM           = ihp-sg13g2
export VERILOG_FILES      = $(PROJECT_DIR)/rtl/cloq_trim.sv
export SDC_FILE           = $(FLOW_CONFIG_DIR)/cloq_trim.sdc
export SYNTH_HDL_FRONTEND = slang
export ABC_CLOCK_PERIOD_IN_PS = 100000

# corners
export CORNERS           = slow fast
export SLOW_LIB_FILES    = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES    = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1

# floorplan
# The power ring needs a core of 100 um or more with 20 um of die around it.
# Both corners of the core sit on the 3.36 um grid common to the 0.48 um
# and 0.42 um track pitches, so the cells' pins line up with the tracks.
export DIE_AREA      = 0 0 141.12 141.12
export CORE_AREA     = 20.16 20.16 120.96 120.96
export MAKE_TRACKS   = $(FLOW_CONFIG_DIR)/tracks.tcl
export PLACE_DENSITY = 0.65

# clock tree
# Liberty's fanout limit of 8 holds on the clock net as well.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# routing
export FASTROUTE_TCL = $(FLOW_CONFIG_DIR)/fastroute.tcl

# Decap cells break rule M1.b of the kit's DRC, so only fill cells are placed.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
