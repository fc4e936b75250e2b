# Loop bench: from the operating point, and the locked run at 200 points a cycle

With the static detector (`022-pfd-static-reset-width.md`) the whole PLL has a DC
operating point, so the loop bench no longer starts from power-up. Each of its runs starts
from the operating point with vi and the inner plate of C_I held at the preset by `.ic`
and the detector's state latches cleared. In the runs below every operating point
converged by gmin or source stepping, with no transient fallback. The bias nodes are
settled there, so what is left to wait for is the oscillator's own start-up.

## Free run

The oscillator starts on its own imbalance. A free run of the loop deck at tt (band 13, vi
0.600 V, pumps off, 20 ps step, 600 ns, schematic) read 957.68 MHz in the feedback window
that ended at 100 ns, and 957.31 to 957.33 MHz in every window from 150 to 600 ns. vi
moved by about 6 mV during start-up, because the growing swing pulls charge through the
AC-coupled varactors. The free runs therefore last 200 ns, and the bench reads vi over the
same 4.5 reference cycles as the frequency, since a single sample carries the
oscillator's ripple (0.6059 V at the last point against a mean of 0.6036 V in that run).

## Cost of each run

One `make loop-locked` at each corner (the tree committed as f364c10, run as `signoff sim
signoff/ferband.toml loop_locked --corner tt,ss,ff`, the three corners in parallel on the
eight cores, with the three runs of the behavioural bench beside them for their first ten
minutes, schematic):

| run | step | tt | ss | ff |
|---|---|---|---|---|
| free run 1 (200 ns) | 20 ps | 11,696 points, 126 s | 10,222 points, 97 s | 12,538 points, 134 s |
| settling run (100 cycles) | 20 ps | 109,077 points, 1,078 s, 9.88 ms a point | 95,371 points, 889 s | 116,651 points, 1,147 s, 9.83 ms a point |
| locked free run 0 (200 ns) | 5 ps | 40,019 points, 290 s | 40,018 points, 255 s | 40,020 points, 295 s |
| locked run (24 cycles) | 5 ps | 115,845 points, 887 s, 7.66 ms a point | 116,136 points, 869 s, 7.48 ms a point | 115,376 points, 935 s, 8.10 ms a point |

The settling run gave lock errors of 1.45, 11.43 and 11.18 ps (tt/ss/ff), settling inside
50 ps after cycle 26, 18 and 34, TIE of 1.38, 2.16 and 1.20 ps pp and reference spurs of
−61.72, −57.55 and −64.72 dBc. A point costs less at 5 ps than at 20 ps, because each
step needs fewer Newton iterations.

## The locked run

Trapezoidal integration runs the oscillator slower at the coarse step. Two free runs from
the same vi, one at each step, give the shift once the vi that each ends at is taken out
(the start-up moves vi by a different amount at each step): +461, +662 and +560 ppm from
20 to 5 ps (tt/ss/ff). The locked run starts with vi at the settling run's mean over its
last 20 cycles, less that shift, and with the reference placed so that it reaches the
detector at the settling run's mean offset.

Started that way with 4 lead cycles, the locked run kept no window. The first reference
edge found the feedback within 1.1, 10.5 and 12.3 ps, but one cycle later the offset was
−59, −35 and −66 ps, and it peaked near −100 ps at the third cycle. The offset drifted by
58.1, 51.2 and 66.2 ps across the 20-cycle window, so its TIE (55, 64 and 22 ps pp) says
nothing about the settled loop. vp rose by 3.7 mV over the first cycle at tt, the first
pulses after the pumps were enabled, where a cycle in lock moves it by well under 1 mV.
This is the excess charge of the first pump events already seen in the settling runs. At
tt and ss the offset was back inside ±5 ps after 13 cycles; at ff it was −13 ps at cycle
24 and still falling by about 0.5 ps a cycle.

Fix, partly run: the locked run now leads in over 40 cycles before its 20-cycle window.
One `make loop-locked` at tt on commit 45cb541 (run as `signoff sim signoff/ferband.toml
loop_locked --corner tt`, for its first half beside CI's run, schematic) gave:

| figure | locked run, 5 ps | settling run, 20 ps |
|---|---|---|
| offset drift across the window | 0.79 ps (kept) | |
| largest offset, last 20 cycles | 0.60 ps | 1.45 ps |
| TIE | 0.87 ps pp | 1.38 ps pp |
| reference spur | −61.30 dBc | −61.72 dBc |
| power | 9.228 mW | 9.229 mW |
| cost | 236,301 points, 1,703 s, 7.21 ms a point | 109,077 points, 1,194 s |

The offset followed the 4-lead run to cycle 24 (the same deck up to there), was −0.76 ps
at cycle 40, and then stayed within ±0.6 ps. At tt the settling run's jitter and spur are
therefore confirmed at 200 points a cycle, the finer step lowering the TIE by 0.5 ps. The
whole make target takes about 65 minutes a corner.

The same make target at ss (commit 37c42c7, beside CI's second run, schematic) kept no
window: the offset drifted 1.76 ps across it, over the 1 ps bound, with a TIE of 1.52 ps
pp, a spur of −57.36 dBc and a largest offset of 10.13 ps (236,592 points, 1,609 s). The
run at ff had not finished when these figures were written. At ff the 4-lead run was still
falling by 0.5 ps a cycle at cycle 24, so 40 cycles may not be enough there either. A
longer lead in costs about 30 s of simulation a cycle, so the next step is to remove the
first-pulse disturbance at its source, in the pumps.

**On the extracted core and its own pump table (6e3caf3).** `make loop-locked` at tt, ss and
ff (three clones at 6e3caf3, `build/signoff/ferband.sim.loop_locked`; extracted core, the
other blocks' schematics; settling runs of 100, 98 and 100 cycles, then 40 lead cycles)
kept its window at no corner: the offset drifted −3.76, −3.07 and −3.59 ps across it, with
lock errors of 15.12, 41.59 and 11.19 ps (settling runs: 11.77, 38.40, 13.39), TIE 0.67,
1.03 and 0.91 ps pp and spurs of −70.82, −65.76 and −63.02 dBc, each inside its row's
limit. The locked run starts from its own operating point with vi where the settling run
ended less the trapezoidal shift's equivalent: 0.58444, 0.60012 and 0.61601 V against
0.5912, 0.6064 and 0.6227 V, 6.3 to 6.8 mV lower, for a shift of 597, 928 and 608 ppm. The
first offset of the locked run is 32.07, 56.06 and 5.13 ps, and the integral path is still
taking up that step across the window. Each locked run took 236,002 to 237,072 points at
10.0 to 10.3 ms a point (2,367 to 2,432 s), the whole target about 90 minutes a corner
with three corners side by side. Not tried yet: the locked run started at the settling
run's vi with the shift taken out of the oscillator's f0 rather than out of vi, or a lead
long enough for the integral tail (the model's tail comes within 5 ps after 74 to 82
cycles of the settling run, `model_tail_cycles`; 40 more lead cycles cost about 0.67 µs,
some 133,000 points).
