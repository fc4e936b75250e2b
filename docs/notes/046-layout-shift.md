# vco_core after extraction: every band falls 12 to 22 %, and the split at g and out predicts only part of it

The drawn core (`layout/vco_core.tcl` of e1dcf94, LVS matched, capacitance only) runs far
slower than its schematic. `benches/layout_shift.py` runs the oscillator in the band
bench's surroundings at bands 0, 15 and 31 with vi at vmid and vp at vref, once with the
schematic core and once with the extracted one, and reads core_ac's filter on both. The
schematic of e1dcf94 carries no estimated wire loads, so the shift is the whole layout's.

## Runs

`python3 benches/layout_shift.py` on copies of `build/netlist/vco_core.spice` (e1dcf94)
and `build/extracted/vco_core.spice` (written 06:21 by `signoff extract signoff/vco.toml
vco_core` on the GDS of e1dcf94), working tree of 2026-12-24 on d9c6f08, extracted layout
against schematic, KLU in every run, 4 ngspice at a time. 563 s wall. The run exits 1:
three of the 27 wiring-core reads have no operating point (below).

| corner | band | f schematic (MHz) | f extracted (MHz) | measured shift (%) | predicted shift (%) | wiring part (%) | device part (%) | wiring on extracted devices (%) | filter read, extracted (%) |
|---|---|---|---|---|---|---|---|---|---|
| tt | 0 | 1189.07 | 932.05 | -21.62 | -16.43 | not run | +0.31 | -21.64 | -21.40 |
| tt | 15 | 941.75 | 788.93 | -16.23 | -13.84 | -17.21 | +0.14 | -17.23 | -17.11 |
| tt | 31 | 771.49 | 675.23 | -12.48 | -11.87 | -14.13 | +0.41 | -14.27 | -13.92 |
| ss | 0 | 1086.00 | 850.59 | -21.68 | -16.22 | not run | +0.11 | -21.37 | -21.28 |
| ss | 15 | 854.02 | 714.45 | -16.34 | -13.50 | not run | +0.14 | -16.84 | -16.72 |
| ss | 31 | 697.81 | 609.24 | -12.69 | -11.48 | -13.79 | +0.43 | -13.92 | -13.55 |
| ff | 0 | 1318.16 | 1029.04 | -21.93 | -16.43 | -21.52 | +0.53 | -21.65 | -21.23 |
| ff | 15 | 1065.34 | 884.55 | -16.97 | -14.05 | -17.31 | +0.50 | -17.50 | -17.09 |
| ff | 31 | 883.46 | 766.09 | -13.28 | -12.19 | -14.43 | +0.78 | -14.63 | -13.97 |

The measured shift is the transients' frequency, extracted against schematic. The
predicted shift is the Cp equation on the schematic's filter with the extracted wiring
added by its split at g and out (R6). The wiring part is the equation on the schematic's
devices with the extracted wiring, the device part the equation on the extracted devices
without their wiring, both against the schematic. The last column reads the wiring on the
extracted devices.

## Where the capacitance is

The extraction holds 3,386 wiring capacitors, 3.10 pF in all. At the core's nodes (fF, by
the net at the other end):

| node | vss | vdd | the other side's same node | same side's g or out | cross (Cx) | bank and bias nets | total |
|---|---|---|---|---|---|---|---|
| gp | 50.54 | 0.01 | 7.39 | 11.07 | 3.33 | 16.85 | 89.19 |
| gn | 45.90 | 7.54 | 7.39 | 10.93 | 3.49 | 16.36 | 91.60 |
| outp | 80.22 | 41.04 | 21.73 | 11.07 | 3.49 | 31.41 | 188.95 |
| outn | 81.77 | 40.78 | 21.73 | 10.93 | 3.33 | 31.64 | 190.18 |

In the half circuit that is +196.9 fF in C1, +83.4 fF in Cp, +11.0 fF in C2 and a cross
capacitance of 3.4 fF, against about 700 fF of C1 and 210 fF of Cp at band 0. The g and out
nets run the height of the bank (five rows over about 200 um) to reach every C1 and C2
unit, and each unit's plates and switch nodes add their own wiring behind the MIMs. Which
shapes carry the ground capacitance (the long Metal3 and Metal4 lines, or the MIM bottom
plates on Metal5) was not measured.

## The prediction misses the capacitance behind the MIMs

The split at g and out (R6) counts only capacitors with one end on gp, gn, outp or outn.
The filter read of the wiring core finds about a third more: at ff, band 0, C1 rises by
273 fF and Cp by 116 fF, the split gives 204 and 90 fF. The rest sits on nets that reach out
and g through large MIMs: the varactor gates (vigpa to vpgnb, behind 0.3 to 0.9 pF of
coupling) and the bank units' inner plates. So the equation's prediction is 0.6 to 5.5
points short of the measured shift, most at band 0, where those nets weigh most against
C1. The equation on the filter read of the extracted core lands within 1.5 points of the
measured shift (0.2 points at band 0, 0.7 to 1.4 at band 31, where the varactors' large-signal
smear of R14 is largest). The device part is +0.1 to +0.8 %. The comparison the specification asks for stands as the table shows; a
prediction that folds each net behind a MIM into the node it couples to is not built.

## Cause and fix

Cause: the drawn g and out nets are long and wide, so the layout adds about 28 % to C1 and
40 % to Cp, where the schematic was sized for wire loads of about 12 fF at out and 4 fF at g.
Band 0 at vmid falls from 1086 to 851 MHz at ss. `core_top_band` reads band 0 at vhi, not
run here, which sits a few percent above vmid: far under its 1000 MHz, and the 5 % kept
for the layout (R28) is four times exceeded.

Fix (not done here): shorten out and g (the bank units beside the pair in two columns, the
trunks on the upper metals away from the substrate and narrow), then size R and C again on
the extracted core with its measured Cp, as R28 asks. The wiring core's operating point
fails at band 0 (tt and ss) and band 15 (ss) with KLU, where the schematic, extracted and
devices cores converge: those wiring parts are not run, and the last column stands in.
