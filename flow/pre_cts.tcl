# Before the tree: the delay lines' cells released, so that the tree can drive their first inputs
source [file join [file dirname [info script]] delay_cells.tcl]
unset_dont_touch [ferband_delay_cells]
