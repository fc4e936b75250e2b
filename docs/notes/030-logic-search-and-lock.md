# Logic: the search misses the nearer band at 56.25 MHz, and lock cannot see the phase

The first whole run of the logic bench (`make -s logic-bench`, working tree of 2026-12-23
on 742064f, the chip model with `tests/cases/model_table_tt.txt`, a fit to the schematic
benches at tt) printed `failures = 6259`. Two of its misses are the logic's; the others
come from the model's pumps and are listed at the end.

## The search keeps band 17 at 56.25 MHz

Band 18 lies 0.17 % below 16·f_ref and band 17 1.14 % above. The binary steps ended at
floor code 16, because band 17's 64-cycle count, 64.73 expected, read 64 and dropped its
bit; the final pair was then 16 and 17, and 17 was kept. Its error, 1.46 counts at 128, is
inside half the local step plus two counts, so `search_fail` stays low, and the loop can
still lock (band 17 spans −5.19 to +5.46 % over vlo..vhi), but the band is one step off
the nearest.

Cause: a 64-cycle count resolves 1/64, 1.56 %, more than the bank's step at tt between
56.25 and 62.5 MHz (1.26 to 1.52 %, bands 8 to 19). A band up to 1.56 % above the target
reads 64 or 65 by the window's phase, so the floor code can fall one band short, with c+1
still above the target and c+2 nearer. The runs at 60 and 62.5 MHz sit on the same edge
(band 12 at 64.97 expected counts, band 10 at 64.18) and landed on the nearest band by
their phase. No band pair inside the accepted range steps by more than 1/64, so the bench's
case with a certain floor code and a nearer c+1 runs at 69.816 MHz (bands 2 and 3).

Fix, applied (note 033): count both edges of the feedback (the ÷16 output has an exact
50 % duty), which halves every count's step at no cost in time, so a binary step resolves
0.78 %, under the bank's step, and the final pair 0.39 %. The search now keeps band 18 at
56.25 MHz. Counting c+2 as well, when c+1 is kept and still reads above 128, was tried on
a copy of the tree: at 56.25 MHz it then compared bands 17 and 18, read them one count
either side of 128 (1.46 and 0.22 counts off, expected), kept 17 on the tie and took 143
cycles more. It does not suffice alone.

## `lock` is high while the detector's offset exceeds 1 ns

With the loop open and the reference 0.1 % off, `lock` set five times in 9,825 cycles and
`lost_lock` followed each within 2,100 cycles, as the lock rule asks, but 6,168 detector
pairs were more than 1 ns apart while `lock` was high (largest 16.46 ns). After one
swallowed feedback edge, 22 pairs were; after two, 44.

Cause: the rule reads whole cycles. d stays within ±1 while the phase walks through up to
two cycles, which is what the rule's rows allow: a loop 0.1 % off may hold `lock` for a
window, and one swallowed edge must leave `lock` high. No rule on edge counts sees a phase
error under one cycle, 16.7 ns.

Fix, not applied: qualify `lock` with the detector's phase, a flag from beside the
detector that up and dn both stayed under about 1 ns for the last few cycles (a small delay
and two flops), as a new input of the logic. The row "one feedback edge swallowed: `lock`
holds" and the 1 ns rule cannot both hold; the design review has to choose.

## Misses from the model's pumps

The model's pumps have no output compliance, so vp and vi run beyond 0..vdd where a pump
stays on for long: after the new search's release in the drift case (vp to −0.30 V), with
the reference stopped (vi at −1.94 V while it was stopped), and after a swallowed edge (vp to
1.9 V). With that kick the loop regained each swallowed cycle (net slip 0), so the two-edge
case never moved d by two and its `lost_lock` check failed on a premise not reached. The
logic's own checks in the drift and reference-stop cases passed.
