# ==========================================================================
# fill.tcl    Filler cells ahead of detailed routing
# ==========================================================================
# The stock flow fills after detailed routing. Filled here, the cells are
# seen by the router, and the later fill step finds no gap left.
filler_placement $::env(FILL_CELLS)
check_placement
