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

# Corners are repaired together. The flow's hold view mixes them, and with a
# margin of 0.05 ns its repair left 0.039 ns of hold slack at the fast corner
# at sign-off, so it is given 0.08 ns.
export CORNERS            = slow fast
export HOLD_SLACK_MARGIN  = 0.08
export SETUP_SLACK_MARGIN = 0.05

# floorplan and placement
export CORE_UTILIZATION   = 45
export PLACE_DENSITY      = 0.60

# One free site on each side of every cell keeps neighbours' pins apart, so
# pin access checks no pairs of abutting cells.
export CELL_PAD_IN_SITES_GLOBAL_PLACEMENT = 1
export CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 1

# hooks, all in flow.tcl
export MAKE_TRACKS           = $(PROJECT_DIR)/flow/flow.tcl
export FASTROUTE_TCL         = $(PROJECT_DIR)/flow/flow.tcl
export LAYER_PARASITICS_FILE = $(PROJECT_DIR)/flow/flow.tcl

# clock tree within the Liberty fanout limit of 8
export CTS_CLUSTER_SIZE   = 8
export CTS_BUF_DISTANCE   = 100

# The global route step has found and saved the pin access already, so the
# detailed router reuses it. These are the stock arguments otherwise.
export DETAILED_ROUTE_ARGS = -no_pin_access -droute_end_iter 64 -verbose 1 -drc_report_iter_step 5

# fill without decap cells
export FILL_CELLS         = sg13g2_fill_1 sg13g2_fill_2

# The bench reads only the router's log, the final database and the SPEF, so
# the stage reports and the IR drop analysis are skipped.
export SKIP_REPORT_METRICS = 1
export PWR_NETS_VOLTAGES   =
export GND_NETS_VOLTAGES   =

# One thread costs the least CPU time. A second one halves the detailed
# router's wall time, but global placement and the clock tree step then take
# nearly twice the CPU time for the same result.
export NUM_CORES           = 1
