# Fillers of tupix_ctrl, placed before detailed routing (no decap cells) so that the router sees
# them; the flow's own filler step after routing then finds no gap left
filler_placement $::env(FILL_CELLS)
check_placement
