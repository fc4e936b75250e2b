# Pump: self-cascode sources droop 13 % over the control range

The first pump source was a self-cascode: source and cascode gates both on
the mirror gate, no separate cascode bias. Its NMOS copy of 12.5 uA ran from
0.94 to 1.07 of the reference between 0.3 and 0.7 VDD at ss (1.14 V, 125 C):
the bottom device sits in triode and the short cascode adds little output
resistance, so the sink fails the 5 % compliance row by itself.

Fix: separately biased cascodes. vbnc and vbpc come from diodes of about a
sixth of the unit's W/L fed with one unit of current, which sets the source's
drain-source voltage near 0.15 V; a 0.15u/10u PMOS leak into vbnc starts the
bias loop. The pfd_cp bench at ss now gives droop within 1.2 % for both
currents at vlo and vhi.
