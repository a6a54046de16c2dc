# The port budgets follow the tree, so the constraints are read again once it is built and the
# repair that the flow skipped after CTS runs here.
set ::clock_tree_built 1
source $::env(TINSHADE_SDC)
repair_timing_helper
detailed_placement
