# ==========================================================================
# post_cts.tcl    Timing repair once the clock tree is built
# ==========================================================================
# The SDC is read again with the tree built, so that its clocks are
# propagated and the generated strobe clock follows the tree.
set ::clock_tree_built 1
read_sdc $::env(CONTROLLER_SDC)

estimate_parasitics -placement
repair_timing_helper

detailed_placement
check_placement -verbose
