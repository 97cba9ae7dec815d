# ==============================================================================
# config.mk    ORFS asap7 settings for lonar_top
# ==============================================================================

export PLATFORM            = asap7
export DESIGN_NAME         = lonar_top
export DESIGN_NICKNAME     = lonar

export VERILOG_FILES       = $(sort $(wildcard $(LONAR_ROOT)/rtl/*.sv))
export SDC_FILE            = $(LONAR_ROOT)/flow/lonar_top.sdc
export LONAR_SDC           = $(SDC_FILE)
export SYNTH_HDL_FRONTEND  = slang

# ------------------------------------------------------------------------------
# Corners
# ------------------------------------------------------------------------------
# The platform's default corner is the fast one, so synthesis is pointed at
# the slow Liberty and both corners are repaired and reported.
export CORNER              = WC
export CORNERS             = slow fast
export SLOW_LIB_FILES      = $(WC_NLDM_LIB_FILES)
export FAST_LIB_FILES      = $(BC_NLDM_LIB_FILES)
export HOLD_SLACK_MARGIN   = 10
export SETUP_SLACK_MARGIN  = 10

# ------------------------------------------------------------------------------
# Floorplan and placement
# ------------------------------------------------------------------------------
# Sparse rows and padded cells, because detailed routing sets the flow's
# cost and most of its violations are end-of-line spacing on M2 between
# neighbouring pins.
export CORE_UTILIZATION    = 35
export CORE_ASPECT_RATIO   = 1
export CORE_MARGIN         = 2
export PLACE_DENSITY       = 0.45
export CELL_PAD_IN_SITES_GLOBAL_PLACEMENT = 2
export CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 1

# Timing-driven global placement took 3.7 minutes against 1.5 without, and
# the timing is repaired after the tree in any case.
export GPL_TIMING_DRIVEN   = 0

# ------------------------------------------------------------------------------
# Timing repair
# ------------------------------------------------------------------------------
# The tree's own repair is replaced by one after the SDC is read again with
# the tree built, so that port budgets count from the real clock arrival.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL        = $(LONAR_ROOT)/flow/post_cts.tcl
export SKIP_LAST_GASP      = 1

# ------------------------------------------------------------------------------
# Routing and reports
# ------------------------------------------------------------------------------
export FASTROUTE_TCL        = $(LONAR_ROOT)/flow/fastroute.tcl
export DETAILED_ROUTE_END_ITERATION = 20
export POST_FINAL_REPORT_TCL = $(LONAR_ROOT)/flow/corner_report.tcl
