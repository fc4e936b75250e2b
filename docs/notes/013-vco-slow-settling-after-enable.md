# vco_core: the frequency drifts for about 100 ns after enable

When the core was enabled 1 ns into a run, its frequency at code 0 and vi = vlo read
876.6 MHz measured 40 ns after enable and 890.3 MHz measured 80 ns after it (tt, band
bench's first level), and the band search of the loop bench read code 0 at 895 MHz at vmid
against 952 MHz with the core enabled from its operating point. Started from power-up,
the loop's feedback period still moved from 16.73 to 16.56 ns between 50 and 100 ns.

Cause (estimated from the schematic, not simulated on its own): the varactor gates are
AC-coupled and biased through 6 kohm from a divider of 25, 25 and 70 kohm with 200 fF
decoupling. The divider's source resistance of about 20 kohm charges some 2.6 pF of
coupling and varactor capacitance, a time constant near 50 ns. Enabling the core moves
the common mode of `out`, and the varactor bias then creeps back.

Not fixed in the core yet. The benches start the oscillator from its operating point
(enable high from t = 0, with a node set on the tail at ff, where the operating point
otherwise fails), the band bench warms up for 200 ns and measures from the lowest band
up, and the loop bench trims vi in a 100 ns free run. A lower-impedance varactor bias
(a divider of a few kilohm, or a follower) would remove the drift and the slow part of
the oscillator's response to a vi step.
