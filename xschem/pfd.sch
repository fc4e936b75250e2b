v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {pfd: tristate phase-frequency detector, static} -400 -1800 0 0 0.6 0.6 {}
C {devices/iopin.sym} -400 -480 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -400 -440 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -400 -400 0 0 {name=p3 lab=ref}
C {devices/ipin.sym} -400 -360 0 0 {name=p4 lab=fb}
C {devices/opin.sym} -400 -320 0 0 {name=p5 lab=up}
C {devices/opin.sym} -400 -280 0 0 {name=p6 lab=upb}
C {devices/opin.sym} -400 -240 0 0 {name=p7 lab=dn}
C {devices/opin.sym} -400 -200 0 0 {name=p8 lab=dnb}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -1600 0 0 {name=MNIu l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
T {min: arms on the low half} 40 -1560 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 -1630 0 1 {name=l1001 lab=ibu}
C {devices/lab_pin.sym} -20 -1600 0 0 {name=l1002 lab=ref}
C {devices/lab_pin.sym} 20 -1570 0 1 {name=l1003 lab=vss}
C {devices/lab_pin.sym} 20 -1600 0 1 {name=l1004 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 -1600 0 0 {name=MPIu l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.272p ad=0.272p ps=2.28u pd=2.28u}
T {min: arms on the low half} 360 -1560 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 340 -1570 0 1 {name=l1005 lab=ibu}
C {devices/lab_pin.sym} 300 -1600 0 0 {name=l1006 lab=ref}
C {devices/lab_pin.sym} 340 -1630 0 1 {name=l1007 lab=vdd}
C {devices/lab_pin.sym} 340 -1600 0 1 {name=l1008 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 -1600 0 0 {name=MNB1u l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
T {min: arm latch, off the edge path} 680 -1560 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 660 -1630 0 1 {name=l1009 lab=abu}
C {devices/lab_pin.sym} 620 -1600 0 0 {name=l1010 lab=ibu}
C {devices/lab_pin.sym} 660 -1570 0 1 {name=l1011 lab=vss}
C {devices/lab_pin.sym} 660 -1600 0 1 {name=l1012 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 -1600 0 0 {name=MNB2u l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
T {min: arm latch, off the edge path} 1000 -1560 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 980 -1630 0 1 {name=l1013 lab=abu}
C {devices/lab_pin.sym} 940 -1600 0 0 {name=l1014 lab=au}
C {devices/lab_pin.sym} 980 -1570 0 1 {name=l1015 lab=vss}
C {devices/lab_pin.sym} 980 -1600 0 1 {name=l1016 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 -1600 0 0 {name=MPB1u l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
T {1u: arm latch, series pair} 1320 -1560 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1300 -1570 0 1 {name=l1017 lab=kbu}
C {devices/lab_pin.sym} 1260 -1600 0 0 {name=l1018 lab=ibu}
C {devices/lab_pin.sym} 1300 -1630 0 1 {name=l1019 lab=vdd}
C {devices/lab_pin.sym} 1300 -1600 0 1 {name=l1020 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 -1600 0 0 {name=MPB2u l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
T {1u: arm latch, series pair} 1640 -1560 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1620 -1570 0 1 {name=l1021 lab=abu}
C {devices/lab_pin.sym} 1580 -1600 0 0 {name=l1022 lab=au}
C {devices/lab_pin.sym} 1620 -1630 0 1 {name=l1023 lab=kbu}
C {devices/lab_pin.sym} 1620 -1600 0 1 {name=l1024 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1920 -1600 0 0 {name=MNA1u l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.51p ad=0.51p ps=3.68u pd=3.68u}
T {1.5u: reset disarms fast} 1960 -1560 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1940 -1630 0 1 {name=l1025 lab=au}
C {devices/lab_pin.sym} 1900 -1600 0 0 {name=l1026 lab=rst}
C {devices/lab_pin.sym} 1940 -1570 0 1 {name=l1027 lab=vss}
C {devices/lab_pin.sym} 1940 -1600 0 1 {name=l1028 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2240 -1600 0 0 {name=MNA2u l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
T {min: arm latch} 2280 -1560 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2260 -1630 0 1 {name=l1029 lab=au}
C {devices/lab_pin.sym} 2220 -1600 0 0 {name=l1030 lab=abu}
C {devices/lab_pin.sym} 2260 -1570 0 1 {name=l1031 lab=vss}
C {devices/lab_pin.sym} 2260 -1600 0 1 {name=l1032 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -1400 0 0 {name=MPA1u l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
T {min: light load on rst} 40 -1360 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 -1370 0 1 {name=l1033 lab=kau}
C {devices/lab_pin.sym} -20 -1400 0 0 {name=l1034 lab=rst}
C {devices/lab_pin.sym} 20 -1430 0 1 {name=l1035 lab=vdd}
C {devices/lab_pin.sym} 20 -1400 0 1 {name=l1036 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 -1400 0 0 {name=MPA2u l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
T {1u: arm latch, series pair} 360 -1360 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 340 -1370 0 1 {name=l1037 lab=au}
C {devices/lab_pin.sym} 300 -1400 0 0 {name=l1038 lab=abu}
C {devices/lab_pin.sym} 340 -1430 0 1 {name=l1039 lab=kau}
C {devices/lab_pin.sym} 340 -1400 0 1 {name=l1040 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 -1400 0 0 {name=MNY1u l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
T {1u: edge sets y low} 680 -1360 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 660 -1430 0 1 {name=l1041 lab=yu}
C {devices/lab_pin.sym} 620 -1400 0 0 {name=l1042 lab=ref}
C {devices/lab_pin.sym} 660 -1370 0 1 {name=l1043 lab=mu}
C {devices/lab_pin.sym} 660 -1400 0 1 {name=l1044 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 -1400 0 0 {name=MNY2u l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
T {1u: edge sets y low} 1000 -1360 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 980 -1430 0 1 {name=l1045 lab=mu}
C {devices/lab_pin.sym} 940 -1400 0 0 {name=l1046 lab=au}
C {devices/lab_pin.sym} 980 -1370 0 1 {name=l1047 lab=vss}
C {devices/lab_pin.sym} 980 -1400 0 1 {name=l1048 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 -1400 0 0 {name=MNY3u l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
T {min: q holds y low} 1320 -1360 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1300 -1430 0 1 {name=l1049 lab=yu}
C {devices/lab_pin.sym} 1260 -1400 0 0 {name=l1050 lab=qu}
C {devices/lab_pin.sym} 1300 -1370 0 1 {name=l1051 lab=vss}
C {devices/lab_pin.sym} 1300 -1400 0 1 {name=l1052 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 -1400 0 0 {name=MPY1u l=0.13u w=2.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.816p ad=0.816p ps=5.48u pd=5.48u}
T {2.4u: reset clears y, series pair} 1640 -1360 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1620 -1370 0 1 {name=l1053 lab=kyu}
C {devices/lab_pin.sym} 1580 -1400 0 0 {name=l1054 lab=ref}
C {devices/lab_pin.sym} 1620 -1430 0 1 {name=l1055 lab=vdd}
C {devices/lab_pin.sym} 1620 -1400 0 1 {name=l1056 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1920 -1400 0 0 {name=MPY2u l=0.13u w=2.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.816p ad=0.816p ps=5.48u pd=5.48u}
T {2.4u: reset clears y, series pair} 1960 -1360 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1940 -1370 0 1 {name=l1057 lab=kyu}
C {devices/lab_pin.sym} 1900 -1400 0 0 {name=l1058 lab=au}
C {devices/lab_pin.sym} 1940 -1430 0 1 {name=l1059 lab=vdd}
C {devices/lab_pin.sym} 1940 -1400 0 1 {name=l1060 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2240 -1400 0 0 {name=MPY3u l=0.13u w=2.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.816p ad=0.816p ps=5.48u pd=5.48u}
T {2.4u: reset clears y, series pair} 2280 -1360 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2260 -1370 0 1 {name=l1061 lab=yu}
C {devices/lab_pin.sym} 2220 -1400 0 0 {name=l1062 lab=qu}
C {devices/lab_pin.sym} 2260 -1430 0 1 {name=l1063 lab=kyu}
C {devices/lab_pin.sym} 2260 -1400 0 1 {name=l1064 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -1200 0 0 {name=MNQ1u l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.51p ad=0.51p ps=3.68u pd=3.68u}
T {1.5u: reset clears q fast} 40 -1160 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 -1230 0 1 {name=l1065 lab=qu}
C {devices/lab_pin.sym} -20 -1200 0 0 {name=l1066 lab=rst}
C {devices/lab_pin.sym} 20 -1170 0 1 {name=l1067 lab=vss}
C {devices/lab_pin.sym} 20 -1200 0 1 {name=l1068 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 -1200 0 0 {name=MNQ2u l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
T {min: state latch} 360 -1160 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 340 -1230 0 1 {name=l1069 lab=qu}
C {devices/lab_pin.sym} 300 -1200 0 0 {name=l1070 lab=yu}
C {devices/lab_pin.sym} 340 -1170 0 1 {name=l1071 lab=vss}
C {devices/lab_pin.sym} 340 -1200 0 1 {name=l1072 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 -1200 0 0 {name=MPQ1u l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
T {min: light load on rst} 680 -1160 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 660 -1170 0 1 {name=l1073 lab=kqu}
C {devices/lab_pin.sym} 620 -1200 0 0 {name=l1074 lab=rst}
C {devices/lab_pin.sym} 660 -1230 0 1 {name=l1075 lab=vdd}
C {devices/lab_pin.sym} 660 -1200 0 1 {name=l1076 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 -1200 0 0 {name=MPQ2u l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
T {1u: state latch, series pair} 1000 -1160 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 980 -1170 0 1 {name=l1077 lab=qu}
C {devices/lab_pin.sym} 940 -1200 0 0 {name=l1078 lab=yu}
C {devices/lab_pin.sym} 980 -1230 0 1 {name=l1079 lab=kqu}
C {devices/lab_pin.sym} 980 -1200 0 1 {name=l1080 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 -1200 0 0 {name=MNId l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
T {min: arms on the low half} 1320 -1160 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1300 -1230 0 1 {name=l1081 lab=ibd}
C {devices/lab_pin.sym} 1260 -1200 0 0 {name=l1082 lab=fb}
C {devices/lab_pin.sym} 1300 -1170 0 1 {name=l1083 lab=vss}
C {devices/lab_pin.sym} 1300 -1200 0 1 {name=l1084 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 -1200 0 0 {name=MPId l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.272p ad=0.272p ps=2.28u pd=2.28u}
T {min: arms on the low half} 1640 -1160 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1620 -1170 0 1 {name=l1085 lab=ibd}
C {devices/lab_pin.sym} 1580 -1200 0 0 {name=l1086 lab=fb}
C {devices/lab_pin.sym} 1620 -1230 0 1 {name=l1087 lab=vdd}
C {devices/lab_pin.sym} 1620 -1200 0 1 {name=l1088 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1920 -1200 0 0 {name=MNB1d l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
T {min: arm latch, off the edge path} 1960 -1160 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1940 -1230 0 1 {name=l1089 lab=abd}
C {devices/lab_pin.sym} 1900 -1200 0 0 {name=l1090 lab=ibd}
C {devices/lab_pin.sym} 1940 -1170 0 1 {name=l1091 lab=vss}
C {devices/lab_pin.sym} 1940 -1200 0 1 {name=l1092 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2240 -1200 0 0 {name=MNB2d l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
T {min: arm latch, off the edge path} 2280 -1160 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2260 -1230 0 1 {name=l1093 lab=abd}
C {devices/lab_pin.sym} 2220 -1200 0 0 {name=l1094 lab=ad}
C {devices/lab_pin.sym} 2260 -1170 0 1 {name=l1095 lab=vss}
C {devices/lab_pin.sym} 2260 -1200 0 1 {name=l1096 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -1000 0 0 {name=MPB1d l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
T {1u: arm latch, series pair} 40 -960 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 -970 0 1 {name=l1097 lab=kbd}
C {devices/lab_pin.sym} -20 -1000 0 0 {name=l1098 lab=ibd}
C {devices/lab_pin.sym} 20 -1030 0 1 {name=l1099 lab=vdd}
C {devices/lab_pin.sym} 20 -1000 0 1 {name=l1100 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 -1000 0 0 {name=MPB2d l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
T {1u: arm latch, series pair} 360 -960 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 340 -970 0 1 {name=l1101 lab=abd}
C {devices/lab_pin.sym} 300 -1000 0 0 {name=l1102 lab=ad}
C {devices/lab_pin.sym} 340 -1030 0 1 {name=l1103 lab=kbd}
C {devices/lab_pin.sym} 340 -1000 0 1 {name=l1104 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 -1000 0 0 {name=MNA1d l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.51p ad=0.51p ps=3.68u pd=3.68u}
T {1.5u: reset disarms fast} 680 -960 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 660 -1030 0 1 {name=l1105 lab=ad}
C {devices/lab_pin.sym} 620 -1000 0 0 {name=l1106 lab=rst}
C {devices/lab_pin.sym} 660 -970 0 1 {name=l1107 lab=vss}
C {devices/lab_pin.sym} 660 -1000 0 1 {name=l1108 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 -1000 0 0 {name=MNA2d l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
T {min: arm latch} 1000 -960 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 980 -1030 0 1 {name=l1109 lab=ad}
C {devices/lab_pin.sym} 940 -1000 0 0 {name=l1110 lab=abd}
C {devices/lab_pin.sym} 980 -970 0 1 {name=l1111 lab=vss}
C {devices/lab_pin.sym} 980 -1000 0 1 {name=l1112 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 -1000 0 0 {name=MPA1d l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
T {min: light load on rst} 1320 -960 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1300 -970 0 1 {name=l1113 lab=kad}
C {devices/lab_pin.sym} 1260 -1000 0 0 {name=l1114 lab=rst}
C {devices/lab_pin.sym} 1300 -1030 0 1 {name=l1115 lab=vdd}
C {devices/lab_pin.sym} 1300 -1000 0 1 {name=l1116 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 -1000 0 0 {name=MPA2d l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
T {1u: arm latch, series pair} 1640 -960 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1620 -970 0 1 {name=l1117 lab=ad}
C {devices/lab_pin.sym} 1580 -1000 0 0 {name=l1118 lab=abd}
C {devices/lab_pin.sym} 1620 -1030 0 1 {name=l1119 lab=kad}
C {devices/lab_pin.sym} 1620 -1000 0 1 {name=l1120 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1920 -1000 0 0 {name=MNY1d l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
T {1u: edge sets y low} 1960 -960 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1940 -1030 0 1 {name=l1121 lab=yd}
C {devices/lab_pin.sym} 1900 -1000 0 0 {name=l1122 lab=fb}
C {devices/lab_pin.sym} 1940 -970 0 1 {name=l1123 lab=md}
C {devices/lab_pin.sym} 1940 -1000 0 1 {name=l1124 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2240 -1000 0 0 {name=MNY2d l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
T {1u: edge sets y low} 2280 -960 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2260 -1030 0 1 {name=l1125 lab=md}
C {devices/lab_pin.sym} 2220 -1000 0 0 {name=l1126 lab=ad}
C {devices/lab_pin.sym} 2260 -970 0 1 {name=l1127 lab=vss}
C {devices/lab_pin.sym} 2260 -1000 0 1 {name=l1128 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -800 0 0 {name=MNY3d l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
T {min: q holds y low} 40 -760 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 -830 0 1 {name=l1129 lab=yd}
C {devices/lab_pin.sym} -20 -800 0 0 {name=l1130 lab=qd}
C {devices/lab_pin.sym} 20 -770 0 1 {name=l1131 lab=vss}
C {devices/lab_pin.sym} 20 -800 0 1 {name=l1132 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 -800 0 0 {name=MPY1d l=0.13u w=2.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.816p ad=0.816p ps=5.48u pd=5.48u}
T {2.4u: reset clears y, series pair} 360 -760 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 340 -770 0 1 {name=l1133 lab=kyd}
C {devices/lab_pin.sym} 300 -800 0 0 {name=l1134 lab=fb}
C {devices/lab_pin.sym} 340 -830 0 1 {name=l1135 lab=vdd}
C {devices/lab_pin.sym} 340 -800 0 1 {name=l1136 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 -800 0 0 {name=MPY2d l=0.13u w=2.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.816p ad=0.816p ps=5.48u pd=5.48u}
T {2.4u: reset clears y, series pair} 680 -760 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 660 -770 0 1 {name=l1137 lab=kyd}
C {devices/lab_pin.sym} 620 -800 0 0 {name=l1138 lab=ad}
C {devices/lab_pin.sym} 660 -830 0 1 {name=l1139 lab=vdd}
C {devices/lab_pin.sym} 660 -800 0 1 {name=l1140 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 -800 0 0 {name=MPY3d l=0.13u w=2.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.816p ad=0.816p ps=5.48u pd=5.48u}
T {2.4u: reset clears y, series pair} 1000 -760 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 980 -770 0 1 {name=l1141 lab=yd}
C {devices/lab_pin.sym} 940 -800 0 0 {name=l1142 lab=qd}
C {devices/lab_pin.sym} 980 -830 0 1 {name=l1143 lab=kyd}
C {devices/lab_pin.sym} 980 -800 0 1 {name=l1144 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 -800 0 0 {name=MNQ1d l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.51p ad=0.51p ps=3.68u pd=3.68u}
T {1.5u: reset clears q fast} 1320 -760 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1300 -830 0 1 {name=l1145 lab=qd}
C {devices/lab_pin.sym} 1260 -800 0 0 {name=l1146 lab=rst}
C {devices/lab_pin.sym} 1300 -770 0 1 {name=l1147 lab=vss}
C {devices/lab_pin.sym} 1300 -800 0 1 {name=l1148 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 -800 0 0 {name=MNQ2d l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
T {min: state latch} 1640 -760 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1620 -830 0 1 {name=l1149 lab=qd}
C {devices/lab_pin.sym} 1580 -800 0 0 {name=l1150 lab=yd}
C {devices/lab_pin.sym} 1620 -770 0 1 {name=l1151 lab=vss}
C {devices/lab_pin.sym} 1620 -800 0 1 {name=l1152 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1920 -800 0 0 {name=MPQ1d l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
T {min: light load on rst} 1960 -760 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1940 -770 0 1 {name=l1153 lab=kqd}
C {devices/lab_pin.sym} 1900 -800 0 0 {name=l1154 lab=rst}
C {devices/lab_pin.sym} 1940 -830 0 1 {name=l1155 lab=vdd}
C {devices/lab_pin.sym} 1940 -800 0 1 {name=l1156 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2240 -800 0 0 {name=MPQ2d l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
T {1u: state latch, series pair} 2280 -760 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2260 -770 0 1 {name=l1157 lab=qd}
C {devices/lab_pin.sym} 2220 -800 0 0 {name=l1158 lab=yd}
C {devices/lab_pin.sym} 2260 -830 0 1 {name=l1159 lab=kqd}
C {devices/lab_pin.sym} 2260 -800 0 1 {name=l1160 lab=vdd}
C {sg13g2_pr/cap_cpara.sym} 0 -600 0 0 {name=CWau model=cparasitic C=1f spiceprefix=X}
T {wire 1f} 40 -560 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 0 -630 0 0 {name=l1161 lab=au}
C {devices/lab_pin.sym} 0 -570 0 0 {name=l1162 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 320 -600 0 0 {name=CWqu model=cparasitic C=1f spiceprefix=X}
T {wire 1f} 360 -560 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 320 -630 0 0 {name=l1163 lab=qu}
C {devices/lab_pin.sym} 320 -570 0 0 {name=l1164 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 640 -600 0 0 {name=CWad model=cparasitic C=1f spiceprefix=X}
T {wire 1f} 680 -560 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 640 -630 0 0 {name=l1165 lab=ad}
C {devices/lab_pin.sym} 640 -570 0 0 {name=l1166 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 960 -600 0 0 {name=CWqd model=cparasitic C=1f spiceprefix=X}
T {wire 1f} 1000 -560 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 960 -630 0 0 {name=l1167 lab=qd}
C {devices/lab_pin.sym} 960 -570 0 0 {name=l1168 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1920 0 0 0 {name=MNAu l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
T {min: isolates y} 1960 40 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1940 -30 0 1 {name=l25 lab=n1u}
C {devices/lab_pin.sym} 1900 0 0 0 {name=l26 lab=yu}
C {devices/lab_pin.sym} 1940 30 0 1 {name=l27 lab=vss}
C {devices/lab_pin.sym} 1940 0 0 1 {name=l28 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2240 0 0 0 {name=MPAu l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.272p ad=0.272p ps=2.28u pd=2.28u}
T {min: isolates y} 2280 40 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2260 30 0 1 {name=l29 lab=n1u}
C {devices/lab_pin.sym} 2220 0 0 0 {name=l30 lab=yu}
C {devices/lab_pin.sym} 2260 -30 0 1 {name=l31 lab=vdd}
C {devices/lab_pin.sym} 2260 0 0 1 {name=l32 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=MNBu l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
T {min: true path} 40 240 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 170 0 1 {name=l33 lab=n2u}
C {devices/lab_pin.sym} -20 200 0 0 {name=l34 lab=n1u}
C {devices/lab_pin.sym} 20 230 0 1 {name=l35 lab=vss}
C {devices/lab_pin.sym} 20 200 0 1 {name=l36 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 200 0 0 {name=MPBu l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.272p ad=0.272p ps=2.28u pd=2.28u}
T {min: true path} 360 240 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 340 230 0 1 {name=l37 lab=n2u}
C {devices/lab_pin.sym} 300 200 0 0 {name=l38 lab=n1u}
C {devices/lab_pin.sym} 340 170 0 1 {name=l39 lab=vdd}
C {devices/lab_pin.sym} 340 200 0 1 {name=l40 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 200 0 0 {name=MNTu l=0.13u w=0.35u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.119p ad=0.119p ps=1.38u pd=1.38u}
T {TG 0.35/0.7: aligns complement} 680 240 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 660 170 0 1 {name=l41 lab=n3u}
C {devices/lab_pin.sym} 620 200 0 0 {name=l42 lab=vdd}
C {devices/lab_pin.sym} 660 230 0 1 {name=l43 lab=n1u}
C {devices/lab_pin.sym} 660 200 0 1 {name=l44 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 200 0 0 {name=MPTu l=0.13u w=0.7u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.238p ad=0.238p ps=2.08u pd=2.08u}
T {TG 0.35/0.7: aligns complement} 1000 240 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 980 230 0 1 {name=l45 lab=n3u}
C {devices/lab_pin.sym} 940 200 0 0 {name=l46 lab=vss}
C {devices/lab_pin.sym} 980 170 0 1 {name=l47 lab=n1u}
C {devices/lab_pin.sym} 980 200 0 1 {name=l48 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 200 0 0 {name=MNOu l=0.13u w=3u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.02p ad=0.57p ps=7.36u pd=3.76u}
T {strong N: low crossing for PMOS switches} 1320 240 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1300 170 0 1 {name=l49 lab=up}
C {devices/lab_pin.sym} 1260 200 0 0 {name=l50 lab=n2u}
C {devices/lab_pin.sym} 1300 230 0 1 {name=l51 lab=vss}
C {devices/lab_pin.sym} 1300 200 0 1 {name=l52 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 200 0 0 {name=MPOu l=0.13u w=1.8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.612p ad=0.342p ps=4.96u pd=2.56u}
T {strong N: low crossing for PMOS switches} 1640 240 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1620 230 0 1 {name=l53 lab=up}
C {devices/lab_pin.sym} 1580 200 0 0 {name=l54 lab=n2u}
C {devices/lab_pin.sym} 1620 170 0 1 {name=l55 lab=vdd}
C {devices/lab_pin.sym} 1620 200 0 1 {name=l56 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1920 200 0 0 {name=MNQu l=0.13u w=3u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.02p ad=0.57p ps=7.36u pd=3.76u}
T {strong N: low crossing for PMOS switches} 1960 240 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1940 170 0 1 {name=l57 lab=upb}
C {devices/lab_pin.sym} 1900 200 0 0 {name=l58 lab=n3u}
C {devices/lab_pin.sym} 1940 230 0 1 {name=l59 lab=vss}
C {devices/lab_pin.sym} 1940 200 0 1 {name=l60 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2240 200 0 0 {name=MPQu l=0.13u w=1.8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.612p ad=0.342p ps=4.96u pd=2.56u}
T {strong N: low crossing for PMOS switches} 2280 240 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2260 230 0 1 {name=l61 lab=upb}
C {devices/lab_pin.sym} 2220 200 0 0 {name=l62 lab=n3u}
C {devices/lab_pin.sym} 2260 170 0 1 {name=l63 lab=vdd}
C {devices/lab_pin.sym} 2260 200 0 1 {name=l64 lab=vdd}
C {sg13g2_pr/cap_cpara.sym} 320 400 0 0 {name=CWyu model=cparasitic C=2f spiceprefix=X}
T {wire 2f} 360 440 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 320 370 0 0 {name=l67 lab=yu}
C {devices/lab_pin.sym} 320 430 0 0 {name=l68 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 640 400 0 0 {name=CWn1u model=cparasitic C=2f spiceprefix=X}
T {wire 2f} 680 440 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 640 370 0 0 {name=l69 lab=n1u}
C {devices/lab_pin.sym} 640 430 0 0 {name=l70 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 960 400 0 0 {name=CWn2u model=cparasitic C=1f spiceprefix=X}
T {wire 1f} 1000 440 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 960 370 0 0 {name=l71 lab=n2u}
C {devices/lab_pin.sym} 960 430 0 0 {name=l72 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1280 400 0 0 {name=CWn3u model=cparasitic C=1f spiceprefix=X}
T {wire 1f} 1320 440 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1280 370 0 0 {name=l73 lab=n3u}
C {devices/lab_pin.sym} 1280 430 0 0 {name=l74 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1600 400 0 0 {name=CWup model=cparasitic C=10f spiceprefix=X}
T {wire 10f} 1640 440 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1600 370 0 0 {name=l75 lab=up}
C {devices/lab_pin.sym} 1600 430 0 0 {name=l76 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1920 400 0 0 {name=CWupb model=cparasitic C=10f spiceprefix=X}
T {wire 10f} 1960 440 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1920 370 0 0 {name=l77 lab=upb}
C {devices/lab_pin.sym} 1920 430 0 0 {name=l78 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 600 0 0 {name=MNAd l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
T {min: isolates y} 1640 640 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1620 570 0 1 {name=l103 lab=n1d}
C {devices/lab_pin.sym} 1580 600 0 0 {name=l104 lab=yd}
C {devices/lab_pin.sym} 1620 630 0 1 {name=l105 lab=vss}
C {devices/lab_pin.sym} 1620 600 0 1 {name=l106 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1920 600 0 0 {name=MPAd l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.272p ad=0.272p ps=2.28u pd=2.28u}
T {min: isolates y} 1960 640 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1940 630 0 1 {name=l107 lab=n1d}
C {devices/lab_pin.sym} 1900 600 0 0 {name=l108 lab=yd}
C {devices/lab_pin.sym} 1940 570 0 1 {name=l109 lab=vdd}
C {devices/lab_pin.sym} 1940 600 0 1 {name=l110 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2240 600 0 0 {name=MNBd l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
T {min: true path} 2280 640 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2260 570 0 1 {name=l111 lab=n2d}
C {devices/lab_pin.sym} 2220 600 0 0 {name=l112 lab=n1d}
C {devices/lab_pin.sym} 2260 630 0 1 {name=l113 lab=vss}
C {devices/lab_pin.sym} 2260 600 0 1 {name=l114 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 800 0 0 {name=MPBd l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.272p ad=0.272p ps=2.28u pd=2.28u}
T {min: true path} 40 840 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 830 0 1 {name=l115 lab=n2d}
C {devices/lab_pin.sym} -20 800 0 0 {name=l116 lab=n1d}
C {devices/lab_pin.sym} 20 770 0 1 {name=l117 lab=vdd}
C {devices/lab_pin.sym} 20 800 0 1 {name=l118 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 800 0 0 {name=MNTd l=0.13u w=0.35u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.119p ad=0.119p ps=1.38u pd=1.38u}
T {TG 0.35/0.7: aligns complement} 360 840 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 340 770 0 1 {name=l119 lab=n3d}
C {devices/lab_pin.sym} 300 800 0 0 {name=l120 lab=vdd}
C {devices/lab_pin.sym} 340 830 0 1 {name=l121 lab=n1d}
C {devices/lab_pin.sym} 340 800 0 1 {name=l122 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 800 0 0 {name=MPTd l=0.13u w=0.7u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.238p ad=0.238p ps=2.08u pd=2.08u}
T {TG 0.35/0.7: aligns complement} 680 840 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 660 830 0 1 {name=l123 lab=n3d}
C {devices/lab_pin.sym} 620 800 0 0 {name=l124 lab=vss}
C {devices/lab_pin.sym} 660 770 0 1 {name=l125 lab=n1d}
C {devices/lab_pin.sym} 660 800 0 1 {name=l126 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 800 0 0 {name=MNOd l=0.13u w=1.35u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.459p ad=0.459p ps=3.38u pd=3.38u}
T {strong P: high crossing for NMOS switches} 1000 840 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 980 770 0 1 {name=l127 lab=dn}
C {devices/lab_pin.sym} 940 800 0 0 {name=l128 lab=n2d}
C {devices/lab_pin.sym} 980 830 0 1 {name=l129 lab=vss}
C {devices/lab_pin.sym} 980 800 0 1 {name=l130 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 800 0 0 {name=MPOd l=0.13u w=4.5u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.53p ad=0.855p ps=10.36u pd=5.26u}
T {strong P: high crossing for NMOS switches} 1320 840 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1300 830 0 1 {name=l131 lab=dn}
C {devices/lab_pin.sym} 1260 800 0 0 {name=l132 lab=n2d}
C {devices/lab_pin.sym} 1300 770 0 1 {name=l133 lab=vdd}
C {devices/lab_pin.sym} 1300 800 0 1 {name=l134 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 800 0 0 {name=MNQd l=0.13u w=1.35u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.459p ad=0.459p ps=3.38u pd=3.38u}
T {strong P: high crossing for NMOS switches} 1640 840 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1620 770 0 1 {name=l135 lab=dnb}
C {devices/lab_pin.sym} 1580 800 0 0 {name=l136 lab=n3d}
C {devices/lab_pin.sym} 1620 830 0 1 {name=l137 lab=vss}
C {devices/lab_pin.sym} 1620 800 0 1 {name=l138 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1920 800 0 0 {name=MPQd l=0.13u w=4.5u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.53p ad=0.855p ps=10.36u pd=5.26u}
T {strong P: high crossing for NMOS switches} 1960 840 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1940 830 0 1 {name=l139 lab=dnb}
C {devices/lab_pin.sym} 1900 800 0 0 {name=l140 lab=n3d}
C {devices/lab_pin.sym} 1940 770 0 1 {name=l141 lab=vdd}
C {devices/lab_pin.sym} 1940 800 0 1 {name=l142 lab=vdd}
C {sg13g2_pr/cap_cpara.sym} 0 1000 0 0 {name=CWyd model=cparasitic C=2f spiceprefix=X}
T {wire 2f} 40 1040 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 0 970 0 0 {name=l145 lab=yd}
C {devices/lab_pin.sym} 0 1030 0 0 {name=l146 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 320 1000 0 0 {name=CWn1d model=cparasitic C=2f spiceprefix=X}
T {wire 2f} 360 1040 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 320 970 0 0 {name=l147 lab=n1d}
C {devices/lab_pin.sym} 320 1030 0 0 {name=l148 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 640 1000 0 0 {name=CWn2d model=cparasitic C=1f spiceprefix=X}
T {wire 1f} 680 1040 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 640 970 0 0 {name=l149 lab=n2d}
C {devices/lab_pin.sym} 640 1030 0 0 {name=l150 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 960 1000 0 0 {name=CWn3d model=cparasitic C=1f spiceprefix=X}
T {wire 1f} 1000 1040 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 960 970 0 0 {name=l151 lab=n3d}
C {devices/lab_pin.sym} 960 1030 0 0 {name=l152 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1280 1000 0 0 {name=CWdn model=cparasitic C=10f spiceprefix=X}
T {wire 10f} 1320 1040 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1280 970 0 0 {name=l153 lab=dn}
C {devices/lab_pin.sym} 1280 1030 0 0 {name=l154 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1600 1000 0 0 {name=CWdnb model=cparasitic C=10f spiceprefix=X}
T {wire 10f} 1640 1040 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1600 970 0 0 {name=l155 lab=dnb}
C {devices/lab_pin.sym} 1600 1030 0 0 {name=l156 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1920 1000 0 0 {name=MPR1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
T {2u: NOR of y, series pair} 1960 1040 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1940 1030 0 1 {name=l157 lab=r1}
C {devices/lab_pin.sym} 1900 1000 0 0 {name=l158 lab=yu}
C {devices/lab_pin.sym} 1940 970 0 1 {name=l159 lab=vdd}
C {devices/lab_pin.sym} 1940 1000 0 1 {name=l160 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2240 1000 0 0 {name=MPR2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
T {2u: NOR of y, series pair} 2280 1040 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2260 1030 0 1 {name=l161 lab=r0}
C {devices/lab_pin.sym} 2220 1000 0 0 {name=l162 lab=yd}
C {devices/lab_pin.sym} 2260 970 0 1 {name=l163 lab=r1}
C {devices/lab_pin.sym} 2260 1000 0 1 {name=l164 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1200 0 0 {name=MNR1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
T {min: NOR of y} 40 1240 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 1170 0 1 {name=l165 lab=r0}
C {devices/lab_pin.sym} -20 1200 0 0 {name=l166 lab=yu}
C {devices/lab_pin.sym} 20 1230 0 1 {name=l167 lab=vss}
C {devices/lab_pin.sym} 20 1200 0 1 {name=l168 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 1200 0 0 {name=MNR2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
T {min: NOR of y} 360 1240 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 340 1170 0 1 {name=l169 lab=r0}
C {devices/lab_pin.sym} 300 1200 0 0 {name=l170 lab=yd}
C {devices/lab_pin.sym} 340 1230 0 1 {name=l171 lab=vss}
C {devices/lab_pin.sym} 340 1200 0 1 {name=l172 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 1200 0 0 {name=MND0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
T {1u/1.6u: reset about 180 ps} 680 1240 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 660 1170 0 1 {name=l173 lab=r2}
C {devices/lab_pin.sym} 620 1200 0 0 {name=l174 lab=r0}
C {devices/lab_pin.sym} 660 1230 0 1 {name=l175 lab=vss}
C {devices/lab_pin.sym} 660 1200 0 1 {name=l176 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 1200 0 0 {name=MPD0 l=0.13u w=1.6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.544p ad=0.304p ps=4.56u pd=2.36u}
T {1u/1.6u: reset about 180 ps} 1000 1240 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 980 1230 0 1 {name=l177 lab=r2}
C {devices/lab_pin.sym} 940 1200 0 0 {name=l178 lab=r0}
C {devices/lab_pin.sym} 980 1170 0 1 {name=l179 lab=vdd}
C {devices/lab_pin.sym} 980 1200 0 1 {name=l180 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 1200 0 0 {name=MND1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
T {2u/3.2u: drives the eight gates on rst} 1320 1240 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1300 1170 0 1 {name=l181 lab=rst}
C {devices/lab_pin.sym} 1260 1200 0 0 {name=l182 lab=r2}
C {devices/lab_pin.sym} 1300 1230 0 1 {name=l183 lab=vss}
C {devices/lab_pin.sym} 1300 1200 0 1 {name=l184 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 1200 0 0 {name=MPD1 l=0.13u w=3.2u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.088p ad=0.608p ps=7.76u pd=3.96u}
T {2u/3.2u: drives the eight gates on rst} 1640 1240 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1620 1230 0 1 {name=l185 lab=rst}
C {devices/lab_pin.sym} 1580 1200 0 0 {name=l186 lab=r2}
C {devices/lab_pin.sym} 1620 1170 0 1 {name=l187 lab=vdd}
C {devices/lab_pin.sym} 1620 1200 0 1 {name=l188 lab=vdd}
C {sg13g2_pr/cap_cpara.sym} 1920 1200 0 0 {name=CWr0 model=cparasitic C=2f spiceprefix=X}
T {wire 2f} 1960 1240 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1920 1170 0 0 {name=l189 lab=r0}
C {devices/lab_pin.sym} 1920 1230 0 0 {name=l190 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2240 1200 0 0 {name=CWr2 model=cparasitic C=2f spiceprefix=X}
T {wire 2f} 2280 1240 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2240 1170 0 0 {name=l191 lab=r2}
C {devices/lab_pin.sym} 2240 1230 0 0 {name=l192 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 0 1400 0 0 {name=CWrst model=cparasitic C=2f spiceprefix=X}
T {wire 2f} 40 1440 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 0 1370 0 0 {name=l193 lab=rst}
C {devices/lab_pin.sym} 0 1430 0 0 {name=l194 lab=vss}
