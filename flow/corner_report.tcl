# The routed design timed at one corner alone (make flow runs it once for each corner): its
# Liberty only, the flow's final database, SDC and extracted parasitics, clocks propagated.
# One corner a session, as sign-off times it: with both loaded, the delay lines' generated
# clocks take one corner's latency at the other too (docs/notes/049).
#
#   FERBAND_CORNER=slow FERBAND_LIB=... FERBAND_RESULTS=... FERBAND_REPORT=... \
#     openroad -no_init -exit flow/corner_report.tcl
foreach name {FERBAND_CORNER FERBAND_LIB FERBAND_RESULTS FERBAND_REPORT} {
  if {![info exists ::env($name)]} { error "corner_report: $name is not set" }
}
set corner $::env(FERBAND_CORNER)
set results $::env(FERBAND_RESULTS)
set report $::env(FERBAND_REPORT)

define_corners $corner
read_liberty -corner $corner $::env(FERBAND_LIB)
read_db $results/6_final.odb
read_sdc $results/6_final.sdc
read_spef $results/6_final.spef
set_propagated_clock [all_clocks]

set file [open $report w]
puts $file "ferband_logic: worst paths at corner $corner alone after routing (flow/corner_report.tcl)"
close $file
report_clock_properties >> $report
foreach delay {max min} {
  set file [open $report a]
  puts $file "\n==== corner $corner, path delay $delay ===="
  close $file
  report_checks -path_delay $delay -corner $corner -group_path_count 1 -digits 3 >> $report
}
