# The SDC is read again once the tree exists, so that the repair sees the propagated
# clock. ORFS unsets SDC_FILE before this step, hence PA_SEQ_SDC.
set ::clock_tree_built 1
read_sdc $::env(PA_SEQ_SDC)
estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
