v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {cp: cascoded charge pump, 4-bit} -400 -560 0 0 0.6 0.6 {}
C {devices/iopin.sym} -400 -480 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -400 -440 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -400 -400 0 0 {name=p3 lab=up}
C {devices/ipin.sym} -400 -360 0 0 {name=p4 lab=upb}
C {devices/ipin.sym} -400 -320 0 0 {name=p5 lab=dn}
C {devices/ipin.sym} -400 -280 0 0 {name=p6 lab=dnb}
C {devices/iopin.sym} -400 -240 0 0 {name=p7 lab=out}
C {devices/iopin.sym} -400 -200 0 0 {name=p8 lab=ibias}
C {devices/ipin.sym} -400 -160 0 0 {name=p9 lab=c0}
C {devices/ipin.sym} -400 -120 0 0 {name=p10 lab=c1}
C {devices/ipin.sym} -400 -80 0 0 {name=p11 lab=c2}
C {devices/ipin.sym} -400 -40 0 0 {name=p12 lab=c3}
C {devices/ipin.sym} -400 0 0 0 {name=p13 lab=en}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MN1r l=1u w=4.2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.428p ad=0.798p ps=9.76u pd=4.96u}
T {ibias input, wide-swing: 4.2u/1u, so every 4u unit carries 0.95 of ibias: the events' charge, higher since the cascodes stay saturated, back under the ss bandwidth limit} 40 40 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=anr}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=ibias}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 lab=vss}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 0 0 0 {name=MN2r l=0.5u w=4.2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.428p ad=0.798p ps=9.76u pd=4.96u}
T {ibias input, wide-swing: 4.2u/0.5u cascode, the diode's current density} 360 40 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 340 -30 0 1 {name=l5 lab=ibias}
C {devices/lab_pin.sym} 300 0 0 0 {name=l6 lab=vbnc}
C {devices/lab_pin.sym} 340 30 0 1 {name=l7 lab=anr}
C {devices/lab_pin.sym} 340 0 0 1 {name=l8 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 0 0 0 {name=MN1b2 l=1u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=0.76p ps=9.36u pd=4.76u}
T {unit sink for PMOS ref: 4u/1u, Vov ~0.1 V, matching} 680 40 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 660 -30 0 1 {name=l9 lab=anb2}
C {devices/lab_pin.sym} 620 0 0 0 {name=l10 lab=ibias}
C {devices/lab_pin.sym} 660 30 0 1 {name=l11 lab=vss}
C {devices/lab_pin.sym} 660 0 0 1 {name=l12 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 0 0 0 {name=MN2b2 l=0.5u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=0.76p ps=9.36u pd=4.76u}
T {unit sink for PMOS ref: 4u/0.5u cascode, Vdsat ~0.1 V} 1000 40 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 980 -30 0 1 {name=l13 lab=vbp}
C {devices/lab_pin.sym} 940 0 0 0 {name=l14 lab=vbnc}
C {devices/lab_pin.sym} 980 30 0 1 {name=l15 lab=anb2}
C {devices/lab_pin.sym} 980 0 0 1 {name=l16 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 0 0 0 {name=MP1r l=1u w=8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.12p ad=1.52p ps=14.12u pd=9.52u}
T {PMOS ref, wide-swing: 8u/1u, 2x NMOS width} 1320 40 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1300 30 0 1 {name=l17 lab=apr}
C {devices/lab_pin.sym} 1260 0 0 0 {name=l18 lab=vbp}
C {devices/lab_pin.sym} 1300 -30 0 1 {name=l19 lab=vdd}
C {devices/lab_pin.sym} 1300 0 0 1 {name=l20 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 0 0 0 {name=MP2r l=0.5u w=16u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=3.64p ad=3.04p ps=23.64u pd=19.04u}
T {PMOS ref, wide-swing: 16u/0.5u cascode, as the outputs'} 1640 40 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1620 30 0 1 {name=l21 lab=vbp}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l22 lab=vbpc}
C {devices/lab_pin.sym} 1620 -30 0 1 {name=l23 lab=apr}
C {devices/lab_pin.sym} 1620 0 0 1 {name=l24 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1920 0 0 0 {name=MP1b3 l=1u w=8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.12p ad=1.52p ps=14.12u pd=9.52u}
T {unit into vbnc diode: 8u/1u, 2x NMOS width} 1960 40 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1940 30 0 1 {name=l25 lab=apb3}
C {devices/lab_pin.sym} 1900 0 0 0 {name=l26 lab=vbp}
C {devices/lab_pin.sym} 1940 -30 0 1 {name=l27 lab=vdd}
C {devices/lab_pin.sym} 1940 0 0 1 {name=l28 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2240 0 0 0 {name=MP2b3 l=0.5u w=16u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=3.64p ad=3.04p ps=23.64u pd=19.04u}
T {unit into vbnc diode: 16u/0.5u cascode, as the outputs'} 2280 40 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2260 30 0 1 {name=l29 lab=vbnc}
C {devices/lab_pin.sym} 2220 0 0 0 {name=l30 lab=vbpc}
C {devices/lab_pin.sym} 2260 -30 0 1 {name=l31 lab=apb3}
C {devices/lab_pin.sym} 2260 0 0 1 {name=l32 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=MNBD l=1u w=0.7u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.238p ad=0.238p ps=2.08u pd=2.08u}
T {0.7u/1u: src Vds ~0.13 V} 40 240 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 170 0 1 {name=l33 lab=vbnc}
C {devices/lab_pin.sym} -20 200 0 0 {name=l34 lab=vbnc}
C {devices/lab_pin.sym} 20 230 0 1 {name=l35 lab=vss}
C {devices/lab_pin.sym} 20 200 0 1 {name=l36 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 200 0 0 {name=MN1b4 l=1u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=0.76p ps=9.36u pd=4.76u}
T {unit from vbpc diode: 4u/1u, Vov ~0.1 V, matching} 360 240 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 340 170 0 1 {name=l37 lab=anb4}
C {devices/lab_pin.sym} 300 200 0 0 {name=l38 lab=ibias}
C {devices/lab_pin.sym} 340 230 0 1 {name=l39 lab=vss}
C {devices/lab_pin.sym} 340 200 0 1 {name=l40 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 200 0 0 {name=MN2b4 l=0.5u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=0.76p ps=9.36u pd=4.76u}
T {unit from vbpc diode: 4u/0.5u cascode, Vdsat ~0.1 V} 680 240 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 660 170 0 1 {name=l41 lab=vbpc}
C {devices/lab_pin.sym} 620 200 0 0 {name=l42 lab=vbnc}
C {devices/lab_pin.sym} 660 230 0 1 {name=l43 lab=anb4}
C {devices/lab_pin.sym} 660 200 0 1 {name=l44 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 200 0 0 {name=MPBD l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=1.36p ps=8.68u pd=8.68u}
T {4u/1u: up sources' Vsd ~0.15..0.2 V, headroom left for cascode and switches at vref+0.2 V} 1000 240 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 980 230 0 1 {name=l45 lab=vbpc}
C {devices/lab_pin.sym} 940 200 0 0 {name=l46 lab=vbpc}
C {devices/lab_pin.sym} 980 170 0 1 {name=l47 lab=vdd}
C {devices/lab_pin.sym} 980 200 0 1 {name=l48 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 200 0 0 {name=MPST l=10u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
T {start-up leak ~0.3 uA} 1320 240 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1300 230 0 1 {name=l49 lab=vbnc}
C {devices/lab_pin.sym} 1260 200 0 0 {name=l50 lab=vss}
C {devices/lab_pin.sym} 1300 170 0 1 {name=l51 lab=vdd}
C {devices/lab_pin.sym} 1300 200 0 1 {name=l52 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 200 0 0 {name=MNEI l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
T {min inverter} 1640 240 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1620 170 0 1 {name=l53 lab=enb}
C {devices/lab_pin.sym} 1580 200 0 0 {name=l54 lab=en}
C {devices/lab_pin.sym} 1620 230 0 1 {name=l55 lab=vss}
C {devices/lab_pin.sym} 1620 200 0 1 {name=l56 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1920 200 0 0 {name=MPEI l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.272p ad=0.272p ps=2.28u pd=2.28u}
T {min inverter} 1960 240 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1940 230 0 1 {name=l57 lab=enb}
C {devices/lab_pin.sym} 1900 200 0 0 {name=l58 lab=en}
C {devices/lab_pin.sym} 1940 170 0 1 {name=l59 lab=vdd}
C {devices/lab_pin.sym} 1940 200 0 1 {name=l60 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2240 200 0 0 {name=MNEN l=0.13u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=4.24p ad=3.04p ps=26.12u pd=17.52u}
T {en low: output off, bias kept; 16u with MPENn: 30 mV at 210 uA at vref-0.2 V (ss), where the down side's headroom ends} 2280 240 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2260 170 0 1 {name=l61 lab=out}
C {devices/lab_pin.sym} 2220 200 0 0 {name=l62 lab=en}
C {devices/lab_pin.sym} 2260 230 0 1 {name=l63 lab=osn}
C {devices/lab_pin.sym} 2260 200 0 1 {name=l64 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 400 0 0 {name=MPEN l=0.13u w=24u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=5.46p ad=4.56p ps=33.64u pd=27.04u}
T {en low: output off, bias kept; 24u with MNENp: 50 mV at 210 uA at vref+0.2 V (ss), where the up side's headroom ends} 40 440 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 430 0 1 {name=l65 lab=out}
C {devices/lab_pin.sym} -20 400 0 0 {name=l66 lab=enb}
C {devices/lab_pin.sym} 20 370 0 1 {name=l67 lab=osp}
C {devices/lab_pin.sym} 20 400 0 1 {name=l68 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 400 0 0 {name=MNI0 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
T {min inverter} 360 440 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 340 370 0 1 {name=l69 lab=c0b}
C {devices/lab_pin.sym} 300 400 0 0 {name=l70 lab=c0}
C {devices/lab_pin.sym} 340 430 0 1 {name=l71 lab=vss}
C {devices/lab_pin.sym} 340 400 0 1 {name=l72 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 400 0 0 {name=MPI0 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.272p ad=0.272p ps=2.28u pd=2.28u}
T {min inverter} 680 440 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 660 430 0 1 {name=l73 lab=c0b}
C {devices/lab_pin.sym} 620 400 0 0 {name=l74 lab=c0}
C {devices/lab_pin.sym} 660 370 0 1 {name=l75 lab=vdd}
C {devices/lab_pin.sym} 660 400 0 1 {name=l76 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 400 0 0 {name=MNTN0 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
T {min TG, static} 1000 440 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 980 370 0 1 {name=l77 lab=gn0}
C {devices/lab_pin.sym} 940 400 0 0 {name=l78 lab=c0}
C {devices/lab_pin.sym} 980 430 0 1 {name=l79 lab=ibias}
C {devices/lab_pin.sym} 980 400 0 1 {name=l80 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 400 0 0 {name=MPTN0 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
T {min TG, static} 1320 440 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1300 430 0 1 {name=l81 lab=gn0}
C {devices/lab_pin.sym} 1260 400 0 0 {name=l82 lab=c0b}
C {devices/lab_pin.sym} 1300 370 0 1 {name=l83 lab=ibias}
C {devices/lab_pin.sym} 1300 400 0 1 {name=l84 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 400 0 0 {name=MNOF0 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
T {min, bit off} 1640 440 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1620 370 0 1 {name=l85 lab=gn0}
C {devices/lab_pin.sym} 1580 400 0 0 {name=l86 lab=c0b}
C {devices/lab_pin.sym} 1620 430 0 1 {name=l87 lab=vss}
C {devices/lab_pin.sym} 1620 400 0 1 {name=l88 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1920 400 0 0 {name=MNTP0 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
T {min TG, static} 1960 440 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1940 370 0 1 {name=l89 lab=gp0}
C {devices/lab_pin.sym} 1900 400 0 0 {name=l90 lab=c0}
C {devices/lab_pin.sym} 1940 430 0 1 {name=l91 lab=vbp}
C {devices/lab_pin.sym} 1940 400 0 1 {name=l92 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2240 400 0 0 {name=MPTP0 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
T {min TG, static} 2280 440 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2260 430 0 1 {name=l93 lab=gp0}
C {devices/lab_pin.sym} 2220 400 0 0 {name=l94 lab=c0b}
C {devices/lab_pin.sym} 2260 370 0 1 {name=l95 lab=vbp}
C {devices/lab_pin.sym} 2260 400 0 1 {name=l96 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 600 0 0 {name=MPOF0 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
T {min, bit off} 40 640 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 630 0 1 {name=l97 lab=gp0}
C {devices/lab_pin.sym} -20 600 0 0 {name=l98 lab=c0}
C {devices/lab_pin.sym} 20 570 0 1 {name=l99 lab=vdd}
C {devices/lab_pin.sym} 20 600 0 1 {name=l100 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 600 0 0 {name=MN10 l=1u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=0.76p ps=9.36u pd=4.76u}
T {bit 0, 1 units: 4u/1u, Vov ~0.1 V, matching} 360 640 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 340 570 0 1 {name=l101 lab=an0}
C {devices/lab_pin.sym} 300 600 0 0 {name=l102 lab=gn0}
C {devices/lab_pin.sym} 340 630 0 1 {name=l103 lab=vss}
C {devices/lab_pin.sym} 340 600 0 1 {name=l104 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 600 0 0 {name=MN20 l=0.5u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=0.76p ps=9.36u pd=4.76u}
T {bit 0, 1 units: 4u/0.5u cascode, Vdsat ~0.1 V} 680 640 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 660 570 0 1 {name=l105 lab=cn}
C {devices/lab_pin.sym} 620 600 0 0 {name=l106 lab=vbnc}
C {devices/lab_pin.sym} 660 630 0 1 {name=l107 lab=an0}
C {devices/lab_pin.sym} 660 600 0 1 {name=l108 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 600 0 0 {name=MP10 l=1u w=8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.12p ad=1.52p ps=14.12u pd=9.52u}
T {bit 0, 1 units: 8u/1u, 2x NMOS width} 1000 640 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 980 630 0 1 {name=l109 lab=ap0}
C {devices/lab_pin.sym} 940 600 0 0 {name=l110 lab=gp0}
C {devices/lab_pin.sym} 980 570 0 1 {name=l111 lab=vdd}
C {devices/lab_pin.sym} 980 600 0 1 {name=l112 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 600 0 0 {name=MP20 l=0.5u w=16u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=3.64p ad=3.04p ps=23.64u pd=19.04u}
T {bit 0, 1 units: 16u/0.5u cascode, Vdsat ~0.1 V at the ss current} 1320 640 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1300 630 0 1 {name=l113 lab=cp}
C {devices/lab_pin.sym} 1260 600 0 0 {name=l114 lab=vbpc}
C {devices/lab_pin.sym} 1300 570 0 1 {name=l115 lab=ap0}
C {devices/lab_pin.sym} 1300 600 0 1 {name=l116 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 600 0 0 {name=MNI1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
T {min inverter} 1640 640 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1620 570 0 1 {name=l117 lab=c1b}
C {devices/lab_pin.sym} 1580 600 0 0 {name=l118 lab=c1}
C {devices/lab_pin.sym} 1620 630 0 1 {name=l119 lab=vss}
C {devices/lab_pin.sym} 1620 600 0 1 {name=l120 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1920 600 0 0 {name=MPI1 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.272p ad=0.272p ps=2.28u pd=2.28u}
T {min inverter} 1960 640 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1940 630 0 1 {name=l121 lab=c1b}
C {devices/lab_pin.sym} 1900 600 0 0 {name=l122 lab=c1}
C {devices/lab_pin.sym} 1940 570 0 1 {name=l123 lab=vdd}
C {devices/lab_pin.sym} 1940 600 0 1 {name=l124 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2240 600 0 0 {name=MNTN1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
T {min TG, static} 2280 640 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2260 570 0 1 {name=l125 lab=gn1}
C {devices/lab_pin.sym} 2220 600 0 0 {name=l126 lab=c1}
C {devices/lab_pin.sym} 2260 630 0 1 {name=l127 lab=ibias}
C {devices/lab_pin.sym} 2260 600 0 1 {name=l128 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 800 0 0 {name=MPTN1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
T {min TG, static} 40 840 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 830 0 1 {name=l129 lab=gn1}
C {devices/lab_pin.sym} -20 800 0 0 {name=l130 lab=c1b}
C {devices/lab_pin.sym} 20 770 0 1 {name=l131 lab=ibias}
C {devices/lab_pin.sym} 20 800 0 1 {name=l132 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 800 0 0 {name=MNOF1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
T {min, bit off} 360 840 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 340 770 0 1 {name=l133 lab=gn1}
C {devices/lab_pin.sym} 300 800 0 0 {name=l134 lab=c1b}
C {devices/lab_pin.sym} 340 830 0 1 {name=l135 lab=vss}
C {devices/lab_pin.sym} 340 800 0 1 {name=l136 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 800 0 0 {name=MNTP1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
T {min TG, static} 680 840 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 660 770 0 1 {name=l137 lab=gp1}
C {devices/lab_pin.sym} 620 800 0 0 {name=l138 lab=c1}
C {devices/lab_pin.sym} 660 830 0 1 {name=l139 lab=vbp}
C {devices/lab_pin.sym} 660 800 0 1 {name=l140 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 800 0 0 {name=MPTP1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
T {min TG, static} 1000 840 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 980 830 0 1 {name=l141 lab=gp1}
C {devices/lab_pin.sym} 940 800 0 0 {name=l142 lab=c1b}
C {devices/lab_pin.sym} 980 770 0 1 {name=l143 lab=vbp}
C {devices/lab_pin.sym} 980 800 0 1 {name=l144 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 800 0 0 {name=MPOF1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
T {min, bit off} 1320 840 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1300 830 0 1 {name=l145 lab=gp1}
C {devices/lab_pin.sym} 1260 800 0 0 {name=l146 lab=c1}
C {devices/lab_pin.sym} 1300 770 0 1 {name=l147 lab=vdd}
C {devices/lab_pin.sym} 1300 800 0 1 {name=l148 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 800 0 0 {name=MN11 l=1u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.12p ad=1.52p ps=14.12u pd=9.52u}
T {bit 1, 2 units: 4u/1u, Vov ~0.1 V, matching} 1640 840 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1620 770 0 1 {name=l149 lab=an1}
C {devices/lab_pin.sym} 1580 800 0 0 {name=l150 lab=gn1}
C {devices/lab_pin.sym} 1620 830 0 1 {name=l151 lab=vss}
C {devices/lab_pin.sym} 1620 800 0 1 {name=l152 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1920 800 0 0 {name=MN21 l=0.5u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.12p ad=1.52p ps=14.12u pd=9.52u}
T {bit 1, 2 units: 4u/0.5u cascode, Vdsat ~0.1 V} 1960 840 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1940 770 0 1 {name=l153 lab=cn}
C {devices/lab_pin.sym} 1900 800 0 0 {name=l154 lab=vbnc}
C {devices/lab_pin.sym} 1940 830 0 1 {name=l155 lab=an1}
C {devices/lab_pin.sym} 1940 800 0 1 {name=l156 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2240 800 0 0 {name=MP11 l=1u w=16u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=3.64p ad=3.04p ps=23.64u pd=19.04u}
T {bit 1, 2 units: 8u/1u, 2x NMOS width} 2280 840 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2260 830 0 1 {name=l157 lab=ap1}
C {devices/lab_pin.sym} 2220 800 0 0 {name=l158 lab=gp1}
C {devices/lab_pin.sym} 2260 770 0 1 {name=l159 lab=vdd}
C {devices/lab_pin.sym} 2260 800 0 1 {name=l160 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1000 0 0 {name=MP21 l=0.5u w=32u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=6.68p ad=6.08p ps=42.68u pd=38.08u}
T {bit 1, 2 units: 16u/0.5u cascode} 40 1040 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 1030 0 1 {name=l161 lab=cp}
C {devices/lab_pin.sym} -20 1000 0 0 {name=l162 lab=vbpc}
C {devices/lab_pin.sym} 20 970 0 1 {name=l163 lab=ap1}
C {devices/lab_pin.sym} 20 1000 0 1 {name=l164 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 1000 0 0 {name=MNI2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
T {min inverter} 360 1040 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 340 970 0 1 {name=l165 lab=c2b}
C {devices/lab_pin.sym} 300 1000 0 0 {name=l166 lab=c2}
C {devices/lab_pin.sym} 340 1030 0 1 {name=l167 lab=vss}
C {devices/lab_pin.sym} 340 1000 0 1 {name=l168 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 1000 0 0 {name=MPI2 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.272p ad=0.272p ps=2.28u pd=2.28u}
T {min inverter} 680 1040 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 660 1030 0 1 {name=l169 lab=c2b}
C {devices/lab_pin.sym} 620 1000 0 0 {name=l170 lab=c2}
C {devices/lab_pin.sym} 660 970 0 1 {name=l171 lab=vdd}
C {devices/lab_pin.sym} 660 1000 0 1 {name=l172 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 1000 0 0 {name=MNTN2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
T {min TG, static} 1000 1040 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 980 970 0 1 {name=l173 lab=gn2}
C {devices/lab_pin.sym} 940 1000 0 0 {name=l174 lab=c2}
C {devices/lab_pin.sym} 980 1030 0 1 {name=l175 lab=ibias}
C {devices/lab_pin.sym} 980 1000 0 1 {name=l176 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 1000 0 0 {name=MPTN2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
T {min TG, static} 1320 1040 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1300 1030 0 1 {name=l177 lab=gn2}
C {devices/lab_pin.sym} 1260 1000 0 0 {name=l178 lab=c2b}
C {devices/lab_pin.sym} 1300 970 0 1 {name=l179 lab=ibias}
C {devices/lab_pin.sym} 1300 1000 0 1 {name=l180 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1000 0 0 {name=MNOF2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
T {min, bit off} 1640 1040 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1620 970 0 1 {name=l181 lab=gn2}
C {devices/lab_pin.sym} 1580 1000 0 0 {name=l182 lab=c2b}
C {devices/lab_pin.sym} 1620 1030 0 1 {name=l183 lab=vss}
C {devices/lab_pin.sym} 1620 1000 0 1 {name=l184 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1920 1000 0 0 {name=MNTP2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
T {min TG, static} 1960 1040 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1940 970 0 1 {name=l185 lab=gp2}
C {devices/lab_pin.sym} 1900 1000 0 0 {name=l186 lab=c2}
C {devices/lab_pin.sym} 1940 1030 0 1 {name=l187 lab=vbp}
C {devices/lab_pin.sym} 1940 1000 0 1 {name=l188 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2240 1000 0 0 {name=MPTP2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
T {min TG, static} 2280 1040 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2260 1030 0 1 {name=l189 lab=gp2}
C {devices/lab_pin.sym} 2220 1000 0 0 {name=l190 lab=c2b}
C {devices/lab_pin.sym} 2260 970 0 1 {name=l191 lab=vbp}
C {devices/lab_pin.sym} 2260 1000 0 1 {name=l192 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1200 0 0 {name=MPOF2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
T {min, bit off} 40 1240 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 1230 0 1 {name=l193 lab=gp2}
C {devices/lab_pin.sym} -20 1200 0 0 {name=l194 lab=c2}
C {devices/lab_pin.sym} 20 1170 0 1 {name=l195 lab=vdd}
C {devices/lab_pin.sym} 20 1200 0 1 {name=l196 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 1200 0 0 {name=MN12 l=1u w=16u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=3.64p ad=3.04p ps=23.64u pd=19.04u}
T {bit 2, 4 units: 4u/1u, Vov ~0.1 V, matching} 360 1240 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 340 1170 0 1 {name=l197 lab=an2}
C {devices/lab_pin.sym} 300 1200 0 0 {name=l198 lab=gn2}
C {devices/lab_pin.sym} 340 1230 0 1 {name=l199 lab=vss}
C {devices/lab_pin.sym} 340 1200 0 1 {name=l200 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 1200 0 0 {name=MN22 l=0.5u w=16u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=3.64p ad=3.04p ps=23.64u pd=19.04u}
T {bit 2, 4 units: 4u/0.5u cascode, Vdsat ~0.1 V} 680 1240 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 660 1170 0 1 {name=l201 lab=cn}
C {devices/lab_pin.sym} 620 1200 0 0 {name=l202 lab=vbnc}
C {devices/lab_pin.sym} 660 1230 0 1 {name=l203 lab=an2}
C {devices/lab_pin.sym} 660 1200 0 1 {name=l204 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 1200 0 0 {name=MP12 l=1u w=32u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=6.68p ad=6.08p ps=42.68u pd=38.08u}
T {bit 2, 4 units: 8u/1u, 2x NMOS width} 1000 1240 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 980 1230 0 1 {name=l205 lab=ap2}
C {devices/lab_pin.sym} 940 1200 0 0 {name=l206 lab=gp2}
C {devices/lab_pin.sym} 980 1170 0 1 {name=l207 lab=vdd}
C {devices/lab_pin.sym} 980 1200 0 1 {name=l208 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 1200 0 0 {name=MP22 l=0.5u w=64u ng=32 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=12.76p ad=12.16p ps=80.76u pd=76.16u}
T {bit 2, 4 units: 16u/0.5u cascode} 1320 1240 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1300 1230 0 1 {name=l209 lab=cp}
C {devices/lab_pin.sym} 1260 1200 0 0 {name=l210 lab=vbpc}
C {devices/lab_pin.sym} 1300 1170 0 1 {name=l211 lab=ap2}
C {devices/lab_pin.sym} 1300 1200 0 1 {name=l212 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1200 0 0 {name=MNI3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
T {min inverter} 1640 1240 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1620 1170 0 1 {name=l213 lab=c3b}
C {devices/lab_pin.sym} 1580 1200 0 0 {name=l214 lab=c3}
C {devices/lab_pin.sym} 1620 1230 0 1 {name=l215 lab=vss}
C {devices/lab_pin.sym} 1620 1200 0 1 {name=l216 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1920 1200 0 0 {name=MPI3 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.272p ad=0.272p ps=2.28u pd=2.28u}
T {min inverter} 1960 1240 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1940 1230 0 1 {name=l217 lab=c3b}
C {devices/lab_pin.sym} 1900 1200 0 0 {name=l218 lab=c3}
C {devices/lab_pin.sym} 1940 1170 0 1 {name=l219 lab=vdd}
C {devices/lab_pin.sym} 1940 1200 0 1 {name=l220 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2240 1200 0 0 {name=MNTN3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
T {min TG, static} 2280 1240 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2260 1170 0 1 {name=l221 lab=gn3}
C {devices/lab_pin.sym} 2220 1200 0 0 {name=l222 lab=c3}
C {devices/lab_pin.sym} 2260 1230 0 1 {name=l223 lab=ibias}
C {devices/lab_pin.sym} 2260 1200 0 1 {name=l224 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1400 0 0 {name=MPTN3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
T {min TG, static} 40 1440 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 1430 0 1 {name=l225 lab=gn3}
C {devices/lab_pin.sym} -20 1400 0 0 {name=l226 lab=c3b}
C {devices/lab_pin.sym} 20 1370 0 1 {name=l227 lab=ibias}
C {devices/lab_pin.sym} 20 1400 0 1 {name=l228 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 1400 0 0 {name=MNOF3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
T {min, bit off} 360 1440 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 340 1370 0 1 {name=l229 lab=gn3}
C {devices/lab_pin.sym} 300 1400 0 0 {name=l230 lab=c3b}
C {devices/lab_pin.sym} 340 1430 0 1 {name=l231 lab=vss}
C {devices/lab_pin.sym} 340 1400 0 1 {name=l232 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 1400 0 0 {name=MNTP3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
T {min TG, static} 680 1440 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 660 1370 0 1 {name=l233 lab=gp3}
C {devices/lab_pin.sym} 620 1400 0 0 {name=l234 lab=c3}
C {devices/lab_pin.sym} 660 1430 0 1 {name=l235 lab=vbp}
C {devices/lab_pin.sym} 660 1400 0 1 {name=l236 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 1400 0 0 {name=MPTP3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
T {min TG, static} 1000 1440 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 980 1430 0 1 {name=l237 lab=gp3}
C {devices/lab_pin.sym} 940 1400 0 0 {name=l238 lab=c3b}
C {devices/lab_pin.sym} 980 1370 0 1 {name=l239 lab=vbp}
C {devices/lab_pin.sym} 980 1400 0 1 {name=l240 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 1400 0 0 {name=MPOF3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
T {min, bit off} 1320 1440 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1300 1430 0 1 {name=l241 lab=gp3}
C {devices/lab_pin.sym} 1260 1400 0 0 {name=l242 lab=c3}
C {devices/lab_pin.sym} 1300 1370 0 1 {name=l243 lab=vdd}
C {devices/lab_pin.sym} 1300 1400 0 1 {name=l244 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1400 0 0 {name=MN13 l=1u w=32u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=6.68p ad=6.08p ps=42.68u pd=38.08u}
T {bit 3, 8 units: 4u/1u, Vov ~0.1 V, matching} 1640 1440 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1620 1370 0 1 {name=l245 lab=an3}
C {devices/lab_pin.sym} 1580 1400 0 0 {name=l246 lab=gn3}
C {devices/lab_pin.sym} 1620 1430 0 1 {name=l247 lab=vss}
C {devices/lab_pin.sym} 1620 1400 0 1 {name=l248 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1920 1400 0 0 {name=MN23 l=0.5u w=32u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=6.68p ad=6.08p ps=42.68u pd=38.08u}
T {bit 3, 8 units: 4u/0.5u cascode, Vdsat ~0.1 V} 1960 1440 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1940 1370 0 1 {name=l249 lab=cn}
C {devices/lab_pin.sym} 1900 1400 0 0 {name=l250 lab=vbnc}
C {devices/lab_pin.sym} 1940 1430 0 1 {name=l251 lab=an3}
C {devices/lab_pin.sym} 1940 1400 0 1 {name=l252 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2240 1400 0 0 {name=MP13 l=1u w=64u ng=32 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=12.76p ad=12.16p ps=80.76u pd=76.16u}
T {bit 3, 8 units: 8u/1u, 2x NMOS width} 2280 1440 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2260 1430 0 1 {name=l253 lab=ap3}
C {devices/lab_pin.sym} 2220 1400 0 0 {name=l254 lab=gp3}
C {devices/lab_pin.sym} 2260 1370 0 1 {name=l255 lab=vdd}
C {devices/lab_pin.sym} 2260 1400 0 1 {name=l256 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1600 0 0 {name=MP23 l=0.5u w=128u ng=64 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=24.92p ad=24.32p ps=156.9u pd=152.3u}
T {bit 3, 8 units: 16u/0.5u cascode} 40 1640 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 1630 0 1 {name=l257 lab=cp}
C {devices/lab_pin.sym} -20 1600 0 0 {name=l258 lab=vbpc}
C {devices/lab_pin.sym} 20 1570 0 1 {name=l259 lab=ap3}
C {devices/lab_pin.sym} 20 1600 0 1 {name=l260 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 1600 0 0 {name=MPSO l=0.13u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=3.4p ad=1.9p ps=21.36u pd=10.76u}
T {10u: 0.1 V at 210 uA (ss, code 15, vref+0.2 V) against 0.14 V at 6u: headroom for the up cascode} 360 1640 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 340 1630 0 1 {name=l261 lab=osp}
C {devices/lab_pin.sym} 300 1600 0 0 {name=l262 lab=upb}
C {devices/lab_pin.sym} 340 1570 0 1 {name=l263 lab=cp}
C {devices/lab_pin.sym} 340 1600 0 1 {name=l264 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 1600 0 0 {name=MPSD l=0.13u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=3.4p ad=1.9p ps=21.36u pd=10.76u}
T {dummy, matches out switch} 680 1640 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 660 1630 0 1 {name=l265 lab=dum}
C {devices/lab_pin.sym} 620 1600 0 0 {name=l266 lab=up}
C {devices/lab_pin.sym} 660 1570 0 1 {name=l267 lab=cp}
C {devices/lab_pin.sym} 660 1600 0 1 {name=l268 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 1600 0 0 {name=MNSO l=0.13u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.04p ad=1.14p ps=13.36u pd=6.76u}
T {6u: the down side has headroom; kept, so the detector's dn load is unchanged} 1000 1640 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 980 1570 0 1 {name=l269 lab=osn}
C {devices/lab_pin.sym} 940 1600 0 0 {name=l270 lab=dn}
C {devices/lab_pin.sym} 980 1630 0 1 {name=l271 lab=cn}
C {devices/lab_pin.sym} 980 1600 0 1 {name=l272 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 1600 0 0 {name=MNSD l=0.13u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.04p ad=1.14p ps=13.36u pd=6.76u}
T {dummy, matches out switch} 1320 1640 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1300 1570 0 1 {name=l273 lab=dum}
C {devices/lab_pin.sym} 1260 1600 0 0 {name=l274 lab=dnb}
C {devices/lab_pin.sym} 1300 1630 0 1 {name=l275 lab=cn}
C {devices/lab_pin.sym} 1300 1600 0 1 {name=l276 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1600 0 0 {name=MN1tn l=1u w=16u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=3.64p ad=3.04p ps=23.64u pd=19.04u}
T {NMOS OTA tail: 4 units, so dum follows out while a direction is steered away} 1640 1640 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1620 1570 0 1 {name=l277 lab=antn}
C {devices/lab_pin.sym} 1580 1600 0 0 {name=l278 lab=ibias}
C {devices/lab_pin.sym} 1620 1630 0 1 {name=l279 lab=vss}
C {devices/lab_pin.sym} 1620 1600 0 1 {name=l280 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1920 1600 0 0 {name=MN2tn l=0.5u w=16u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=3.64p ad=3.04p ps=23.64u pd=19.04u}
T {NMOS OTA tail: 4 units, 4u/0.5u cascode each} 1960 1640 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1940 1570 0 1 {name=l281 lab=tn}
C {devices/lab_pin.sym} 1900 1600 0 0 {name=l282 lab=vbnc}
C {devices/lab_pin.sym} 1940 1630 0 1 {name=l283 lab=antn}
C {devices/lab_pin.sym} 1940 1600 0 1 {name=l284 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2240 1600 0 0 {name=MNBA l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
T {2u/0.5u pair, 0.45..0.85 V in} 2280 1640 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2260 1570 0 1 {name=l285 lab=bn1}
C {devices/lab_pin.sym} 2220 1600 0 0 {name=l286 lab=out}
C {devices/lab_pin.sym} 2260 1630 0 1 {name=l287 lab=tn}
C {devices/lab_pin.sym} 2260 1600 0 1 {name=l288 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1800 0 0 {name=MNBB l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
T {2u/0.5u pair, unity gain} 40 1840 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 1770 0 1 {name=l289 lab=dum}
C {devices/lab_pin.sym} -20 1800 0 0 {name=l290 lab=dum}
C {devices/lab_pin.sym} 20 1830 0 1 {name=l291 lab=tn}
C {devices/lab_pin.sym} 20 1800 0 1 {name=l292 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 1800 0 0 {name=MPBA l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
T {mirror load} 360 1840 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 340 1830 0 1 {name=l293 lab=bn1}
C {devices/lab_pin.sym} 300 1800 0 0 {name=l294 lab=bn1}
C {devices/lab_pin.sym} 340 1770 0 1 {name=l295 lab=vdd}
C {devices/lab_pin.sym} 340 1800 0 1 {name=l296 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 1800 0 0 {name=MPBB l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
T {mirror load} 680 1840 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 660 1830 0 1 {name=l297 lab=dum}
C {devices/lab_pin.sym} 620 1800 0 0 {name=l298 lab=bn1}
C {devices/lab_pin.sym} 660 1770 0 1 {name=l299 lab=vdd}
C {devices/lab_pin.sym} 660 1800 0 1 {name=l300 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 1800 0 0 {name=MP1tp l=1u w=32u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=6.68p ad=6.08p ps=42.68u pd=38.08u}
T {PMOS OTA tail: 4 units, as the NMOS tail} 1000 1840 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 980 1830 0 1 {name=l301 lab=aptp}
C {devices/lab_pin.sym} 940 1800 0 0 {name=l302 lab=vbp}
C {devices/lab_pin.sym} 980 1770 0 1 {name=l303 lab=vdd}
C {devices/lab_pin.sym} 980 1800 0 1 {name=l304 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 1800 0 0 {name=MP2tp l=0.5u w=64u ng=32 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=12.76p ad=12.16p ps=80.76u pd=76.16u}
T {PMOS OTA tail: 4 units, 16u/0.5u cascode each} 1320 1840 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1300 1830 0 1 {name=l305 lab=tp}
C {devices/lab_pin.sym} 1260 1800 0 0 {name=l306 lab=vbpc}
C {devices/lab_pin.sym} 1300 1770 0 1 {name=l307 lab=aptp}
C {devices/lab_pin.sym} 1300 1800 0 1 {name=l308 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 1800 0 0 {name=MPCA l=0.5u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=0.76p ps=9.36u pd=4.76u}
T {4u/0.5u pair, 0.3..0.65 V in} 1640 1840 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1620 1830 0 1 {name=l309 lab=bp1}
C {devices/lab_pin.sym} 1580 1800 0 0 {name=l310 lab=out}
C {devices/lab_pin.sym} 1620 1770 0 1 {name=l311 lab=tp}
C {devices/lab_pin.sym} 1620 1800 0 1 {name=l312 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1920 1800 0 0 {name=MPCB l=0.5u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=0.76p ps=9.36u pd=4.76u}
T {4u/0.5u pair, unity gain} 1960 1840 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1940 1830 0 1 {name=l313 lab=dum}
C {devices/lab_pin.sym} 1900 1800 0 0 {name=l314 lab=dum}
C {devices/lab_pin.sym} 1940 1770 0 1 {name=l315 lab=tp}
C {devices/lab_pin.sym} 1940 1800 0 1 {name=l316 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2240 1800 0 0 {name=MNCA l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
T {mirror load} 2280 1840 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2260 1770 0 1 {name=l317 lab=bp1}
C {devices/lab_pin.sym} 2220 1800 0 0 {name=l318 lab=bp1}
C {devices/lab_pin.sym} 2260 1830 0 1 {name=l319 lab=vss}
C {devices/lab_pin.sym} 2260 1800 0 1 {name=l320 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2000 0 0 {name=MNCB l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
T {mirror load} 40 2040 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 1970 0 1 {name=l321 lab=dum}
C {devices/lab_pin.sym} -20 2000 0 0 {name=l322 lab=bp1}
C {devices/lab_pin.sym} 20 2030 0 1 {name=l323 lab=vss}
C {devices/lab_pin.sym} 20 2000 0 1 {name=l324 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 320 2000 0 0 {name=CD model=cap_cmim w=28e-6 l=28e-6 m=1 spiceprefix=X}
T {dummy hold, 1.2 pF: a 0.5 ns event at code 15 moves dum by 0.1 V at most, the 4-unit followers restore it} 360 2040 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 320 1970 0 0 {name=l325 lab=dum}
C {devices/lab_pin.sym} 320 2030 0 0 {name=l326 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 640 2000 0 0 {name=CWcn model=cparasitic C=5f spiceprefix=X}
T {wire 5f} 680 2040 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 640 1970 0 0 {name=l327 lab=cn}
C {devices/lab_pin.sym} 640 2030 0 0 {name=l328 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 960 2000 0 0 {name=CWcp model=cparasitic C=5f spiceprefix=X}
T {wire 5f} 1000 2040 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 960 1970 0 0 {name=l329 lab=cp}
C {devices/lab_pin.sym} 960 2030 0 0 {name=l330 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1280 2000 0 0 {name=CWout model=cparasitic C=10f spiceprefix=X}
T {wire 10f} 1320 2040 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1280 1970 0 0 {name=l331 lab=out}
C {devices/lab_pin.sym} 1280 2030 0 0 {name=l332 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1600 2000 0 0 {name=CWibias model=cparasitic C=5f spiceprefix=X}
T {wire 5f} 1640 2040 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1600 1970 0 0 {name=l333 lab=ibias}
C {devices/lab_pin.sym} 1600 2030 0 0 {name=l334 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1920 2000 0 0 {name=CWvbp model=cparasitic C=5f spiceprefix=X}
T {wire 5f} 1960 2040 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1920 1970 0 0 {name=l335 lab=vbp}
C {devices/lab_pin.sym} 1920 2030 0 0 {name=l336 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2240 2000 0 0 {name=CWvbnc model=cparasitic C=3f spiceprefix=X}
T {wire 3f} 2280 2040 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2240 1970 0 0 {name=l337 lab=vbnc}
C {devices/lab_pin.sym} 2240 2030 0 0 {name=l338 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 0 2200 0 0 {name=CWvbpc model=cparasitic C=3f spiceprefix=X}
T {wire 3f} 40 2240 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 0 2170 0 0 {name=l339 lab=vbpc}
C {devices/lab_pin.sym} 0 2230 0 0 {name=l340 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 2200 0 0 {name=MPHO l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=0.76p ps=9.36u pd=4.76u}
T {en low: osp held at dum, so no charge is parked for the enable; 4u carries the code-15 current} 360 2240 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 340 2170 0 1 {name=l341 lab=osp}
C {devices/lab_pin.sym} 300 2200 0 0 {name=l342 lab=en}
C {devices/lab_pin.sym} 340 2230 0 1 {name=l343 lab=dum}
C {devices/lab_pin.sym} 340 2200 0 1 {name=l344 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 2200 0 0 {name=MNHO l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=0.76p ps=9.36u pd=4.76u}
T {en low: osn held at dum, as osp} 680 2240 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 660 2170 0 1 {name=l345 lab=osn}
C {devices/lab_pin.sym} 620 2200 0 0 {name=l346 lab=enb}
C {devices/lab_pin.sym} 660 2230 0 1 {name=l347 lab=dum}
C {devices/lab_pin.sym} 660 2200 0 1 {name=l348 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2400 0 0 {name=MNENp l=0.13u w=12u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=3.18p ad=2.28p ps=20.12u pd=13.52u}
T {NMOS half of the up enable gate: carries the up current when vp is low} 40 2440 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 2370 0 1 {name=l349 lab=out}
C {devices/lab_pin.sym} -20 2400 0 0 {name=l350 lab=en}
C {devices/lab_pin.sym} 20 2430 0 1 {name=l351 lab=osp}
C {devices/lab_pin.sym} 20 2400 0 1 {name=l352 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 2400 0 0 {name=MPENn l=0.13u w=24u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=5.46p ad=4.56p ps=33.64u pd=27.04u}
T {PMOS half of the down enable gate: carries the down current when vp is high} 360 2440 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 340 2430 0 1 {name=l353 lab=out}
C {devices/lab_pin.sym} 300 2400 0 0 {name=l354 lab=enb}
C {devices/lab_pin.sym} 340 2370 0 1 {name=l355 lab=osn}
C {devices/lab_pin.sym} 340 2400 0 1 {name=l356 lab=vdd}
