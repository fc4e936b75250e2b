# Loop bench: the pumps were enabled before their bias had settled

With the varactor bias fixed (`013-vco-slow-settling-after-enable.md`), the closed loop at
tt still settled slowly. In that run (loop bench at tt, 20 ps step, pumps enabled 121 ns
after power-up, schematic) the offset went from 938 ps to −406 ps by cycle 15, crept back
with a time constant near 550 ns, and last left ±50 ps at cycle 76 of 100 (lock error
46.83 ps). The first 938 ps pulse raised vi by 26.7 mV, where 30 µA for about 1.2 ns into
6.7 pF gives 5.4 mV. So vi ended 50 mV too high after the first few cycles, and the
integral path took the rest of the run to remove it.

The same detector and pumps with the bias block and the oscillator attached, started from
their operating point, gave 4.4 to 4.6 mV for each 1 ns pulse. Started from power-up with
the pumps disabled (600 ns, tt), the integral pump's cascode bias (vbnc, vbpc, vbp)
settled only at about 200 ns, and its dummy-branch follower held `dum` near ground until
100 ns and reached vi at about 220 ns. A pulse that arrives earlier sees the pump's inner
nodes far from their working levels and dumps their charge into C_I.

Cause: the pump's cascode bias starts through a weak start-up device, and the follower
that keeps `dum` at the output runs on the 3.75 µA reference. That is slow after power-up,
but the chip's sequencer waits 64 reference cycles (over 1 µs) before it enables the
pumps, so the pump itself was left as it is.

Fix: the loop bench now runs free from power-up for 300 ns, so that the pumps are enabled
about 260 ns after power-up, and the first free run goes on to 600 ns to read the
oscillator's drift after that.
