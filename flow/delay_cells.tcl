# The delay lines' cells (rtl/delay_line.sv): four sg13g2_dlygate4sd3_1 a line, two lines.
# Held dont_touch from the floorplan on, so that buffer removal and repair neither take them out
# nor resize them (either would change the pulse width that the lines measure); released for
# clock tree synthesis alone, which must move their first inputs onto its tree
# (flow/pre_cts.tcl, flow/post_cts.tcl).
proc ferband_delay_cells {} {
  set cells [get_cells -hierarchical -filter "ref_name == sg13g2_dlygate4sd3_1"]
  if {[llength $cells] != 8} {
    error "ferband: [llength $cells] delay cells sg13g2_dlygate4sd3_1 found, 8 expected (rtl/delay_line.sv)"
  }
  return $cells
}
set_dont_touch [ferband_delay_cells]
