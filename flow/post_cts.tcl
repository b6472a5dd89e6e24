# Port budgets from the built tree, then repair

set ::clock_tree_built 1
source $::env(PIXEL_CONFIG_SDC)
estimate_parasitics -placement

repair_timing_helper

source [file join [file dirname [info script]] padding.tcl]
detailed_placement
check_placement -verbose
estimate_parasitics -placement
