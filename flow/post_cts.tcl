# Port budgets after the clock tree
# The SDC times the ports from the registers' mean clock arrival, which exists
# only once the tree is built, so it is read again here before the timing
# repair that the flow's own CTS step skips.
set ::clock_tree_built 1
source $::env(TX_LOGIC_SDC)
estimate_parasitics -placement
repair_timing_helper
detailed_placement
