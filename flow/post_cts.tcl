# port budgets against the built tree
set ::clock_tree_built 1
read_sdc $::env(CFG_SDC_FILE)

# timing repair
repair_timing_helper
detailed_placement
check_placement -verbose
