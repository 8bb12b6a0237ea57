export PLATFORM    = asap7
export DESIGN_NAME = dq_ctrl

FLOW_DIR    := $(abspath $(dir $(DESIGN_CONFIG)))
PROJECT_DIR := $(abspath $(FLOW_DIR)/..)

export VERILOG_FILES      = $(addprefix $(PROJECT_DIR)/,$(shell cat $(PROJECT_DIR)/rtl/files.f))
export SDC_FILE           = $(FLOW_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang
export ABC_AREA           = 1

# LIBRARIES
# RVT cells only, for synthesis and repair. The resized logic meets setup at the slow corner without LVT cells.
export ASAP7_USE_VT = RVT

# CORNERS
# Synthesis maps against the slow library, and repair sees both corners.
export CORNER         = WC
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(WC_NLDM_LIB_FILES)
export FAST_LIB_FILES = $(BC_NLDM_LIB_FILES)

# FLOORPLAN AND PLACEMENT
# A 100 um square holds the cells at about 39 % and gives the 841 pins a fifth of the 4,104 pin slots.
# One free site each side of every cell cut pin access from 5 minutes to seconds in both routers.
export DIE_AREA                           = 0 0 100 100
export CORE_AREA                          = 2.16 2.16 97.84 97.84
export PLACE_DENSITY                      = 0.55
export CELL_PAD_IN_SITES_GLOBAL_PLACEMENT = 1
export CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 1

# ROUTING
# Global routing reserves more of M2 and M3 than the platform does, see fastroute.tcl.
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

# REPAIR
# Repair after the tree runs from post_cts.tcl, because the port budgets are measured on the tree. Near the
# margin the flow's hold slack after global routing reads up to 8.3 ps above sign-off's, so 20 ps is kept.
export HOLD_SLACK_MARGIN      = 20
export SETUP_SLACK_MARGIN     = 0
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(FLOW_DIR)/post_cts.tcl
export DQ_SDC_FILE            = $(FLOW_DIR)/constraint.sdc

# RUN TIME
export SKIP_REPORT_METRICS = 1
export NUM_CORES ?= $(shell nproc)
