# Port budgets against the built tree, then timing repair
# The SDC is read again so that its port delays refer to the mean clock arrival of the tree.
set ::clock_tree_built 1
source $::env(FBI_SEQ_SDC)
estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
