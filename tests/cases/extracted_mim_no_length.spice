* vco_core, extracted by Magic (a made-up case: a cap_cmim call without its l)
.subckt vco_core vdd vss outp outn vp vi b0 b1 b2 b3 b4 ibias en
X2 outp gp cap_cmim w=22.42u
Cw0 gp outn 3e-15
.ends vco_core
