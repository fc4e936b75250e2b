# Pump: enabling the pumps pulled vi and vp down by 20 mV

The first pump turned off with `en` by pulling its reference input and its PMOS mirror
gate to the rails. On enable, the NMOS sinks came back within a nanosecond but the
PMOS sources waited for the cascode bias loop, which restarts through its weak start-up
leak. For tens of nanoseconds both pumps sank current: vi fell by 21 mV after `en` rose,
although the reference led the feedback by 1 ns (a 60 MHz detector and integral pump
with 6.7 pF, tt). In the closed loop the phase error grew from 0.94 to 1.67 ns in the
first eight cycles after the pumps were enabled.

Fix: the bias stays on and `en` opens the output instead, through a 12 um series switch
on each side of the output (MNEN, MPEN). The same detector and pump run now moves vi by
+7.9 mV in three cycles after `en` rises, as it does with the pumps enabled throughout.
