# vco_core: the top band stops at 856 MHz at ss

The oscillator reaches 967 MHz at tt and 856 MHz at ss (code 0, vi = vhi, vco_bands deck
with the eight flip-flops left out), against the 1000 MHz that band_high needs at every
corner. The flip-flops lower it by another 3 % (bank_bit: 903 MHz at tt and 798 MHz at ss at
vmid, against 931 and 822 MHz without them), so about 938 and 831 MHz.
Cause: the loop gain times the frequency of this core is fixed by the transconductor's
Cp/gm, which is 21-26 ps at ss because a CMOS inverter on a PMOS tail leaves only about 0.1
V of overdrive per device at 1.14 V (see `001-vco-core-no-start.md`). With bank and
varactors the core keeps a loop gain of 1.1 at ss only up to about 830 MHz (small signal).
Raising the frequency by lowering R or C drops the loop gain below one at ss, and more tail
current gives little because the tail is already near triode at ss.
Not fixed in this core. What would move it: a transconductor with more overdrive (for example an NMOS-only
cross-coupled pair with PMOS loads), or less capacitance at `out` from the integral
varactor, whose K_I at vmid is twice its target.
Fixed by the rebuilt core: the NMOS pair on PMOS sources reaches 1151 MHz at ss in its top
band at vhi (`vco_bands` at ss, schematic; `017-transconductor-choice.md`, `018-vco-span-under-large-signal.md`).
