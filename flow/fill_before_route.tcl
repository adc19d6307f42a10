# ==============================================================================
# fill_before_route.tcl    Filler cells ahead of the detailed router
# ==============================================================================
# The stock flow fills after detailed routing. Filling first lets the
# router's own report cover the filler cells; the later fill step then finds
# no gap.

filler_placement $::env(FILL_CELLS)
check_placement
