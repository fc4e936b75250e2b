# vref buffer: systematic offset of -8 to -21 mV

With equal OTA loads, vref sat 12.5 mV (tt), 21 mV (ss) and 8 mV (ff) below vmid (bias_zout).
Cause: the OTA output sits at the follower's gate, about 1.0 V, so its load sees 0.2 V across
it while the diode side sees 0.53 V; the current imbalance needs an input offset to cancel.
Fix: output load 5:4 against the diode load (2.5 um against 2 um, same length); the
systematic offset is now -0.7 mV (tt), -4.6 mV (ss), +1.3 mV (ff).
