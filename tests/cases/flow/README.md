# Flow report excerpts

Written by hand in the forms that the stock flow and `flow/corner_report.tcl` print, for
`tests/test_flow_reports.py`; the values are made up so that each answer is known.

- `route_clean.log`, `route_left.log`: the end of a routing log (DRT-0199 counts, DRT-0198,
  check_antennas lines); `route_left.log` leaves 3 DRC, 2 net and 5 pin violations, with
  earlier counts that the last ones supersede.
- `route_garbled.log` (a count that is not a number), `route_unfinished.log` (no end of
  routing): must fail.
- `corner_slow.rpt`, `corner_fast.rpt`: one corner's clock table and worst paths; the slow
  file has its worse max path second and its worse min path first.
- `final_report.log`: the final report's cell usage and design area.
