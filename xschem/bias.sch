v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bias: reference currents, vref buffer, ladder taps} -400 -480 0 0 0.5 0.5 {}
C {devices/iopin.sym} -400 -400 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -400 -360 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -400 -320 0 0 {name=p3 lab=en}
C {devices/opin.sym} -400 -280 0 0 {name=p4 lab=ibias_vco}
C {devices/opin.sym} -400 -240 0 0 {name=p5 lab=ibias_cpi}
C {devices/opin.sym} -400 -200 0 0 {name=p6 lab=ibias_cpp}
C {devices/opin.sym} -400 -160 0 0 {name=p7 lab=vref}
C {devices/opin.sym} -400 -120 0 0 {name=p8 lab=vmid}
C {devices/opin.sym} -400 -80 0 0 {name=p9 lab=vlo}
C {devices/opin.sym} -400 -40 0 0 {name=p10 lab=vhi}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MNe l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.17p ad=0.17p ps=1.68u pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=enb}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=en}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 lab=vss}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
T {enable inverter} 40 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 0 0 0 {name=MPe l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 340 30 0 1 {name=l5 lab=enb}
C {devices/lab_pin.sym} 300 0 0 0 {name=l6 lab=en}
C {devices/lab_pin.sym} 340 -30 0 1 {name=l7 lab=vdd}
C {devices/lab_pin.sym} 340 0 0 1 {name=l8 lab=vdd}
T {enable inverter} 360 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 0 0 0 {name=MP1 l=1u w=4u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X
as=1.06p ad=0.76p ps=8.12u pd=5.52u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 660 30 0 1 {name=l9 lab=nb}
C {devices/lab_pin.sym} 620 0 0 0 {name=l10 lab=pg}
C {devices/lab_pin.sym} 660 -30 0 1 {name=l11 lab=vdd}
C {devices/lab_pin.sym} 660 0 0 1 {name=l12 lab=vdd}
T {core: 4 units, 5 uA} 680 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 0 0 0 {name=MP2 l=1u w=4u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X
as=1.06p ad=0.76p ps=8.12u pd=5.52u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 980 30 0 1 {name=l13 lab=pg}
C {devices/lab_pin.sym} 940 0 0 0 {name=l14 lab=pg}
C {devices/lab_pin.sym} 980 -30 0 1 {name=l15 lab=vdd}
C {devices/lab_pin.sym} 980 0 0 1 {name=l16 lab=vdd}
T {core diode: 4 units} 1000 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 0 0 0 {name=MN1 l=1u w=4u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X
as=1.06p ad=0.76p ps=8.12u pd=5.52u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 1300 -30 0 1 {name=l17 lab=nb}
C {devices/lab_pin.sym} 1260 0 0 0 {name=l18 lab=nb}
C {devices/lab_pin.sym} 1300 30 0 1 {name=l19 lab=vss}
C {devices/lab_pin.sym} 1300 0 0 1 {name=l20 lab=vss}
T {core: 4 units} 1320 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 0 0 0 {name=MN2 l=1u w=32u ng=32 m=1 model=sg13_lv_nmos spiceprefix=X
as=6.38p ad=6.08p ps=46.76u pd=44.16u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 1620 -30 0 1 {name=l21 lab=pg}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l22 lab=nb}
C {devices/lab_pin.sym} 1620 30 0 1 {name=l23 lab=ns}
C {devices/lab_pin.sym} 1620 0 0 1 {name=l24 lab=vss}
T {core: K = 8} 1640 40 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 240 0 0 {name=RS w=1u l=70u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 210 0 0 {name=l25 lab=ns}
C {devices/lab_pin.sym} 0 270 0 0 {name=l26 lab=vss}
T {sets gm: 18 kohm} 40 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 240 0 0 {name=MPsu l=10u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.17p ad=0.17p ps=1.68u pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 340 270 0 1 {name=l27 lab=su}
C {devices/lab_pin.sym} 300 240 0 0 {name=l28 lab=vss}
C {devices/lab_pin.sym} 340 210 0 1 {name=l29 lab=vdd}
C {devices/lab_pin.sym} 340 240 0 1 {name=l30 lab=vdd}
T {start-up pull-up, weak} 360 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 240 0 0 {name=MNsu l=1u w=4u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X
as=1.06p ad=0.76p ps=8.12u pd=5.52u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 660 210 0 1 {name=l31 lab=su}
C {devices/lab_pin.sym} 620 240 0 0 {name=l32 lab=nb}
C {devices/lab_pin.sym} 660 270 0 1 {name=l33 lab=vss}
C {devices/lab_pin.sym} 660 240 0 1 {name=l34 lab=vss}
T {start-up sense} 680 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 240 0 0 {name=MNst l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 980 210 0 1 {name=l35 lab=pg}
C {devices/lab_pin.sym} 940 240 0 0 {name=l36 lab=su}
C {devices/lab_pin.sym} 980 270 0 1 {name=l37 lab=sx}
C {devices/lab_pin.sym} 980 240 0 1 {name=l38 lab=vss}
T {start-up kick} 1000 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 240 0 0 {name=MNse l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 1300 210 0 1 {name=l39 lab=sx}
C {devices/lab_pin.sym} 1260 240 0 0 {name=l40 lab=en}
C {devices/lab_pin.sym} 1300 270 0 1 {name=l41 lab=vss}
C {devices/lab_pin.sym} 1300 240 0 1 {name=l42 lab=vss}
T {start-up enable} 1320 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 240 0 0 {name=MPd1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 1620 270 0 1 {name=l43 lab=pg}
C {devices/lab_pin.sym} 1580 240 0 0 {name=l44 lab=en}
C {devices/lab_pin.sym} 1620 210 0 1 {name=l45 lab=vdd}
C {devices/lab_pin.sym} 1620 240 0 1 {name=l46 lab=vdd}
T {off: PMOS gates high} 1640 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 480 0 0 {name=MNd1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 20 450 0 1 {name=l47 lab=nb}
C {devices/lab_pin.sym} -20 480 0 0 {name=l48 lab=enb}
C {devices/lab_pin.sym} 20 510 0 1 {name=l49 lab=vss}
C {devices/lab_pin.sym} 20 480 0 1 {name=l50 lab=vss}
T {off: NMOS gates low} 40 520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 480 0 0 {name=MNd2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 340 450 0 1 {name=l51 lab=ngf}
C {devices/lab_pin.sym} 300 480 0 0 {name=l52 lab=enb}
C {devices/lab_pin.sym} 340 510 0 1 {name=l53 lab=vss}
C {devices/lab_pin.sym} 340 480 0 1 {name=l54 lab=vss}
T {off: follower gate low} 360 520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 480 0 0 {name=MNcb l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 660 450 0 1 {name=l55 lab=vpc}
C {devices/lab_pin.sym} 620 480 0 0 {name=l56 lab=nb}
C {devices/lab_pin.sym} 660 510 0 1 {name=l57 lab=vss}
C {devices/lab_pin.sym} 660 480 0 1 {name=l58 lab=vss}
T {1 unit, 1.25 uA} 680 520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 480 0 0 {name=MPcb l=2u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.17p ad=0.17p ps=1.68u pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 980 510 0 1 {name=l59 lab=vpc}
C {devices/lab_pin.sym} 940 480 0 0 {name=l60 lab=vpc}
C {devices/lab_pin.sym} 980 450 0 1 {name=l61 lab=vdd}
C {devices/lab_pin.sym} 980 480 0 1 {name=l62 lab=vdd}
T {cascode gate: W/L 1/4} 1000 520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 480 0 0 {name=MPv l=1u w=80u ng=80 m=1 model=sg13_lv_pmos spiceprefix=X
as=15.5p ad=15.2p ps=113u pd=110.4u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 1300 510 0 1 {name=l63 lab=xv}
C {devices/lab_pin.sym} 1260 480 0 0 {name=l64 lab=pg}
C {devices/lab_pin.sym} 1300 450 0 1 {name=l65 lab=vdd}
C {devices/lab_pin.sym} 1300 480 0 1 {name=l66 lab=vdd}
T {80 units, 100 uA} 1320 520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 480 0 0 {name=MPvc l=0.3u w=40u ng=20 m=1 model=sg13_lv_pmos spiceprefix=X
as=8.2p ad=7.6p ps=52.2u pd=47.6u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 1620 510 0 1 {name=l67 lab=ibias_vco}
C {devices/lab_pin.sym} 1580 480 0 0 {name=l68 lab=vpc}
C {devices/lab_pin.sym} 1620 450 0 1 {name=l69 lab=xv}
C {devices/lab_pin.sym} 1620 480 0 1 {name=l70 lab=vdd}
T {cascode} 1640 520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 720 0 0 {name=MPp l=1u w=10u ng=10 m=1 model=sg13_lv_pmos spiceprefix=X
as=2.2p ad=1.9p ps=16.4u pd=13.8u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 20 750 0 1 {name=l71 lab=xp}
C {devices/lab_pin.sym} -20 720 0 0 {name=l72 lab=pg2}
C {devices/lab_pin.sym} 20 690 0 1 {name=l73 lab=vdd}
C {devices/lab_pin.sym} 20 720 0 1 {name=l74 lab=vdd}
T {10 units of MPr, 12.5 uA} 40 760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 720 0 0 {name=MPpc l=0.3u w=10u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X
as=2.2p ad=2.2p ps=14.2u pd=14.2u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 340 750 0 1 {name=l75 lab=ibias_cpp}
C {devices/lab_pin.sym} 300 720 0 0 {name=l76 lab=vpc}
C {devices/lab_pin.sym} 340 690 0 1 {name=l77 lab=xp}
C {devices/lab_pin.sym} 340 720 0 1 {name=l78 lab=vdd}
T {cascode} 360 760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 720 0 0 {name=MPi l=1u w=3u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.72p ad=0.72p ps=5.44u pd=5.44u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 660 750 0 1 {name=l79 lab=xi}
C {devices/lab_pin.sym} 620 720 0 0 {name=l80 lab=pg2}
C {devices/lab_pin.sym} 660 690 0 1 {name=l81 lab=vdd}
C {devices/lab_pin.sym} 660 720 0 1 {name=l82 lab=vdd}
T {3 units of MPr, 3.75 uA} 680 760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 720 0 0 {name=MPic l=0.3u w=3u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.72p ad=0.72p ps=5.44u pd=5.44u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 980 750 0 1 {name=l83 lab=ibias_cpi}
C {devices/lab_pin.sym} 940 720 0 0 {name=l84 lab=vpc}
C {devices/lab_pin.sym} 980 690 0 1 {name=l85 lab=xi}
C {devices/lab_pin.sym} 980 720 0 1 {name=l86 lab=vdd}
T {cascode} 1000 760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 720 0 0 {name=MNt l=1u w=8u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X
as=1.82p ad=1.52p ps=13.64u pd=11.04u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 1300 690 0 1 {name=l87 lab=tl}
C {devices/lab_pin.sym} 1260 720 0 0 {name=l88 lab=nb}
C {devices/lab_pin.sym} 1300 750 0 1 {name=l89 lab=vss}
C {devices/lab_pin.sym} 1300 720 0 1 {name=l90 lab=vss}
T {OTA tail 10 uA} 1320 760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 720 0 0 {name=MNa l=2u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X
as=2.12p ad=1.52p ps=14.12u pd=9.52u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 1620 690 0 1 {name=l91 lab=oa}
C {devices/lab_pin.sym} 1580 720 0 0 {name=l92 lab=vmid}
C {devices/lab_pin.sym} 1620 750 0 1 {name=l93 lab=tl}
C {devices/lab_pin.sym} 1620 720 0 1 {name=l94 lab=vss}
T {OTA + input} 1640 760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 960 0 0 {name=MNb l=2u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X
as=2.12p ad=1.52p ps=14.12u pd=9.52u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 20 930 0 1 {name=l95 lab=ngf}
C {devices/lab_pin.sym} -20 960 0 0 {name=l96 lab=vref}
C {devices/lab_pin.sym} 20 990 0 1 {name=l97 lab=tl}
C {devices/lab_pin.sym} 20 960 0 1 {name=l98 lab=vss}
T {OTA - input} 40 1000 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 960 0 0 {name=MPa l=1u w=2u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.68p ad=0.38p ps=5.36u pd=2.76u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 340 990 0 1 {name=l99 lab=oa}
C {devices/lab_pin.sym} 300 960 0 0 {name=l100 lab=oa}
C {devices/lab_pin.sym} 340 930 0 1 {name=l101 lab=vdd}
C {devices/lab_pin.sym} 340 960 0 1 {name=l102 lab=vdd}
T {OTA load} 360 1000 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 960 0 0 {name=MPb l=1u w=2.5u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.85p ad=0.475p ps=6.36u pd=3.26u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 660 990 0 1 {name=l103 lab=ngf}
C {devices/lab_pin.sym} 620 960 0 0 {name=l104 lab=oa}
C {devices/lab_pin.sym} 660 930 0 1 {name=l105 lab=vdd}
C {devices/lab_pin.sym} 660 960 0 1 {name=l106 lab=vdd}
T {OTA load, 5:4 for offset} 680 1000 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 960 960 0 0 {name=CC model=cap_cmim w=7.5u l=7.5u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 960 930 0 0 {name=l107 lab=ngf}
C {devices/lab_pin.sym} 960 990 0 0 {name=l108 lab=vss}
T {sets loop UGB, margin at 2 pF} 1000 1000 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 960 0 0 {name=MNf l=0.5u w=120u ng=24 m=1 model=sg13_lv_nmos spiceprefix=X
as=24.3p ad=22.8p ps=139.72u pd=129.12u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 1300 930 0 1 {name=l109 lab=vdd}
C {devices/lab_pin.sym} 1260 960 0 0 {name=l110 lab=ngf}
C {devices/lab_pin.sym} 1300 990 0 1 {name=l111 lab=vref}
C {devices/lab_pin.sym} 1300 960 0 1 {name=l112 lab=vss}
T {follower: 1/gm ~ 250 ohm} 1320 1000 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 960 0 0 {name=MNk l=1u w=120u ng=120 m=1 model=sg13_lv_nmos spiceprefix=X
as=23.1p ad=22.8p ps=168.2u pd=165.6u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 1620 930 0 1 {name=l113 lab=vref}
C {devices/lab_pin.sym} 1580 960 0 0 {name=l114 lab=nb}
C {devices/lab_pin.sym} 1620 990 0 1 {name=l115 lab=vss}
C {devices/lab_pin.sym} 1620 960 0 1 {name=l116 lab=vss}
T {follower sink: 120 units, 150 uA} 1640 1000 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 1200 0 0 {name=RL1 w=1u l=4.4u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 1170 0 0 {name=l117 lab=vdd}
C {devices/lab_pin.sym} 0 1230 0 0 {name=l118 lab=l1}
T {ladder unit 1.2 kohm} 40 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 320 1200 0 0 {name=RL2 w=1u l=4.4u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 320 1170 0 0 {name=l119 lab=l1}
C {devices/lab_pin.sym} 320 1230 0 0 {name=l120 lab=l2}
T {ladder unit 1.2 kohm} 360 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 640 1200 0 0 {name=RL3 w=1u l=4.4u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 640 1170 0 0 {name=l121 lab=l2}
C {devices/lab_pin.sym} 640 1230 0 0 {name=l122 lab=vhi}
T {ladder unit 1.2 kohm} 680 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 960 1200 0 0 {name=RL4 w=1u l=4.4u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 960 1170 0 0 {name=l123 lab=vhi}
C {devices/lab_pin.sym} 960 1230 0 0 {name=l124 lab=l3}
T {ladder unit 1.2 kohm} 1000 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1280 1200 0 0 {name=RL5 w=1u l=4.4u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1280 1170 0 0 {name=l125 lab=l3}
C {devices/lab_pin.sym} 1280 1230 0 0 {name=l126 lab=vmid}
T {ladder unit 1.2 kohm} 1320 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1600 1200 0 0 {name=RL6 w=1u l=4.4u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1600 1170 0 0 {name=l127 lab=vmid}
C {devices/lab_pin.sym} 1600 1230 0 0 {name=l128 lab=l4}
T {ladder unit 1.2 kohm} 1640 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 1440 0 0 {name=RL7 w=1u l=4.4u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 1410 0 0 {name=l129 lab=l4}
C {devices/lab_pin.sym} 0 1470 0 0 {name=l130 lab=vlo}
T {ladder unit 1.2 kohm} 40 1480 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 320 1440 0 0 {name=RL8 w=1u l=4.4u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 320 1410 0 0 {name=l131 lab=vlo}
C {devices/lab_pin.sym} 320 1470 0 0 {name=l132 lab=l5}
T {ladder unit 1.2 kohm} 360 1480 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 640 1440 0 0 {name=RL9 w=1u l=4.4u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 640 1410 0 0 {name=l133 lab=l5}
C {devices/lab_pin.sym} 640 1470 0 0 {name=l134 lab=l6}
T {ladder unit 1.2 kohm} 680 1480 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 960 1440 0 0 {name=RL10 w=1u l=4.4u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 960 1410 0 0 {name=l135 lab=l6}
C {devices/lab_pin.sym} 960 1470 0 0 {name=l136 lab=vss}
T {ladder unit 1.2 kohm} 1000 1480 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1280 1440 0 0 {name=Cw1 model=cparasitic C=20f spiceprefix=X}
C {devices/lab_pin.sym} 1280 1410 0 0 {name=l137 lab=pg}
C {devices/lab_pin.sym} 1280 1470 0 0 {name=l138 lab=vss}
T {PMOS gates, across mirrors} 1320 1480 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1600 1440 0 0 {name=Cw2 model=cparasitic C=20f spiceprefix=X}
C {devices/lab_pin.sym} 1600 1410 0 0 {name=l139 lab=nb}
C {devices/lab_pin.sym} 1600 1470 0 0 {name=l140 lab=vss}
T {NMOS gates, across block} 1640 1480 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 1680 0 0 {name=Cw3 model=cparasitic C=10f spiceprefix=X}
C {devices/lab_pin.sym} 0 1650 0 0 {name=l141 lab=vpc}
C {devices/lab_pin.sym} 0 1710 0 0 {name=l142 lab=vss}
T {cascode gates} 40 1720 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 320 1680 0 0 {name=Cw4 model=cparasitic C=3f spiceprefix=X}
C {devices/lab_pin.sym} 320 1650 0 0 {name=l143 lab=ngf}
C {devices/lab_pin.sym} 320 1710 0 0 {name=l144 lab=vss}
T {follower gate} 360 1720 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 640 1680 0 0 {name=Cw5 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 640 1650 0 0 {name=l145 lab=oa}
C {devices/lab_pin.sym} 640 1710 0 0 {name=l146 lab=vss}
T {local} 680 1720 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 960 1680 0 0 {name=Cw6 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 960 1650 0 0 {name=l147 lab=tl}
C {devices/lab_pin.sym} 960 1710 0 0 {name=l148 lab=vss}
T {local} 1000 1720 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1280 1680 0 0 {name=Cw7 model=cparasitic C=20f spiceprefix=X}
C {devices/lab_pin.sym} 1280 1650 0 0 {name=l149 lab=vref}
C {devices/lab_pin.sym} 1280 1710 0 0 {name=l150 lab=vss}
T {to filter} 1320 1720 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1600 1680 0 0 {name=Cw8 model=cparasitic C=10f spiceprefix=X}
C {devices/lab_pin.sym} 1600 1650 0 0 {name=l151 lab=ibias_vco}
C {devices/lab_pin.sym} 1600 1710 0 0 {name=l152 lab=vss}
T {to oscillator} 1640 1720 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 1920 0 0 {name=Cw9 model=cparasitic C=10f spiceprefix=X}
C {devices/lab_pin.sym} 0 1890 0 0 {name=l153 lab=ibias_cpi}
C {devices/lab_pin.sym} 0 1950 0 0 {name=l154 lab=vss}
T {to pump} 40 1960 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 320 1920 0 0 {name=Cw10 model=cparasitic C=10f spiceprefix=X}
C {devices/lab_pin.sym} 320 1890 0 0 {name=l155 lab=ibias_cpp}
C {devices/lab_pin.sym} 320 1950 0 0 {name=l156 lab=vss}
T {to pump} 360 1960 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 640 1920 0 0 {name=Cw11 model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 640 1890 0 0 {name=l157 lab=vmid}
C {devices/lab_pin.sym} 640 1950 0 0 {name=l158 lab=vss}
T {ladder tap} 680 1960 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 960 1920 0 0 {name=Cw12 model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 960 1890 0 0 {name=l159 lab=vlo}
C {devices/lab_pin.sym} 960 1950 0 0 {name=l160 lab=vss}
T {ladder tap} 1000 1960 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1280 1920 0 0 {name=Cw13 model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 1280 1890 0 0 {name=l161 lab=vhi}
C {devices/lab_pin.sym} 1280 1950 0 0 {name=l162 lab=vss}
T {ladder tap} 1320 1960 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1600 1920 0 0 {name=Cw14 model=cparasitic C=1f spiceprefix=X}
C {devices/lab_pin.sym} 1600 1890 0 0 {name=l163 lab=su}
C {devices/lab_pin.sym} 1600 1950 0 0 {name=l164 lab=vss}
T {local} 1640 1960 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 2160 0 0 {name=Cw15 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 0 2130 0 0 {name=l165 lab=ns}
C {devices/lab_pin.sym} 0 2190 0 0 {name=l166 lab=vss}
T {local} 40 2200 0 0 0.2 0.2 {}
T {pump reference: I = vmid / RSP, so the pumps' current times R_P (rppd as RSP) follows vdd alone} 0 2300 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2400 0 0 {name=MNtr l=1u w=8u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X
as=1.82p ad=1.52p ps=13.64u pd=11.04u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 20 2370 0 1 {name=l167 lab=tr}
C {devices/lab_pin.sym} -20 2400 0 0 {name=l168 lab=nb}
C {devices/lab_pin.sym} 20 2430 0 1 {name=l169 lab=vss}
C {devices/lab_pin.sym} 20 2400 0 1 {name=l170 lab=vss}
T {OTA tail, as MNt: 10 uA} 40 2440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 2400 0 0 {name=MNar l=2u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X
as=2.12p ad=1.52p ps=14.12u pd=9.52u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 340 2370 0 1 {name=l171 lab=oar}
C {devices/lab_pin.sym} 300 2400 0 0 {name=l172 lab=r}
C {devices/lab_pin.sym} 340 2430 0 1 {name=l173 lab=tr}
C {devices/lab_pin.sym} 340 2400 0 1 {name=l174 lab=vss}
T {OTA input from r (diode side)} 360 2440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 2400 0 0 {name=MNbr l=2u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X
as=2.12p ad=1.52p ps=14.12u pd=9.52u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 660 2370 0 1 {name=l175 lab=pg2}
C {devices/lab_pin.sym} 620 2400 0 0 {name=l176 lab=vmid}
C {devices/lab_pin.sym} 660 2430 0 1 {name=l177 lab=tr}
C {devices/lab_pin.sym} 660 2400 0 1 {name=l178 lab=vss}
T {OTA input from vmid: pg2 rises as r does} 680 2440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 2400 0 0 {name=MPar l=1u w=2u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.68p ad=0.38p ps=5.36u pd=2.76u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 980 2370 0 1 {name=l179 lab=vdd}
C {devices/lab_pin.sym} 940 2400 0 0 {name=l180 lab=oar}
C {devices/lab_pin.sym} 980 2430 0 1 {name=l181 lab=oar}
C {devices/lab_pin.sym} 980 2400 0 1 {name=l182 lab=vdd}
T {OTA load} 1000 2440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 2400 0 0 {name=MPbr l=1u w=2u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.68p ad=0.38p ps=5.36u pd=2.76u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 1300 2370 0 1 {name=l183 lab=vdd}
C {devices/lab_pin.sym} 1260 2400 0 0 {name=l184 lab=oar}
C {devices/lab_pin.sym} 1300 2430 0 1 {name=l185 lab=pg2}
C {devices/lab_pin.sym} 1300 2400 0 1 {name=l186 lab=vdd}
T {OTA load, output pg2} 1320 2440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 2400 0 0 {name=MPr l=1u w=10u ng=10 m=1 model=sg13_lv_pmos spiceprefix=X
as=2.2p ad=1.9p ps=16.4u pd=13.8u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 1620 2370 0 1 {name=l187 lab=vdd}
C {devices/lab_pin.sym} 1580 2400 0 0 {name=l188 lab=pg2}
C {devices/lab_pin.sym} 1620 2430 0 1 {name=l189 lab=xr}
C {devices/lab_pin.sym} 1620 2400 0 1 {name=l190 lab=vdd}
T {10 units, 12.5 uA: as MPp} 1640 2440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2640 0 0 {name=MPrc l=0.3u w=10u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X
as=2.2p ad=2.2p ps=14.2u pd=14.2u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 20 2610 0 1 {name=l191 lab=xr}
C {devices/lab_pin.sym} -20 2640 0 0 {name=l192 lab=vpc}
C {devices/lab_pin.sym} 20 2670 0 1 {name=l193 lab=r}
C {devices/lab_pin.sym} 20 2640 0 1 {name=l194 lab=vdd}
T {cascode, as MPpc: xr tracks xp} 40 2680 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 320 2640 0 0 {name=RSP w=1u l=187u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 320 2610 0 0 {name=l195 lab=r}
C {devices/lab_pin.sym} 320 2670 0 0 {name=l196 lab=vss}
T {48.6 kohm: vmid / RSP = 12.5 uA at tt} 360 2680 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 640 2640 0 0 {name=CCr model=cap_cmim w=40u l=40u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 640 2610 0 0 {name=l197 lab=vdd}
C {devices/lab_pin.sym} 640 2670 0 0 {name=l198 lab=pg2}
T {pg2 to vdd: loop UGB 15-29 MHz, PM 64-74 deg} 680 2680 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 2640 0 0 {name=MPd2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 980 2610 0 1 {name=l199 lab=vdd}
C {devices/lab_pin.sym} 940 2640 0 0 {name=l200 lab=en}
C {devices/lab_pin.sym} 980 2670 0 1 {name=l201 lab=pg2}
C {devices/lab_pin.sym} 980 2640 0 1 {name=l202 lab=vdd}
T {off: pg2 high} 1000 2680 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1280 2640 0 0 {name=Cw16 model=cparasitic C=20f spiceprefix=X}
C {devices/lab_pin.sym} 1280 2610 0 0 {name=l203 lab=pg2}
C {devices/lab_pin.sym} 1280 2670 0 0 {name=l204 lab=vss}
T {pump mirror gates} 1320 2680 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1600 2640 0 0 {name=Cw17 model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 1600 2610 0 0 {name=l205 lab=r}
C {devices/lab_pin.sym} 1600 2670 0 0 {name=l206 lab=vss}
T {local} 1640 2680 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 2880 0 0 {name=Cw18 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 0 2850 0 0 {name=l207 lab=oar}
C {devices/lab_pin.sym} 0 2910 0 0 {name=l208 lab=vss}
T {local} 40 2920 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 320 2880 0 0 {name=Cw19 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 320 2850 0 0 {name=l209 lab=tr}
C {devices/lab_pin.sym} 320 2910 0 0 {name=l210 lab=vss}
T {local} 360 2920 0 0 0.2 0.2 {}
