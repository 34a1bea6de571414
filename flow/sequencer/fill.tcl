# Fill goes in ahead of the router, so the router's count covers it
filler_placement $::env(FILL_CELLS)
check_placement
