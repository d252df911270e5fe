# The port budgets follow the built tree, so the SDC is read again before timing is repaired.
# The flow's own repair after the tree is skipped for that reason.
set ::clock_tree_built 1
read_sdc $::env(DCM_CTRL_SDC)
repair_timing_helper
detailed_placement
check_placement -verbose
