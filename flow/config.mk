FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
PROJECT_DIR := $(patsubst %/,%,$(dir $(FLOW_DIR)))

export PLATFORM         = asap7
export DESIGN_NAME      = caiven_core
export DESIGN_NICKNAME  = caiven

# DESIGN
# caiven_cosim.sv is the ngspice wrapper and stays out of synthesis.
export VERILOG_FILES       = $(sort $(filter-out %/caiven_cosim.sv,$(wildcard $(PROJECT_DIR)/rtl/*.sv)))
export SYNTH_HDL_FRONTEND  = slang
export SDC_FILE            = $(FLOW_DIR)/constraint.sdc

# LIBRARIES
# The plan puts every block on the kit's low-threshold devices, the logic too.
export ASAP7_USE_VT  = LVT
export CORNER        = WC
export CORNERS       = slow fast
export SLOW_LIB_FILES = $(WC_NLDM_LIB_FILES)
export FAST_LIB_FILES = $(BC_NLDM_LIB_FILES)

# FLOORPLAN AND PLACEMENT
export CORE_UTILIZATION = 45
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN      = 2
export PLACE_DENSITY    = 0.60

# REPAIR
# Setup repair after the clock tree and after global routing took about 20 CPU minutes and moved the worst
# path by 0.03 ns of its 4.5 ns overrun, so setup is repaired at floorplan and placement only. The tree gets
# hold repair alone, with margin for the routes.
export HOLD_SLACK_MARGIN       = 40
export TNS_END_PERCENT         = 10
export SKIP_LAST_GASP          = 1
export SKIP_CTS_REPAIR_TIMING  = 1
export SKIP_INCREMENTAL_REPAIR = 1
export POST_CTS_TCL            = $(FLOW_DIR)/post_cts.tcl

# REPORTS
export POST_FINAL_REPORT_TCL = $(FLOW_DIR)/corner_slack.tcl
