# Detector: the static latches lengthened the reset pulse and the static phase error

The detector's dynamic flip-flops left the loop without a DC operating point
(`012-loop-no-operating-point.md`). Each side now has two static latches, an arm latch (a,
NOR pair) that is set while its input is low and cleared by the reset, and a state latch
(y, an AOI21 with the NOR that gives q) that the input's rising edge sets when armed. Every
node has a DC path, and y stands where the dynamic stage's y stood, so the output chain and
the NOR of y that starts the reset are unchanged.

In its first sizing the new detector gave a reset pulse (up's width at zero offset) of
261 ps at tt and 371 ps at ss, against 182 ps for the dynamic one, and the worst static
phase error in `pfd_cp` rose from −13.5 to 23.6 ps at tt and to 35.1 ps at ss (no
mismatch, schematic). The behavioural fallback loop settled to +20.7 ps at tt and +37.9 ps
at ss, close to the lock rows' 50 ps. On a copy of the `pfd_cp` deck at tt the error moved
with the reset width, about 6.6 ps for 58 ps of width at vmid, so the pumps' overlap is
where the error grows.

Cause: the reset node now drives eight gates (the arm and state latches of both sides, 10 µm
in all) where it drove four of 2 µm, and the NOR of y, with its 1 µm series PMOS, took
106 ps to rise. A stage-by-stage read at tt (ref and fb together) gave y falling 82 ps
after ref, then the NOR of y 106 ps later, its two inverters 62 and 40 ps, the latches 25
to 33 ps and y's rise 74 to 84 ps.

Fix: the NOR's series PMOS is 2 µm, the reset's last inverter 2/3.2 µm, and the two PMOS
on the reset in each latch's NOR are minimum, since the latches' rise is off the reset
path. The pulse width on the small test deck at tt went from 289 ps (first sizing) to
255 ps (y's PMOS 2.4 µm, the reset NMOS 1.5 µm), 228 ps (the inverter and the minimum
PMOS) and 168 ps (the NOR's PMOS). `pfd_cp` then prints a reset width of 182 ps at tt,
260 ps at ss and 129 ps at ff, and the figures of `021-pfd-cp-bench-without-switches.md`.
