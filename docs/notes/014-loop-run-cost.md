# Loop bench: cost of the first typical run, and a window that is too short

The first whole typical run of the loop bench (tt, CI run of this revision, schematic) ran
the closed loop for 60 reference cycles after the phase step at one fixed step of 5 ps,
about 200 points a cycle at 960 MHz: 218,938 points in 2,861 s, 13.1 ms a point, with
eight simulations sharing the machine's eight cores. Bias, oscillator, buffer, divider,
detector, both pumps and the filter are about 370 transistors and 50 rppd resistors;
the serializer clock input is kept as its clock stages only (eight flip-flops' 272
transistors would double the cost). The two free runs of 100 ns and the preset search
before the closed run took about another 12 minutes.

That run did not meet the lock row: the largest offset over the last 20 reference cycles
was 65.13 ps, and the offset last exceeded 50 ps at cycle 43 of 60. vi moved from its
preset of 0.609 V to 0.710 V during the run, so the loop was still following the
oscillator's slow drift after power-up (see 013-vco-slow-settling-after-enable.md) while
the window was measured. TIE over the same window was 27.97 ps pp and the reference spur
-64.9 dBc; power was 5.83 mW.

Not fixed yet. Either the oscillator's varactor bias must settle faster, or the run must
be longer (about 80 cycles, a further 18 minutes at this cost), which puts a corner above
the 30 minutes that a transistor settling run may take; the fallback settling run with the
behavioural oscillator and divider (benches/behavioural/) then serves in its place.
