# SDC_FILE is unset at this stage, so the constraints come in under DUNRING_SDC.
set ::clock_tree_built 1
source $::env(DUNRING_SDC)
repair_timing_helper
source $::env(DUNRING_ROOT)/flow/padding.tcl
detailed_placement
