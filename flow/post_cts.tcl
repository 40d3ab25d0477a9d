# ==============================================================================
# post_cts.tcl                Port delays on the built tree, then repair
# ==============================================================================
# The flow drops SDC_FILE before this step, so the SDC comes as HUSMO_SDC.
set ::clock_tree_built 1
source $::env(HUSMO_SDC)

repair_timing_helper
detailed_placement
check_placement -verbose
