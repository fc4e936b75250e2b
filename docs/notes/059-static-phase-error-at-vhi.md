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
deviation of 2.97 mV at tt, vhi over 24 samples (operating points, scratch runs of the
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

`pfd_cp` on this cell (schematic; working tree of 2026-12-26 on d52f41d with this cell,
`build/signoff/pfd_new_*`):

| | vlo | vmid | vhi |
|---|---|---|---|
| ss | +0.06 ps | +21.28 ps | +24.29 ps |
| tt | −13.33 ps | +2.63 ps | +8.44 ps |
| ff | −24.20 ps | −8.55 ps | +3.66 ps |
| tt, 20 samples | | | −37.42 to +101.39 ps |

At the crossings (`python3 benches/crossings.py --benches pfd_cp`, working tree of 2026-12-26
on d52f41d with this cell and the deck's sparse solver, `build/crossings_pfd` and
`build/crossings_pfd_sc`, schematic), the worst of the three levels: −21.07 ps at slow MOS,
1.14 V, −40 °C, where the deck had no operating point before; +31.51 ps at fast MOS, 1.26 V,
125 °C; +41.12 ps at fast MOS, 1.14 V, 125 °C; +26.45 ps at slow MOS with bcs passives; and
−31.62 ps at fast MOS with wcs passives. With KLU the operating point at slow MOS, −40 °C
still failed on this cell; the other four crossings read the same figures with either
solver.

The pump bench's charge at zero offset (`pump_charge` at tt, ss and ff on the same tree,
`build/signoff/pump_new_*`, schematic blocks and extracted core) reads the static offset
−q_I(0)/g_I as −22.12 to 15.33 ps at tt, 3.70 to 36.07 ps at ss and −42.99 to 9.74 ps at ff
over vlo..vhi, against −52.53 to 96.38, −33.22 to 143.84 and −72.00 to 75.03 ps before. That
misses the 25 ps that R34 aims at, and `r34_zero_offset_charge` stays pending. Its sweep
stopped on the bench's 45-minute time-out, with other runs sharing the machine, after codes
1 to 4 at tt and ff and 1 to 8 at ss. Against the old cell at the same codes (the same bench
in the clone of d52f41d's sources, `build/signoff/pump_tt` and `pump_ss`, which stopped on
the same time-out after code 8 at tt and the whole sweep at ss) the
gains over ±200 ps move by −0.7 and −0.6 % (g_I) and −0.2 and −0.6 % (g_P) at codes 2 and 4
at tt, and by +1.3, +0.4 and 0.0 % (g_I) and −1.2, −1.2 and −1.0 % (g_P) at codes 2, 4 and 8
at ss; R_P and τ_P move by under 1 %. Code 1, which no table entry uses, moves more at tt
(g_I 10.32 against 7.66 µA). The pump table and its header stand.
