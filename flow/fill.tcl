# Fillers go in before detailed routing, so that the router checks them
filler_placement $::env(FILL_CELLS)
check_placement
