# Loop: a static offset from unlike edges at the detector's inputs

In the loop bench run at tt with the pumps enabled 121 ns after power-up (schematic), the
offset after the phase step settled toward about −40 ps (fb ahead of ref), and was still
−39.8 ps at cycle 100. `pfd_cp` at tt, whose reference and feedback both arrive through two
kit inverters, gives −13.5 ps as its worst static phase error over vlo..vhi. In the loop,
the reference reached the detector through two kit inverters with a 12 ps rise (20 to
80 %), but the feedback came straight from the last divider stage's small inverter through
20 fF of wire, with a 109 ps rise. Where each input really switches then differs from its
mid-rail crossing, which is where the bench measures the offset.

Fix: in `spice/ferband.spice` the divider's output now passes through two kit inverters
(sg13g2_inv_1) placed at the detector, as the reference does. The long wire is on the
divider's side of them. Its 10 fF estimate had been entered twice, once in `div16.spice`
and once in the top level, so the top level's copy was removed.

The next run at tt had both this fix and the later pump enable of
`015-cp-bias-settling-after-power-up.md`. Its offset settled toward zero (−0.2 ps at cycle
100, largest 2.88 ps over the last 20 cycles). The later enable changes the transient
only, since the pumps' bias had settled well before cycle 100 in both runs, so the change
of the settled offset is taken to come from the matched inputs. That split was not run
separately.
