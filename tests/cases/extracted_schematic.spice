** a made-up schematic netlist: the pair, C2 and the estimated wire loads at g and out
.subckt vco_core vdd vss outp outn vp vi b0 b1 b2 b3 b4 ibias en
*.PININFO vdd:B vss:B outp:O outn:O
XMN1 outn gp vss vss sg13_lv_nmos w=100u l=0.13u ng=20 m=1 as=20.5p ad=19p ps=118.2u pd=107.6u
XMN2 outp gn vss vss sg13_lv_nmos w=100u l=0.13u ng=20 m=1 as=20.5p ad=19p ps=118.2u pd=107.6u
XC2P outp gp cap_cmim w=22.42e-6 l=22.42e-6 m=1
XC2N outn gn cap_cmim w=22.42e-6 l=22.42e-6 m=1
XCW2 outp vss cparasitic C=1.2e-14
XCW3 outn vss cparasitic C=1e-14
XCW4 gp vss cparasitic C=4e-15
XCW5 gn vss cparasitic C=4e-15
.ends
