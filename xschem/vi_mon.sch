v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {vi_mon: vi below vlo, vi above vhi, with hysteresis} -400 -480 0 0 0.5 0.5 {}
C {devices/iopin.sym} -400 -400 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -400 -360 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -400 -320 0 0 {name=p3 lab=vi}
C {devices/ipin.sym} -400 -280 0 0 {name=p4 lab=vlo}
C {devices/ipin.sym} -400 -240 0 0 {name=p5 lab=vhi}
C {devices/ipin.sym} -400 -200 0 0 {name=p6 lab=en}
C {devices/opin.sym} -400 -160 0 0 {name=p7 lab=vi_low}
C {devices/opin.sym} -400 -120 0 0 {name=p8 lab=vi_high}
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
C {sg13g2_pr/sg13_lv_pmos.sym} 640 0 0 0 {name=MPs l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 660 30 0 1 {name=l9 lab=rt}
C {devices/lab_pin.sym} 620 0 0 0 {name=l10 lab=enb}
C {devices/lab_pin.sym} 660 -30 0 1 {name=l11 lab=vdd}
C {devices/lab_pin.sym} 660 0 0 1 {name=l12 lab=vdd}
T {reference switch: 7 mV at 3.5 uA} 680 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 0 0 0 {name=MNb l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.68p ad=0.68p ps=4.68u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 980 -30 0 1 {name=l13 lab=nb}
C {devices/lab_pin.sym} 940 0 0 0 {name=l14 lab=nb}
C {devices/lab_pin.sym} 980 30 0 1 {name=l15 lab=vss}
C {devices/lab_pin.sym} 980 0 0 1 {name=l16 lab=vss}
T {reference diode: long, matches the tails} 1000 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 0 0 0 {name=MNoff l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.17p ad=0.17p ps=1.68u pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 1300 -30 0 1 {name=l17 lab=nb}
C {devices/lab_pin.sym} 1260 0 0 0 {name=l18 lab=enb}
C {devices/lab_pin.sym} 1300 30 0 1 {name=l19 lab=vss}
C {devices/lab_pin.sym} 1300 0 0 1 {name=l20 lab=vss}
T {off: NMOS tail gates low} 1320 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 0 0 0 {name=MNpb l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 1620 -30 0 1 {name=l21 lab=pb}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l22 lab=nb}
C {devices/lab_pin.sym} 1620 30 0 1 {name=l23 lab=vss}
C {devices/lab_pin.sym} 1620 0 0 1 {name=l24 lab=vss}
T {half of nb: 1.75 uA into pb} 1640 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 240 0 0 {name=MPpb l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.68p ad=0.68p ps=4.68u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 20 270 0 1 {name=l25 lab=pb}
C {devices/lab_pin.sym} -20 240 0 0 {name=l26 lab=pb}
C {devices/lab_pin.sym} 20 210 0 1 {name=l27 lab=vdd}
C {devices/lab_pin.sym} 20 240 0 1 {name=l28 lab=vdd}
T {PMOS tail diode: long, matches MPtl} 40 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 240 0 0 {name=MPpoff l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.17p ad=0.17p ps=1.68u pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 340 270 0 1 {name=l29 lab=pb}
C {devices/lab_pin.sym} 300 240 0 0 {name=l30 lab=en}
C {devices/lab_pin.sym} 340 210 0 1 {name=l31 lab=vdd}
C {devices/lab_pin.sym} 340 240 0 1 {name=l32 lab=vdd}
T {off: PMOS tail gate high} 360 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 240 0 0 {name=MNth l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 660 210 0 1 {name=l33 lab=th}
C {devices/lab_pin.sym} 620 240 0 0 {name=l34 lab=nb}
C {devices/lab_pin.sym} 660 270 0 1 {name=l35 lab=vss}
C {devices/lab_pin.sym} 660 240 0 1 {name=l36 lab=vss}
T {tail: half of nb, 1.75 uA} 680 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 240 0 0 {name=MN1h l=1u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X
as=1.36p ad=0.76p ps=9.36u pd=4.76u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 980 210 0 1 {name=l37 lab=ah}
C {devices/lab_pin.sym} 940 240 0 0 {name=l38 lab=vi}
C {devices/lab_pin.sym} 980 270 0 1 {name=l39 lab=th}
C {devices/lab_pin.sym} 980 240 0 1 {name=l40 lab=vss}
T {pair on vi: weak inversion, 4 um2 for offset} 1000 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 240 0 0 {name=MN2h l=1u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X
as=1.36p ad=0.76p ps=9.36u pd=4.76u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 1300 210 0 1 {name=l41 lab=bh}
C {devices/lab_pin.sym} 1260 240 0 0 {name=l42 lab=vhi}
C {devices/lab_pin.sym} 1300 270 0 1 {name=l43 lab=th}
C {devices/lab_pin.sym} 1300 240 0 1 {name=l44 lab=vss}
T {pair on vhi: as MN1h} 1320 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 240 0 0 {name=MP3h l=1u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 1620 270 0 1 {name=l45 lab=ah}
C {devices/lab_pin.sym} 1580 240 0 0 {name=l46 lab=ah}
C {devices/lab_pin.sym} 1620 210 0 1 {name=l47 lab=vdd}
C {devices/lab_pin.sym} 1620 240 0 1 {name=l48 lab=vdd}
T {diode load: Vsg ~0.4 V leaves the pair 0.22 V at ss} 1640 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 480 0 0 {name=MP4h l=1u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 20 510 0 1 {name=l49 lab=bh}
C {devices/lab_pin.sym} -20 480 0 0 {name=l50 lab=bh}
C {devices/lab_pin.sym} 20 450 0 1 {name=l51 lab=vdd}
C {devices/lab_pin.sym} 20 480 0 1 {name=l52 lab=vdd}
T {diode load: as MP3h} 40 520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 480 0 0 {name=MP6h l=1u w=1.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.476p ad=0.476p ps=3.48u pd=3.48u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 340 510 0 1 {name=l53 lab=ah}
C {devices/lab_pin.sym} 300 480 0 0 {name=l54 lab=bh}
C {devices/lab_pin.sym} 340 450 0 1 {name=l55 lab=vdd}
C {devices/lab_pin.sym} 340 480 0 1 {name=l56 lab=vdd}
T {cross load 1.4u: hysteresis 6-8 mV, none under 1.25u} 360 520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 480 0 0 {name=MP7h l=1u w=1.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.476p ad=0.476p ps=3.48u pd=3.48u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 660 510 0 1 {name=l57 lab=bh}
C {devices/lab_pin.sym} 620 480 0 0 {name=l58 lab=ah}
C {devices/lab_pin.sym} 660 450 0 1 {name=l59 lab=vdd}
C {devices/lab_pin.sym} 660 480 0 1 {name=l60 lab=vdd}
T {cross load 1.4u: as MP6h} 680 520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 480 0 0 {name=MP8h l=1u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 980 510 0 1 {name=l61 lab=ch}
C {devices/lab_pin.sym} 940 480 0 0 {name=l62 lab=ah}
C {devices/lab_pin.sym} 980 450 0 1 {name=l63 lab=vdd}
C {devices/lab_pin.sym} 980 480 0 1 {name=l64 lab=vdd}
T {output stage: mirrors MP3h 1:1} 1000 520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 480 0 0 {name=MP9h l=1u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 1300 510 0 1 {name=l65 lab=oh}
C {devices/lab_pin.sym} 1260 480 0 0 {name=l66 lab=bh}
C {devices/lab_pin.sym} 1300 450 0 1 {name=l67 lab=vdd}
C {devices/lab_pin.sym} 1300 480 0 1 {name=l68 lab=vdd}
T {output stage: mirrors MP4h 1:1} 1320 520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 480 0 0 {name=MN10h l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 1620 450 0 1 {name=l69 lab=ch}
C {devices/lab_pin.sym} 1580 480 0 0 {name=l70 lab=ch}
C {devices/lab_pin.sym} 1620 510 0 1 {name=l71 lab=vss}
C {devices/lab_pin.sym} 1620 480 0 1 {name=l72 lab=vss}
T {output mirror diode} 1640 520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 720 0 0 {name=MN11h l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 20 690 0 1 {name=l73 lab=oh}
C {devices/lab_pin.sym} -20 720 0 0 {name=l74 lab=ch}
C {devices/lab_pin.sym} 20 750 0 1 {name=l75 lab=vss}
C {devices/lab_pin.sym} 20 720 0 1 {name=l76 lab=vss}
T {output mirror: oh swings rail to rail} 40 760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 720 0 0 {name=MPoh l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.17p ad=0.17p ps=1.68u pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 340 750 0 1 {name=l77 lab=oh}
C {devices/lab_pin.sym} 300 720 0 0 {name=l78 lab=en}
C {devices/lab_pin.sym} 340 690 0 1 {name=l79 lab=vdd}
C {devices/lab_pin.sym} 340 720 0 1 {name=l80 lab=vdd}
T {off: oh high, vi_high low} 360 760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 720 0 0 {name=MNih l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.17p ad=0.17p ps=1.68u pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 660 690 0 1 {name=l81 lab=vi_high}
C {devices/lab_pin.sym} 620 720 0 0 {name=l82 lab=oh}
C {devices/lab_pin.sym} 660 750 0 1 {name=l83 lab=vss}
C {devices/lab_pin.sym} 660 720 0 1 {name=l84 lab=vss}
T {output inverter: one D input and wire} 680 760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 720 0 0 {name=MPih l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 980 750 0 1 {name=l85 lab=vi_high}
C {devices/lab_pin.sym} 940 720 0 0 {name=l86 lab=oh}
C {devices/lab_pin.sym} 980 690 0 1 {name=l87 lab=vdd}
C {devices/lab_pin.sym} 980 720 0 1 {name=l88 lab=vdd}
T {output inverter: one D input and wire} 1000 760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 720 0 0 {name=MPtl l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.68p ad=0.68p ps=4.68u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 1300 750 0 1 {name=l89 lab=tl}
C {devices/lab_pin.sym} 1260 720 0 0 {name=l90 lab=pb}
C {devices/lab_pin.sym} 1300 690 0 1 {name=l91 lab=vdd}
C {devices/lab_pin.sym} 1300 720 0 1 {name=l92 lab=vdd}
T {tail: 1:1 of MPpb, 1.75 uA; 0.37 V left at ss} 1320 760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 720 0 0 {name=MP1l l=1u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X
as=1.36p ad=0.76p ps=9.36u pd=4.76u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 1620 750 0 1 {name=l93 lab=al}
C {devices/lab_pin.sym} 1580 720 0 0 {name=l94 lab=vi}
C {devices/lab_pin.sym} 1620 690 0 1 {name=l95 lab=tl}
C {devices/lab_pin.sym} 1620 720 0 1 {name=l96 lab=vdd}
T {pair on vi: weak inversion, 4 um2 for offset} 1640 760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 960 0 0 {name=MP2l l=1u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X
as=1.36p ad=0.76p ps=9.36u pd=4.76u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 20 990 0 1 {name=l97 lab=bl}
C {devices/lab_pin.sym} -20 960 0 0 {name=l98 lab=vlo}
C {devices/lab_pin.sym} 20 930 0 1 {name=l99 lab=tl}
C {devices/lab_pin.sym} 20 960 0 1 {name=l100 lab=vdd}
T {pair on vlo: as MP1l} 40 1000 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 960 0 0 {name=MN3l l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 340 930 0 1 {name=l101 lab=al}
C {devices/lab_pin.sym} 300 960 0 0 {name=l102 lab=al}
C {devices/lab_pin.sym} 340 990 0 1 {name=l103 lab=vss}
C {devices/lab_pin.sym} 340 960 0 1 {name=l104 lab=vss}
T {diode load: Vgs ~0.25 V leaves the pair 0.5 V} 360 1000 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 960 0 0 {name=MN4l l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 660 930 0 1 {name=l105 lab=bl}
C {devices/lab_pin.sym} 620 960 0 0 {name=l106 lab=bl}
C {devices/lab_pin.sym} 660 990 0 1 {name=l107 lab=vss}
C {devices/lab_pin.sym} 660 960 0 1 {name=l108 lab=vss}
T {diode load: as MN3l} 680 1000 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 960 0 0 {name=MN6l l=1u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.408p ad=0.408p ps=3.08u pd=3.08u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 980 930 0 1 {name=l109 lab=al}
C {devices/lab_pin.sym} 940 960 0 0 {name=l110 lab=bl}
C {devices/lab_pin.sym} 980 990 0 1 {name=l111 lab=vss}
C {devices/lab_pin.sym} 980 960 0 1 {name=l112 lab=vss}
T {cross load 1.2u: hysteresis 7-9 mV, none under 1.1u} 1000 1000 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 960 0 0 {name=MN7l l=1u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.408p ad=0.408p ps=3.08u pd=3.08u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 1300 930 0 1 {name=l113 lab=bl}
C {devices/lab_pin.sym} 1260 960 0 0 {name=l114 lab=al}
C {devices/lab_pin.sym} 1300 990 0 1 {name=l115 lab=vss}
C {devices/lab_pin.sym} 1300 960 0 1 {name=l116 lab=vss}
T {cross load 1.2u: as MN6l} 1320 1000 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 960 0 0 {name=MN8l l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 1620 930 0 1 {name=l117 lab=cl}
C {devices/lab_pin.sym} 1580 960 0 0 {name=l118 lab=al}
C {devices/lab_pin.sym} 1620 990 0 1 {name=l119 lab=vss}
C {devices/lab_pin.sym} 1620 960 0 1 {name=l120 lab=vss}
T {output stage: mirrors MN3l 1:1} 1640 1000 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1200 0 0 {name=MN9l l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 20 1170 0 1 {name=l121 lab=ol}
C {devices/lab_pin.sym} -20 1200 0 0 {name=l122 lab=bl}
C {devices/lab_pin.sym} 20 1230 0 1 {name=l123 lab=vss}
C {devices/lab_pin.sym} 20 1200 0 1 {name=l124 lab=vss}
T {output stage: mirrors MN4l 1:1} 40 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 1200 0 0 {name=MP10l l=1u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 340 1230 0 1 {name=l125 lab=cl}
C {devices/lab_pin.sym} 300 1200 0 0 {name=l126 lab=cl}
C {devices/lab_pin.sym} 340 1170 0 1 {name=l127 lab=vdd}
C {devices/lab_pin.sym} 340 1200 0 1 {name=l128 lab=vdd}
T {output mirror diode} 360 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 1200 0 0 {name=MP11l l=1u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 660 1230 0 1 {name=l129 lab=ol}
C {devices/lab_pin.sym} 620 1200 0 0 {name=l130 lab=cl}
C {devices/lab_pin.sym} 660 1170 0 1 {name=l131 lab=vdd}
C {devices/lab_pin.sym} 660 1200 0 1 {name=l132 lab=vdd}
T {output mirror: ol swings rail to rail} 680 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 1200 0 0 {name=MNol l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.17p ad=0.17p ps=1.68u pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 980 1170 0 1 {name=l133 lab=ol}
C {devices/lab_pin.sym} 940 1200 0 0 {name=l134 lab=enb}
C {devices/lab_pin.sym} 980 1230 0 1 {name=l135 lab=vss}
C {devices/lab_pin.sym} 980 1200 0 1 {name=l136 lab=vss}
T {off: ol low, vi_low low} 1000 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 1200 0 0 {name=MNil1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.17p ad=0.17p ps=1.68u pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 1300 1170 0 1 {name=l137 lab=olb}
C {devices/lab_pin.sym} 1260 1200 0 0 {name=l138 lab=ol}
C {devices/lab_pin.sym} 1300 1230 0 1 {name=l139 lab=vss}
C {devices/lab_pin.sym} 1300 1200 0 1 {name=l140 lab=vss}
T {min inverter} 1320 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 1200 0 0 {name=MPil1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 1620 1230 0 1 {name=l141 lab=olb}
C {devices/lab_pin.sym} 1580 1200 0 0 {name=l142 lab=ol}
C {devices/lab_pin.sym} 1620 1170 0 1 {name=l143 lab=vdd}
C {devices/lab_pin.sym} 1620 1200 0 1 {name=l144 lab=vdd}
T {min inverter} 1640 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1440 0 0 {name=MNil2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.17p ad=0.17p ps=1.68u pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 20 1410 0 1 {name=l145 lab=vi_low}
C {devices/lab_pin.sym} -20 1440 0 0 {name=l146 lab=olb}
C {devices/lab_pin.sym} 20 1470 0 1 {name=l147 lab=vss}
C {devices/lab_pin.sym} 20 1440 0 1 {name=l148 lab=vss}
T {output inverter: one D input and wire} 40 1480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 1440 0 0 {name=MPil2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 340 1470 0 1 {name=l149 lab=vi_low}
C {devices/lab_pin.sym} 300 1440 0 0 {name=l150 lab=olb}
C {devices/lab_pin.sym} 340 1410 0 1 {name=l151 lab=vdd}
C {devices/lab_pin.sym} 340 1440 0 1 {name=l152 lab=vdd}
T {output inverter: one D input and wire} 360 1480 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 640 1440 0 0 {name=RB w=0.5u l=45u model=rppd body=vss spiceprefix=X b=9 m=1}
C {devices/lab_pin.sym} 640 1410 0 0 {name=l153 lab=rt}
C {devices/lab_pin.sym} 640 1470 0 0 {name=l154 lab=nb}
T {3.5 uA: 237 kohm, 10 legs of 45 um} 680 1480 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 960 1440 0 0 {name=Cw1 model=cparasitic C=3f spiceprefix=X}
C {devices/lab_pin.sym} 960 1410 0 0 {name=l155 lab=nb}
C {devices/lab_pin.sym} 960 1470 0 0 {name=l156 lab=vss}
T {NMOS tail gates, across the cell} 1000 1480 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1280 1440 0 0 {name=Cw2 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 1280 1410 0 0 {name=l157 lab=pb}
C {devices/lab_pin.sym} 1280 1470 0 0 {name=l158 lab=vss}
T {PMOS tail gate} 1320 1480 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1600 1440 0 0 {name=Cw3 model=cparasitic C=3f spiceprefix=X}
C {devices/lab_pin.sym} 1600 1410 0 0 {name=l159 lab=vi}
C {devices/lab_pin.sym} 1600 1470 0 0 {name=l160 lab=vss}
T {vi to both pairs} 1640 1480 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 1680 0 0 {name=Cw4 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 0 1650 0 0 {name=l161 lab=enb}
C {devices/lab_pin.sym} 0 1710 0 0 {name=l162 lab=vss}
T {enable, across the cell} 40 1720 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 320 1680 0 0 {name=Cw5 model=cparasitic C=1f spiceprefix=X}
C {devices/lab_pin.sym} 320 1650 0 0 {name=l163 lab=ah}
C {devices/lab_pin.sym} 320 1710 0 0 {name=l164 lab=vss}
T {local} 360 1720 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 640 1680 0 0 {name=Cw6 model=cparasitic C=1f spiceprefix=X}
C {devices/lab_pin.sym} 640 1650 0 0 {name=l165 lab=bh}
C {devices/lab_pin.sym} 640 1710 0 0 {name=l166 lab=vss}
T {local} 680 1720 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 960 1680 0 0 {name=Cw7 model=cparasitic C=1f spiceprefix=X}
C {devices/lab_pin.sym} 960 1650 0 0 {name=l167 lab=al}
C {devices/lab_pin.sym} 960 1710 0 0 {name=l168 lab=vss}
T {local} 1000 1720 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1280 1680 0 0 {name=Cw8 model=cparasitic C=1f spiceprefix=X}
C {devices/lab_pin.sym} 1280 1650 0 0 {name=l169 lab=bl}
C {devices/lab_pin.sym} 1280 1710 0 0 {name=l170 lab=vss}
T {local} 1320 1720 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1600 1680 0 0 {name=Cw9 model=cparasitic C=1f spiceprefix=X}
C {devices/lab_pin.sym} 1600 1650 0 0 {name=l171 lab=th}
C {devices/lab_pin.sym} 1600 1710 0 0 {name=l172 lab=vss}
T {local} 1640 1720 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 1920 0 0 {name=Cw10 model=cparasitic C=1f spiceprefix=X}
C {devices/lab_pin.sym} 0 1890 0 0 {name=l173 lab=tl}
C {devices/lab_pin.sym} 0 1950 0 0 {name=l174 lab=vss}
T {local} 40 1960 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 320 1920 0 0 {name=Cw11 model=cparasitic C=1f spiceprefix=X}
C {devices/lab_pin.sym} 320 1890 0 0 {name=l175 lab=ch}
C {devices/lab_pin.sym} 320 1950 0 0 {name=l176 lab=vss}
T {local} 360 1960 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 640 1920 0 0 {name=Cw12 model=cparasitic C=1f spiceprefix=X}
C {devices/lab_pin.sym} 640 1890 0 0 {name=l177 lab=cl}
C {devices/lab_pin.sym} 640 1950 0 0 {name=l178 lab=vss}
T {local} 680 1960 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 960 1920 0 0 {name=Cw13 model=cparasitic C=1f spiceprefix=X}
C {devices/lab_pin.sym} 960 1890 0 0 {name=l179 lab=oh}
C {devices/lab_pin.sym} 960 1950 0 0 {name=l180 lab=vss}
T {local} 1000 1960 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1280 1920 0 0 {name=Cw14 model=cparasitic C=1f spiceprefix=X}
C {devices/lab_pin.sym} 1280 1890 0 0 {name=l181 lab=ol}
C {devices/lab_pin.sym} 1280 1950 0 0 {name=l182 lab=vss}
T {local} 1320 1960 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1600 1920 0 0 {name=Cw15 model=cparasitic C=1f spiceprefix=X}
C {devices/lab_pin.sym} 1600 1890 0 0 {name=l183 lab=olb}
C {devices/lab_pin.sym} 1600 1950 0 0 {name=l184 lab=vss}
T {local} 1640 1960 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 2160 0 0 {name=Cw16 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 0 2130 0 0 {name=l185 lab=rt}
C {devices/lab_pin.sym} 0 2190 0 0 {name=l186 lab=vss}
T {resistor head} 40 2200 0 0 0.2 0.2 {}
