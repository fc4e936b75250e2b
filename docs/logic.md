# Logic

The logic is not built yet. This page holds the rules that its design must keep; each has
a key in `signoff/pending` until the logic bench covers it.

## Sequence

After an asynchronous reset of both clock domains, the sequencer waits 64 reference cycles
for the bias, presets the filter (vi at vmid, vp at vref, pumps off), runs the band search,
then releases the preset, enables the pumps and starts lock detection. The pumps keep their
bias while disabled, so enabling them moves neither control line.

## Band search

The search is binary, MSB first. Each step waits 8 cycles and counts feedback edges over
64 reference cycles; a count above 64 keeps the bit. The final code c and c+1 are then
counted over 128 cycles each and the nearer to 128 is kept.

`search_fail` rises when the kept count is off by more than half the local step plus two
counts. At codes 0 and 31 the count may also lie on the wrong side of 128, because the
search runs at vmid and vi can still reach the target within vlo..vhi. There `search_fail`
rises only when the error exceeds what vi can correct within vlo..vhi, taken from the
integral span of that end band (D12). The model's lock-time bench must fail while
`search_fail` is high.

## Lock detection

Two free-running 12-bit counters, one on feedback edges and one on reference edges, are
never reset while the loop runs. Their difference d = fb_count − ref_count is taken modulo
4096 and read as a signed number, sampled in the reference domain once a reference cycle
(the feedback counter crosses through a synchroniser of Gray code). A locked loop holds d
still: it can move by one count as an edge pair straddles a sample.

- `lock` sets when d stays within ±1 of its value at the start of a 512-cycle window for
  the whole window. The value at that start is kept as d_lock.
- `lock` clears, and `lost_lock` rises, when d moves two counts or more from d_lock, and
  also when vi stays outside vlo..vhi, as seen by two comparators on vi (D11).
- `lost_lock` starts a new search when that is enabled.

The window compares edges, not counts of fixed windows, so it sees any slip in time: a
loop 0.5 % off moves d by one count every 200 reference cycles and never stays within ±1
over 512 cycles; a loop 0.1 % off may set `lock` for a window but moves d by 2 within
2,000 cycles and raises `lost_lock`. Two windows of a fixed count each within one count of
256, the rule of the plan, set `lock` on a loop 0.5 % fast (257.28 edges a window read 257
or 258) and never clear it. A held frequency does not prove a held loop either: once vi
rails, the proportional path alone keeps the counts level with a large static phase error,
which is why the vi comparators stay.

The logic bench runs these cases around the model, and until it does they stand in
`signoff/pending` under `r18_lock_rule`:

| case | expected |
|---|---|
| reference 0.5 % above the locked frequency, loop open | `lock` never sets |
| reference 0.1 % above the locked frequency, loop open | `lock` does not stay set: `lost_lock` rises within 2,100 reference cycles of any `lock` |
| locked loop, then two feedback edges swallowed (the loop slips two cycles) | `lost_lock` rises within 512 reference cycles of the second |
| locked loop, one feedback edge swallowed | d moves by one, inside the ±1 band: `lock` holds (one slip alone is not told from an edge pair straddling a sample) |
| locked loop, held 20,000 reference cycles | `lock` sets within 2 windows and never clears |
| the counters wrap (4096) while locked | `lock` holds across the wrap |
