v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -360 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -400 -320 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -400 -280 0 0 {name=p3 lab=clk}
C {devices/opin.sym} -400 -240 0 0 {name=p4 lab=q}
T {TSPC divide-by-2, toggles on clk rising edge} -400 -440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -300 0 0 {name=MP1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 20 -270 0 1 {name=l1 lab=x1}
C {devices/lab_pin.sym} 20 -330 0 1 {name=l2 lab=vdd}
C {devices/lab_pin.sym} -20 -300 0 0 {name=l3 lab=qb}
C {devices/lab_pin.sym} 20 -300 0 1 {name=l4 lab=vdd}
T {series pair, 2x n} 80 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -180 0 0 {name=MP2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 20 -150 0 1 {name=l5 lab=n1}
C {devices/lab_pin.sym} 20 -210 0 1 {name=l6 lab=x1}
C {devices/lab_pin.sym} -20 -180 0 0 {name=l7 lab=clk}
C {devices/lab_pin.sym} 20 -180 0 1 {name=l8 lab=vdd}
T {series pair, 2x n} 80 -190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -60 0 0 {name=MN1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.17p ad=0.17p ps=1.68u pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 20 -90 0 1 {name=l9 lab=n1}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l10 lab=vss}
C {devices/lab_pin.sym} -20 -60 0 0 {name=l11 lab=qb}
C {devices/lab_pin.sym} 20 -60 0 1 {name=l12 lab=vss}
T {small n, low clk load} 80 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -300 0 0 {name=MP3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 320 -270 0 1 {name=l13 lab=n2}
C {devices/lab_pin.sym} 320 -330 0 1 {name=l14 lab=vdd}
C {devices/lab_pin.sym} 280 -300 0 0 {name=l15 lab=clk}
C {devices/lab_pin.sym} 320 -300 0 1 {name=l16 lab=vdd}
T {precharge} 380 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -180 0 0 {name=MN2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.17p ad=0.17p ps=1.68u pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 320 -210 0 1 {name=l17 lab=n2}
C {devices/lab_pin.sym} 320 -150 0 1 {name=l18 lab=x2}
C {devices/lab_pin.sym} 280 -180 0 0 {name=l19 lab=n1}
C {devices/lab_pin.sym} 320 -180 0 1 {name=l20 lab=vss}
T {evaluate, 1.8 GHz at ss} 380 -190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -60 0 0 {name=MN3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.17p ad=0.17p ps=1.68u pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 320 -90 0 1 {name=l21 lab=x2}
C {devices/lab_pin.sym} 320 -30 0 1 {name=l22 lab=vss}
C {devices/lab_pin.sym} 280 -60 0 0 {name=l23 lab=clk}
C {devices/lab_pin.sym} 320 -60 0 1 {name=l24 lab=vss}
T {evaluate, 1.8 GHz at ss} 380 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -300 0 0 {name=MP4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 620 -270 0 1 {name=l25 lab=qb}
C {devices/lab_pin.sym} 620 -330 0 1 {name=l26 lab=vdd}
C {devices/lab_pin.sym} 580 -300 0 0 {name=l27 lab=n2}
C {devices/lab_pin.sym} 620 -300 0 1 {name=l28 lab=vdd}
T {qb pull-up} 680 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -180 0 0 {name=MN4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.17p ad=0.17p ps=1.68u pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 620 -210 0 1 {name=l29 lab=qb}
C {devices/lab_pin.sym} 620 -150 0 1 {name=l30 lab=x3}
C {devices/lab_pin.sym} 580 -180 0 0 {name=l31 lab=clk}
C {devices/lab_pin.sym} 620 -180 0 1 {name=l32 lab=vss}
T {clk device next to qb} 680 -190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -60 0 0 {name=MN5 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.17p ad=0.17p ps=1.68u pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 620 -90 0 1 {name=l33 lab=x3}
C {devices/lab_pin.sym} 620 -30 0 1 {name=l34 lab=vss}
C {devices/lab_pin.sym} 580 -60 0 0 {name=l35 lab=n2}
C {devices/lab_pin.sym} 620 -60 0 1 {name=l36 lab=vss}
T {qb pull-down} 680 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -300 0 0 {name=MP5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 920 -270 0 1 {name=l37 lab=q}
C {devices/lab_pin.sym} 920 -330 0 1 {name=l38 lab=vdd}
C {devices/lab_pin.sym} 880 -300 0 0 {name=l39 lab=qb}
C {devices/lab_pin.sym} 920 -300 0 1 {name=l40 lab=vdd}
T {drives next clk, ~6 fF} 980 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 -60 0 0 {name=MN6 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.17p ad=0.17p ps=1.68u pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 920 -90 0 1 {name=l41 lab=q}
C {devices/lab_pin.sym} 920 -30 0 1 {name=l42 lab=vss}
C {devices/lab_pin.sym} 880 -60 0 0 {name=l43 lab=qb}
C {devices/lab_pin.sym} 920 -60 0 1 {name=l44 lab=vss}
T {drives next clk, ~6 fF} 980 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 100 0 0 {name=C1 model=cparasitic C=1f spiceprefix=X}
C {devices/lab_pin.sym} 0 70 0 0 {name=l45 lab=n1}
C {devices/lab_pin.sym} 0 130 0 0 {name=l46 lab=vss}
T {local net} 30 90 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 150 100 0 0 {name=C2 model=cparasitic C=1f spiceprefix=X}
C {devices/lab_pin.sym} 150 70 0 0 {name=l47 lab=n2}
C {devices/lab_pin.sym} 150 130 0 0 {name=l48 lab=vss}
T {local net} 180 90 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 300 100 0 0 {name=C3 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 300 70 0 0 {name=l49 lab=qb}
C {devices/lab_pin.sym} 300 130 0 0 {name=l50 lab=vss}
T {feedback to stage 1} 330 90 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 450 100 0 0 {name=C4 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 450 70 0 0 {name=l51 lab=clk}
C {devices/lab_pin.sym} 450 130 0 0 {name=l52 lab=vss}
T {clk to four gates} 480 90 0 0 0.2 0.2 {}
