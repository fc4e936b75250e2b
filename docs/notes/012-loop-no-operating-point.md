# Loop bench: the whole PLL has no DC operating point

The first closed-loop deck stopped before its transient: ngspice's operating point failed
(gmin stepping, source stepping and the transient ramp all gave "timestep too small", with
NaN on every node). The same deck converged with the detector or the divider left out, and
each block converged alone. Clamping the detector's and the divider's inner nodes with
`.ic` did not help.

Cause: the detector's flip-flops are dynamic. With ref and fb static, their state nodes
have no DC path, and the divider's clock from the self-biased buffer sits at mid-rail, so
the detector sees an undefined input on undefined nodes. A DC solution of that circuit is
not well posed.

Fix: the loop bench starts as the chip does, from power-up (`uic`): supplies at their
value from t = 0, every node at 0 V except the filter's charge, given on vi, vp and vref
and on the inner node of each filter capacitor (the kit's cap_cmim has 55 mohm in series
with its plate, and without that node the charge is lost in the first picosecond). A first
free run of 100 ns with the pumps off trims vi on the loop's own frequency, and a second
gives the feedback edges that the reference is placed against.
