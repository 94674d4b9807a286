# ----------------------------------------------------------------------------
# post_cts.tcl: after the clock tree: SDC read again, setup and hold repaired at both corners, legalised
# ----------------------------------------------------------------------------
set ::clock_tree_built 1
read_sdc $::env(SAR_CTRL_SDC)
repair_timing_helper
detailed_placement
check_placement -verbose
