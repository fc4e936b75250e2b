# vco_core: the sources' gate bias carried the bias block's flicker into the oscillator

The PMOS current sources XMSP and XMSN (180/0.26 µm, 36 fingers each) shared their gate pb
with the diode XMB4 (one 5/0.26 µm finger), fed at 100 µA from the bias cell through XMB1,
XMB2 and the enable switch XMB3, with nothing between the diode and the sources' gates.
The bias block's flicker then reached the core's current directly.

Before the change (`.noise` at the operating point, band nearest 960 MHz, vi and vp at VDD/2,
the band bench's surroundings; committed core of c4fe193, schematic) pb carried 551, 191,
96.6 and 40.2 nV/√Hz at 10 kHz, 100 kHz, 1 MHz and 10 MHz at tt, and 550, 189, 92.7 and 35.2
at ss. At ss, 100 kHz, 66 % of the noise power came from the beta multiplier's core in the
bias cell (MP2 44 %, MP1 10 %, MN1 7 %, RS 3 %), 25 % from XMB4, 7 % from XMB1 and XMB2, and
under 1 % from the oscillator mirror MPv. Two oscillator transients with pb pushed by ±2 mV
gave −282 MHz/V at tt and −838 MHz/V at ss, so pb's share of L(f) was −94.3 dBc/Hz at 1 MHz
at tt and −85.2 at ss, and 21.6 and 31.0 dB over the line of −110 dBc/Hz at 1 MHz, −20 dB a
decade, at 100 kHz.

## Fix

The bias cell's core is shared by the pumps' references, so the noise is filtered in the
core. The diode node is now pbd, and pb reaches it through RF and is held to VDD by CF:

| device | size | reason |
|---|---|---|
| RF0–RF3 | rppd 0.5 × 875.5 µm each, 1.8 MΩ in all | with CF a corner of 1.5 kHz; its own noise 4kT/R/(2πfC)² is 1.3 nV/√Hz at 100 kHz at ss |
| CF0–CF3 | cap_cmim 100 × 100 µm each, 60 pF, 40,000 µm² | 1/60 of pbd's noise at 100 kHz |
| XMB2 | 16/0.5 µm, 8 fingers (was 4/0.5, 2) | a 4:1 copy of ibias, 400 µA: charges CF in about 0.1 µs |
| XMB4 | 20/0.26 µm, 4 of the sources' fingers | 9:1 to each source, so the core's current holds; four times the area, a quarter of the flicker power |
| XMB3 | 16/0.13 µm, 8 fingers | 30 mV at 400 µA |
| MBY, MBYP | 4/0.13 µm NMOS and 2/0.13 µm PMOS across RF | bypass while byp is high after en; the PMOS half pulls CF down from VDD, where the NMOS has least gate drive |
| RT0, RT1, CT, MD0–MD2 | 400 kΩ, 2.5 pF, three minimum inverters | byp falls 0.55 to 0.95 µs after en (ff to ss) |
| MEN, MEP, MTR | inverter on en and a switch on CT | clears CT when en falls, so each enable gets its bypass |

CF is a MIM capacitor. A MOS capacitor of the same value (about 5,300 µm² of thin gate
oxide) leaks 9 pA/µm² at tt and 17 pA/µm² at ff with 0.7 V across it (kit model), 45 to 90
nA, which would drop 80 to 160 mV across RF. The sources' own gates leak about 1 nA, a DC
drop of 1.45 mV across RF at tt (1.81 at ss, 1.96 at ff), which lowers the core's current by
0.8 % at tt and ss and 1.2 % at ff: 6.452, 6.805 and 6.350 mA against 6.502, 6.858 and 6.427
mA before (sum of the two sources at the operating point, pb_noise's deck). That leakage
limits RF, and RF's own noise then sets CF.

XMB1 and XMB2 were left at 0.5 µm. At 1 µm their flicker falls to a quarter, which lowers
pbd's noise by 2 % (163 against 167 nV/√Hz at 100 kHz, ss), but the mirror's error from the
drains' different voltages shrinks and the core's current rises by 1.7 % at tt and 2.6 %
at ss. Their share after the filter is under 2 % of pb's noise.

The bypass MBY shorts RF while the bias starts: pb then follows the diode, which charges
CF with 400 µA, and has settled within 0.1 mV by 0.5 µs after en at tt and ff and 0.6 µs
at ss. byp falls when CT, charged through RT from en, crosses the first inverter's threshold.
After the opening pb follows pbd through RF with a time constant of 110 µs.

## Results

`pb_noise` (`signoff sim signoff/ferband.toml pb_noise --corner C`, schematic, working tree of
2026-12-23 on c4fe193 with this change):

| figure | tt | ss | ff |
|---|---|---|---|
| pb at 10 kHz / 100 kHz / 1 MHz / 10 MHz (nV/√Hz) | 75.4 / 3.59 / 0.311 / 0.049 | 61.4 / 3.21 / 0.303 / 0.050 | 81.3 / 3.84 / 0.323 / 0.049 |
| `k_pb_mhz_per_v` | −197.6 | −820.5 | −13.9 |
| pb's share of L(f) at 100 kHz / 1 MHz (dBc/Hz) | −106.0 / −147.3 | −94.6 / −135.1 | −128.4 / −170.0 |
| `pb_margin_db` (least, from 100 kHz up, at 100 kHz) | 15.99 | 4.60 | 38.44 |
| `core_current_ma` | 6.452 | 6.805 | 6.350 |
| `pb_drop_mv` (leakage across RF) | 1.45 | 1.81 | 1.96 |

Above the corner RF's own noise and the attenuated flicker of the bias cell are about
equal at 100 kHz. The margin is least at 100 kHz at every corner, because pb's share falls
faster than the line above it. K_pb at tt reads −198 MHz/V with CF on pb against −282 before,
at ss −820 against −838: without CF the sources' gate also carried the core's ripple through
their gate-drain capacitance.

`pb_noise` on the extracted core (`signoff sim signoff/ferband.toml pb_noise --corner C --out
build/signoff/pbn_C`; on the core before the re-size, that of 551348f, with the bench of a
commit of 2026-12-24 that was not kept, runs `build/signoff/pbn_tt`, `build/signoff/pbn_ss` and
`build/signoff/pbn_ff`; extracted layout of vco_core, schematics of vco_buf, tspc_div2 and
bias) finds the current sources by their wiring: a PMOS with its gate on pb, one end on the
core's vdd and the other on outp or outn (X2 and X9 in the extracted core, XMSP and XMSN in
the schematic). Its bands are still the schematic's gain bands (tt 12, ss 8, ff 24), which
the extracted core runs well below 960 MHz:

| figure | tt | ss | ff |
|---|---|---|---|
| band, `f_mhz` | 12, 892.30 | 8, 843.65 | 24, 886.52 |
| pb at 10 kHz / 100 kHz / 1 MHz / 10 MHz (nV/√Hz) | 74.4 / 3.55 / 0.287 / 0.030 | 60.8 / 3.17 / 0.272 / 0.029 | 80.2 / 3.78 / 0.302 / 0.032 |
| `k_pb_mhz_per_v` | −511.02 | −845.81 | −352.18 |
| pb's share of L(f) at 100 kHz / 1 MHz (dBc/Hz) | −97.85 / −139.69 | −94.43 / −135.78 | −100.53 / −142.47 |
| `pb_margin_db` (least, from 100 kHz up, at 100 kHz) | 7.85 | 4.43 | 10.53 |
| `core_current_ma` | 6.458 | 6.801 | 6.361 |
| `pb_drop_mv` (leakage across RF) | 1.28 | 1.69 | 1.69 |
| `pb_impedance_kohm` | 1767.6 | 1987.3 | 1570.8 |

pb's noise is the schematic's within 8 % up to 1 MHz and about 40 % lower at 10 MHz. The
gain from pb is larger at tt (2.6 times) and ff (25 times; the schematic's −13.9 MHz/V was
the odd one), so the margin shrinks to 7.85 and 10.53 dB there; at ss it is 4.43 dB against
4.60. pb's share still lies under the line at every corner from 100 kHz up.

The band bench on the new core (`vco_bands`, same tree but before MBYP was added, schematic; MBYP is off in every band bench level and adds 2 µm of junction to pb and pbd):

| figure | tt | ss | ff |
|---|---|---|---|
| band_low (MHz) | 734.92 (735.95 before) | 665.96 (667.75) | 837.58 (836.98) |
| band_high (MHz) | 1264.81 (1261.84) | 1151.66 (1151.11) | 1424.81 (1418.48) |
| band_overlap (steps) | 6.501 (6.804) | 6.023 (6.145) | 8.296 (8.432) |
| K_I / K_P at the gain band (MHz/V) | 277.94 / 92.80 (281.2 / 93.4) | 283.78 / 89.39 (282.8 / 89.0) | 227.72 / 78.09 (231.5 / 78.8) |
| R2/R1_eff | 1.943 to 1.995 (1.95 to 2.00) | 2.075 to 2.132 (2.08 to 2.14) | 1.864 to 1.916 (1.87 to 1.92) |
| `pushing_mhz_per_v` | −396.51 (−356.86) | −605.62 (−385.68) | −235.01 (−226.90) |

The supply pushing grew. The band bench steps VDD for 4 × 25 ns, far shorter than RF·CF, so
pb now keeps the sources' gate-source voltage over the step. Before, pbd and pb followed
the bias current, which rises with VDD (XMB2's drain rises with it), and the core's larger
current raised the frequency against the rest of the pushing. Below 1.5 kHz the pushing is
as before. This is not mended here.

`loop_gain` at ss (same tree as the band bench) gives a loop gain of 1.386 at the top band
(1.39 before) and a core supply current of 7.293 mA, which now includes the diode branch's
400 µA (7.04 mA before with 100 µA).

## Start-up

`vco_drift` (whole PLL deck, en low for 300 ns and then raised, pumps off, band 12, vi at
vmid, 20 ps step; schematic, final tree) follows the bypass and the first count. Its figures
here are the bench's read-out of the runs' raw files after its first read window was moved
from 300 to 450 ns after en: at ss the oscillator reaches its band only about 300 ns after
en, while pb slews CF down from VDD, and the run itself was not repeated.

| figure | tt | ss |
|---|---|---|
| `bypass_open_us` (after en) | 0.738 | 0.911 |
| pb less pbd at the first count (mV) | 0.12 | 0.03 |
| `drift_first_count_ppm` (1.2 to 2.27 µs) | −11.0 | +86.0 |
| share of one count's resolution, 3,906 ppm | 0.003 | 0.022 |
| `drift_search_ppm` (the first count's rate over 632 cycles) | −108 | +849 |
| share of the resolution | 0.028 | 0.217 |
| pb's move over the first count (mV) | 0.011 | 0.009 |
| vi's move over the first count (mV) | −0.035 | +0.336 |

At ss the drift over the first count is vi's, not the bias's: vi rises 0.34 mV with the
pumps off and no preset in this bench, which at 284 MHz/V is about 107 ppm, while pb moves
9 µV, about 8 ppm. The bias has settled before the search (before the change, note 019:
−412 ppm between 300 and 600 ns at ss from the bias current). The search's figure carries
the first count's rate on linearly and is an upper bound. On the chip the sequencer presets
vi during the search.

## Failed attempts

- A MOS capacitor for CF: its gate leakage, above.
- XMB1 and XMB2 at 1 µm: the core's current moved by 1.7 to 2.6 %, above.
- The bench first sized its draw on pb from two operating points 1 nA apart. The operating
  point's tolerance is larger than the 2 µV that this moves pb: at ss the pair read +12.2
  kΩ against −1.9 kΩ. The draw is now sized from an AC point at 1 Hz.
- The first start-up runs (`vco_drift` at tt and ss, the core with MBY alone) held pb and
  pbd at VDD by `.ic` at power-up. Under `uic` CF's VDD plate starts at 0 V, so the supply's
  rise put pb near 1.9 V, and MBY, whose source is pbd, could only take CF down as fast as
  XMB2's 400 µA less what XMB4 still gave pbd. At tt pb was still 123 mV above pbd when MBY
  opened at 0.75 µs and stayed there, far from the band; the bench found two feedback edges in
  its first window and stopped. Fix: the bench now holds en low for 300 ns, so that MB5 holds
  pb at VDD as on the chip, and the bypass got its PMOS half MBYP, which conducts best with pb
  near VDD. MBYP was first 8 µm wide; its gate leakage with 0.8 V across lowered the core's
  current by a further 0.4 % at ss (pb_noise), so it is 2 µm.
- `.noise` with the supply as its input source aborted without an AC value on it; the
  bench gives `.noise` an unconnected source of its own.

## On the re-sized core

`signoff sim signoff/ferband.toml pb_noise --corner C --out build/signoff/pbn_C` for C = tt, ss
and ff in the clone at f13a8b0 (the core of note 051, extracted layout; the bands 12, 8 and 24 now run at
950.13, 921.06 and 907.83 MHz): pb's noise at 100 kHz 3.786 / 3.055 / 4.081 nV/√Hz,
`k_pb_mhz_per_v` −643.95 / −998.02 / −205.99, core current 8.58 / 8.57 / 8.50 mA and
`pb_margin_db` 5.27 / 3.33 / 14.52 dB at tt / ss / ff (at 100 kHz). The 10 dB that R32
asks for is missed at tt and ss: the core's larger current raised the frequency's gain
from pb (pending `r32_pb_margin`). Not tried yet: a larger CF or RF (a lower corner), or
the sources' gate bias taken from a quieter mirror.
