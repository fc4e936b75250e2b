# Pumps: the static phase error at vhi, and a dummy buffer that follows the output

**Failure.** The specification holds the static phase error within ±150 ps before any trim,
including mismatch. `pfd_cp` read 137.30 ps at ss and −94.38 to 129.85 ps over the 20
mismatch samples at tt (`.ci/run` of 6e21acd), but it took each zero on a straight line
through source offsets of −60 and +60 ps. At ss with vi at vhi both offsets lie on the same
side of the zero, and the charge bends with the offset, so the line read the zero early. The bench also drove the detector's two inputs alike from ideal sources, where the
chip drives them through different paths and loads each with the logic's clock pin.

`pfd_cp` now encloses each zero between offsets on both sides of it, and drives the detector
as the chip does: the reference through 50 Ω and two kit inverters, the feedback from the
divider's output stage through the top level's two inverters, a flip-flop's clock stages and
20 fF on each input, the bias cell's currents, the loop filter and the vi comparators (the
bench's header has the search). On the pump as it was (`pfd_cp` in a clone of d52f41d's
sources, run before its `signoff/pending` was reworded, `build/signoff/pfd_ss` and
`build/signoff/pfd_tt`, schematic):

| | vlo | vmid | vhi |
|---|---|---|---|
| ss | −28.80 ps | +26.45 ps | **+157.96 ps** |
| tt | −34.97 ps | +6.89 ps | +91.25 ps |
| tt, 20 samples | | | −78.69 to **+226.72 ps**, four beyond 150 ps (172.94, 193.07, 203.96, 226.72, each at vhi) |

## Cause

Each pump steers its units' current into a dummy node (dum) while a direction is off. The
cascode drains of all fifteen units sit on cp and cn, about 170 fF together (the zero's
shift against dum's offset in one sample), and swing
between dum's level and out's at every event, so each event carries C·(dum − out) into
vi. Two five-transistor followers in parallel held dum, and their output moved 0.92 of
out's move. With the pump idle at code 3 (operating points, old cell, 3.75 µA unit) dum
sat +12.1 to −20.4 mV off out over vlo..vhi at ss, +10.7 to −14.3 mV at tt and +9.9 to
−10.9 mV at ff. At ss and vhi that is about −3 fC a cycle against g_I of 20 µA, so the
loop has to hold the feedback about 150 ps late. Mismatch spread it further: over 16
samples at tt dum − out had a standard deviation of 6.3 mV at vhi.

## Fix

dum is now held by a complementary folded cascode in unity gain, biased from the pump's
own lines (xschem/cp.sch). An NMOS pair on an 8-unit tail and a PMOS pair on a 4-unit
tail, both 6u/0.5u, fold into 6-unit PMOS sources with their cascodes and a wide-swing
NMOS mirror of 8 units. With the pump idle at code 3, dum − out is +0.53 to −1.42 mV at
tt, −0.12 to −3.72 mV at ss and +0.45 to −1.03 mV at ff over vlo..vhi, with a standard
deviation of 2.97 mV at tt, vhi over 24 samples (operating points, schematic, scratch runs in the working tree on d52f41d, not kept, of the
cell). The pair's gate area is 3 µm² a device, so out carries 182 to 193 fF at ss from
1 to 100 MHz against 173 to 178 fF before (AC, pump idle at code 15). The pump's supply
rises by about 8 units at rest (cpi_supply_ua and cpp_supply_ua below).

## Attempts

1. The folded cascode with a 4-unit NMOS tail, 6u/1u and 12u/1u pairs and 4-unit fold
   sources: 31.60 / −13.78 / −24.99 ps at ss / tt / ff, but sample 15 at tt read
   +130.55 ps. In that sample's deck, with vi held at vhi, dum sat 14.1 mV under vi
   at code 3 and 6.4 mV under at code 0, against 2.1 and 2.2 mV nominal: the pumps' DC
   mismatch at vhi, taken by the NMOS pair's gm, gave most of it (operating points). Not kept.
2. Fold sources of 8 units, so that the buffer sources as much current as the old followers
   did: the systematic offset at ss and vhi grew from −4.18 to −8.80 mV (operating point).
   Not kept.
3. An 8-unit NMOS tail with 12u/1u pairs and 6-unit fold sources: 23.59 / −13.19 / −24.20
   ps, samples −35.18 to +69.32 ps, but the pairs' 12 µm² added 65 to 110 fF at out (AC,
   tt), and the proportional pump's vp then decayed 11 % slower at ss in the pump bench
   (τ_P 26.54 against 23.89 ns, code 1). Not kept.
4. Kept: the same with 6u/0.5u pairs.

## After

`pfd_cp` on this cell in the `.ci/run` of eca2233 (`build/signoff/ferband/spec/pfd_cp`,
schematic; 8 to 12 transients a run, `search_transients`):

| | vlo | vmid | vhi |
|---|---|---|---|
| ss | +0.07 ps | +21.31 ps | +25.23 ps |
| tt | −13.33 ps | +2.73 ps | +8.68 ps |
| ff | −24.46 ps | −9.80 ps | +2.81 ps |
| tt, 20 samples | | | −37.68 (sample 18, at vlo) to +101.16 ps (sample 15, at vhi) |

In the same run every row that held before still holds: lock 9.27/22.81/15.00 ps against
12.38/38.40/13.07 in the `.ci/run` of 6e21acd (tt/ss/ff, the same bands and codes), ref_spur
−67.68/−77.00/−61.00 dBc against −69.09/−66.88/−61.67, det_jitter 1.01/0.87/1.49 ps,
bandwidth 3.861/3.581/3.576 MHz against 3.805/3.489/3.567, phase_margin
60.71/56.13/58.50° against 61.03/56.72/58.75, and power 12.380 against 12.203 mW at tt (the
bias currents of the two pumps' dummy buffers).

With the pump table generated on this pump (below; the `.ci/run` of b09d281, whose `pfd_cp`
figures are the same to the last digit) every row of the ÷16 mode is met: lock
13.81/22.81/8.96 ps, ref_spur −70.91/−77.00/−64.04 dBc, det_jitter 1.17/0.87/1.24 ps,
bandwidth 3.710/3.400/3.418 MHz, phase_margin 58.22/56.20/58.44° and power 12.370 mW.

At the crossings (`python3 benches/crossings.py --benches pfd_cp`, working tree of 2026-12-26
on d52f41d with this cell and the deck's sparse solver, `build/crossings_pfd` and
`build/crossings_pfd_sc`, schematic), the worst of the three levels: −21.07 ps at slow MOS,
1.14 V, −40 °C, where the deck had no operating point before; +31.51 ps at fast MOS, 1.26 V,
125 °C; +41.12 ps at fast MOS, 1.14 V, 125 °C; +26.45 ps at slow MOS with bcs passives; and
−31.62 ps at fast MOS with wcs passives. With KLU the operating point at slow MOS, −40 °C
still failed on this cell; the other four crossings read the same figures with either
solver.

The pump bench's charge at zero offset (`pump_charge` at tt, ss and ff in the clone at
eca2233, `build/signoff/pump_zero`, schematic blocks and extracted core, the whole sweep in
2,563 s for the three corners side by side) reads the static offset −q_I(0)/g_I as −22.12 to
15.33 ps at tt, 3.70 to 36.07 ps at ss and −42.99 to 9.74 ps at ff over vlo..vhi, against
−52.53 to 96.38, −33.22 to 143.84 and −72.00 to 75.03 ps before. That misses the 25 ps that
R34 aims at, and `r34_zero_offset_charge` stays pending. The DC match over vref ± 0.2 V is
0.91/−5.63/1.31 % (proportional, as on the pump before) and 2.14/−2.96/2.39 % (integral) at
tt/ss/ff.

The pump table moved. On this sweep the table of 7b599de predicts 4.01, 4.11, 4.23 and 4.11
MHz at entries 2, 4, 5 and 6 on the sampled loop, over the generator's ceiling of 4.0 MHz
(4.2 MHz less 5 %), so `make pump-table`'s generator, run on this sweep and the band bench
of the `.ci/run` of eca2233, now keeps 4/7, 4/12, 6/13 and 7/14 there (integral/proportional;
before 3/8, 3/13, 4/15 and 7/15); entries 0, 1, 3 and 7 keep their codes.

The proportional pump's events lost match at ff. The model bench fits its lead currents, up
and down, at 98.50/92.28 µA (+6.5 %) at codes 3/13 and 115.00/105.29 µA (+8.8 %) at 7/15 in
the `.ci/run` of eca2233, against 93.38/96.68 µA (−3.5 %) and 109.08/111.11 µA (−1.8 %) on
the pump before (`signoff sim signoff/ferband.toml model --corner ff` in a clone at bd3c99a,
`build/signoff/model_ff_old`); g_P over ±200 ps and the charge at zero offset moved by up to
1.0 % and 0.09 fC. That is over R25's 5 % and stays pending (`r25_event_match`). On the table generated on this
pump (`.ci/run` of b09d281) the fits are +5.0 and +7.9 % at ff (codes 4/12 and 7/14), −5.9 %
at ss (4/7) and within 0.4 % at tt. The cause is
not traced yet: the buffer sources at most its 6 fold units, under the 13 to 15 units that
the off direction draws from the dummy node during an event at those codes, so the dummy
node may move during long events (not simulated).
