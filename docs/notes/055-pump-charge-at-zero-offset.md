# Pumps: the charge at zero offset follows the dummy node's offset from the output (R34)

**Failure.** The loop bench at ss on the extracted core (note 048) settles to a static
offset of 59.8 ps at band 0, vi 0.647 V, codes 3/4, over the 50 ps lock bound: the
integral pump carries −1.37 fC at zero offset against a gain of 18.4 µA. The aim is a
static offset −q_I(0)/g_I within 25 ps at the table's codes over vlo..vhi at tt, ss and ff.

## The figure, against vi

`benches/blocks/pump_charge.py` now prints each pump's charge at zero offset at the chip
table's smallest codes (integral 3, proportional 4) at five output levels, and the
integral pump's static offset at each (`zero_offset_levels`; how it is measured is in the
bench's header; `pumpfit.static_offset` and its test). Run:
`signoff sim signoff/ferband.toml pump_charge --corner tt,ss,ff -j 3 --out
build/signoff/pump_tt_ss_ff` on cf344b2 (schematic blocks, extracted oscillator core). The
zero-offset levels ran to their end at every corner; the bench then stopped on its
30-minute time-out, at tt and ff in the sweep's code 15 and at ss in the first-event run,
with three corners side by side on a loaded machine (now 45 minutes in
`signoff/ferband.toml`).

Static offset −q_I(0)/g_I (ps, positive with the reference leading), at 0.3, 0.4, 0.5,
0.6 and 0.7 VDD:

| corner | vi (V) | q_I(0) (fC) | g_I (µA) | static offset (ps) | worst |
|---|---|---|---|---|---|
| tt | 0.360 / 0.480 / 0.600 / 0.720 / 0.840 | 0.951 / 0.527 / −0.145 / −0.945 / −1.807 | 18.14 / 17.87 / 17.67 / 17.99 / 18.79 | −52.4 / −29.5 / 8.2 / 52.6 / 96.1 | 96.13 |
| ss | 0.342 / 0.456 / 0.570 / 0.684 / 0.798 | 0.681 / 0.049 / −0.710 / −1.607 / −2.963 | 20.64 / 20.71 / 20.06 / 19.97 / 20.62 | −33.0 / −2.4 / 35.4 / 80.5 / 143.7 | 143.70 |
| ff | 0.378 / 0.504 / 0.630 / 0.756 / 0.882 | 1.221 / 0.911 / 0.257 / −0.663 / −1.315 | 16.96 / 16.60 / 16.69 / 16.93 / 17.58 | −72.0 / −54.9 / −15.4 / 39.2 / 74.8 | 74.82 |

The proportional pump at vref − 0.2 .. vref + 0.2 V: tt −0.288 to −4.294 fC, ss 1.998 to
−9.937 fC, ff 0.001 to −2.396 fC, falling with vp at each corner. DC match (same run):
cpi_match_pct 2.142 / −2.959 / 2.394 and cpp_match_pct 0.908 / −5.629 / 1.310 (tt/ss/ff).

These figures are at 3/4, the smallest codes before the table below was regenerated. The
bench now runs 3/5, and the integral code is the same.

Every corner misses 25 ps, at both ends of vi. The charge falls by 5.0 to 8.0 fC per volt
of vi at every corner, and its gain hardly moves with vi. At ss the figures read the
loop's: interpolated to vi 0.647 V the charge is −1.32 fC (the loop bench's fit −1.37 fC)
and to 0.565 V −0.68 fC (the model bench's fit at band 3, −0.78 fC). `pfd_cp` in the
.ci/run of 38bf89f (build/signoff/ferband, /work/ci28 clone) reads the same curve at ss,
−44.3 / 29.2 / 136.9 ps at 0.3 / 0.5 / 0.7 VDD, against −33.0 / 35.4 / 143.7 ps here. Its
static_phase_error row (136.87 of 150 ps at ss) has the same cause.

## The pump table on the drawn core

`python3 benches/pump_table.py --bands build/signoff/bands_38bf89f --pumps
build/signoff/pump_table_in --netlists "schematic blocks, extracted oscillator core"` on
7b599de. The bands are the vco_bands logs of the .ci/run of 38bf89f (build/signoff/ferband,
extracted core; cells unchanged since), copied into the clone. The pumps' ss log is the run
above, whose sweep ran to its end. The tt and ff logs are the bench's own `sweep` at the band
and preset vi that run found (tt band 11, vi 0.5882 V; ff band 19, 0.6153 V), its five codes
side by side (build/signoff/pump_sweep_tt_ff, driven from build/scratch of the clone, code of
2a4fa0d). The table changes. Predicted −3 dB and phase margin at each corner's bands that
can lock:

| entry | before I/P | after I/P | after |
|---|---|---|---|
| 0 (0–3) | 3/4 | 3/5 | ss b0–3 3.32–3.70 MHz, 54.7–54.9° (SHORT) |
| 1 (4–7) | 3/5 | 3/6 | tt b5–7 2.82–3.02 MHz, 56.1–56.4°; ss b4–7 3.30–3.65 MHz, 56.7–57.1° |
| 2 (8–11) | 3/6 | 3/8 | tt b8–11 3.03–3.36 MHz, 60.3–60.6°; ss b8–11 3.59–3.99 MHz, 59.1–59.9° |
| 3 (12–15) | 3/7 | 4/9 | tt b12–15 3.11–3.36 MHz, 58.6–58.9°; ss b12 3.94 MHz, 57.8°; ff b13–15 3.24–3.41 MHz, 56.2–56.6° |
| 4 (16–19) | 4/9 | 3/13 | tt b16–19 3.55–3.96 MHz, 63.4–64.5°; ff b16–19 3.56–3.91 MHz, 62.6–63.2° |
| 5 (20–23) | 5/10 | 4/15 | ff b20–23 3.69–4.00 MHz, 62.0–62.3° |
| 6 (24–27) | 6/11 | 7/15 | ff b24–27 3.63–3.92 MHz, 56.8–57.0° |
| 7 (28–31) | 5/13 | 8/15 | ff b28 3.64 MHz, 55.3° |

Entry 0 still has no pair with 55° in the window (3/5, 54.7°, SHORT). Entries 5 to 7 sit
at the top proportional code. The smallest codes are now 3/5, so `benches/pfd_cp.sp` runs
3/5: `signoff sim signoff/ferband.toml pfd_cp --corner tt,ss,ff --samples 0 --out
build/signoff/pfd_cp_table35` gives static_phase_error 84.88 / 137.29 / 55.47 ps (tt/ss/ff;
3/4 in the .ci/run of 38bf89f: 84.54 / 136.87 / 55.26 ps). The mismatch samples were not
run. `make logic-bench` passes its 28 cases, and `python3 -m pytest -q tests` passes 648
tests. The loop and model benches have not run at the new codes.

## Cause

Scratch runs at ss (the bench's `zero_offset_levels` of cf344b2 at 0.3, 0.5 and 0.7 VDD,
driven from build/scratch in the clone) on the cells of the .ci/run of 38bf89f, whose cp
is this tree's. "DC" means an operating point with the
pumps idle and the output held at each of the five levels, which gives the offset of dum
within 0.03 mV of the transient's:

- Before each event, dum sits +12.5, −3.8 and −22.0 mV off vi (transient), and
  +12.53 / +4.25 / −3.77 / −11.92 / −21.95 mV over the five levels (DC). At tt the offset is
  +10.67 to −14.15 mV, and at ff +9.81 to −10.50 mV.
- With the followers' output replaced by an ideal copy of out (diagnostic only: an E
  source on dum), the static offset is +4.0, +21.8 and +11.5 ps (q_I(0) −0.082, −0.438,
  −0.247 fC). That is within 25 ps at every level.
- The charge at zero offset therefore goes with the offset of dum from out, as C·(dum − out)
  with C about 60 to 120 fF. cp and cn, where the cascode drains of all fifteen units sit,
  move between dum's level and out's at each event.
- The pump's current does not cause it: at code 0 (no unit on) the DC offset is still
  +10.48 to −22.38 mV. Each follower alone tracks out with a slope of about −80 mV/V
  (NMOS pair +15.1 to −22.0 mV, PMOS pair +6.2 to −30.8 mV). The NMOS follower alone,
  with an ideal tail current and an ideal mirror, still gives +8.9 to −17.6 mV, and
  +5.9 to −18.5 mV with an 8u/2u pair. Its output moves about 0.93 of out's move, whatever
  its lengths and tails. What is left points to the pair's own drains: at the top of vi
  the diode side's drain (bn1, vdd less the mirror's Vsg) comes within about 0.2 V of the
  pair's tail. That has not been run apart.

## Attempts (xschem/cp.sch, none kept)

Each was run in scratch decks at ss, 0.3 / 0.5 / 0.7 VDD. Static offset in ps, against
−33.0 / 35.4 / 143.7:

| attempt | change | static offset (ps) | dum − vi (mV) |
|---|---|---|---|
| 1 | half-size dummy switches on the output side: PMOS 5u/0.13u at osp gated by up, NMOS 3u/0.13u at osn gated by dnb | −20.7 / 47.2 / 126.1 | as before |
| 2 | the dummy followers' pairs and mirrors at L = 1u, W doubled | −22.8 / 35.6 / 131.2 | +8.9 / −3.7 / −20.0 |
| 3 | the same at L = 2u, W four times | −16.3 / 34.7 / 126.2 | +6.8 / −3.2 / −19.0 |

The dummy switches shift the charge by −0.24 and −0.27 fC at the lower two levels and
by +0.15 fC at the top, so its slope against vi stays about the same. Longer followers take off at most 6 mV at the low end and 3 mV
at the top. Further DC-only tries of the followers (dum − out at 0.3 .. 0.7 VDD, ss) gave:

| try | dum − out (mV) |
|---|---|
| pairs four times as wide | +10.2 to −23.2 |
| tails without their cascodes | +12.8 to −23.4 |
| both of those | +10.2 to −26.7 |
| mirrors four times as wide | +9.1 to −13.6 |
| mirrors four times as wide and pairs four times as wide | +10.3 to −14.3 |
| PMOS mirrors eight and NMOS mirrors eight times as wide, pairs four times | +8.8 to −12.9 (the proportional pump −53.0 to −14.9 mV at vref + 0.2 V) |

No attempt reaches 25 ps at ss, so none was run at tt or ff, in `pfd_cp`, or in the full
bench. The best is attempt 3 at ss: −16.3 / 34.7 / 126.2 ps, against 143.7 ps before.

## What follows

At g_I of 17 to 21 µA, 25 ps allows ±0.45 fC. At C ≈ 100 fF, dum must therefore follow out
within about ±4 mV over vlo..vhi at every corner, where it now spans 20 to 35 mV.
Alternatively, the capacitance that changes between dum's level and out's must be cut
(one shared cascode a side above the switches, note 024). Two 5T followers in parallel do
not track within that over a 0.46 V range at 1.14 V. The next step is a follower with more
gain at both ends of the range: a folded cascode or a second stage on dum, checked first by
the DC offset above, which runs in seconds. Pending row `r34_zero_offset_charge` holds the
figures.

**At the regenerated table's codes.** The table's smallest codes are now 3/5. The pump
bench's zero-offset runs at 3/5 (a clone at a886dc1, `build/signoff/pump_zero35`, tt, ss and
ff, the bench stopped after them; schematic blocks, extracted core) read the static offset
−52.53 to 96.38 ps at tt, −33.22 to 143.84 at ss and −72.00 to 75.03 at ff over vlo..vhi,
within 0.3 ps of the figures at 3/4 above: the integral pump's code is the same, and the
proportional pump's code moves q_P(0), which sets no static offset. The loop's own offsets
in the `.ci/run` of 6e3caf3 at the vi where it locks (0.5912, 0.6064, 0.6227 V) are 11.77,
38.40 and 13.39 ps.
