# After the tree: the delay lines' cells held again, the SDC read again with the tree built
# (clocks propagated; the flow unsets SDC_FILE by now, so it comes as FERBAND_SDC), then setup
# and hold repair at both corners and legal placement
source [file join [file dirname [info script]] delay_cells.tcl]
set ::clock_tree_built 1
read_sdc $::env(FERBAND_SDC)
repair_timing_helper
detailed_placement
check_placement -verbose
