# vco_core drawn: the script's failures, a netlist the benches can run, and the top band

`layout/vco_core.tcl` draws the core with the kit's Magic device generators and signs off
in `signoff/vco.toml` (zero DRC errors, LVS match, rows on the extracted core). This note
keeps the failures met on the way and the five attempts at `core_top_band`.

## Failures of the drawing, each with its cause and fix

- **No resistors in LVS.** Magic writes rppd without EXTBlock (111/0), so the kit's deck
  sees no device. Fix: `layout/extblock.py` adds EXTBlock to the GDS by the kit's own
  output rule (the resistor's whole polysilicon grown by 0.18 um, notches closed).
- **Every MIM top plate open.** A TopVia1 painted at its cut size (0.42 um) wrote no cut:
  Magic's output rule puts a 0.42 um cut 0.1 um inside the painted area. Fix: the script
  paints TopVia1 areas of 0.62 um.
- **Devices placed at 1/200 of their place.** The generator (`gencell_makecell`) left
  Magic's units on internal after a new cell, so later placements read um as internal
  units; and it draws at the box, so cells came out off their origin. Fix: `units microns`
  and the box at the origin around every generation.
- **DRC at every long resistor.** The generator's snake (rppd, `snake 1`) ends its last
  segment in a 5 nm sliver (Rppd.a, Sal.e, pSD.n). Fix: long resistors as straight
  segments joined in Metal2 at alternate ends (LVS merges series rppd); each segment keeps
  its own heads, as the silicon will.
- **Band bits shorted to vdd.** An inverter's gate pad sat on its well's tap ring. Fix:
  ring and well widened.
- **The bank's and the bias rows' grounds reached vss only through the substrate.** Fix:
  Metal4 vss trunks to the pair's vss line; the divider's and varactors' ring tied to it.

## A netlist the benches can run

signoff's extraction (Magic, capacitance only) writes one device a finger (266 MOS
fingers against the schematic's 63 devices) and 3,386 wiring capacitors, 2,291 of them
under 0.1 fF. A 10 ns run of `vco_core_top` at tt took 46.6 s on it against 2.8 s on the
schematic; the 240 ns run took about 26 minutes. Dropping the couplings under 0.1 fF gave
7.5 s, merging the fingers alone 14.6 s with them dropped. `layout/sim_netlist.py` does
both: parallel fingers as one device with m (each keeps its w and l, so RF devices are
still modelled finger by finger), the group's mean diffusion areas, and the small
couplings left out except at outp, outn, gp and gn, where they go to vss (47 fF of
3.10 pF; 6.3 fF at out and g). 7.06 s for the same 10 ns. KLU took it to 4.96 s and moved
the zero crossings by 0.003 ps, but made the schematic deck slower (3.83 s), so the
benches keep the default solver (which, in ngspice 45 as installed here, is KLU already:
the loop bench's 200 ns free run at tt on the re-sized extracted core logs "Using KLU as
Direct Linear Solver" with and without `.option klu`, and takes 238 s and the same
frequency both ways; a scratch run outside the project's benches, 2026-12-25, on the
sources of f13a8b0). The netlist is set as `extracted` in both configurations;
signoff checks that it matches the schematic and holds most of Magic's capacitance.

**The loop bench's first-event run had no operating point** on that netlist (CI of
6de0870, loop at tt, after its settling run had finished): singular matrices at the kit
rppd model's inner nodes and at the joints of RF's 80 segments, which carry no current
while the core is disabled, then "timestep too small" at 0.2 ps. Fix: `sim_netlist.py`
also writes each chain of series segments as one rppd of their summed length (as LVS
compares them), with the joints' capacitors at the chain's nearer end: 234 resistors
become the schematic's 47. The same deck, rerun by hand on the new netlist, found its
operating point and ran to its end. The segments' extra heads (a few % of each bias
resistor) are no longer modelled.

## core_top_band: five attempts

`signoff run signoff/vco.toml -j 5` (top band, vi at vhi; bottom band, vi at vlo; the core
alone among its neighbours' schematics), extracted layout:

| attempt | change | out / g wiring (fF, Magic) | top band tt / ss / ff / cold_wcs / hot_bcs (MHz) | bottom band hot_bcs (MHz) |
|---|---|---|---|---|
| schematic (note 045) | estimated wire loads of 12 / 4 fF | - | 1257.77 / 1146.45 / 1415.63 / 1053.17 / 1529.42 | 906.54 |
| 1, e1dcf94 | as first drawn | 189 / 89 | 997.75 / 907.75 / 1113.28 / 854.63 / 1165.34 | 774.16 |
| 2, caa303a | out and g lines and trunks spaced apart (outp-outn 21.7 to 9.2 fF); the bank's TopMetal1 bars at least width | 174 / 87 | 1011.68 / 920.20 / 1128.94 / 866.04 / 1182.30 | not run |
| 3 | fingers of 2 um and more strapped by Metal2 bars across the fingers, no Metal2 on each column (outp-vdd 41 to 21 fF) | 131 / 85 | 1041.99 / 948.26 / 1163.63 / 889.89 / 1222.32 | not run |
| 4, a3141da | the CY units' bottom plates joined in Metal5 down their column to C2's bottom plate; the bank's g lines and g trunks removed | 130 / 55 | 1062.16 / 966.01 / 1187.55 / 905.85 / 1248.84 | 808.03 |
| 5, 6de0870 | R1 and R2 6 % shorter (l 2.192 to 2.06 um, 3.096 to 2.91 um) in the schematic and the layout | 130 / 55 | 1115.69 / 1009.77 / 1246.51 / 955.95 / 1300.76 | 837.69 |

Attempts 1 and 4 were whole runs; in attempts 2 and 3 a later rebuild cut the run short
and only the corners listed finished on that drawing. `core_bottom_band` holds at every
corner on the extracted core (837.69 MHz at hot_bcs after attempt 5; the schematic missed
it). The wiring sums are Magic's extraction of each attempt's GDS.

**Analysis.** As first drawn the layout added about 28 % to C1 and 40 % to Cp (note 046);
the plan kept 5 % for layout (R28). The four layout trims took out's wiring from 189 to
130 fF and g's from 89 to 55 fF; most of what is left is the devices' own diffusion
columns and straps (outp to vss and vdd), the core's lines, and the bank's TopMetal1 bars
over about 150 um. The top band at cold_wcs still lacks 4.6 %. Shortening R further lowers
the loop gain: at hot_bcs the top band's swing fell from 315 to 173 mV with attempt 5
(451 mV on the schematic), so another step in R needs more gm and current, which adds Cp;
that re-sizing, on the extracted netlist with the equations' Cp, is the fix still to make.
`vco:spec:core_top_band` stays in `signoff/pending`: 955.95 MHz is the best figure; with the drawn resistors' segments simulated as one (below, 1d4573c) the same drawing reads 948.19 MHz at cold_wcs and 1000.32 at ss (fresh clone, `signoff run signoff/vco.toml`).

## Not run

`make crossings` on the extracted core; the layout report's split (`make layout-report`)
ran on the first drawing (note 046) and, for docs/layout.md, on the final one; the pump
table was not regenerated on the extracted core (`pump_table_extracted` in
`signoff/pending`).
