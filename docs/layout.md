# Layout of the oscillator core

`vco_core`, the RC bandpass core with its 5-bit bank and varactors, is drawn by one Magic
Tcl script, `layout/vco_core.tcl`, on the kit's Magic device generators (SG13G2). `make
layout` runs it, adds EXTBlock to the GDS (`layout/extblock.py`: Magic leaves that layer
out of its GDS), has signoff extract it (capacitance only) and writes the netlist that
every bench simulates (`layout/sim_netlist.py`: each MOS's fingers as one device of m
fingers; couplings under 0.1 fF left out, or sent to vss at out and g). Everything goes to
`build/layout/`; no GDS or extraction is committed.

![vco_core as drawn](plots/layout.png)

*Drawn by `docs/plots/plot_layout.py` from `build/layout/vco_core.gds` of 6de0870 (the drawing of 1d4573c) (`make
layout-report` redraws it).*

## What is where

- **Axis of symmetry** x = 0: the outp side (devices on outp and gp) left, outn right.
- **Core rows** (middle): the NMOS pair (XMN1, XMN2; 100 um each in 20 fingers of 5 um at
  0.13 um) as four halves A B B A about the axis, in a substrate ring; above it the PMOS
  sources (XMSP, XMSN; 180 um in 36 fingers at 0.26 um) A B B A in their well ring; below,
  R2P, R1P, R1N, R2N mirrored about cm, with C2P and C2N (22.42 um squares) on either side.
  Metal3 lines along each row, Metal4 trunks for outp, outn, gp and gn across them.
- **Varactors** (top): the two vi and two vp varactor groups of each side, each with its
  coupling MIM above and its bias resistor beside it; the top plates are joined on
  TopMetal1 along the row. The bias divider (RD1–RD3, CDA, CDB) sits at the left end.
- **Bank** (below the core): one row a bit, bit 0 nearest the core, in binary order. In
  each row the C1 unit's switch sits on the axis between its CA pair, each C2 unit's switch
  beside its CX and CY, the plates' bias resistors (76.66 um, four segments) between them,
  and the bit's two inverters at the right end, all in a substrate ring. The CA and CX top
  plates (out) are joined by TopMetal1 bars down their columns; the CY bottom plates (g)
  by a Metal5 bar down theirs, which meets C2's bottom plate.
- **Bias** (bottom): the mirror and enable rows (NMOS below, PMOS above, their lines
  between), RF (3.5 mm of 0.5 um rppd in 80 segments), RT, CT, and CF as 8 × 8 squares of
  25 um (60 pF, vdd over pb).
- **Guard rings** around every row of MOS (p+ to vss, n+ in the well to vdd). Every port is
  a label on its own net's Metal3 in the top cell.

The schematic's CF and CT are written as the drawn units (`m=16` of 25 um, `m=2` of
28.86 um; same area), and its estimated wire loads are gone: the extraction carries the
wiring.

## Sign-off (`signoff run signoff/vco.toml`)

Zero DRC errors in the kit's KLayout deck, LVS match (161 devices; the drawn resistors'
segments and the caps' units merge), area 1.3714 × 10^5 um² (236.0 × 581.0 um). The rows
run on the extracted core alone (`benches/vco_core.py`, 240 ns from the operating point;
the bias, loop filter, buffer and divider around it are schematics):

| corner | core_top_band (≥ 1000 MHz) | core_bottom_band (≤ 900 MHz) | swing, top band (mV) |
|---|---|---|---|
| tt | 1105.68 | 699.91 | 461.8 |
| ss | 1000.32 | 630.25 | 488.2 |
| ff | 1235.45 | 791.78 | 375.8 |
| cold_wcs (fast MOS, 1.26 V, −40 °C, wcs) | **948.19** | 587.90 | 427.6 |
| hot_bcs (slow MOS, 1.14 V, 125 °C, bcs) | 1287.47 | 834.60 | 163.1 |

Run: `signoff run signoff/vco.toml -j 6` on 1d4573c in a fresh clone with an empty HOME,
extracted layout, 208 s for the ten transients (SIGNOFF OPEN). The top band misses at
cold_wcs and stands in `signoff/pending` with its five recorded attempts
(docs/notes/047); the layout fault `layout_c1_switch_via_missing` is caught by LVS.

## Extracted capacitance at g and out

Magic's extraction of 6de0870 (`build/extracted/vco_core.spice`, before the simulated
netlist drops anything), each capacitance at g and out split by the net at its other end
(R6), fF:

| node | vss | same side's g or out | cross (other side's g or out) | other side's same node | other nets | total |
|---|---|---|---|---|---|---|
| gp | 36.06 | 5.36 | 2.25 | 5.34 | 6.24 | 55.24 |
| gn | 33.14 | 5.34 | 2.36 | 5.34 | 8.43 | 54.60 |
| outp | 63.92 | 5.36 | 2.36 | 8.29 | 49.75 (vdd 20.65, pb 4.34, varactor gates 7.7, bank plates) | 129.67 |
| outn | 65.13 | 5.34 | 2.25 | 8.29 | 49.28 (vdd 19.77, pb 4.03, varactor gates 7.7, bank plates) | 130.28 |

In the half circuit: +130.6 fF in C1, +52.6 fF in Cp, +5.4 fF in C2 and 2.3 fF of cross
capacitance (Cx: +2·Cx in Cp and C1, −Cx across C2). The first drawing (e1dcf94) had 189 fF
at out and 89 fF at g (docs/notes/046); docs/notes/047 gives each trim.

## Frequency shift after extraction

Run: `make layout-report`'s bench (`python3 benches/layout_shift.py`) on 6de0870,
Magic's whole extraction (`build/extracted/vco_core.spice`, every finger and every
coupling) against the schematic, vi at vmid, vp at vref, in the band bench's surroundings,
KLU, 760 s wall. Measured: the transients' frequency, extracted against schematic.
Predicted: the Cp equation on the schematic's filter with the capacitance above added by
its split at g and out (R6). Wiring part: the equation on the schematic's devices with the
extracted wiring; device part: on the extracted devices without their wiring, both against
the schematic (R29). The last two columns read the wiring on the extracted devices and the
whole extracted core's filter.

| corner | band | f schematic (MHz) | f extracted (MHz) | measured shift (%) | predicted shift (%) | wiring part (%) | device part (%) | wiring on extracted devices (%) | filter read, extracted (%) |
|---|---|---|---|---|---|---|---|---|---|
| tt | 0 | 1249.96 | 1034.63 | -17.23 | -11.37 | -17.11 | +0.34 | -17.05 | -16.77 |
| tt | 15 | 992.97 | 867.16 | -12.67 | -9.47 | -13.27 | +0.15 | -13.25 | -13.12 |
| tt | 31 | 815.22 | 736.65 | -9.64 | -8.06 | -10.87 | +0.58 | -10.92 | -10.40 |
| ss | 0 | 1137.41 | 940.12 | -17.34 | -11.23 | n/a | +0.20 | -16.89 | -16.73 |
| ss | 15 | 895.92 | 781.27 | -12.80 | -9.24 | -13.02 | +0.10 | -12.99 | -12.91 |
| ss | 31 | 732.97 | 660.89 | -9.83 | -7.79 | -10.60 | +0.35 | -10.61 | -10.30 |
| ff | 0 | 1382.67 | 1143.63 | -17.29 | -11.36 | -16.90 | +0.42 | -16.95 | -16.60 |
| ff | 15 | 1120.10 | 973.31 | -13.11 | -9.61 | -13.34 | +0.60 | -13.46 | -12.94 |
| ff | 31 | 931.22 | 836.59 | -10.16 | -8.28 | -11.03 | +0.73 | -11.15 | -10.50 |

- **The shift is the wiring's.** The device part (fingers simulated one by one, RF devices
  included) is +0.1 to +0.7 %; the wiring part (−10.6 to −17.1 %) and the filter read of
  the extracted core (−10.3 to −16.8 %) follow the measured shift (−9.6 to −17.3 %) within
  1.5 points.
- **The R6 prediction falls short by 1.6 to 6.1 points**, most at band 0: it counts only
  capacitance with one end on g or out, and misses what sits on nets behind the large MIMs
  (varactor gates, the bank units' inner plates), which the filter read does see (note 046;
  pending `r6_layout_prediction`).
- ss band 0's wiring core found no operating point (timestep too small after the shunted
  retry); the wiring read on the extracted devices stands in there. The bench exits 1 for
  that cell.
- The bands fall less than on the first drawing (−21.6 to −21.9 % at band 0, note 046):
  the four trims of note 047.


## Not run

- `make crossings` on the extracted core (R28); the core alone was run at the two locked
  crossings cold_wcs and hot_bcs above.
- The pump table on the extracted core (`pump_table_extracted` in `signoff/pending`).
- The varactors' cycle-averaged capacitance at the measured swing (R14).
