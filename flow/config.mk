# ==============================================================================
# config.mk  stock flow settings of the receive logic
# ==============================================================================

PROJECT_DIR := $(abspath $(dir $(DESIGN_CONFIG))/..)

# design
export DESIGN_NAME        = core
export DESIGN_NICKNAME    = rufrx_core
export PLATFORM           = ihp-sg13g2
export VERILOG_FILES      = $(sort $(wildcard $(PROJECT_DIR)/rtl/*.sv))
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(PROJECT_DIR)/flow/core.sdc

# the flow drops SDC_FILE after synthesis, so its hooks read this one
export CORE_SDC           = $(PROJECT_DIR)/flow/core.sdc

# The platform reads the period from the SDC as a number, and a period set by
# variable gives 0.
export ABC_CLOCK_PERIOD_IN_PS = 3200

# corners, repaired together
export CORNERS            = slow fast
export HOLD_SLACK_MARGIN  = 0.05
export SETUP_SLACK_MARGIN = 0.05

# floorplan and placement
export CORE_UTILIZATION   = 45
export PLACE_DENSITY      = 0.60

# hooks, both in flow.tcl
export MAKE_TRACKS           = $(PROJECT_DIR)/flow/flow.tcl
export LAYER_PARASITICS_FILE = $(PROJECT_DIR)/flow/flow.tcl

# clock tree within the Liberty fanout limit of 8
export CTS_CLUSTER_SIZE   = 8
export CTS_BUF_DISTANCE   = 100

# routing
export FASTROUTE_TCL            =
export ROUTING_LAYER_ADJUSTMENT = 0.3

# fill without decap cells
export FILL_CELLS         = sg13g2_fill_1 sg13g2_fill_2

export NUM_CORES          = 2
