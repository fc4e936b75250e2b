# Layout of the oscillator core

`vco_core`, the RC bandpass core with its 5-bit bank and varactors, is drawn by one Magic
Tcl script, `layout/vco_core.tcl`, on the kit's Magic device generators (SG13G2). `make
layout` runs it, adds EXTBlock to the GDS (`layout/extblock.py`: Magic leaves that layer
out of its GDS), has signoff extract it (capacitance only) and writes the netlist that
every bench simulates (`layout/sim_netlist.py`: each MOS's fingers as one device of m
fingers; couplings under 0.1 fF left out, or sent to vss at out and g). Everything goes to
`build/layout/`; no GDS or extraction is committed.

![vco_core as drawn](plots/layout.png)

*Drawn by `docs/plots/plot_layout.py` from `build/layout/vco_core.gds` of the clone at
f13a8b0 (`make layout-report` redraws it).*

## What is where

- **Axis of symmetry** x = 0: the outp side (devices on outp and gp) left, outn right.
- **Core rows** (middle): the NMOS pair (XMN1, XMN2; 120 um each in 24 fingers of 5 um at
  0.13 um) as 2 × 2 halves of 12 fingers (60 um), placed A B B A about the axis in a
  substrate ring; above it the PMOS sources (XMSP, XMSN; 180 um in 36 fingers at 0.26 um)
  A B B A in their well ring; below, R2P, R1P, R1N, R2N (rppd, 4 um wide; R1 1.80 um,
  R2 2.54 um long) mirrored about cm at x = −9.0, −3.5, 3.5 and 9.0 um, with C2P and C2N
  (22.42 um squares) on either side. Metal3 lines along each row, Metal4 trunks for outp,
  outn, gp and gn across them.
- **Varactors** (top): the two vi and two vp varactor groups of each side, each with its
  coupling MIM above and its bias resistor beside it; the top plates are joined on
  TopMetal1 along the row. The bias divider (RD1–RD3, CDA, CDB) sits at the left end.
- **Bank** (below the core): one row a bit, bit 0 nearest the core, in binary order. In
  each row the C1 unit's switch sits on the axis between its CA pair (columns at
  x = ±9.0 um; 3.82 to 13.68 um squares from bit 0 to bit 4), each C2 unit's switch beside
  its CX and CY (columns at x = ±27.6 and ±49.0 um; 5.10 to 19.35 um squares), the plates'
  bias resistors (76.66 um, four segments) between them, and the bit's two inverters at the
  right end, all in a substrate ring. The CA and CX top plates (out) are joined by
  TopMetal1 bars down their columns; the CY bottom plates (g) by a Metal5 bar down theirs,
  which meets C2's bottom plate. The bank's vss and vdd reach the core rows by Metal4
  trunks at x = 64.4 and 65.8 um, clear of the CY column.
- **Bias** (bottom): the mirror and enable rows (NMOS below, PMOS above, their lines
  between; MB2 22 um, 5.5 times MB1: 550 uA into MB4, which the sources mirror 9 times a
  side), RF (3.5 mm
  of 0.5 um rppd in 80 segments), RT, CT, and CF as 8 × 8 squares of 25 um (60 pF over
  pb: the top plates of columns 0–5 to vdd, 45 pF, those of columns 6 and 7 to vss by a
  TopMetal1 bar of their own and CT's vss drop, 15 pF; note 058).
- **Guard rings** around every row of MOS (p+ to vss, n+ in the well to vdd). Every port is
  a label on its own net's Metal3 in the top cell.

The schematic's CF and CT are written as the drawn units (`m=16` of 25 um, `m=2` of
28.86 um; same area), and its estimated wire loads are gone: the extraction carries the
wiring.

## Sign-off (`signoff run signoff/vco.toml`)

Zero DRC errors in the kit's KLayout deck, LVS match (161 devices and 13 ports; the drawn
resistors' segments and the caps' units merge), area 1.3873 × 10^5 um² (236.0 × 587.8 um):
`signoff run signoff/vco.toml` in the `.ci/run` of d45dd10, `build/signoff/vco` (SIGNOFF
OPEN: the two rows of `vco_start` are pending). The rows run on the
extracted core alone (`benches/vco_core.py`, 240 ns from the operating point; the bias,
loop filter, buffer and divider around it are schematics):

| corner | core_top_band (≥ 1000 MHz) | core_bottom_band (≤ 900 MHz) | swing, top band (mV) |
|---|---|---|---|
| tt | 1216.88 | 720.33 | 567.6 |
| ss | 1117.92 | 657.69 | 537.8 |
| ff | 1341.11 | 808.35 | 507.6 |
| cold_wcs (fast MOS, 1.26 V, −40 °C, wcs) | 1022.97 | 590.33 | 531.9 |
| hot_bcs (slow MOS, 1.14 V, 125 °C, bcs) | 1416.02 | 867.26 | 188.8 |

Run: `signoff run signoff/vco.toml` in the `.ci/run` of d45dd10, `build/signoff/vco`,
extracted layout (docs/notes/051). Both rows are met at every
corner with the 2 % kept at each end: 2.3 % over 1000 MHz at cold_wcs and 3.6 % under
900 MHz at hot_bcs. The swing is half the peak-to-peak of outp − outn at the top band; at
hot_bcs the small-signal loop gain there is about 1.03, and `make crossings` on this core
finds bands 0 to 9 stopped with vi at vlo at the same corner (slow_bcs, docs/notes/052;
pending `crossing_slow_bcs_start`). The layout fault `layout_c1_switch_via_missing` is
caught by LVS.

## Extracted capacitance at g and out

Magic's extraction in the clone at f13a8b0 (`build/extracted/vco_core.spice`, written by `make layout`, before the simulated netlist
drops anything), each capacitance at g and out split by the net at its other end (R6),
fF, as `benches/layout_shift.py` prints it in the run below:

| node | vss | same side's g or out | cross (other side's g or out) | other side's same node | other nets | total |
|---|---|---|---|---|---|---|
| gp | 38.84 | 5.45 | 2.50 | 5.34 | 7.63 (the bank's CY inner plates y0p–y4p 6.46) | 59.77 |
| gn | 36.02 | 5.45 | 2.65 | 5.34 | 9.81 (y0n–y4n 6.43, vdd 1.32) | 59.28 |
| outp | 67.92 | 5.45 | 2.65 | 8.47 | 51.15 (vdd 20.65, pb 4.34, varactor gates 7.68, bank plates) | 135.64 |
| outn | 69.18 | 5.45 | 2.50 | 8.47 | 50.69 (vdd 19.77, pb 4.03, varactor gates 7.68, bank plates) | 136.29 |

In the half circuit: +136.4 fF in C1, +56.8 fF in Cp, +5.5 fF in C2 and 2.6 fF of cross
capacitance (Cx: +2·Cx in Cp and C1, −Cx across C2); 2.95 pF of wiring in all. The drawing
of 1d4573c had 129.7 to 130.3 fF at out and 54.6 to 55.2 fF at g: the re-sized drawing
(the larger pair, the bank's C2 columns and trunks moved out, its MIMs larger) carries
about 6 fF more at out and 4.5 fF more at g, not split further by shape. The first drawing (e1dcf94) had 189 fF at out
and 89 fF at g (docs/notes/046); docs/notes/047 gives each trim.

## Frequency shift after extraction

Run: `make layout-report LAYOUT_JOBS=3` (`python3 benches/layout_shift.py --jobs 3`, then
the picture) in the clone at f13a8b0: Magic's whole extraction
(`build/extracted/vco_core.spice`, every finger and every coupling) against the schematic
(`build/netlist/vco_core.spice`), extracted layout against schematic, vi at vmid, vp at
vref, in the band bench's surroundings, KLU, runs in `build/layout_shift/`, 670 s wall (with
other runs on the machine), no failure. Measured: the transients' frequency, extracted against schematic. Predicted: the
Cp equation on the schematic's filter with the capacitance above added by its split at g
and out (R6). Wiring part: the equation on the schematic's devices with the extracted
wiring; device part: on the extracted devices without their wiring, both against the
schematic (R29). The last two columns read the wiring on the extracted devices and the
whole extracted core's filter.

| corner | band | f schematic (MHz) | f extracted (MHz) | measured shift (%) | predicted shift (%) | wiring part (%) | device part (%) | wiring on extracted devices (%) | filter read, extracted (%) |
|---|---|---|---|---|---|---|---|---|---|
| tt | 0 | 1380.56 | 1149.73 | -16.72 | -11.42 | -17.08 | -0.00 | -16.94 | -16.94 |
| tt | 15 | 1032.11 | 914.61 | -11.38 | -9.15 | -12.78 | +0.05 | -12.70 | -12.66 |
| tt | 31 | 816.57 | 749.17 | -8.25 | -7.59 | -10.21 | +0.27 | -10.12 | -9.88 |
| ss | 0 | 1277.59 | 1055.91 | -17.35 | -11.28 | -16.91 | -0.04 | -16.71 | -16.74 |
| ss | 15 | 950.07 | 835.50 | -12.06 | -8.91 | -12.49 | -0.13 | -12.31 | -12.42 |
| ss | 31 | 751.21 | 684.25 | -8.91 | -7.31 | -9.84 | +0.11 | -9.79 | -9.69 |
| ff | 0 | 1512.37 | 1254.36 | -17.06 | -11.42 | -17.04 | +0.12 | -16.86 | -16.76 |
| ff | 15 | 1154.28 | 1017.51 | -11.85 | -9.32 | -12.89 | +0.36 | -12.86 | -12.54 |
| ff | 31 | 923.04 | 843.40 | -8.63 | -7.82 | -10.40 | +0.59 | -10.42 | -9.89 |

- **The shift is the wiring's.** The device part (fingers simulated one by one, RF devices
  included) is −0.13 to +0.59 %; the wiring part (−9.84 to −17.08 %) and the filter read
  of the extracted core (−9.69 to −16.94 %) follow the measured shift (−8.25 to −17.35 %)
  within 2.0 points, closest at band 0 (within 0.6). Every cell of the split is read,
  ss band 0's wiring core included (it had no operating point on the drawing of 1d4573c).
- **The R6 prediction falls short by 0.7 to 6.1 points**, most at band 0 (−11.28 against
  −17.35 % at ss): it counts only capacitance with one end on g or out, and misses what
  sits on nets behind the large MIMs (varactor gates, the bank units' inner plates), which
  the filter read does see (note 046; pending `r6_layout_prediction`). At tt band 0 the
  filter read of the wiring core adds 212 fF to C1 and 100 fF to Cp, the split 141 and
  62 fF.
- The bands fall about as on the drawing of 1d4573c (−17.2 to −17.3 % at band 0 there,
  −16.7 to −17.4 % here) and less at band 31 (−8.3 to −8.9 % here, −9.6 to −10.2 % there):
  the bank's MIMs are 30 % larger, the wiring at out and g only 6 and 4.5 fF more.


## Not run

- `make crossings` on the extracted core ran (docs/notes/052): band rows met at
  slow_cold, fast_hot, fast_hot_low and fast_wcs (top band 1026.72 MHz there); at slow_bcs (the core's hot_bcs)
  bands 0 to 9 stop with vi at vlo (pending `crossing_slow_bcs_start`).
- The pump table on the extracted core (`pump_table_extracted` in `signoff/pending`).
- The varactors' cycle-averaged capacitance at the measured swing (R14).
