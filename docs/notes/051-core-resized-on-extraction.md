# vco_core re-sized on its extracted netlist: the top band at the cold crossing, the range widened

The drawn core of 1d4573c reached 948.19 MHz at its top band (band 0, vi at vhi) at
cold_wcs (fast MOS, 1.26 V, −40 °C, wcs passives; limit 1000) and 834.60 MHz at its
bottom band (band 31, vi at vlo) at hot_bcs (slow MOS, 1.14 V, 125 °C, bcs; limit 900):
the centre about 6 % low and the range at one corner too narrow to shift (R33). The aim
was 1020 and 880 MHz, 2 % inside each limit.

## The filter read on the extracted core

`core_ac.open_loop` and `core_ac.filter_at` on the extracted netlist of 1d4573c (the core
alone among its neighbours' schematics, vp at VDD/2), half-circuit values:

| point | G | f0 (MHz) | gm (mS) | C1 (fF) | C2 (fF) | Cp (fF) | R1_eff (Ω) | R2_eff (Ω) | transient (MHz) |
|---|---|---|---|---|---|---|---|---|---|
| cold_wcs, band 0, vhi | 1.284 | 959.5 | 26.57 | 747.5 | 792.0 | 307.7 | 117.1 | 219.7 | 948.19 |
| cold_wcs, band 31, vlo | 1.263 | 585.3 | 26.58 | 1580.5 | 1216.4 | 315.4 | 119.4 | 219.4 | 587.90 |
| hot_bcs, band 0, vhi | 1.018 | 1288.8 | 28.27 | 748.5 | 644.2 | 295.4 | 90.4 | 185.6 | 1287.47 |
| hot_bcs, band 31, vlo | 1.028 | 832.1 | 28.34 | 1407.1 | 984.2 | 303.1 | 91.1 | 183.4 | 834.60 |

The Cp equation on these values reads each frequency within 1.9 %. Two facts set the
re-size. First, the small-signal loop gain at hot_bcs is barely above one (1.02 at the
top band): lowering R alone, by the 7.6 % the cold top band lacks, stops the hot_bcs top
band, so gm has to rise with it. Second, the fixed capacitance at `out` and `g` is mostly
devices (the pair's Cgs and Cgd, the sources' drains, the varactor groups); the wiring
left after the layout's four trims (130 fF at out, 55 fF at g) is a fifth to a quarter of
it, and the varactors are K_I's span. So the range was widened by the bank's MIMs (R28:
on the MIMs, not the switches) and the centre raised by R, with the pair and its current
raised to hold the loop gain.

Sensitivities, read by the same two analyses on copies of the extracted netlist with
device lines edited (scratch runs, not kept): +50 % core current (MB2's copy ratio) moves
the hot_bcs bands up 5.5 % and the cold_wcs top band 2.9 % (the sources' and the pair's
output conductance lowers R1_eff, most at hot_bcs) and lifts G at cold_wcs from 1.28 to
1.58 but at hot_bcs only to 1.07; +30 % pair width lifts G at hot_bcs to 1.08 and adds
49 fF to Cp; the bank's MIMs +30 % widen the ratio of the cold top band to the hot
bottom band from 1.153 to about 1.23.

## Attempts (signoff run signoff/vco.toml, extracted layout, every row at five corners)

Frequencies in MHz, top band (band 0, vi at vhi) / bottom band (band 31, vi at vlo); swing
is half the peak-to-peak of outp − outn at the top band; core current at tt.

| attempt | change | tt | ss | ff | cold_wcs | hot_bcs | swing top, hot_bcs | core mA, tt |
|---|---|---|---|---|---|---|---|---|
| before (1d4573c) | | 1105.68 / 699.91 | 1000.32 / 630.25 | 1235.45 / 791.78 | **948.19** / 587.90 | 1287.47 / 834.60 | 163.1 mV | - |
| 6 | pair 100 → 120 um (24 fingers); MB2 4:1 → 5.5:1 (550 uA); R1, R2 10.5 % shorter (1.845, 2.605 um); bank MIMs +20 % in area | 1193.57 / 725.99 | 1099.55 / 664.98 | 1315.16 / 813.19 | **999.28** / 593.32 | 1394.99 / 876.67 | 263.2 mV | 9.08 |
| 7 | as 6, bank MIMs +30 % in area, R1, R2 2.5 % shorter again (1.80, 2.54 um) | 1216.88 / 720.33 | 1117.92 / 657.69 | 1341.11 / 808.35 | 1022.97 / 590.33 | 1416.02 / 867.26 | 188.8 mV | 9.09 |

Attempt 7 meets both rows at every corner with the aims kept: 1022.97 MHz at cold_wcs
(2.3 % over 1000) and 867.26 MHz at hot_bcs (3.6 % under 900). DRC clean, LVS match, the
layout fault caught (`signoff run signoff/vco.toml` in the `.ci/run` of d45dd10,
`build/signoff/vco`, extracted layout; attempt 7 is the drawing committed in f13a8b0). The
attempts' runs before it were made on working trees of 2026-12-24 whose commits were not
kept; the table first carried the 587.90 MHz of the drawing before as attempt 7's cold_wcs
bottom band, where that run reads 590.33 MHz.

Attempt 6 missed by 0.07 % at cold_wcs: the small-signal reading predicted 1029.8 MHz on
its extracted netlist, 3.0 % over the transient, where the same reading was 1.2 % over on
the old core. With the larger gm the swing at cold_wcs rose from 428 to 547 mV, and the
varactors' C–V step, smeared over a larger swing (R14), pulls the top band (vi at vhi)
down and the bottom band (vi at vlo) up: at hot_bcs the bottom band ran 1.5 % over its
small-signal reading. Two runs of attempt 6 with the core current lowered back (MB2 at
4:1 and 4.5:1) moved the cold top band only 0.1 and 0.3 % and stopped the hot_bcs top
band at 4:1 (G under 1), so the range was widened by the bank instead (attempt 7).

## Drawing

The pair's halves grew from 10 to 12 fingers in their places; the bank's C2 columns moved
out (CX at ±27.6 um, CY at ±49.0 um) to keep the MIMs 2 um apart, the CY top-plate drop
came 0.9 um closer to its cap, and the bank's vss and vdd trunks moved from x = 61.6 and
63.0 um to 64.4 and 65.8 um to clear it. The first drawing of attempt 6 (CX at 26.5, CY at
46.2 um) failed LVS: the CX and CY bottom plates of bit 4 (Metal5, 0.6 um around the MIM)
touched, shorting x4 to g on both sides; fixed by the spacing above. The kit's MIM
generator snaps a side to 0.01 um, so the schematic's caps are given on that grid.

## What it costs and what is left

The core draws 9.09 mA at tt (10.9 mW of the 16 mW limit for every block); it drew about
6.5 mA before. The small-signal loop gain is still under the 1.5 that R36 asks for at the
hot_bcs top band (about 1.03, 188.8 mV of swing) and at the bands that can lock there
(about 1.07); `vco_start` prints it at every band and corner. More gm adds the very
capacitance the range needs removed: the figure of merit that sets G × f is gm/Cp, and at
slow MOS, 125 °C, 1.14 V the pair's gm rises only 13 % for 50 % more current.
