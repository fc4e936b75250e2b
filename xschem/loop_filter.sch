v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {loop_filter: C_I, R_P || C_P, preset and self-test switches} -400 -480 0 0 0.5 0.5 {}
C {devices/iopin.sym} -400 -400 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -400 -360 0 0 {name=p2 lab=vss}
C {devices/iopin.sym} -400 -320 0 0 {name=p3 lab=vi}
C {devices/iopin.sym} -400 -280 0 0 {name=p4 lab=vp}
C {devices/ipin.sym} -400 -240 0 0 {name=p5 lab=vref}
C {devices/ipin.sym} -400 -200 0 0 {name=p6 lab=vmid}
C {devices/ipin.sym} -400 -160 0 0 {name=p7 lab=vlo}
C {devices/ipin.sym} -400 -120 0 0 {name=p8 lab=vhi}
C {devices/ipin.sym} -400 -80 0 0 {name=p9 lab=preset}
C {devices/ipin.sym} -400 -40 0 0 {name=p10 lab=force_lo}
C {devices/ipin.sym} -400 0 0 0 {name=p11 lab=force_hi}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=CI model=cap_cmim w=66.8u l=66.8u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 -30 0 0 {name=l1 lab=vi}
C {devices/lab_pin.sym} 0 30 0 0 {name=l2 lab=vss}
T {C_I 6.7 pF} 40 40 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 320 0 0 0 {name=RP w=1u l=81.4u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 320 -30 0 0 {name=l3 lab=vp}
C {devices/lab_pin.sym} 320 30 0 0 {name=l4 lab=vref}
T {R_P 21 kohm} 360 40 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 640 0 0 0 {name=CP model=cap_cmim w=17.2u l=17.2u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 640 -30 0 0 {name=l5 lab=vp}
C {devices/lab_pin.sym} 640 30 0 0 {name=l6 lab=vref}
T {C_P 0.45 pF} 680 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 0 0 0 {name=MNipr l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.17p ad=0.17p ps=1.68u pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 980 -30 0 1 {name=l7 lab=presetb}
C {devices/lab_pin.sym} 940 0 0 0 {name=l8 lab=preset}
C {devices/lab_pin.sym} 980 30 0 1 {name=l9 lab=vss}
C {devices/lab_pin.sym} 980 0 0 1 {name=l10 lab=vss}
T {gate inverter} 1000 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 0 0 0 {name=MPipr l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 1300 30 0 1 {name=l11 lab=presetb}
C {devices/lab_pin.sym} 1260 0 0 0 {name=l12 lab=preset}
C {devices/lab_pin.sym} 1300 -30 0 1 {name=l13 lab=vdd}
C {devices/lab_pin.sym} 1300 0 0 1 {name=l14 lab=vdd}
T {gate inverter} 1320 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 0 0 0 {name=MNilo l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.17p ad=0.17p ps=1.68u pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 1620 -30 0 1 {name=l15 lab=force_lob}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l16 lab=force_lo}
C {devices/lab_pin.sym} 1620 30 0 1 {name=l17 lab=vss}
C {devices/lab_pin.sym} 1620 0 0 1 {name=l18 lab=vss}
T {gate inverter} 1640 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 240 0 0 {name=MPilo l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 20 270 0 1 {name=l19 lab=force_lob}
C {devices/lab_pin.sym} -20 240 0 0 {name=l20 lab=force_lo}
C {devices/lab_pin.sym} 20 210 0 1 {name=l21 lab=vdd}
C {devices/lab_pin.sym} 20 240 0 1 {name=l22 lab=vdd}
T {gate inverter} 40 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 240 0 0 {name=MNihi l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.17p ad=0.17p ps=1.68u pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 340 210 0 1 {name=l23 lab=force_hib}
C {devices/lab_pin.sym} 300 240 0 0 {name=l24 lab=force_hi}
C {devices/lab_pin.sym} 340 270 0 1 {name=l25 lab=vss}
C {devices/lab_pin.sym} 340 240 0 1 {name=l26 lab=vss}
T {gate inverter} 360 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 240 0 0 {name=MPihi l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 660 270 0 1 {name=l27 lab=force_hib}
C {devices/lab_pin.sym} 620 240 0 0 {name=l28 lab=force_hi}
C {devices/lab_pin.sym} 660 210 0 1 {name=l29 lab=vdd}
C {devices/lab_pin.sym} 660 240 0 1 {name=l30 lab=vdd}
T {gate inverter} 680 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 240 0 0 {name=MNspr l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X
as=2.12p ad=1.52p ps=14.12u pd=9.52u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 980 210 0 1 {name=l31 lab=vi}
C {devices/lab_pin.sym} 940 240 0 0 {name=l32 lab=preset}
C {devices/lab_pin.sym} 980 270 0 1 {name=l33 lab=vmid}
C {devices/lab_pin.sym} 980 240 0 1 {name=l34 lab=vss}
T {vi switch, mid rail: both halves} 1000 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 240 0 0 {name=MPspr l=0.13u w=8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X
as=2.12p ad=1.52p ps=14.12u pd=9.52u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 1300 270 0 1 {name=l35 lab=vi}
C {devices/lab_pin.sym} 1260 240 0 0 {name=l36 lab=presetb}
C {devices/lab_pin.sym} 1300 210 0 1 {name=l37 lab=vmid}
C {devices/lab_pin.sym} 1300 240 0 1 {name=l38 lab=vdd}
T {vi switch, mid rail: both halves} 1320 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 240 0 0 {name=MNslo l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X
as=2.12p ad=1.52p ps=14.12u pd=9.52u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 1620 210 0 1 {name=l39 lab=vi}
C {devices/lab_pin.sym} 1580 240 0 0 {name=l40 lab=force_lo}
C {devices/lab_pin.sym} 1620 270 0 1 {name=l41 lab=vlo}
C {devices/lab_pin.sym} 1620 240 0 1 {name=l42 lab=vss}
T {vi switch, low tap: NMOS does it} 1640 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 480 0 0 {name=MPslo l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.68p ad=0.68p ps=4.68u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 20 510 0 1 {name=l43 lab=vi}
C {devices/lab_pin.sym} -20 480 0 0 {name=l44 lab=force_lob}
C {devices/lab_pin.sym} 20 450 0 1 {name=l45 lab=vlo}
C {devices/lab_pin.sym} 20 480 0 1 {name=l46 lab=vdd}
T {vi switch, low tap: NMOS does it} 40 520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 480 0 0 {name=MNshi l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.68p ad=0.68p ps=4.68u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 340 450 0 1 {name=l47 lab=vi}
C {devices/lab_pin.sym} 300 480 0 0 {name=l48 lab=force_hi}
C {devices/lab_pin.sym} 340 510 0 1 {name=l49 lab=vhi}
C {devices/lab_pin.sym} 340 480 0 1 {name=l50 lab=vss}
T {vi switch, high tap: PMOS does it} 360 520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 480 0 0 {name=MPshi l=0.13u w=8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X
as=2.12p ad=1.52p ps=14.12u pd=9.52u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 660 510 0 1 {name=l51 lab=vi}
C {devices/lab_pin.sym} 620 480 0 0 {name=l52 lab=force_hib}
C {devices/lab_pin.sym} 660 450 0 1 {name=l53 lab=vhi}
C {devices/lab_pin.sym} 660 480 0 1 {name=l54 lab=vdd}
T {vi switch, high tap: PMOS does it} 680 520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 480 0 0 {name=MNsp l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.68p ad=0.68p ps=4.68u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 980 450 0 1 {name=l55 lab=vref}
C {devices/lab_pin.sym} 940 480 0 0 {name=l56 lab=preset}
C {devices/lab_pin.sym} 980 510 0 1 {name=l57 lab=vp}
C {devices/lab_pin.sym} 980 480 0 1 {name=l58 lab=vss}
T {vp switch: shorts R_P} 1000 520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 480 0 0 {name=MPsp l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X
as=1.36p ad=0.76p ps=9.36u pd=4.76u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 1300 510 0 1 {name=l59 lab=vref}
C {devices/lab_pin.sym} 1260 480 0 0 {name=l60 lab=presetb}
C {devices/lab_pin.sym} 1300 450 0 1 {name=l61 lab=vp}
C {devices/lab_pin.sym} 1300 480 0 1 {name=l62 lab=vdd}
T {vp switch: shorts R_P} 1320 520 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1600 480 0 0 {name=Cw1 model=cparasitic C=20f spiceprefix=X}
C {devices/lab_pin.sym} 1600 450 0 0 {name=l63 lab=vi}
C {devices/lab_pin.sym} 1600 510 0 0 {name=l64 lab=vss}
T {vi: C_I and 3 switches} 1640 520 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 720 0 0 {name=Cw2 model=cparasitic C=10f spiceprefix=X}
C {devices/lab_pin.sym} 0 690 0 0 {name=l65 lab=vp}
C {devices/lab_pin.sym} 0 750 0 0 {name=l66 lab=vss}
T {vp: across filter} 40 760 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 320 720 0 0 {name=Cw3 model=cparasitic C=3f spiceprefix=X}
C {devices/lab_pin.sym} 320 690 0 0 {name=l67 lab=presetb}
C {devices/lab_pin.sym} 320 750 0 0 {name=l68 lab=vss}
T {3 gates} 360 760 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 640 720 0 0 {name=Cw4 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 640 690 0 0 {name=l69 lab=force_lob}
C {devices/lab_pin.sym} 640 750 0 0 {name=l70 lab=vss}
T {local} 680 760 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 960 720 0 0 {name=Cw5 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 960 690 0 0 {name=l71 lab=force_hib}
C {devices/lab_pin.sym} 960 750 0 0 {name=l72 lab=vss}
T {local} 1000 760 0 0 0.2 0.2 {}
