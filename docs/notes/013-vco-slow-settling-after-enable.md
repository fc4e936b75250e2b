# vco_core: the frequency drifts for several hundred ns after power-up

When the core was enabled 1 ns into a run, its frequency at code 0 and vi = vlo read
876.6 MHz measured 40 ns after enable and 890.3 MHz measured 80 ns after it (tt, band
bench's first level), and the band search of the loop bench read code 0 at 895 MHz at vmid
against 952 MHz with the core enabled from its operating point. In the first closed-loop
run at tt, vi moved from its preset of 0.609 V to 0.710 V while the loop followed the
oscillator, and the lock row was missed (`014-loop-run-cost.md`).

To find the node, the loop bench's deck was run free from power-up with the pumps off for
1.5 µs at tt (band 0, vi 0.61 V, 20 ps step, schematic). The oscillator ran at 961.9 MHz
in the window that ended at 100 ns, 957.1 MHz at 150 ns, 952.6 MHz at 250 ns and
950.65 MHz from 700 ns on, falling by about half every 50 ns (a time constant near 80 ns).
Over the same time the two varactor bias taps rose from 0.91 and 0.64 V at 100 ns to
their divider values of 0.95 and 0.70 V. The bias currents were settled by 200 ns.

Cause: the varactor gates are AC-coupled and biased through 5.9 kohm from a divider of
25, 25 and 70 kohm (10 µA) with 200 fF of decoupling. From power-up its source resistance
of about 20 kohm charges some 2.6 pF of coupling and varactor capacitance.

Fix: the divider now carries 100 µA through 2.5, 2.5 and 7 kohm (rppd 1 µm wide), with the
same tap voltages. The bias resistors of the varactor gates stay at 5.9 kohm, because
their loss at `out` is part of R1. The same 600 ns free run after the change read
951.36 MHz in the window that ended at 100 ns, 951.20 MHz at 150 ns, 951.11 MHz at 200 ns
and 951.08 MHz from 250 ns on: what is left (about 130 ppm after 150 ns) follows the bias
currents. The loop bench now runs its free run to 300 ns (so that the pumps' bias has
settled too, `015-cp-bias-settling-after-power-up.md`), prints the drift over the next
300 ns as `free_drift_ppm` at every corner, and trims vi on the later frequency. Each
frequency is the mean over the feedback periods of the last 4.5 reference cycles, with
edges interpolated on the 20 ps grid, so the figure resolves some tens of ppm. In the CI
run of that revision it read −19 ppm at tt and −7 ppm at ff.

The band bench still starts the oscillator from its operating point and warms up for
200 ns. That is no longer needed for this drift, but it was left as it is.
