# Timing repair on the built tree, with the SDC read again so that every port delay sees it.
set ::clock_tree_built 1
read_sdc $::env(NEPSYNC_SDC)
estimate_parasitics -placement
repair_timing_helper
detailed_placement
