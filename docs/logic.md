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

`lock` sets on two consecutive 256-cycle counts within one count of 256. It clears, and
`lost_lock` rises, on a count three or more away in 256 cycles or two away in 64 cycles,
and also when vi stays outside vlo..vhi, as seen by two comparators on vi (D11). A held
frequency does not prove a held loop: once vi rails, the proportional path alone keeps the
count at 256 with a large static phase error. `lost_lock` starts a new search when that is
enabled.
