# vco_start: the drawn core does not start at every band (R36)

**Failure.** The bench `vco_start` (`signoff/vco.toml`, rows `start_loop_gain` and
`start_swing_lock`) on the core before the re-size (that of 551348f; the bench as first
written, in a commit of 2026-12-24 that was not kept), extracted layout, `signoff sim signoff/vco.toml vco_start
--corner tt,ss,ff,cold_wcs,hot_bcs -j 3 --out build/signoff/start`: the small-signal loop
gain reaches 1.5 at no band and no corner, and at hot_bcs it is under 1 at 20 of the 64
points, so those bands do not start.

| corner | g_min (band 0, vi at vlo) | bands that can lock | swing_lock_min_mv (band) | swing_end_min_mv (band) | divider at bands 0 / 31 |
|---|---|---|---|---|---|
| tt | 1.1167 | 0-16 | 419.7 (0) | 449.0 (31) | 0 / 0 cycles off |
| ss | 1.1186 | 0-7 | 447.4 (0) | 476.6 (31) | 0 / 0 |
| ff | 1.0369 | 6-28 | 334.4 (5) | 374.1 (31) | 0 / 0 |
| cold_wcs | 1.1653 | 0-3 | 398.2 (0) | 412.5 (31) | 0 / 0 |
| hot_bcs | **0.9380** | 12-31 | **125.5** (11) | 171.6 (0) | 0 / 0 |

At hot_bcs G is under 1 with vi at vlo at bands 0 to 19 (0.938 to 0.999); bands 12 to 19 can lock by their frequencies (vlo..vhi touches 900-1000 MHz) but do
not start with vi at vlo. The swing at vmid falls from 283.8 mV at band 31 to 81.0 mV at
band 8 there; at band 0 with vi at vlo the core does not run. The least G is always at
band 0 with vi at vlo; G rises with code and with vi at every corner (tt: 1.117 at band 0,
vlo, to 1.294 at band 31, vhi).

**Cause.** The core was sized for a loop gain of 1.39 at the top band at ss on the
schematic (README, the stretch row for power), not for 1.5 at every band and corner. On the
extracted core R1 and R2 are 6 % shorter (note 047), and G goes as gm·R; at hot_bcs
(slow MOS, 1.14 V, 125 °C, bcs rppd) gm·R is least, and G falls under 1 at the bands with
the least bank capacitance, with vi at vlo.

**Fix.** Not made here: the core's re-size on the extracted netlist (top band raised,
R lower with gm and current higher) is to give G ≥ 1.5 at every band at hot_bcs first.
`vco_start` finds the bands from its own runs, so it reads the re-sized core unchanged.
Pending: `vco:spec:start_loop_gain`, `vco:spec:start_swing_lock`.

**What the bench taught.**
- The running frequency lies 0.978 to 1.026 times the small-signal f0, and the ratio moves
  with vi far more than with the band (tt: 1.015 at vlo, 0.991 to 1.001 at vhi); it is read
  at bands 0 and 31 for each of vlo and vhi and drawn as a line through the band code. The
  check bands beside the lock set's ends read 0.000 to 0.137 % from the scaled table.
- A change of band and vi together into a level of little gain nearly stops the core:
  hot_bcs, band 0 at vhi to band 31 at vlo, 172 mV to 15 mV and 85 ns to recover, where the
  divider counted 28 cycles too many. Each end band is now entered from band 31 at vhi,
  and the count is right there.
- At hot_bcs the divider also drops edges at the 75-95 mV of swing of bands 8 and 9 at
  vmid (34 cycles to an fb period); those bands do not lock, and their count is not a
  figure of the bench.
- On the drawn core each operating point of the broken loop fails the gmin stepping before
  source stepping finds it (about 3 s a point). `core_ac.open_loop_points` runs the 64
  points in one deck from the first point's operating point as `.nodeset`: 28 to 39 s a
  corner when the machine is otherwise idle; G within 0.017 % of open_loop's.
