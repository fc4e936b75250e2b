# vco_core: vi's span shrinks by a third in the running oscillator

The first sizing of the NMOS-pair core (integral varactors 2 × 32/0.5 um a side through
500 fF, R1 = 185 ohm drawn) was sized for a least half-span of ±3.5 % from the small-signal
loop: the loop broken at the pair's gates (`benches/core_ac.py`, `open_loop`) gave ±3.6 %
at band 31 at ss and ±4.1 % at tt, vi at vlo against vhi. The band bench, a transient of the
running oscillator, read far less: least half-span 2.42 % at tt, 2.06 % at ss and 2.79 % at
ff, all at band 31 (`signoff sim signoff/ferband.toml vco_bands --corner C`, schematic,
first sizing).
Cause: the varactors' gates are AC-coupled to `out`, so each sees most of the swing (0.6 V
differential peak, about ±0.25 V at the gate) across a C-V step about 0.3 V wide. Over a
cycle the step is smeared, and at vlo and vhi neither group sits wholly on one side of it:
the mean capacitance moves by 0.57 to 0.64 of its small-signal change.
Fix: more varactor and less swing. The integral groups are 2 × 56/0.5 um a side through
900 fF (the coupling capacitor also passes more of the varactor's change), and R1 is 160
ohm drawn (R1_eff 106.8 ohm at tt, block bench `loop_gain`), which lowers the swing to
about 0.52 V at tt and 0.47 V at ff (transients of the core while it was sized, schematic;
not a CI run) and raises the top band again. The extra fixed capacitance at `out` is
matched on C2 (754 fF), so C1 = C2 holds at the top band, and the bank unit is 13.5 fF.
After the fix the same bench reads a least half-span of 4.04 % at ss (band 31), with the
largest step 1.84 % (band 0), 4.14 % after the band bench waited for the bank to settle
(note 020); the README gives tt and ff. The price is a
steeper K_I: about 300 MHz/V at vmid at the band near 960 MHz, against 125 in the first
plan, so the integral pump runs at a lower code.
The same smear sets how far the small-signal design equations stand from the running
oscillator. In one `.ci/run` of commit 2cd517d (schematic), `vco_bands` put the equation's
frequency (`ferband_meas/rcosc.py` on the R, C, R1_eff and Cp that `benches/core_ac.py`
reads at the operating point) beside the transient at bands 0, 16 and 31: within −3.54 to
+0.14 % at vlo, and +0.33 to +4.59 % at vhi. That the equation reads high at vhi fits a
small-signal varactor capacitance below its mean over a cycle; this was inferred from the
sign, not run separately. The aim of 2 % is met at vlo except at band 0
at tt and ss (−2.11 and −3.54 %), and missed at vhi at bands 0 (tt, ff), 16 and 31. The
layout report will carry the same comparison.
The `.ci/run` of commit f4fbe94, whose small-signal decks carry the core's supply through
a 0 V source, gives the same transient frequencies and −3.57 to +0.15 % at vlo and +0.34 to
+4.59 % at vhi: the equation's figures moved by at most 0.03 points between the two runs.
Note 057 runs it: the smear is about a third of the miss at vhi (band 31); the rest is the
form's missing conductance of the path from out to g and the transistors' large signal.
