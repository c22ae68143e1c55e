# timing repair on the built tree, which SKIP_CTS_REPAIR_TIMING leaves to this
# hook; SDC_FILE is unset by now, so the constraints come from CTRL_SDC
set ::clock_tree_built 1
read_sdc $::env(CTRL_SDC)
estimate_parasitics -placement

repair_timing_helper
detailed_placement
check_placement -verbose
