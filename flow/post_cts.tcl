#-------------------------------------------------------------------------------
# post_cts.tcl  timing repair on the built clock tree
#-------------------------------------------------------------------------------
# The stock repair after the tree is skipped (SKIP_CTS_REPAIR_TIMING): it is
# done here with the project's constraints read again over propagated clocks.
set ::clock_tree_built 1
source $::env(CONTROLLER_SDC_FILE)

repair_timing_helper
detailed_placement
