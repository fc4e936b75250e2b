# pfd_cp: ideal switches between detector and pump; a start on the latches' unstable point

`pfd_cp` joined the detector's outputs to the integral pump through ideal `sw` switches
(s1..s8) and held C_I at its start level with another (`shold`), so that one pump could
also be driven from fixed levels for the droop figures. The specification allows no ideal
source, switch, delay or amplifier in or between the IP's analog blocks.

Fix: the detector drives both pumps directly. Each transient starts from its operating
point with vi held at the level by `.ic` (no `uic`); the operating point also puts the
cap_cmim's inner plate, behind its 55 mohm, at that level. The droop figures come from a
second integral pump, `xcpd`, whose inputs come from kit inverters on DC levels and whose
output is held by a voltage source that reads the current. The supply figures are read
from the pumps of the phase-error circuit at vmid, at rest 1 ns before the third reference
edge. With the dynamic detector the new deck gave −13.58 ps at tt, against −13.53 ps
through the switches.

With the static detector (commit 112191e) the 20 mismatch samples at tt gave −174.24 to
81.72 ps, sample 2 outside ±150 ps at vhi. Cause: the operating point stopped the
detector's y/q state latches on their unstable mid-rail point (yu 0.61 V, qu 0.66 V at tt),
so up and dn were both high there and the integral pump's dummy branch carried no current.
In sample 2 its follower then held `dum` at 1.19 V with vi at 0.84 V; after t = 0 it was
still 0.89 V at 100 ns (the follower is slow, `015-cp-bias-settling-after-power-up.md`),
and the net charge per cycle fell from cycle to cycle instead of staying constant.

Fix: the same `.ic` holds the state latches at rest (yu, yd high; qu, qd low) in the
operating point only, and the deck fails unless up and dn start low (ngspice ignores an
`.ic` on a node that no longer exists). Sample 2 rerun by hand with the same seed (equal
droop figures, so the same draw) gave −29.48 ps at vhi, on the detector's first sizing.

With the detector as resized in `022-pfd-static-reset-width.md`, one `signoff sim
signoff/ferband.toml pfd_cp` (tt with its 20 samples, ss and ff; schematic) gave a worst
static phase error of −13.42 ps at tt, 18.41 ps at ss and −25.08 ps at ff, and −75.86 to
58.46 ps over the 20 samples (−82.3 to 49.1 ps with the dynamic detector and the
switches). Every operating point converged by dynamic gmin stepping, with no source
stepping and no transient fallback.
