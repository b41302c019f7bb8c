# peafly controller on asap7

PEAFLY_FLOW := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
PEAFLY_ROOT := $(abspath $(PEAFLY_FLOW)/..)

export PLATFORM        = asap7
export DESIGN_NAME     = peafly_ctrl
export DESIGN_NICKNAME = peafly_ctrl

export SYNTH_HDL_FRONTEND   = slang
export VERILOG_FILES        = $(sort $(wildcard $(PEAFLY_ROOT)/rtl/*.sv))
export VERILOG_INCLUDE_DIRS = $(PEAFLY_ROOT)/rtl
export SDC_FILE             = $(PEAFLY_FLOW)/peafly_ctrl.sdc

# Every path has room at the slow corner, so ABC maps for area, which cuts the cells the router must reach.
export ABC_AREA = 1

# The SDC holds four clocks, so give ABC the ctlclk and ref period that most of the logic runs at.
export ABC_CLOCK_PERIOD_IN_PS = 4000

# synthesis at the slow corner, repair at both
export CORNER         = WC
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(WC_NLDM_LIB_FILES)
export FAST_LIB_FILES = $(BC_NLDM_LIB_FILES)

export CORE_UTILIZATION = 30
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN      = 2
export PLACE_DENSITY    = 0.55

# Pad every cell, because pin access of rows of abutted cells took most of the global routing step.
export CELL_PAD_IN_SITES_GLOBAL_PLACEMENT = 2
export CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 1

export HOLD_SLACK_MARGIN  = 20
export SETUP_SLACK_MARGIN = 20

# Placement is not timing or routability driven, because the slack is large and the routing demand low.
export GPL_TIMING_DRIVEN      = 0
export GPL_ROUTABILITY_DRIVEN = 0

# Route on M2 to M5 alone, because a routed run up to M7 left under 0.1 mm of wire above M5.
export MAX_ROUTING_LAYER = M5

# The global routing step has already found every pin's access points, and the router reuses them.
export DETAILED_ROUTE_ARGS = -verbose 1 -drc_report_iter_step 5 -no_pin_access

# worst slack of each corner into the final reports
export POST_FINAL_REPORT_TCL = $(PEAFLY_FLOW)/corner_report.tcl
