* vco_core, extracted by Magic (a made-up case: one wiring capacitor's value is garbled)
.subckt vco_core vdd vss outp outn vp vi b0 b1 b2 b3 b4 ibias en
Cw0 gp outn 3e-15
Cw1 gp outp 1.0.5f
Cw2 gp vss 5e-15
.ends vco_core
