# Before detailed routing (PRE_DETAIL_ROUTE_TCL): fill cells (no decaps) in every gap, so that the router
# routes around them and its DRC report covers the final block; the stock fill step then finds no gap.
filler_placement $::env(FILL_CELLS)
check_placement
