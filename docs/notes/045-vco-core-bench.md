# vco_core alone: the bottom band misses 900 MHz at hot_bcs on the schematic

`signoff/vco.toml` signs off the drawn oscillator core alone, with the locked rows
`core_top_band` (band 0, vi at vhi, at least 1000 MHz) and `core_bottom_band` (band 31, vi
at vlo, at most 900 MHz) at tt, ss, ff and the two crossings `cold_wcs` (fast MOS, 1.26 V,
−40 °C, wcs passives) and `hot_bcs` (slow MOS, 1.14 V, 125 °C, bcs passives). A row reads
its figure from the bench named before the dot, so each end is a bench of its own
(`vco_core_top`, `vco_core_bottom`), both `benches/vco_core.py`.

The bench runs the core as the band self-test does. The bias cell gives `ibias` and the
references. The loop filter's `force_hi` or `force_lo` switch holds vi on the ladder's
vhi or vlo, and R_P with C_P hold vp on vref. The buffer loads outp and outn, with the
divider and the serializer clock input behind it, and the top level's wire loads sit
between the blocks. Band bits, enable and the filter's controls come from kit inverters.
The core's netlist is the one signoff gives (extracted once drawn). The bias, loop filter,
buffer and divider are their schematics from `build/netlist`, read by path. One transient
of 240 ns from the operating point is run per end, at 12.5 ps for the top band and 20 ps
for the bottom band (50 points a cycle at 1.6 and 1.0 GHz). The frequency is read over
the last 40 ns and checked against the 40 ns before.

## Runs

`signoff run signoff/vco.toml -j 5`, working tree of 2026-12-24 on 6eab8a9, schematic
(`layout = ""`), 132 s wall and 10.4 core-minutes for the ten transients. Each run's
operating point needed only dynamic gmin stepping. The drift between the last two windows
stayed within ±4 ppm at every corner.

| corner | top band (≥ 1000 MHz) | bottom band (≤ 900 MHz) | core current, top / bottom (mA) | differential amplitude, top / bottom (mV) | vi top / bottom (V) | vp (V) |
|---|---|---|---|---|---|---|
| tt | 1257.77 | 731.41 | 6.913 / 6.915 | 521.0 / 509.1 | 0.840 / 0.360 | 0.5993 |
| ss | 1146.45 | 663.51 | 7.160 / 7.170 | 560.1 / 545.0 | 0.798 / 0.342 | 0.5654 |
| ff | 1415.63 | 833.02 | 6.836 / 6.838 | 462.6 / 450.1 | 0.882 / 0.378 | 0.6313 |
| cold_wcs | 1053.17 | 603.96 | 5.518 / 5.518 | 463.7 / 456.5 | 0.882 / 0.378 | 0.6317 |
| hot_bcs | 1529.42 | **906.54, missed** | 8.362 / 8.380 | 450.5 / 428.6 | 0.798 / 0.342 | 0.5603 |

The amplitude is half the peak-to-peak of outp − outn over the measured window.

## Against the band bench

`vco_bands` reads band 0 at vhi and band 31 at vlo with vi and vp on ideal sources and
no wire load at outp and outn. The core bench reads 0.34 to 0.79 % lower:

| corner | top, vco_bands | top, change | bottom, vco_bands | bottom, change |
|---|---|---|---|---|
| tt | 1264.81 | −0.56 % | 734.92 | −0.48 % |
| ss | 1151.41 | −0.43 % | 665.77 | −0.34 % |
| ff | 1424.80 | −0.64 % | 837.57 | −0.54 % |
| cold_wcs (fast_wcs of note 026) | 1058.99 | −0.55 % | 608.78 | −0.79 % |
| hot_bcs (slow_bcs of note 026) | 1535.43 | −0.39 % | 911.28 | −0.52 % |

The tt, ss and ff figures of `vco_bands` are those of the last CI run in the README. The
crossings' are from note 026, on an earlier tree (ef41575, before the pb filter of
note 037).

Three variants of the tt top-band deck, run by hand in its run folder, split the
7.04 MHz at tt. Without the two 5 fF wire loads at outp and outn it reads 3.38 MHz higher.
With vp on an ideal 0.6 V source in place of R_P, C_P and vref it reads 2.69 MHz higher.
On the chip vp is held only through C_P and R_P to vref, and how that moves the frequency
was not run apart. At the band bench's
20 ps step it reads 0.24 MHz lower. The last 1 MHz was not split.

## Failure 1: too few periods at the bottom band, cold_wcs

The first run stopped at cold_wcs for the bottom band: 24 periods in the last 40 ns,
against the bench's minimum of 25. That minimum had been sized on the bottom band at ff
(830 MHz), but at cold_wcs the bottom band runs at 604 MHz. The minimum is now 20
periods in 40 ns (500 MHz), which still fails a stalled or dying oscillator.

## Failure 2: core_bottom_band missed at hot_bcs

At hot_bcs the bottom band reaches only 906.54 MHz, against 900 MHz, on the schematic.
This is the miss that note 026 found at the PLL level (911.28 MHz at slow_bcs). The cause
is the one given there. The bank was sized at the ff corner, which pairs bcs passives with
−40 °C and 1.26 V, and the bands rise with temperature and with falling supply.

The top band keeps 53.17 MHz (5.3 %) at cold_wcs on the schematic. R28 expects about 5 %
at band 0 from extraction, which would leave it near 1000 MHz, so the drawn core's figure
at cold_wcs is the one to watch.

Fix, not made here. As R28 of the design review has it, the core is drawn and extracted
first. Capacitance-only extraction lowers band 31 by about 3.7 % by the Cp equation, which
would take 906.54 MHz to about 873 MHz. That estimate is not simulated. Any repair still
needed after extraction is sized on the MIMs, not on the switches, because larger switches
would load band 0 at cold_wcs. Until then, `core_bottom_band` and its schematic item stand
in `signoff/pending`.
