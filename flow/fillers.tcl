# Fill cells before detailed routing

# Place the fillers ahead of the router, so that it routes around their rails.
# Fillers dropped in after routing leave violations that the router never saw.
filler_placement $::env(FILL_CELLS)
check_placement -verbose
