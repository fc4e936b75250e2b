# Model: an oscillator that predicted its half cycle held the loop in a limit cycle

The first oscillator model placed each edge with the trapezoid rule: from an edge at t it
took f(t) and f(t + h), h = 1/(2 f(t)), the second from the filter's present segment
extrapolated, and put the next edge at t + 1/(f(t) + f(t + h)). On a hand-made table (one
band, F = 960 MHz + 300 MHz/V · (vi − 0.6 V), K_P 95 MHz/V, both pumps at 80 and 30 µA,
R_P 21.4 kΩ, τ_P 15 ns, C_I 6.7 pF) a 1 ns step at 60 MHz never settled: after 300
cycles the offset at the detector alternated +0.443 and −0.443 ps from cycle to cycle
(`tb_step`, model, working tree of 2026-12-23).

Cause: the divider has no delay, so every feedback edge is an oscillator edge, and the
oscillator computed its next edge in the same moment, before the detector, the pumps and
the filter had taken that feedback edge. With the feedback edge lagging, `up` was still on
in the segment it extrapolated, so f(t + h) held the proportional current on for a whole
half cycle that `dn` and the reset cut to about 180 ps: vp came out up to 59 mV high at the
predicted end. With the feedback edge leading, nothing was on yet and nothing was wrong.
The error took effect on one sign of the offset only, which is a bang-bang term near zero
offset, and the loop settled into a two-cycle oscillation around it. The order of two
processes in one time step set the answer: a race.

Fix: the phase is no longer predicted. At each edge the oscillator takes the phase gained
since the last edge exactly from the filter's integrals of vi and vp − vref
(`vi_area_at`, `vp_area_at`, `state_at`), which read the same either side of an update at
that moment, places the next edge at the frequency of this moment, and carries what that
placement missed into the next half cycle. On the same table and step the offset then
settles to 0.000 ps, and the first-cycle correction of a short-τ_P table lies within 4 % of
`pll_linear.first_cycle_fraction` (`tests/test_model_sim.py`).

Three faults of Icarus 13 met on the way, each of which stopped or hung a run:

- `$isunknown` of a concatenation of nets returns 1 with every bit 0 or 1; the
  blocks test `(^{...}) === 1'bx` instead.
- `case` on a `string` compares operands of different widths and fails at run time; the
  table reader uses `if`/`else if`.
- A `fork … join_none` started inside an automatic task, whose branch reads the task's
  variables after the task returns, hung at the first vi crossing; the monitor waits in a
  `fork … join_any` with `disable fork` instead.
