# Timing repair after the tree, with the port budgets measured on it
set ::clock_tree_built 1
source $::env(TRIM_SDC_FILE)
source [file join [file dirname [info script]] padding.tcl]
repair_timing_helper
detailed_placement
