export PLATFORM    = asap7
export DESIGN_NAME = bunsync_ctrl

FLOW_DIR := $(abspath $(dir $(DESIGN_CONFIG)))

export VERILOG_FILES      = $(sort $(wildcard $(FLOW_DIR)/../rtl/*.sv))
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(FLOW_DIR)/bunsync_ctrl.sdc

# the SDC again after the tree, for repair with propagated clocks (SDC_FILE is unset by then)
export BUNSYNC_SDC            = $(SDC_FILE)
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(FLOW_DIR)/post_cts.tcl

# synthesis at the slow corner, repair at both
export CORNER         = WC
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(WC_NLDM_LIB_FILES)
export FAST_LIB_FILES = $(BC_NLDM_LIB_FILES)

# margins in ps
export HOLD_SLACK_MARGIN  = 20
export SETUP_SLACK_MARGIN = 10

export CORE_UTILIZATION = 40
export PLACE_DENSITY    = 0.60
export CORE_MARGIN      = 2

export OR_SEED = 1

# routing
# The detailed router takes the access points that global routing stored in the database
# (-no_pin_access) instead of finding them again. The repair after global routing found
# nothing to repair here and is skipped, which also keeps those access points valid, since
# no cell is added or moved after they are found.
export SKIP_INCREMENTAL_REPAIR = 1
export DETAILED_ROUTE_ARGS     = -or_seed $(OR_SEED) -droute_end_iter 64 -drc_report_iter_step 5 -verbose 1 -no_pin_access
