# The logic through the stock OpenROAD flow: the tree, clock groups, mixed corners, a bound

`make flow` takes `rtl/` (top `ferband_logic`) through the stock OpenROAD-flow-scripts on
ihp-sg13g2 with `flow/config.mk` and `flow/constraint.sdc`; the flow bench
(`benches/flow.py`) reads its reports. This note keeps the failures met on the way, each
with its cause and fix. All runs on the working tree of 2026-12-24 on 7380932, OpenROAD
26Q2, Yosys 0.69, two threads.

## Failures and fixes

- **Clock tree synthesis stopped** with `ODB-0370 Attempt to disconnect term A of
  dont_touch instance pulse_width.feedback_delay.stages[0].delay_cell`. The delay lines'
  eight `sg13g2_dlygate4sd3_1` are held `dont_touch` from the floorplan on, so that buffer
  removal and repair neither take them out nor resize them; the first cell of each line is
  a load of its clock net, and the tree must move that input onto a tree buffer. Fix: the
  cells are released for the tree alone (`flow/pre_cts.tcl`) and held again before the
  repair that follows it (`flow/post_cts.tcl`).

- **Clock groups removed the crossings' bounds.** A pre-layout OpenSTA check on the
  synthesised netlist with `set_clock_groups -asynchronous` between the feedback and the
  reference clocks and `set_max_delay -ignore_clock_latency 10` on the Gray bus reported
  "No paths found" for that bus: the groups make every path between the clocks false,
  which outranks the bound. OpenSTA has no `-datapath_only`; `-ignore_clock_latency` is its
  form. Fix: the clocks are made asynchronous path by path: every path between them is
  bounded by one feedback period with `set_max_delay -ignore_clock_latency 10.0` and has
  `set_false_path -hold`; the Gray and held-count buses carry their own bound of the same
  period. The routed design's report shows them in the group "path delay" (Gray bus 9.37 ns
  of slack at slow, held counts 4.92 ns).

- **Two corners in one session mixed the delay lines' latencies.** In the first routed
  run the worst paths were read by a hook in the flow's final session, which holds both
  corners. There the generated clocks `fb_late` and `ref_late` (the delay lines' outputs)
  took the fast corner's latency at the slow corner: the slow corner's `dn` → `dn_late`
  path read 1.04 ns of clock latency (the delay line is 2.28 ns slow) and 1.059 ns of
  slack, 2.432 ns when the slow corner is loaded alone; the fast corner's worst removal
  read 0.154 ns, 0.249 ns alone. Fix: `make flow` times the routed design once for each
  corner in a session of its own (`flow/corner_report.tcl`: that corner's Liberty, the
  flow's final database, SDC and extracted parasitics), as sign-off does, and the bench
  reads those reports. The flow's own repair still runs with both corners loaded; on this
  design it over-repairs no more than the 51 hold buffers below.

- **The bound on up and dn counted the delay line.** As first written,
  `set_max_delay 0.5 -from [get_ports up] -to ...up_late` added the capture clock's
  latency, which here is the delay line itself: the route from the pin could have been as
  long as the delay line plus 0.5 ns and still met it, while every ns of that route moves
  the width threshold by a ns. Fix: `-ignore_clock_latency`, with 0.8 ns for the flop's
  setup (0.19 ns slow), the 0.2 ns uncertainty and about 0.4 ns of route, inside the 0.6 ns
  that a locked loop's pulses have to spare (`docs/logic.md`, Pulse width). Routed: 0.10 ns
  of route, slack 0.52 ns at slow.

- **The feedback tree's root drove 16 buffers** (`clkbuf_0_fb_clk_regs`, the kit's fanout
  limit is 8) with `CTS_BUF_DISTANCE = 100`: the feedback registers lie close together, so
  the tree put no buffer between its root and its 16 leaf buffers. The bench's figures do
  not count it (OpenSTA's `report_check_types -max_fanout` on the routed design found it).
  Fix: `CTS_BUF_DISTANCE = 50`; the tree after synthesis then has a root driving two
  buffers (checked on the tree's database with the other settings unchanged).

## What the flow repairs

The pulse-width monitor's sampling flops are clocked by the delay lines and reset by their
domain's synchronised reset. The timer checks the release's removal against the same
cycle's delayed edge, which comes a whole delay line after it: before repair the worst
was −2.16 ns (`dn_late/RESET_B`). The flow's hold repair after the tree inserted 51 hold
buffers, which move the release past that edge; its recovery against the next delayed
edge keeps several ns. Either edge serves the flop: what matters is that the release
stays out of both windows.

## Figures

The bench as run by `signoff sim signoff/ferband.toml flow --out build/signoff/flow_flow`
(working tree on 7380932 with the files of this note; the routed layout of the stock flow,
timed on its own extracted parasitics at each Liberty corner alone, 5 % derate):

| figure | value |
|---|---|
| violations (routing DRC + antenna nets + antenna pins) | 0 (0 + 0 + 0) |
| setup slack, slow / fast | 0.511 / 0.683 ns: `dn` → `dn_late`, the 0.8 ns bound |
| hold slack, slow / fast | 0.213 / 0.060 ns: synchroniser stage to stage (hold margin 0.05 ns) |
| worst recovery, slow / worst removal, fast | 3.158 / 0.269 ns |
| clocks | fb_clk 10 ns, ref_clk 16 ns (ref_late, fb_late generated, same periods) |
| cells | 4,519 (4,505 from synthesis, 499 flops; fill aside) |
| core utilisation | 44 % (die 435 × 435 µm) |
| wall time of the flow | 352 s (detailed routing 251 s) |

Rows `logic_routed`, `logic_setup` and `logic_hold` are met at these figures. The run
before the last two fixes (feedback tree at 100 µm, up and dn with no input delay) gave the
same violations and slacks within 5 ps (0.506 and 0.061 ns, 380 s).

Left as the flow leaves it: `check_setup` lists `vi_low` and `vi_high` as inputs with no
delay and the vi synchroniser's first stages as unconstrained, by their false paths (R31).
