# Repair timing on the built tree

# Read the constraints again with propagated clocks
set ::clock_tree_built 1
source $::env(HEIST_SDC)
estimate_parasitics -placement

# Repair setup in a bounded number of moves, then hold
# The repair after global routing is skipped, so these are the flow's repairs with the tree.
repair_timing_helper -setup -max_iterations 100
repair_timing_helper -hold
detailed_placement
