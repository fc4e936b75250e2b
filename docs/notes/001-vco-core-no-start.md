# vco_core: the first cut did not start

The first cut (R1 = 250 ohm, R2 = 500 ohm, C1 = C2 = 370 fF, inverters of 96/192 um at
0.13 um, tail 1.2 mA) sat at its operating point: a 40 mV differential kick decayed to 1 uV
in 1.5 ns. An AC run with the pair's gates driven apart from their own bias gave a loop gain
of 0.58 at the zero-phase frequency (1.78 GHz, tt) and 0.52 at ss.
Cause: a CMOS inverter on a PMOS tail has only VDD minus the tail drop for both gate
voltages, so both devices run about 0.05-0.1 V above threshold. There, Cgg + Cgd (the
capacitance one inverter puts on `g`, Miller share included) is 1.7-1.8 fF per um of n+p
width and Cp/gm is 21-26 ps at ss, not the 6 ps that gm = 17 mS with Cp = 110 fF assumes;
Cgd alone is 0.54 fF/um. The loop gain times the frequency is then about 1.2 GHz at ss for
the bare core and 0.9 GHz with bank and varactors.
Fix: lower impedance and a wider pair: 200/200 um inverters, tail mirror 56:1 (3.9 mA at
tt), R1 = 90 ohm, R2 = 270 ohm (R2/R1 = 3 gives more loop gain than 2 for the same
frequency), C2 = 900 fF fixed. Loop gain at code 0 is now 1.21 at tt and 1.11 at ss, and the
core starts from its operating point after `en` rises at every corner. The price is the top
band: see `004-vco-top-band-at-ss.md`.
Later: the core was rebuilt on an NMOS cross-coupled pair on PMOS current sources, which
starts at R2 = 2·R1_eff and C1 = C2 (`017-transconductor-choice.md`).
