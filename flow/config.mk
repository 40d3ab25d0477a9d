# ==============================================================================
# config.mk                   ORFS design setup for husmo_reg
# ==============================================================================
export DESIGN_NAME     = husmo_reg
export DESIGN_NICKNAME = husmo_reg
export PLATFORM        = ihp-sg13g2

export VERILOG_FILES = $(HUSMO_ROOT)/rtl/husmo_reg.sv
export SDC_FILE      = $(HUSMO_ROOT)/flow/husmo_reg.sdc
export HUSMO_SDC    := $(SDC_FILE)

# ------------------------------------------------------------------------------
# Corners
# ------------------------------------------------------------------------------
# The stock flow repairs a single corner unless both are named here.
export CORNERS           = slow fast
export HOLD_SLACK_MARGIN = 0.05

# Timing repair after the tree runs in post_cts.tcl, once the SDC's port
# delays have been taken again against the built clock.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(HUSMO_ROOT)/flow/post_cts.tcl

# ------------------------------------------------------------------------------
# Floorplan
# ------------------------------------------------------------------------------
# The stock power grid needs a core of about 60 um for its TopMetal straps.
export DIE_AREA      = 0 0 100 100
export CORE_AREA     = 17.5 17.5 82.5 82.5
export PLACE_DENSITY = 0.60

# ------------------------------------------------------------------------------
# Kit settings
# ------------------------------------------------------------------------------
# Liberty limits fanout to 8, on the clock tree too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Tracks on the cells' own grid route in a third of the time.
export MAKE_TRACKS   = $(HUSMO_ROOT)/flow/make_tracks.tcl
export FASTROUTE_TCL = $(HUSMO_ROOT)/flow/fastroute.tcl

# Decap cells are left out of the fill.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

export NUM_CORES = 2

# per-corner slack after the final extraction
export POST_FINAL_REPORT_TCL = $(HUSMO_ROOT)/flow/slack.tcl
