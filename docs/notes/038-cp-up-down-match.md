# Pump: the proportional pump's up and down charge apart

The model bench at tt (codes 4 and 11) fitted the proportional pump's up current at 97.90 µA
and its down current at 109.30 µA, 11.0 % apart against the plan's 5 %, and the integral
pump's at 14.03 and 14.80 µA (5.3 %). An event at zero offset left −4.7 fC in vp. The
pumps' DC currents were not the cause at tt; the charge that the events deliver was.

All figures below are from the schematic (transistors with junction areas, the top level's
wire loads). "Event fit" is the model bench's own pump fit, `pump_charge.event_response` at
its eight offsets with the currents of `pumpfit.direction_currents` over 0.1 to 0.5 ns,
run alone on the working tree of 2026-12-23 (on c4fe193) at codes 4/11 unless named, one
run about 40 s. "DC" is `pump_charge.dc_deck`'s operating points with the chip's bias cell.
Match is 100 (up − down) / mean; negative where down is larger.

## Cause

- **DC is matched at tt.** Code 11, tt: 138.3 µA up and 137.9 µA down at vmid, within
  2.4 % over 0.36 to 0.84 V at every code. The events deliver 0.71 (up) and 0.79 (down) of
  that current.
- **The up cascodes ran in triode.** 0 V ammeters at the steering switches (a scratch copy
  of the cell): 138 µA flows at rest, 110 to 125 µA through the up switch during a 1 ns up
  event, and 92 to 98 µA reaches vp. vp rises by 0.22 V/ns, and cp follows it from 0.79 to
  0.91 V. The bit-3 cascode's source ap3 rose from 0.94 to 0.99 V with it, so the cascode
  ran in triode (source-drain 0.07 to 0.1 V). Its source node and its Cgs to vbpc then ride
  on cp, and vbpc rose by 50 mV. The up side's node took about 250 fF against about 100 fF
  on the down side. At code 15 the up path's DC drops at vmid were: bottom source 0.235 V,
  cascode 0.073 V, steering switch 0.14 V, and the PMOS-only enable switch 0.15 V, which
  conducts poorly at low vp. The same triode gives the DC figure at ss: −20.7 % at code 15,
  vref + 0.2 V (`pump_charge`'s new match, scratch run of the old cell).
- **The dummy followers cannot hold dum** while one direction is steered away. Their tails
  were one unit (12.6 µA) against 138 µA. During a 1 ns up event dum fell from 0.59 to
  0.30 V, and cn with it. When dn switched to the output at reset, cn took 47 µA from vp.
  This takes about 10 % off both directions of the proportional pump. It is not the
  asymmetry: with an ideal follower (a VCVS on dum, diagnostic copy only) the fit is
  108.7/121.5 µA, still 11 % apart. For the integral pump it is the cause: 15.09/15.43 µA
  with the ideal follower against 14.03/14.80 µA.
- **Not the cause:** bias bounce (2 pF ideal on vbpc and vbnc, diagnostic: 92.2/110.6 µA,
  worse, because the cascode in triode still follows cp), and the reference diode's Vds
  (DC matched).
- **The reset overlap:** at zero offset the down switch is on about 40 ps longer than the
  up switch (the detector's up and dn outputs loaded by both pumps). That is the detector's
  and is left as it is; with matched currents its charge falls (below).

Before the fix, the event fit at other codes and at ss: code 15 at tt, 127.8/144.5 µA
(−12.2 %); code 8, −8.8 %; code 2, −6.5 %; ss at 4/11, 101.6/124.7 µA (−20.4 %) and the
integral pump 17.06/18.28 µA (−6.9 %).

## Change (`xschem/cp.sch`)

- PMOS cascodes twice as wide (16u/0.5u a unit: MP20..MP23, the reference's MP2r and MP2b3,
  the follower tail's MP2tp), so their Vdsat is about 0.1 V at the ss current.
- MPBD 1.4u → 4u/1u: vbpc higher, so the up sources' bottom devices sit at about 0.2 V and
  leave headroom for the cascode near vref + 0.2 V.
- Up steering switches MPSO/MPSD 6u → 10u (0.1 V at 210 µA, ss, code 15, against 0.14 V).
  The down switches stay 6u: that side has headroom, and the detector's dn load is unchanged.
- Enable switches made transmission gates: MPEN 24u with MNENp 12u on the up side, MNEN 16u
  with MPENn 24u on the down side (about 50 mV at 210 µA at vref + 0.2 V and 30 mV at
  vref − 0.2 V, ss, code 15, where each side's headroom ends).
- Dummy followers' tails 1 → 4 units (MN1tn/MN2tn, MP1tp/MP2tp), and the dummy MIM CD
  14 → 28 µm square (0.29 → 1.2 pF): a 0.5 ns event at code 15 moves dum by about 0.1 V
  at most, and 4 units bring it back within the cycle. The extra supply current is about
  3 units a follower, about 72 µA on the proportional pump and 22 µA on the integral one at tt.
- The reference diode MN1r and its cascode MN2r 4u → 4.2u: every unit carries 0.95 of
  ibias. The events now deliver more of the DC current, and without this the model bench's
  bandwidth row at ss reached 5.13 MHz (below).

## Figures after

Model bench (`signoff sim signoff/ferband.toml model --corner C --out
build/signoff/cpm_model2_C`, working tree of 2026-12-23 on 4743c26, schematic blocks and
model loop):

| | tt, before (CI) | tt | ss, before (CI) | ss |
|---|---|---|---|---|
| I_P up/down, codes 4/11 (tt) and 3/8 (ss), µA | 97.9/109.3 (−11.0 %) | 89.85/93.19 (−3.6 %) | not given | 78.44/81.55 (−3.9 %) |
| I_I up/down, µA | 14.03/14.80 (−5.3 %) | 14.43/14.09 (+2.4 %) | not given | 13.13/13.23 (−0.8 %) |
| bandwidth (bw_mhz) | 4.658 | 4.522 | 4.831 | 4.917 |
| phase_margin (pm_deg) | 58.05 | 56.46 | 54.94 | 52.65 |
| lock_time (lock_us) | 15.14 | 14.94 | 14.94 | 14.80 |

At ss the 3/9 pair fits 87.22/91.21 µA (−4.5 %), and at tt 3/9 and 4/13 fit −3.9 and −3.6 %.
The proportional pump's mean at tt, codes 4/11, fell from 103.6 to 91.5 µA (−11.7 %), more
than the 5 % aimed at: the 0.95 ratio holds the ss bandwidth under its limit, and the pump
table is re-centred later. The integral pump's mean is 14.26 µA against 14.42 µA.

Pump bench (`signoff sim signoff/ferband.toml pump_charge --corner C --out
build/signoff/cpm_pump_charge2_C`, same tree), DC match over vref ± 0.2 V (proportional) and
vlo..vhi (integral), worst over codes 1 to 15, and the zero-offset event at the table's codes:

| | tt | ss | ff |
|---|---|---|---|
| cpp_match_pct | 0.91 | −5.63 (code 15 at vref + 0.2 V; code 14 −4.92) | 1.31 |
| cpi_match_pct | 2.14 | −2.96 | 2.39 |
| zero_qp_fc | −2.65 (−4.7 before) | −2.05 | −1.75 |

The detector bench (`signoff sim signoff/ferband.toml pfd_cp --corner C --samples 0 --out
build/signoff/cpm_pfd2_C`, same tree, which carries note 040's changes to the deck):
static_phase_error 85.2, 137.5 and 55.9 ps (tt, ss, ff), all at vhi, against −64.9, 76.1 and
−69.4 ps in CI. The same deck on the old cell gives 76.1 ps at ss (scratch run), so the
change costs margin at ss. There the error is a time (29.4 ps at code 8 against 29.2 ps at
code 3, vmid), and it grows towards vhi: the 10u up switches load the detector's up outputs
more than 6u did. The 20 mismatch samples at tt, run on the cell before the 0.95 ratio
(`cpm_pfd_cp`; a current ratio does not move a time), gave −89.7 to 128.1 ps against −116.2
to 94.6 ps. cp_droop at tt, ss and ff (`cpm_droop_C`, before the ratio): mismatch at vmid
0.88/0.75/1.06 % (integral bias) and 0.28/0.11/0.53 % (proportional bias).

Event fit at codes 4/11 on the cell before the 0.95 ratio (scratch runs, the ratio scales
both directions alike): tt −3.6 % (integral +2.3 %), ss −6.8 % (0.0 %), ff −4.0 % (+3.6 %),
tt code 15 −3.8 %. Before the ratio, DC at ss was −6.7 % at code 15.

## Failed attempts

Each was an event fit at 4/11 (tt unless named), with DC at ss where it is given.

- Both steering switch pairs wider (16u PMOS, 8u NMOS) and the enable gates. The
  proportional pump came to 92.4/90.2 µA, but only because the follower's loss cancelled the
  output side's. The integral pump was 15.47/14.27 µA (+8.1 %), and the proportional mean
  fell 12 %. With an ideal follower the same cell gave −5.3 % and +5.8 %. Cause: a 16u up
  switch gives the integral pump's up events more charge per offset. Fix: 10u up switches,
  6u down switches.
- Wider NMOS cascode-bias diode as well (MNBD 1.4u): the NMOS bottom devices fell to 0.11 V
  and fell out of saturation, and the DC match went to 6.5 % on the integral pump at vlo.
  Fix: MNBD kept at 0.7u.
- Only the follower and the bias (6u switches, enable gates, MPBD 2.8u, followers of 4
  units, 1.2 pF dum): tt −2.4 % and integral +0.5 %, ff −0.6 %, but ss −12 %, and DC at
  ss −16.8 % at code 15. Cause: up-side headroom at 1.14 V. Fix: wider PMOS cascodes and
  10u up switches.
- 16u up switches with the wider cascodes: ss −6.7 %, but the integral pump +6.9 % at tt.
- 10u switches on both sides: ss −8.0 %, and pfd_cp's static phase error at vhi 96.3 ps
  at ss.
- MPBD 6u: ss −4.1 % and DC at ss −5.9 %, but tt −4.9 %, tt code 15 −5.2 %, ff −5.3 %, and
  pfd_cp at ss 137.3 ps.
- 14u up and 10u down switches with MPBD 6u: ss −3.4 %, but tt −5.5 % with a mean 10 %
  lower.
- A MIM on cn (7 and 10 µm square) to balance the two sides' node capacitance: tt −2.6 %,
  but ss −6.1 and −4.9 %, the integral pump −3.9 and −4.7 % at ss, and every mean lower.
  Cause: cn also shares charge with vp at the reset of every up event.
- The chosen cell without the 0.95 ratio: the model bench at ss (`cpm_model_ss`) fitted
  81.61/85.45 µA at 3/8 and gave bandwidth 5.1285 MHz at 62.5 MHz (band 4), over the 5 MHz
  limit; phase_margin 51.80°, lock_time 14.78 µs; tt 4.785 MHz, 55.61°, 14.92 µs. Fix: the
  0.95 ratio.

## Open

At ss the proportional pump still misses 5 % in DC at code 15 at vref + 0.2 V (−5.63 %;
code 14 −4.92 %). Before the ratio, its event fit at 4/11 was −6.8 %; the model bench's
codes at ss (3/8, 3/9) fit −3.9 and −4.5 %. The up side needs about 40 mV more headroom at
1.14 V: the up switch or the enable gate. Widening the up switch moves the integral pump's
events and pfd_cp's static phase error at vhi (see above).

## In the loop

The whole `.ci/run` of 088718b in a fresh clone (schematic, the loop's settling run at the
table's codes) shows what the matched pump does in lock. The reference spur fell from
−57.25, −56.24 and −59.35 dBc to −77.82, −61.85 and −69.00 dBc (tt, ss, ff), and the TIE
over the window to 0.52, 1.16 and 1.43 ps pp. The lock error (the largest offset over the
last 20 cycles) rose from 0.72, 9.21 and 12.14 ps to 20.69, 39.35 and 4.05 ps, against the
specification's 50 ps. Its cause has not been run apart. The static phase error of `pfd_cp`
moved the same way (−64.9 to 85.2 ps at tt and 76.1 to 137.5 ps at ss, at vhi), which points
at the detector's own asymmetry (dn about 40 ps wider than up at the switches) and the larger
up switches' load on it, no longer offset by the old pump's net charge. The lock error at ss
and the static phase error at ss are the rows with the least margin that this change left. The model bench fits the
pumps 3.6 to 4.5 % apart at every corner's codes, and `model_agreement` grew from 114.84,
85.38 and 106.31 % to 225.05, 182.74 and 566.99 %: the transistors now settle into 50 ps in
11.4, 11.6 and 6.1 cycles, the model in 37.2, 32.7 and 40.9 (review R23 is its cause; the
row stays pending).
