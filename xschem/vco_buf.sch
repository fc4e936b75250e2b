v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -360 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -400 -320 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -400 -280 0 0 {name=p3 lab=inp}
C {devices/ipin.sym} -400 -240 0 0 {name=p4 lab=inn}
C {devices/opin.sym} -400 -200 0 0 {name=p5 lab=clk_out}
C {devices/opin.sym} -400 -160 0 0 {name=p6 lab=clk_div}
T {Differential to CMOS clock buffer} -400 -460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -300 600 0 0 {name=MP0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} -280 630 0 1 {name=l1 lab=vb}
C {devices/lab_pin.sym} -280 570 0 1 {name=l2 lab=vdd}
C {devices/lab_pin.sym} -320 600 0 0 {name=l3 lab=vb}
C {devices/lab_pin.sym} -280 600 0 1 {name=l4 lab=vdd}
T {replica, half slicer} -220 590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 720 0 0 {name=MN0 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.17p ad=0.17p ps=1.68u pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} -280 690 0 1 {name=l5 lab=vb}
C {devices/lab_pin.sym} -280 750 0 1 {name=l6 lab=vss}
C {devices/lab_pin.sym} -320 720 0 0 {name=l7 lab=vb}
C {devices/lab_pin.sym} -280 720 0 1 {name=l8 lab=vss}
T {replica, half slicer} -220 710 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -150 660 0 0 {name=C0 model=cap_cmim w=8e-6 l=8e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} -150 630 0 0 {name=l9 lab=vb}
C {devices/lab_pin.sym} -150 690 0 0 {name=l10 lab=vss}
T {96 fF bias decoupling} -120 650 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 200 -500 0 0 {name=C1 model=cap_cmim w=8e-6 l=8e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 200 -530 0 0 {name=l11 lab=gp1}
C {devices/lab_pin.sym} 200 -470 0 0 {name=l12 lab=inp}
T {96 fF, bottom plate on inp} 230 -510 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 200 -700 0 0 {name=R1 w=0.5e-6 l=58e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 200 -730 0 0 {name=l13 lab=vb}
C {devices/lab_pin.sym} 200 -670 0 0 {name=l14 lab=gp1}
T {30 k bias, corner below 0.2 GHz} 230 -710 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -300 0 0 {name=MPA1 l=0.13u w=2u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.68p ad=0.38p ps=5.36u pd=2.76u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 420 -270 0 1 {name=l15 lab=ap1}
C {devices/lab_pin.sym} 420 -330 0 1 {name=l16 lab=vdd}
C {devices/lab_pin.sym} 380 -300 0 0 {name=l17 lab=gp1}
C {devices/lab_pin.sym} 420 -300 0 1 {name=l18 lab=vdd}
T {slicer, trips at vb} 480 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -180 0 0 {name=MNA1 l=0.13u w=1u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.34p ad=0.19p ps=3.36u pd=1.76u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 420 -210 0 1 {name=l19 lab=ap1}
C {devices/lab_pin.sym} 420 -150 0 1 {name=l20 lab=vss}
C {devices/lab_pin.sym} 380 -180 0 0 {name=l21 lab=gp1}
C {devices/lab_pin.sym} 420 -180 0 1 {name=l22 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 600 -500 0 0 {name=C2 model=cap_cmim w=5e-6 l=5e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 600 -530 0 0 {name=l23 lab=gp2}
C {devices/lab_pin.sym} 600 -470 0 0 {name=l24 lab=ap1}
T {38 fF, >5x next gate} 630 -510 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 600 -700 0 0 {name=R2 w=0.5e-6 l=58e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 600 -730 0 0 {name=l25 lab=vb}
C {devices/lab_pin.sym} 600 -670 0 0 {name=l26 lab=gp2}
T {30 k bias, corner below 0.2 GHz} 630 -710 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -300 0 0 {name=MPA2 l=0.13u w=2u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.68p ad=0.38p ps=5.36u pd=2.76u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 820 -270 0 1 {name=l27 lab=ap2}
C {devices/lab_pin.sym} 820 -330 0 1 {name=l28 lab=vdd}
C {devices/lab_pin.sym} 780 -300 0 0 {name=l29 lab=gp2}
C {devices/lab_pin.sym} 820 -300 0 1 {name=l30 lab=vdd}
T {gain stage, recentred} 880 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -180 0 0 {name=MNA2 l=0.13u w=1u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.34p ad=0.19p ps=3.36u pd=1.76u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 820 -210 0 1 {name=l31 lab=ap2}
C {devices/lab_pin.sym} 820 -150 0 1 {name=l32 lab=vss}
C {devices/lab_pin.sym} 780 -180 0 0 {name=l33 lab=gp2}
C {devices/lab_pin.sym} 820 -180 0 1 {name=l34 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1000 -500 0 0 {name=C3 model=cap_cmim w=5e-6 l=5e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1000 -530 0 0 {name=l35 lab=gp3}
C {devices/lab_pin.sym} 1000 -470 0 0 {name=l36 lab=ap2}
T {38 fF, >5x next gate} 1030 -510 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1000 -700 0 0 {name=R3 w=0.5e-6 l=58e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1000 -730 0 0 {name=l37 lab=vb}
C {devices/lab_pin.sym} 1000 -670 0 0 {name=l38 lab=gp3}
T {30 k bias, corner below 0.2 GHz} 1030 -710 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -300 0 0 {name=MPA3 l=0.13u w=2u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.68p ad=0.38p ps=5.36u pd=2.76u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 1220 -270 0 1 {name=l39 lab=ap3}
C {devices/lab_pin.sym} 1220 -330 0 1 {name=l40 lab=vdd}
C {devices/lab_pin.sym} 1180 -300 0 0 {name=l41 lab=gp3}
C {devices/lab_pin.sym} 1220 -300 0 1 {name=l42 lab=vdd}
T {gain stage, recentred} 1280 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -180 0 0 {name=MNA3 l=0.13u w=1u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.34p ad=0.19p ps=3.36u pd=1.76u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 1220 -210 0 1 {name=l43 lab=ap3}
C {devices/lab_pin.sym} 1220 -150 0 1 {name=l44 lab=vss}
C {devices/lab_pin.sym} 1180 -180 0 0 {name=l45 lab=gp3}
C {devices/lab_pin.sym} 1220 -180 0 1 {name=l46 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1400 -500 0 0 {name=C4 model=cap_cmim w=5e-6 l=5e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1400 -530 0 0 {name=l47 lab=gp4}
C {devices/lab_pin.sym} 1400 -470 0 0 {name=l48 lab=ap3}
T {38 fF, >5x next gate} 1430 -510 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1400 -700 0 0 {name=R4 w=0.5e-6 l=58e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1400 -730 0 0 {name=l49 lab=vb}
C {devices/lab_pin.sym} 1400 -670 0 0 {name=l50 lab=gp4}
T {30 k bias, corner below 0.2 GHz} 1430 -710 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 -300 0 0 {name=MPA4 l=0.13u w=2u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.68p ad=0.38p ps=5.36u pd=2.76u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 1620 -270 0 1 {name=l51 lab=ap4}
C {devices/lab_pin.sym} 1620 -330 0 1 {name=l52 lab=vdd}
C {devices/lab_pin.sym} 1580 -300 0 0 {name=l53 lab=gp4}
C {devices/lab_pin.sym} 1620 -300 0 1 {name=l54 lab=vdd}
T {gain stage, recentred} 1680 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 -180 0 0 {name=MNA4 l=0.13u w=1u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.34p ad=0.19p ps=3.36u pd=1.76u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 1620 -210 0 1 {name=l55 lab=ap4}
C {devices/lab_pin.sym} 1620 -150 0 1 {name=l56 lab=vss}
C {devices/lab_pin.sym} 1580 -180 0 0 {name=l57 lab=gp4}
C {devices/lab_pin.sym} 1620 -180 0 1 {name=l58 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 -300 0 0 {name=MPA5 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=1.36p ad=1.36p ps=8.68u pd=8.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 2020 -270 0 1 {name=l59 lab=ap5}
C {devices/lab_pin.sym} 2020 -330 0 1 {name=l60 lab=vdd}
C {devices/lab_pin.sym} 1980 -300 0 0 {name=l61 lab=ap4}
C {devices/lab_pin.sym} 2020 -300 0 1 {name=l62 lab=vdd}
T {fanout 2} 2080 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 -180 0 0 {name=MNA5 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.68p ad=0.68p ps=4.68u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 2020 -210 0 1 {name=l63 lab=ap5}
C {devices/lab_pin.sym} 2020 -150 0 1 {name=l64 lab=vss}
C {devices/lab_pin.sym} 1980 -180 0 0 {name=l65 lab=ap4}
C {devices/lab_pin.sym} 2020 -180 0 1 {name=l66 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 -300 0 0 {name=MPA6 l=0.13u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X
as=3.4p ad=1.9p ps=21.36u pd=10.76u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 2420 -270 0 1 {name=l67 lab=clk_out}
C {devices/lab_pin.sym} 2420 -330 0 1 {name=l68 lab=vdd}
C {devices/lab_pin.sym} 2380 -300 0 0 {name=l69 lab=ap5}
C {devices/lab_pin.sym} 2420 -300 0 1 {name=l70 lab=vdd}
T {drives 8 flop clocks and 50 fF} 2480 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 -180 0 0 {name=MNA6 l=0.13u w=5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X
as=1.7p ad=0.95p ps=11.36u pd=5.76u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 2420 -210 0 1 {name=l71 lab=clk_out}
C {devices/lab_pin.sym} 2420 -150 0 1 {name=l72 lab=vss}
C {devices/lab_pin.sym} 2380 -180 0 0 {name=l73 lab=ap5}
C {devices/lab_pin.sym} 2420 -180 0 1 {name=l74 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 200 500 0 0 {name=C5 model=cap_cmim w=8e-6 l=8e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 200 470 0 0 {name=l75 lab=gn1}
C {devices/lab_pin.sym} 200 530 0 0 {name=l76 lab=inn}
T {96 fF, bottom plate on inn} 230 490 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 200 300 0 0 {name=R5 w=0.5e-6 l=58e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 200 270 0 0 {name=l77 lab=vb}
C {devices/lab_pin.sym} 200 330 0 0 {name=l78 lab=gn1}
T {30 k bias, corner below 0.2 GHz} 230 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 700 0 0 {name=MPB1 l=0.13u w=2u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.68p ad=0.38p ps=5.36u pd=2.76u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 420 730 0 1 {name=l79 lab=an1}
C {devices/lab_pin.sym} 420 670 0 1 {name=l80 lab=vdd}
C {devices/lab_pin.sym} 380 700 0 0 {name=l81 lab=gn1}
C {devices/lab_pin.sym} 420 700 0 1 {name=l82 lab=vdd}
T {slicer, trips at vb} 480 690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 820 0 0 {name=MNB1 l=0.13u w=1u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.34p ad=0.19p ps=3.36u pd=1.76u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 420 790 0 1 {name=l83 lab=an1}
C {devices/lab_pin.sym} 420 850 0 1 {name=l84 lab=vss}
C {devices/lab_pin.sym} 380 820 0 0 {name=l85 lab=gn1}
C {devices/lab_pin.sym} 420 820 0 1 {name=l86 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 600 500 0 0 {name=C6 model=cap_cmim w=5e-6 l=5e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 600 470 0 0 {name=l87 lab=gn2}
C {devices/lab_pin.sym} 600 530 0 0 {name=l88 lab=an1}
T {38 fF, >5x next gate} 630 490 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 600 300 0 0 {name=R6 w=0.5e-6 l=58e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 600 270 0 0 {name=l89 lab=vb}
C {devices/lab_pin.sym} 600 330 0 0 {name=l90 lab=gn2}
T {30 k bias, corner below 0.2 GHz} 630 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 700 0 0 {name=MPB2 l=0.13u w=2u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.68p ad=0.38p ps=5.36u pd=2.76u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 820 730 0 1 {name=l91 lab=an2}
C {devices/lab_pin.sym} 820 670 0 1 {name=l92 lab=vdd}
C {devices/lab_pin.sym} 780 700 0 0 {name=l93 lab=gn2}
C {devices/lab_pin.sym} 820 700 0 1 {name=l94 lab=vdd}
T {gain stage, recentred} 880 690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 820 0 0 {name=MNB2 l=0.13u w=1u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.34p ad=0.19p ps=3.36u pd=1.76u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 820 790 0 1 {name=l95 lab=an2}
C {devices/lab_pin.sym} 820 850 0 1 {name=l96 lab=vss}
C {devices/lab_pin.sym} 780 820 0 0 {name=l97 lab=gn2}
C {devices/lab_pin.sym} 820 820 0 1 {name=l98 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1000 500 0 0 {name=C7 model=cap_cmim w=5e-6 l=5e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1000 470 0 0 {name=l99 lab=gn3}
C {devices/lab_pin.sym} 1000 530 0 0 {name=l100 lab=an2}
T {38 fF, >5x next gate} 1030 490 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1000 300 0 0 {name=R7 w=0.5e-6 l=58e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1000 270 0 0 {name=l101 lab=vb}
C {devices/lab_pin.sym} 1000 330 0 0 {name=l102 lab=gn3}
T {30 k bias, corner below 0.2 GHz} 1030 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 700 0 0 {name=MPB3 l=0.13u w=2u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.68p ad=0.38p ps=5.36u pd=2.76u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 1220 730 0 1 {name=l103 lab=an3}
C {devices/lab_pin.sym} 1220 670 0 1 {name=l104 lab=vdd}
C {devices/lab_pin.sym} 1180 700 0 0 {name=l105 lab=gn3}
C {devices/lab_pin.sym} 1220 700 0 1 {name=l106 lab=vdd}
T {gain stage, recentred} 1280 690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 820 0 0 {name=MNB3 l=0.13u w=1u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.34p ad=0.19p ps=3.36u pd=1.76u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 1220 790 0 1 {name=l107 lab=an3}
C {devices/lab_pin.sym} 1220 850 0 1 {name=l108 lab=vss}
C {devices/lab_pin.sym} 1180 820 0 0 {name=l109 lab=gn3}
C {devices/lab_pin.sym} 1220 820 0 1 {name=l110 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1400 500 0 0 {name=C8 model=cap_cmim w=5e-6 l=5e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1400 470 0 0 {name=l111 lab=gn4}
C {devices/lab_pin.sym} 1400 530 0 0 {name=l112 lab=an3}
T {38 fF, >5x next gate} 1430 490 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1400 300 0 0 {name=R8 w=0.5e-6 l=58e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1400 270 0 0 {name=l113 lab=vb}
C {devices/lab_pin.sym} 1400 330 0 0 {name=l114 lab=gn4}
T {30 k bias, corner below 0.2 GHz} 1430 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 700 0 0 {name=MPB4 l=0.13u w=2u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.68p ad=0.38p ps=5.36u pd=2.76u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 1620 730 0 1 {name=l115 lab=an4}
C {devices/lab_pin.sym} 1620 670 0 1 {name=l116 lab=vdd}
C {devices/lab_pin.sym} 1580 700 0 0 {name=l117 lab=gn4}
C {devices/lab_pin.sym} 1620 700 0 1 {name=l118 lab=vdd}
T {gain stage, recentred} 1680 690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 820 0 0 {name=MNB4 l=0.13u w=1u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.34p ad=0.19p ps=3.36u pd=1.76u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 1620 790 0 1 {name=l119 lab=an4}
C {devices/lab_pin.sym} 1620 850 0 1 {name=l120 lab=vss}
C {devices/lab_pin.sym} 1580 820 0 0 {name=l121 lab=gn4}
C {devices/lab_pin.sym} 1620 820 0 1 {name=l122 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 700 0 0 {name=MPB5 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.68p ad=0.68p ps=4.68u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 2020 730 0 1 {name=l123 lab=clk_div}
C {devices/lab_pin.sym} 2020 670 0 1 {name=l124 lab=vdd}
C {devices/lab_pin.sym} 1980 700 0 0 {name=l125 lab=an4}
C {devices/lab_pin.sym} 2020 700 0 1 {name=l126 lab=vdd}
T {drives divider clk} 2080 690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 820 0 0 {name=MNB5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 2020 790 0 1 {name=l127 lab=clk_div}
C {devices/lab_pin.sym} 2020 850 0 1 {name=l128 lab=vss}
C {devices/lab_pin.sym} 1980 820 0 0 {name=l129 lab=an4}
C {devices/lab_pin.sym} 2020 820 0 1 {name=l130 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 300 1100 0 0 {name=C100 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 300 1070 0 0 {name=l131 lab=inp}
C {devices/lab_pin.sym} 300 1130 0 0 {name=l132 lab=vss}
T {plate and entry} 330 1090 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 450 1100 0 0 {name=C101 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 450 1070 0 0 {name=l133 lab=inn}
C {devices/lab_pin.sym} 450 1130 0 0 {name=l134 lab=vss}
T {plate and entry} 480 1090 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 600 1100 0 0 {name=C102 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 600 1070 0 0 {name=l135 lab=vb}
C {devices/lab_pin.sym} 600 1130 0 0 {name=l136 lab=vss}
T {bias net} 630 1090 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 750 1100 0 0 {name=C103 model=cparasitic C=1f spiceprefix=X}
C {devices/lab_pin.sym} 750 1070 0 0 {name=l137 lab=gp1}
C {devices/lab_pin.sym} 750 1130 0 0 {name=l138 lab=vss}
T {gate node} 780 1090 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 900 1100 0 0 {name=C104 model=cparasitic C=1f spiceprefix=X}
C {devices/lab_pin.sym} 900 1070 0 0 {name=l139 lab=ap1}
C {devices/lab_pin.sym} 900 1130 0 0 {name=l140 lab=vss}
T {local} 930 1090 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1050 1100 0 0 {name=C105 model=cparasitic C=1f spiceprefix=X}
C {devices/lab_pin.sym} 1050 1070 0 0 {name=l141 lab=gp2}
C {devices/lab_pin.sym} 1050 1130 0 0 {name=l142 lab=vss}
T {gate node} 1080 1090 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1200 1100 0 0 {name=C106 model=cparasitic C=1f spiceprefix=X}
C {devices/lab_pin.sym} 1200 1070 0 0 {name=l143 lab=ap2}
C {devices/lab_pin.sym} 1200 1130 0 0 {name=l144 lab=vss}
T {local} 1230 1090 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1350 1100 0 0 {name=C107 model=cparasitic C=1f spiceprefix=X}
C {devices/lab_pin.sym} 1350 1070 0 0 {name=l145 lab=gp3}
C {devices/lab_pin.sym} 1350 1130 0 0 {name=l146 lab=vss}
T {gate node} 1380 1090 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1500 1100 0 0 {name=C108 model=cparasitic C=1f spiceprefix=X}
C {devices/lab_pin.sym} 1500 1070 0 0 {name=l147 lab=ap3}
C {devices/lab_pin.sym} 1500 1130 0 0 {name=l148 lab=vss}
T {local} 1530 1090 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1650 1100 0 0 {name=C109 model=cparasitic C=1f spiceprefix=X}
C {devices/lab_pin.sym} 1650 1070 0 0 {name=l149 lab=gp4}
C {devices/lab_pin.sym} 1650 1130 0 0 {name=l150 lab=vss}
T {gate node} 1680 1090 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1800 1100 0 0 {name=C110 model=cparasitic C=1f spiceprefix=X}
C {devices/lab_pin.sym} 1800 1070 0 0 {name=l151 lab=ap4}
C {devices/lab_pin.sym} 1800 1130 0 0 {name=l152 lab=vss}
T {local} 1830 1090 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1950 1100 0 0 {name=C111 model=cparasitic C=1f spiceprefix=X}
C {devices/lab_pin.sym} 1950 1070 0 0 {name=l153 lab=ap5}
C {devices/lab_pin.sym} 1950 1130 0 0 {name=l154 lab=vss}
T {local} 1980 1090 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 300 1300 0 0 {name=C112 model=cparasitic C=1f spiceprefix=X}
C {devices/lab_pin.sym} 300 1270 0 0 {name=l155 lab=gn1}
C {devices/lab_pin.sym} 300 1330 0 0 {name=l156 lab=vss}
T {gate node} 330 1290 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 450 1300 0 0 {name=C113 model=cparasitic C=1f spiceprefix=X}
C {devices/lab_pin.sym} 450 1270 0 0 {name=l157 lab=an1}
C {devices/lab_pin.sym} 450 1330 0 0 {name=l158 lab=vss}
T {local} 480 1290 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 600 1300 0 0 {name=C114 model=cparasitic C=1f spiceprefix=X}
C {devices/lab_pin.sym} 600 1270 0 0 {name=l159 lab=gn2}
C {devices/lab_pin.sym} 600 1330 0 0 {name=l160 lab=vss}
T {gate node} 630 1290 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 750 1300 0 0 {name=C115 model=cparasitic C=1f spiceprefix=X}
C {devices/lab_pin.sym} 750 1270 0 0 {name=l161 lab=an2}
C {devices/lab_pin.sym} 750 1330 0 0 {name=l162 lab=vss}
T {local} 780 1290 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 900 1300 0 0 {name=C116 model=cparasitic C=1f spiceprefix=X}
C {devices/lab_pin.sym} 900 1270 0 0 {name=l163 lab=gn3}
C {devices/lab_pin.sym} 900 1330 0 0 {name=l164 lab=vss}
T {gate node} 930 1290 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1050 1300 0 0 {name=C117 model=cparasitic C=1f spiceprefix=X}
C {devices/lab_pin.sym} 1050 1270 0 0 {name=l165 lab=an3}
C {devices/lab_pin.sym} 1050 1330 0 0 {name=l166 lab=vss}
T {local} 1080 1290 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1200 1300 0 0 {name=C118 model=cparasitic C=1f spiceprefix=X}
C {devices/lab_pin.sym} 1200 1270 0 0 {name=l167 lab=gn4}
C {devices/lab_pin.sym} 1200 1330 0 0 {name=l168 lab=vss}
T {gate node} 1230 1290 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1350 1300 0 0 {name=C119 model=cparasitic C=1f spiceprefix=X}
C {devices/lab_pin.sym} 1350 1270 0 0 {name=l169 lab=an4}
C {devices/lab_pin.sym} 1350 1330 0 0 {name=l170 lab=vss}
T {local} 1380 1290 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1500 1300 0 0 {name=C120 model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 1500 1270 0 0 {name=l171 lab=clk_out}
C {devices/lab_pin.sym} 1500 1330 0 0 {name=l172 lab=vss}
T {driver output stub} 1530 1290 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1650 1300 0 0 {name=C121 model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 1650 1270 0 0 {name=l173 lab=clk_div}
C {devices/lab_pin.sym} 1650 1330 0 0 {name=l174 lab=vss}
T {route to divider} 1680 1290 0 0 0.2 0.2 {}
