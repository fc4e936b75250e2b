# Logic: the pumps ran after a failed search, and the bench's swallowed edge was half a period

Two faults found while mending the logic bench's misses of note 030: one in the sequencer,
one in the bench's stimulus. Runs are the logic bench (`make -s logic-bench`), model, table
`tests/cases/model_table_tt.txt`, working tree of 2026-12-23 on 742064f.

## The sequencer released the loop after `search_fail`

In the bench's first run (note 030) both unreachable cases passed with the preset released
and the pumps enabled: at 80.44 MHz the search kept band 0 with `search_fail` high, and
`cp_en` rose at 11.36 µs; the case waited for that release. The loop then ran in an end
band that vi, forced to its rail, had just shown cannot reach the reference, with nothing
to end it: `lock` cannot set there, and `lost_lock` rises only from `lock`, so the
sequencer stays in LOCK_DETECT.

Cause: SEARCH left for RELEASE on the search's done pulse whatever `search_fail` said.

Fix: SEARCH goes to IDLE when the search ends with `search_fail`, and a hold flop beside
IDLE keeps it there, preset held, pumps off, `busy` low, until `run` reads 0, `clear_flags`
is written, or reset (`rtl/sequencer.sv`; one flop). A relock search that fails holds too.
The cases `unreachable_high`, `unreachable_low` and `feedback_stuck` now wait for the
search's end, watch 2,000 cycles of the hold, and, for the first two, leave it by
`clear_flags` and by `run` low and high: each exit starts a search that fails and holds
again, and `cp_en` never rises. All three pass.

## The bench's swallowed edge left the divider inverted

The bench swallowed a feedback edge by forcing the feedback net low from a falling edge for
16 oscillator cycles and releasing it. In Icarus 13 the detector's input, the logic's input
and the divider's output variable are one net, and while it is forced the divider's toggles,
which read the forced 0, write 1 to the value that the net takes on release. The output came
back high, so the feedback moved half a period, 8.33 ns at 60 MHz, besides the swallowed
edge. With the loop open the detector's offset then stayed at 8,333 ps for the rest of the
run (case `swallow_one_open` with the mended logic, before this fix; a trace of the same
case showed the divider's output high at the release). Note 030's swallowed-edge runs used the same stimulus, so their net slip of 0 and vp at
1.9 V answered a half-period step, not a swallowed edge.

Fix: the bench writes 0 to the divider's output before it releases the force, so the
divider's next toggle comes on time, one period after the swallowed edge's
(`benches/logic/tb_logic.sv`, `case_swallow`). With the loop open one swallowed edge then
moves d by one and the detector's offset returns to 0.

With that stimulus the closed loop does win the cycle back, as note 030 reported for the
faulty one: one feedback edge swallowed while locked gives a net slip of 0, the offset is
back inside 50 ps 73 cycles later, the largest offset is 15.88 ns, at most 32 consecutive
detector pairs lie more than 1 ns apart, and `lock` holds. The rows of R18's table that
expect a slip therefore open the loop (both pumps' enables held low, relock cleared) before
they swallow edges; `docs/logic.md` says why.

## The search's resolution (note 030), applied

The search counts both feedback edges (`rtl/feedback_counter.sv`: a second window
synchroniser and counter on the falling edges; the reference domain adds the two counts for
the search, and the self-test keeps the rising count). Binary steps keep a bit above 128
over 64 cycles, the final pair is counted over 128 cycles against 256, and `search_fail`
allows half the step plus four edges. At 56.25 MHz the search now keeps band 18, the
nearest, from floor code 17, and the D1 case runs inside the accepted range, at
61.931898 MHz (floor code 10, band 11 kept).

Where the two bands nearest the target lie at distances from it that differ by less than
two counts of the final pair (0.78 % of frequency), either may be kept, by the phase of the
count windows. Five runs of the search case outside the bench, at 56.4577 to 56.5193 MHz,
where band 18 leads band 17 by 0.05 to 0.61 counts, kept band 17 four times and band 18
once. The logic bench's references lie outside that margin.
