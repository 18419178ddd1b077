# Timing repair against the tree's own port budgets
set ::clock_tree_built 1
source $::env(GAUREL_SDC)

# The SDC sets the output loads again, and the timer sees them only once the
# parasitics are estimated afresh.
estimate_parasitics -placement

repair_timing_helper
detailed_placement
check_placement -verbose
