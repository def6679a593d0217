# SDC_FILE is no longer set at this stage, so the constraints come from CDC_CTRL_SDC
set ::clock_tree_built 1
source $::env(CDC_CTRL_SDC)

repair_timing_helper
detailed_placement
check_placement -verbose
