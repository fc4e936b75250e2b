# vco_core: the transconductor, compared at the product's filter

Compared: three transconductors in the same core, with its filter (R1, R2, C2), bank and
varactors, at the top band (code 0, every bank bit off), vi = 0.7·VDD and vp = 0.5·VDD:

- pair: the product's NMOS pair XMN1/XMN2 (100/0.13 um) on its PMOS sources XMSP/XMSN
  (180/0.26 um from the diode XMB4), measured in place;
- inv_tail: the first cut, CMOS inverters of 200/200 um at 0.13 um on one PMOS tail; the
  tail, 300/0.26 um from XMB4, makes the core draw what the first cut's own core (commit
  7815f6f) draws in the same bias and surroundings, 3.6 mA at tt (operating point);
- cmos_pair: CMOS inverters of 125/250 um at 0.13 um cross-coupled straight on the supply,
  no tail, sized to draw the product's 6.7 mA at tt.

The candidates are in `benches/blocks/gm_candidates.spice` and replace XMN1, XMN2, XMSP and
XMSN. For each, the loop broken at the transconductor's gates, with a replica keeping the
load on `g`, gives G and f0 (small signal, zero loop phase); the half-circuit read port by
port at that f0 gives gm, Cp and the equation's G and f0 (`ferband_meas/rcosc.py`); an
operating point gives the core's supply current at its vdd pin (transconductor, bias diode,
varactor dividers and bank drivers). Runs: `signoff sim signoff/ferband.toml
loop_gain --corner C` for C = tt, ss, ff, one corner each, schematic.

| corner | candidate | G | f0 MHz | G·f0 GHz | I core mA | gm mS | Cp fF | G eq (diff) | f0 eq MHz (diff) |
|---|---|---|---|---|---|---|---|---|---|
| tt | pair | 1.415 | 1294 | 1.83 | 6.70 | 28.9 | 210 | 1.415 (−0.00 %) | 1294 (−0.01 %) |
| tt | inv_tail | 1.335 | 930 | 1.24 | 3.59 | 41.4 | 665 | 1.336 (+0.02 %) | 930 (−0.10 %) |
| tt | cmos_pair | 1.896 | 1002 | 1.90 | 6.70 | 60.8 | 643 | 1.896 (+0.00 %) | 993 (−0.94 %) |
| ss | pair | 1.390 | 1154 | 1.60 | 7.04 | 26.0 | 203 | 1.390 (−0.01 %) | 1155 (+0.06 %) |
| ss | inv_tail | 1.229 | 812 | 1.00 | 2.85 | 31.1 | 624 | 1.229 (+0.00 %) | 812 (+0.10 %) |
| ss | cmos_pair | 1.590 | 854 | 1.36 | 4.42 | 40.6 | 604 | 1.591 (+0.01 %) | 850 (−0.55 %) |
| ff | pair | 1.335 | 1451 | 1.94 | 6.63 | 30.8 | 218 | 1.335 (+0.04 %) | 1454 (+0.21 %) |
| ff | inv_tail | 1.371 | 1054 | 1.45 | 4.53 | 53.0 | 708 | 1.372 (+0.05 %) | 1054 (−0.04 %) |
| ff | cmos_pair | 2.223 | 1191 | 2.65 | 11.71 | 94.2 | 685 | 2.223 (+0.04 %) | 1177 (−1.15 %) |

The filter is the core's with R1 = rppd 4/2.192 um, R2 = 4/3.096 um and C2 = cmim 22.42 um
square; with the product's pair it reads R1_eff = 107 ohm, R2 = 213 ohm, C1 = 557 fF and
C2 = 716 fF at tt, and R2/R1_eff is 1.99 at tt, 2.13 at ss and 1.91 at ff.

The equation holds for every candidate: its G is within 0.05 % of the broken loop's and its
f0 within 1.2 %, so the half-circuit model with the split cross capacitance is complete for
all three.

What the figures show: both CMOS candidates get more gm from their current, since the NMOS
and the PMOS both drive `out`, but put about three times the pair's capacitance on `g`
(604-708 fF against 203-218 fF). Their f0 is then 18-30 % lower, so G·f0, the figure that
sets how high the top band can go with a loop gain that starts, gains little from the extra
gm. The first cut stays below the pair at every corner, and its current falls at ss (2.85
mA against 3.59 at tt), to a G·f0 of 1.00 GHz. The tail-less CMOS pair draws what its trip
point gives, 4.4 mA at ss and 11.7 mA at ff: it is 4 % above the pair at tt at the same
current, 37 % above at ff at 1.8 times the current, and 15 % below at ss.

Choice: the NMOS pair on PMOS sources, the transconductor the core is built on. At the
same filter it gives the highest G·f0 at ss (1.60 GHz against 1.36 and 1.00), the corner
that sets the top band (`004-vco-top-band-at-ss.md`); its current is set by the bias
mirror, 6.6 to 7.0 mA at every corner, where the CMOS pair's spans 2.6 to one; and its G·f0
moves least across corners (1.60 to 1.94 GHz).
