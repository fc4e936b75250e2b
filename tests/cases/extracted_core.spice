* vco_core, extracted by Magic (a made-up case: the pair, C2, R1, R2 and unequal wiring at each side)
.subckt vco_core vdd vss outp outn vp vi b0 b1 b2 b3 b4 ibias en
X0 outn gp vss vss sg13_lv_nmos w=100u l=0.13u ng=20 pre_layout=0
X1 outp gn vss vss sg13_lv_nmos w=100u l=0.13u ng=20 pre_layout=0
X2 outp gp cap_cmim w=22.42u l=22.42u
X3 outn gn cap_cmim w=22.42e-6 l=22.42e-6
X4 outp cm vss rppd w=4u l=2.192u b=0
X5 outn cm vss rppd w=4u l=2.192u b=0
X6 gp cm vss rppd w=4u l=3.096u b=0
X7 gn cm vss rppd w=4u l=3.096u b=0
X8 outp x0p cap_cmim w=4.47u l=4.47u
* side p: gp to outn 3 fF, to outp 1 fF, to vss 5 fF (in two pieces)
Cw0 gp outn 3e-15
Cw1 gp outp 1f
Cw2 gp vss 2e-15
C17 vss gp 3fF
* side n, nodes written the other way round: gn to outp 4 fF, to outn 0.5 fF, to vss 6 fF
Cw3 outp gn 4e-15
Cw4 outn gn 0.5f
Cw5 vss gn 6e-15
* between the sides, to ground and to other nets
Cw6 gn gp 0.5e-15
Cw7 outn outp 2e-15
Cw8 outp vss 7e-15
Cw9 vss outn 8e-15
Cw10 gp cm 0.25e-15
Cw11 x0p outp
+ 0.75e-15
Cw12 vdd vss 30e-15
Cw13 float_metal vss 1e-15
Rfloat0 float_metal 0 1e15
.ends vco_core
