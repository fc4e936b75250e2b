# vco_core: the supply pushing above pb's filter corner (R15, R32)

**Failure.** On the extracted re-sized core the band bench's `pushing_mhz_per_v` (the band
nearest 960 MHz, the supply stepped from VDD + 20 mV to VDD − 20 mV and read 125 ns later)
read −422.00 MHz/V at tt (band 12), −552.28 at ss (band 4) and −245.22 at ff (band 20) in
the last CI, against −356.86, −385.68 and −226.90 on the schematic before pb got its RC
filter (note 025; note 037 saw the rise on the schematic: −396.51, −605.62, −235.01).

**What the figure is.** `vco_bands`' step and `pushing_split`'s levels are both far faster
than the filter: RF·CF is 110 µs, a corner of 1.5 kHz, and the runs last 355 ns and 1.78 µs.
Both hold pb to vdd through CF, so both measure the pushing above the corner, from the loop's
bandwidth up, where the loop cannot correct it; `pushing_split`'s whole reads within 0.1 % of
`vco_bands` (below). The row's figure is `vco_bands`' `pushing_mhz_per_v`, the step. The
pushing between two operating points, where pb sits at its DC value for each supply, is
another figure: `vco_bands` now prints it as `pushing_dc_mhz_per_v` when it runs the pushing
alone (`FERBAND_PUSHING_BAND=N`, outside CI: the lower level in a run of its own from its own
operating point).

**Runs.** All on the extracted layout (`make netlist layout`, then `signoff sim
signoff/ferband.toml BENCH --corner C --out build/signoff/FOLDER` in the worktree; the
neighbours are their schematics). The base is the worktree at c4b92d1 (the core of f13a8b0,
unchanged since); each attempt is that tree with its change, layout regenerated.
- split: `pushing_split --corner tt,ss,ff -j 3`, build/signoff/r32_split_base;
- pushing alone: `FERBAND_PUSHING_BAND=12|4|20 ... vco_bands`, build/signoff/r32_base_C
  (base), r32_a1_C, r32_a2_C, r32_a3_C (attempts 1, 2, 3), three corners side by side;
- the kept change's other runs are named where they are used (What stands).

`pushing_split` could not run on the extracted core before c4b92d1: it found the core's
parts by their schematic names (XRD1, XMSP, ...), and the extracted core numbers its devices
and carries wiring capacitors to vdd. It now sorts every device on vdd by the nets that it
reaches (a varactor tap, a band bit's nets, the sources' gate, diode, bypass and outputs), puts
the wiring capacitors on vdd in a part of their own, and finds the sources by their wiring.
Its bands are now the extracted core's gain bands (12, 4, 20).

## Causes

The split on the extracted core (MHz/V; build/signoff/r32_split_base, base c4b92d1), beside
the schematic before the filter (note 025, bands 12, 8, 24 of the core before the re-size):

| part | what sees the step | tt | ss | ff | tt / ss / ff before the filter |
|---|---|---|---|---|---|
| taps | the varactor gates' divider: vbva 0.920, vbvb 0.699 of VDD | −243.39 | −290.65 | −203.13 | −297.10 / −285.37 / −226.69 |
| sources | the PMOS sources, their diode, CF, the bypass | −223.96 | −309.58 | −83.26 | −138.05 / −243.51 / −50.90 |
| wiring | the drawn core's wiring capacitors on vdd | −2.20 | −2.93 | −0.88 | (none) |
| bias | the bias cell that feeds ibias, and the enable | +0.04 | +0.18 | +0.09 | +25.17 / +93.63 / +6.02 |
| vp | vref = VDD/2 | +39.47 | +46.70 | +35.10 | +50.84 / +48.00 / +41.23 |
| plates | the bank's bit inverters and band bits | +10.68 | +8.84 | +8.60 | +7.83 / +8.94 / +5.50 |
| load | buffer, divider, serializer clock input | −1.65 | −2.32 | −1.94 | −2.45 / −2.37 / −1.80 |
| sum of the parts | | −421.02 | −549.75 | −245.41 | |
| whole, same deck | | −422.06 | −551.84 | −245.20 | −356.39 / −384.23 / −226.55 |

The parts add up to the whole within 0.4 %, the last hold moved at most 0.41 % of the step
from the one before it, and the whole agrees with `vco_bands` (−422.00, −552.28, −245.22)
within 0.1 %.

- **The bias part is gone.** With pb held by CF the bias cell's step reaches only the diode
  branch (the source supply's current moves 0.24, 0.25, 0.22 mA/V with it) and not the
  sources: +0.04 to +0.18 MHz/V against +25 to +94 before. The bench's derived split of the
  sources into current and headroom rested on that part and is no longer printed (it now asks
  for 1 mA/V of the bias cell's step).
- **The sources are now as large as the taps, and the largest part at ss.** A step of their
  own supply keeps their gate-source voltage (pb on CF, the diode on the same supply) and
  raises only their headroom over the common mode, which the pair holds against ground:
  the core's current rises 3.22, 4.46 and 2.53 mA/V through the output conductance, but one
  source's cycle-averaged gds falls 6.03, 9.29 and 2.15 mS/V (of 1.42, 2.54, 0.86 mS), R1_eff
  rises and the frequency falls. The figure before the filter is of another core (the
  schematic before the re-size of note 051, whose sources carried 6.45 mA at tt against
  8.58 now), so the two columns do not isolate the filter; the next point does.
- **Below the corner** pb follows the diode again: between operating points the same core
  pushes −317.83, −171.79 and −211.32 MHz/V (r32_base_C), under the pre-filter figures at
  every corner. The step is larger by 104, 380 and 34 MHz/V: what the diode's current,
  rising with vdd, gives back at DC and the filter holds off above its corner (the bias
  cell's ibias rises about 45 %/V, note 025, and XMB2's drain rises with vdd; the runs do
  not split the two).

So above the corner the only things that can move the sources' current with vdd are the
sources' gate and what hangs from it; pb's gain on the frequency, k_pb, is −644, −998 and
−206 MHz/V at tt, ss and ff (note 037, pb_noise on f13a8b0, bands 12, 8 and 24). If pb
follows only a share 1 − x of a supply step, the step adds −x·k_pb to the pushing.

## Attempts

Each from the base (c4b92d1), one at a time; pushing alone at the gain bands (MHz/V, step
and between operating points; the step's upper level, VDD + 20 mV from its operating point,
is the frequency at the band).

| run | change | tt step / DC | ss step / DC | ff step / DC | f at VDD + 20 mV, tt / ss / ff (MHz) |
|---|---|---|---|---|---|
| base (r32_base_C) | none | −422.00 / −317.83 | −552.28 / −171.79 | −245.22 / −211.32 | 943.888 / 978.237 / 948.057 |
| 1 (r32_a1_C) | CF: 15 of 60 pF to vss | **−248.68** / −317.68 | **−275.68** / −171.79 | **−167.85** / −211.26 | 943.888 / 978.237 / 948.060 |
| 2 (r32_a2_C) | taps 0.10 VDD lower | −415.51 / −321.33 | −577.14 / −199.20 | −252.74 / −227.94 | 978.999 / 1018.844 / 983.723 |
| 3 (r32_a3_C) | CF: 7.5 of 60 pF to vss | −333.44 / −317.83 | −413.05 / −171.79 | −206.85 / −211.47 | 943.888 / 978.237 / 948.051 |
| before the filter (schematic) | | −356.86 | −385.68 | −226.90 | |

1. *Cause*: above the corner pb follows the whole supply step, so the sources' current does
   not rise with vdd. *Change*: the top plates of two of CF's eight columns (16 of 64 units,
   15 pF) joined to vss by a TopMetal1 bar of their own (layout/vco_core.tcl; CF3 on vss in
   the schematic). Above the corner pb then follows about three quarters of a step, and
   the sources' gate-source voltage rises by a quarter of it. The share was sized on ss,
   the largest need: x ≥ (552.28 − 385.68)/998 = 0.17 with k_pb of band 8, and the array
   splits by whole columns of 1/8. *Figure*: −248.68, −275.68, −167.85 MHz/V, met at every
   corner with 108, 110 and 59 MHz/V to spare; the step gained 173.3, 276.6 and 77.4 MHz/V,
   which puts k_pb near −693, −1106 and −310 MHz/V at the gain bands (x taken as 1/4; the
   sources' gate capacitance to vdd makes it a little less). The operating point and the DC
   pushing are unchanged (the upper level's frequency equal to 3 decimals): CF's total is
   the same, so pb's DC value, its filter corner and the bypass's charge after each enable
   are too.
2. *Cause*: the taps, fractions of VDD, are the largest part at tt and ff. *Change*: the
   divider's taps lowered by 0.10 of VDD, its total kept (RD1 3.423 → 8.163 µm, RD2 9.885 →
   9.523, RD3 32.04 → 27.662; vbva 0.82, vbvb 0.61 VDD). *Figure*: −415.51, −577.14,
   −252.74 MHz/V: 6.5 better at tt, 24.9 and 7.5 worse at ss and ff, and the band moves up by
   35.1, 40.6 and 35.7 MHz (3.7 to 4.2 %), a move of every band row. Split at tt
   (`pushing_split`, build/signoff/r32_split_a2_tt; taps 815.8 and 603.0 mV/V): the taps'
   part fell as their fractions did, −192.27 against −243.39 MHz/V, but the sources' part
   grew from −223.96 to −264.18 and vp's fell from +39.47 to +35.02 with the oscillator
   35 MHz higher in the same band; the whole, −415.37, is within 0.03 % of the band bench.
   Why the sources' headroom weighs more there was not run. A taps' part that vanishes needs
   taps from a supply-independent reference (note 025), and any other fraction moves the
   bands. Reverted.
3. *Cause*: as 1; the least split that the array allows. *Change*: one column (8 units,
   7.5 pF) to vss. *Figure*: −333.44, −413.05, −206.85 MHz/V: met at tt and ff, missed at ss
   by 27.4 MHz/V, as k_pb at ss predicted (x ≥ 0.17). The step gained 88.6, 139.2 and 38.4
   MHz/V, half of attempt 1's: the pushing is linear in the share. Reverted.

## What stands

Attempt 1 is kept (23f5d5a: CF3 on vss in the schematic, the two right columns' own
TopMetal1 bar in the layout, reaching vss by CT's vss drop). Its runs, in the worktree at
c4b92d1 with the change (the tree of 23f5d5a), extracted layout:
- **DRC and LVS** pass (`signoff run signoff/vco.toml --only drc,lvs`); the area is the same.
- **The band rows** (`vco_bands --corner tt,ss,ff -j 3`, build/signoff/r32_a1_bands):
  band_low 722.36 / 659.15 / 811.35 MHz, band_high 1219.75 / 1120.39 / 1344.83, band_overlap
  4.482 / 4.833 / 5.193 steps (tt / ss / ff), against 722.36 / 659.15 / 811.34,
  1219.74 / 1120.39 / 1344.84 and 4.482 / 4.833 / 5.195 in the `.ci/run` of 38bf89f; bands 0,
  16 and 31 at vlo and vhi are within 0.01 MHz of that run's (note 057's table). The gain
  bands stay 12, 4 and 20, and the full bench's pushing equals the runs above (−248.68,
  −275.68, −167.85).
- **The start figures** (`signoff sim signoff/vco.toml vco_start --corner
  tt,ss,ff,cold_wcs,hot_bcs -j 2`, build/signoff/r32_a1_start): g_min 1.2028 / 1.1541 / 1.1269
  / 1.2745 / 0.9454 and the least swing of the bands that can lock 540.5 / 502.0 / 496.0 /
  506.5 / 280.0 mV (tt / ss / ff / cold_wcs / hot_bcs), against 1.2028 / 1.1541 / 1.1269 /
  1.2745 / 0.9454 and 540.6 / 502.0 / 496.0 / 506.5 / 280.0 in the `.ci/run` of d45dd10; the
  divider counts right at both ends, and at hot_bcs the bench stops on its own scaling check
  as before (band 17 at vlo, 1006.38 against 996.51 MHz).
- **pb's share of L(f)** (`pb_noise --corner tt,ss,ff -j 1`, build/signoff/r32_a1_pbn; bands
  12, 8, 24): pb's noise at 100 kHz 3.7862 / 3.0554 / 4.0811 nV/√Hz, k_pb −644.08 / −998.02 /
  −206.68 MHz/V, core current 8.5808 / 8.5721 / 8.4987 mA, pb_margin_db 5.27 / 3.33 / 14.49
  dB, against 3.786 / 3.055 / 4.081, −643.95 / −998.02 / −205.99 and 5.27 / 3.33 / 14.52 on
  f13a8b0 (note 037) and the same base in this worktree at ff (build/signoff/r32_base_pbn_ff:
  4.0811 nV/√Hz, −205.99 MHz/V, 14.52 dB). pb's noise is equal to four digits, as it must
  be: CF's total is the same and both its ends are AC ground in the bench. The 0.03 dB at ff
  is the gain's two runs (908.2452 and 907.4180 MHz against 908.2439 and 907.4195, with
  18,294 and 17,898 points against 18,276 and 17,881): 1.3 and 1.5 kHz of 908 MHz, where
  the operating point's frequency agrees within 0.1 kHz. Both runs start from their own
  operating points, where CF carries no current, so the split cannot move this gain; the
  difference is the runs' own (another netlist, another step sequence), and tt and ss
  agree within 0.02 %. The 10 dB that R32 asks for stays missed at tt and ss as before
  (`r32_pb_margin`).
- **The split after the change** (`pushing_split`, build/signoff/r32_split_a1_tt and
  build/signoff/r32_split_a1_ssff), MHz/V at tt / ss / ff:

  | part | before (r32_split_base) | with a quarter of CF on vss |
  |---|---|---|
  | taps | −243.39 / −290.65 / −203.13 | −245.25 / −290.41 / −203.45 |
  | sources | −223.96 / −309.58 / −83.26 | −49.49 / −34.48 / −7.05 |
  | vp | +39.47 / +46.70 / +35.10 | +39.86 / +46.86 / +35.48 |
  | plates | +10.68 / +8.84 / +8.60 | +10.64 / +8.56 / +8.23 |
  | wiring, bias, load | −3.81 / −5.07 / −2.73 | −3.80 / −5.59 / −2.33 |
  | whole | −422.06 / −551.84 / −245.20 | −248.64 / −275.32 / −167.86 |

  The sources' own step now raises the core's current by 11.94, 11.07 and 13.13 mA/V
  (3.22, 4.46, 2.53 before), and that nearly cancels their headroom's pushing; the parts
  add up to the whole within 0.75 %. What is left is the taps' part, 99, 105 and 121 % of the
  whole, less vp's and the plates'. Taking more of CF to vss would push the sources' part
  positive; the taps' part needs their own reference (note 025).

- **Start-up** (`vco_drift`: the whole PLL from power-up, en low for 300 ns, band 12, pumps
  off; build/signoff/r32_a1_drift at tt and ss, and the base at tt in
  build/signoff/r32_base_drift_tt, run beside them): at power-up MB5 now also charges CF's vss
  quarter to vdd while en is low, and after en the bypass moves the same charge as before,
  since CF's total is the same.

  | figure | tt, base | tt, kept | ss, kept |
  |---|---|---|---|
  | `bypass_open_us` (after en) | 0.7881 | 0.7879 | 0.9721 |
  | pb less pbd at the end of the first count (mV) | 0.15 | 0.15 | 0.10 |
  | pb's move over the first count (mV) | 0.0927 | 0.0926 | 0.0867 |
  | `drift_first_count_ppm` (share of a count's 3,906 ppm) | −67.5 (0.017) | −41.8 (0.011) | −4.0 (0.001) |
  | `drift_search_ppm` (share) | −666.1 (0.171) | −412.7 (0.106) | −39.2 (0.010) |
  | f at 2.4 µs after en (MHz) | 959.3769 | 959.3678 | 876.6820 |

  pb has settled on the diode before the search at both corners, as before the change; the
  base at ss was not run.

The pushing from the core's ground alone is no bench's figure: above the corner pb now
follows a quarter of it. The row stays pending until a CI run's `vco_bands` prints the
figure on the kept core.

**In CI.** The `.ci/run` of 6e21acd (fresh clone, empty HOME; `build/signoff/ferband`,
extracted layout) prints `pushing_mhz_per_v` −248.68, −275.68 and −167.85 MHz/V at tt, ss
and ff (bands 12, 4, 20), under the figures before the filter at every corner, so the row
is closed. In the same run the band rows, `vco_start`'s figures and `static_phase_error`
are as before within 0.01 MHz, 0.1 mV and 0 ps; the loop rows moved by at most 0.61 ps
(lock at tt, 11.77 to 12.38) and 0.75 points (model_agreement at ff, 16.58 to 17.33)
against the `.ci/run` of 6e3caf3, all met.
