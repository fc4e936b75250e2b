# vref buffer: output impedance over 300 ohm at 20 MHz

The first vref buffer (OTA with a 5 uA tail, 0.2 pF at its output, an NMOS follower of
40/0.3 um at 100 uA) gave 428 ohm at 20 MHz and a 592 ohm peak at 40 MHz (bias_zout, tt),
against 300 ohm up to 20 MHz. Cause: the loop crossed over near 10 MHz, so at 20 MHz only the
follower's own 1/gm was left, and the follower was too small. Fix: tail 10 uA, 85 fF at the
OTA output, OTA loads at 1 um length so the mirror pole stays far above crossover, and a
follower of 120/0.5 um at 150 uA. Now 157 ohm at tt, 232 ohm at ss, 107 ohm at ff at
20 MHz, with step overshoot at most 17 % for 0.5 to 2 pF loads (bias_zout at tt, ss, ff).
