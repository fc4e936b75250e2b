# Logic: a clock gap parked the search for good, and `lock` stood on a railed loop

Two faults of the logic in the design review (R26, R27), their rules, and what was run.
Runs are Icarus 13 around the chip model with `tests/cases/model_table_tt.txt` (a fit to
the schematic benches at tt), working tree of 2026-12-23 on c4fe193.

## R26: a gap in either clock during the search ended in the hold

At 60 MHz a 0.2 µs reference gap in the final pair's count ended the search at band 12 with
`search_fail`, and the sequencer held the preset with the pumps off for good, though the
reference was clean from then on; a 2 µs reference gap in the first binary step and a 1 µs
feedback gap did the same. With the oscillator dead for 5 µs while locked, the relock
search started 75 ns after it stopped, three counts timed out and the search kept band 2.
Only `clear_flags` recovered.

Cause: a reference gap freezes the reference domain while the feedback counter runs on, so
the count's window gathers every feedback edge of the gap; a feedback gap inside the window
loses edges without a time-out. The search used such counts as they came, a count that
timed out read 0, and the hold after `search_fail` (note 033) could not tell a reference
out of reach from a spoiled count. The relock search started on the loss event, with no
look at the clocks. The watchdog needed 32 feedback cycles (0.53 µs) to raise `ref_lost`,
longer than the 0.2 µs gap.

Fix (`rtl/band_search.sv`, `rtl/sequencer.sv`, `rtl/lock_detector.sv`,
`rtl/reference_watchdog.sv`):

- The watchdog raises `ref_lost` after 8 feedback cycles without a reference edge (0.13 µs
  at 60 MHz), the least that stays quiet at 2.4 feedback cycles a reference cycle (band 0
  at vhi against the self-test's slowest 40 MHz reference). The lock detector raises a
  feedback gap when its synchronised feedback count stands still for 4 reference cycles.
- A search count that saw `ref_lost`, a feedback gap or a time-out is discarded and taken
  again after its settling time, up to three times (four takes in all). The fourth spoiled count ends the
  search with `search_fail`, marked not clean.
- Only a search that failed on clean counts holds. After one that gave up, and after a loss
  of lock with `relock`, the sequencer waits in IDLE (preset held, pumps off, not busy) and
  takes 16-cycle probe counts until one is clean and not zero; then it searches. A clock
  that never returns leaves it probing (feedback stuck) or frozen (reference stopped), with
  the pumps off.

A shorter watchdog was chosen over a second, finer detector of reference gaps (a jump of
the synchronised feedback count in one reference cycle): at the self-test's 2.4 ratio the
jump from a gap under 5 feedback cycles is not told from a running count either, and one
watchdog also drops `lock` sooner when the reference stops (0.21 µs after the stop in case
`reference_stop`, 0.70 µs before). A gap shorter than either flag's time still goes unseen
and can spoil a count (docs/logic.md, Clock gaps).

The case `feedback_stuck` held the feedback low through the search and released it at the
search's end. With the new rules the first probe after the release starts a search, so its
2,000-cycle watch of the pumps being off would have watched a running search. The case now
holds the feedback low through those 2,000 cycles, which is what "the clock never returns"
means, then releases it and checks the new search and lock on band 13. Its checks of the
first search (time-outs, `search_fail`, pumps off, preset held, not busy) are the same.

## R27: a held frequency with a railed vi set `lock` again, and a later lock cleared `lost_lock`

With the vi comparators held inactive and the reference 16 % high, vi rails at 1.19 V and
the proportional path holds the frequency with up to 14.6 ns of static offset: d stands
still and `lock` set again and stayed. `lost_lock` rose 23 cycles after the step and fell
when `lock` set again, so a status read after that missed the loss.

Cause: the lock rule reads whole cycles only (note 030 had proposed a phase flag), and the
lock detector cleared `lost_lock` on every new lock.

Fix (`rtl/pulse_width_monitor.sv`, `rtl/delay_line.sv`, `rtl/lock_detector.sv`,
`model/ferband_model.sv`): the logic takes the detector's `up` and `dn`. A flop clocked by
the reference edge through a delay line of four `sg13g2_dlygate4sd3_1` samples `up`, one
on the feedback edge through a second line samples `dn`; a 1 means the pulse outlasted the
delay (1.00 / 1.45 / 2.28 ns fast / typical / slow from the kit's liberty tables; pulses
under 0.93 ns always pass, over 2.23 ns are always seen). `lock` sets only after a window
with no wide sample, and clears after 48 consecutive wide cycles. `lost_lock` clears only on
`clear_flags`.

Sampling at a delayed clock edge was chosen over a flop clocked by the pulse's own delayed
rising edge: a locked loop's pulses (0.13 to 0.26 ns) are shorter than one delay cell's
response, so the line would swallow them, that flop would not be clocked, and a wide sample
from an earlier pulse would stay. Clocked by the reference and feedback themselves, each
flop takes a fresh sample every cycle. In simulation the delay is the typical 1.45 ns; the
kit's Verilog model of the cell has no delay. The Yosys check reads the kit's liberty as a
blackbox library (`mk/logic.mk`) and asserts the eight cells.

The count of 48 sits between the closed loop's recovery from one swallowed edge (at most 32
consecutive pairs over 1 ns, case `swallow_one_closed`, which keeps `lock`) and the model's
`lock_offset` assertion (64 cycles over 1 ns). At tt the logic reads offsets above 1.22 ns
as wide, the assertion 1 ns: a loop held between them with `lock` high would fire it; no
case does.

## What was run

- `make -s logic-bench`: 28 cases (19 before), `failures = 0`, `unknown_outputs = 0`, 138 s
  on one core. The nine new cases (eight clock gaps in the search's phases and in lock, and
  `vi_stuck_far`) take 16 s together; `drift_relock` gained the checks that `lost_lock`
  survives the relock and that `clear_flags` clears it with `lock` held.
- `make -s logic-synth`: no latch, every flop reset; 3,158 cells, 499 flops (27 on falling
  edges), 8 delay cells (2,946 cells and 460 flops before); 1.8 s.
- The planted fault `tests/faults/search_compare_inverted.patch` (context regenerated for
  the moved lines) on a copy in `/tmp`: `patch -p1` applies; the bench printed
  `failures = 33`.
- `make bist REF_MHZ=57`: `bist_fail = 0`, no failing band, 26.2 s.
- The chip model's lock from reset (`benches/model_sim.lock_run`, 35 µs, then
  `ferband_meas/lock_time.py`) on the committed tt table, before (a copy of the tree
  before these changes) and after:

| reference | lock_us before / after | lock flag from reset, µs | flag latency, µs |
|---|---|---|---|
| 56.25 MHz | 14.300 / 14.300 | 22.478 / 22.584 | 8.178 / 8.284 |
| 60 MHz | 13.317 / 13.317 | 21.067 / 21.167 | 7.750 / 7.850 |
| 62.5 MHz | 12.876 / 12.876 | 20.236 / 20.348 | 7.360 / 7.472 |

  The flag comes 6 to 7 reference cycles later: the window restarts while the settling
  loop's pulses are still wide.

Not run: the logic bench at ss and ff tables (none in `tests/cases/`); a timing check of
the delay lines' clocks (the logic has no flow script yet); the new cases on the logic
before these changes.

## Failed attempts

- Holding the vi comparators inactive by a force on the model's nets (`chip.vi_low`) does
  not compile in Icarus 13 (a variable driven by an output port), and a force on the
  monitor model's outputs or on the logic's input ports forces the monitor's own variables
  too (one net after port collapsing): the monitor then never sees its crossing happen and
  loops at one instant (4.5 GB in 20 s, the run killed). The case forces the logic's
  synchroniser input (`vi_crossing.level_in`), a separate net behind a concatenation.
- The first `gap_reference_lock` run checked the loss as soon as the reference returned and
  failed (`0 losses of lock`): the reference domain takes `ref_lost` through two flops, so
  the loss comes two cycles after the reference is back. The case now waits 8 cycles.
- The first synthesis failed on an instance named `cell`, a keyword of SystemVerilog.
