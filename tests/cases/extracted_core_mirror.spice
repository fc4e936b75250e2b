* vco_core, extracted by Magic (extracted_core.spice with the sides exchanged: gp and gn, outp and outn)
.subckt vco_core vdd vss outp outn vp vi b0 b1 b2 b3 b4 ibias en
X0 outp gn vss vss sg13_lv_nmos w=100u l=0.13u ng=20 pre_layout=0
X1 outn gp vss vss sg13_lv_nmos w=100u l=0.13u ng=20 pre_layout=0
X2 outn gn cap_cmim w=22.42u l=22.42u
X3 outp gp cap_cmim w=22.42e-6 l=22.42e-6
X4 outn cm vss rppd w=4u l=2.192u b=0
X5 outp cm vss rppd w=4u l=2.192u b=0
X6 gn cm vss rppd w=4u l=3.096u b=0
X7 gp cm vss rppd w=4u l=3.096u b=0
X8 outn x0n cap_cmim w=4.47u l=4.47u
* side n: gn to outp 3 fF, to outn 1 fF, to vss 5 fF (in two pieces)
Cw0 gn outp 3e-15
Cw1 gn outn 1f
Cw2 gn vss 2e-15
C17 vss gn 3fF
* side p, nodes written the other way round: gp to outn 4 fF, to outp 0.5 fF, to vss 6 fF
Cw3 outn gp 4e-15
Cw4 outp gp 0.5f
Cw5 vss gp 6e-15
* between the sides, to ground and to other nets
Cw6 gp gn 0.5e-15
Cw7 outp outn 2e-15
Cw8 outn vss 7e-15
Cw9 vss outp 8e-15
Cw10 gn cm 0.25e-15
Cw11 x0n outn
+ 0.75e-15
Cw12 vdd vss 30e-15
Cw13 float_metal vss 1e-15
Rfloat0 float_metal 0 1e15
.ends vco_core
