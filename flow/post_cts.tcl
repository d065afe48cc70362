# After the clock tree: the SDC again with the tree built (propagated clock), then the flow's
# setup and hold repair at both corners, and legal placement of what it added.
set ::clock_tree_built 1
source $::env(WQ_SDC)
repair_timing_helper
detailed_placement
