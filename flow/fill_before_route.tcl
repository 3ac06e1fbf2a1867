# Fillers before detailed routing
# The router then sees them, so its violation count covers them. The stock
# fill step after routing finds no room left and places none.
filler_placement $::env(FILL_CELLS)
check_placement
