# Repair after the clock tree

# Budget the ports against the built tree
set ::clock_tree_built 1
source $::env(DECIMATOR_SDC)

# Repair setup and hold, then legalise
repair_timing -setup_margin 0 -hold_margin $::env(HOLD_SLACK_MARGIN) -repair_tns 100 -match_cell_footprint -verbose
detailed_placement
