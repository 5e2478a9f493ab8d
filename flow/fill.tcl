# ==============================================================================
# fill.tcl : filler cells ahead of detailed routing
# ==============================================================================

# Fillers are placed before the detailed router, so its DRC check covers them.
filler_placement $::env(FILL_CELLS)
check_placement
