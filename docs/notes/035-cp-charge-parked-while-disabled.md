# Pump: charge parked on the output switches while disabled

The first event after the pumps were enabled carried about twice the charge of a later
one: 153.7 against 74.7 fC into vp and 56.9 against 14.4 fC into vi at 1 ns (`pump_charge`,
tt, schematic, working tree of 2026-12-23 on ef41575; note 024). The loop's first cycle rode
on it: 0.285 of the 1 ns step at tt where a steady event takes out about 0.16, and the
integral node kept the extra step for the whole transient.

## Cause

Each pump steers its source and sink currents between the output branch (osp, osn) and a
dummy branch (dum). The enable switches MPEN and MNEN sit between osp/osn and the output,
but the steering switches still follow up and dn while en is low. A current steered to the
output branch then had nowhere to go but osp's or osn's own capacitance, which it drove to
a rail: dn is held on for many cycles while the detector sees feedback edges and no
reference, as it does during the band search with the pumps off. On enable the parked
charge was shared onto vp and vi.

## Fix

Two switches, MPHO (osp to dum) and MNHO (osn to dum), 4 µm at minimum length, close while
en is low. The output branch then sits at dum, which the replica amplifier holds at the
output's voltage, and a current steered to it goes where the dummy branch would take it. At
enable the branch is at the output's voltage and shares nothing. With en high both are off
and the pump is unchanged.

After the fix (`signoff sim signoff/ferband.toml pump_charge --corner tt`, working tree of
2026-12-23 on 742064f, schematic; codes 4 and 11 at band 13), the first event carries 100.86
fC into vp and 14.68 fC into vi against 101.60 and 14.89 fC for a later one, and the pump
bench predicts a first-cycle correction of 0.1572 against 0.1565 for a later event. The
loop bench's and pfd_cp's figures after the fix are in the README with the run that made
them.
