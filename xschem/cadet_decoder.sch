v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -300 0 0 0 {name=p1 lab=A0}
C {ipin.sym} -300 40 0 0 {name=p2 lab=A1}
C {ipin.sym} -300 80 0 0 {name=p3 lab=A2}
C {ipin.sym} -300 120 0 0 {name=p4 lab=WLEN}
C {opin.sym} -300 160 0 0 {name=p5 lab=WL0}
C {opin.sym} -300 200 0 0 {name=p6 lab=WL1}
C {opin.sym} -300 240 0 0 {name=p7 lab=WL2}
C {opin.sym} -300 280 0 0 {name=p8 lab=WL3}
C {opin.sym} -300 320 0 0 {name=p9 lab=WL4}
C {opin.sym} -300 360 0 0 {name=p10 lab=WL5}
C {opin.sym} -300 400 0 0 {name=p11 lab=WL6}
C {opin.sym} -300 440 0 0 {name=p12 lab=WL7}
C {iopin.sym} -300 480 0 0 {name=p13 lab=VDDP}
C {iopin.sym} -300 520 0 0 {name=p14 lab=VSS}
T {address complements and enable} 0 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 740 0 0 {name=MPA0 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 770 0 0 {name=l15 lab=AN0}
C {lab_pin.sym} 80 740 0 0 {name=l16 lab=A0}
C {lab_pin.sym} 120 710 0 0 {name=l17 lab=VDDP}
C {lab_pin.sym} 120 740 0 0 {name=l18 lab=VDDP}
T {drives 4 tree pmos and 4 nmos} 160 730 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 740 0 0 {name=MNA0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 710 0 0 {name=l19 lab=AN0}
C {lab_pin.sym} 500 740 0 0 {name=l20 lab=A0}
C {lab_pin.sym} 540 770 0 0 {name=l21 lab=VSS}
C {lab_pin.sym} 540 740 0 0 {name=l22 lab=VSS}
T {half the pmos} 580 730 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 940 740 0 0 {name=MPA1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 960 770 0 0 {name=l23 lab=AN1}
C {lab_pin.sym} 920 740 0 0 {name=l24 lab=A1}
C {lab_pin.sym} 960 710 0 0 {name=l25 lab=VDDP}
C {lab_pin.sym} 960 740 0 0 {name=l26 lab=VDDP}
T {drives 4 tree pmos and 4 nmos} 1000 730 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1360 740 0 0 {name=MNA1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1380 710 0 0 {name=l27 lab=AN1}
C {lab_pin.sym} 1340 740 0 0 {name=l28 lab=A1}
C {lab_pin.sym} 1380 770 0 0 {name=l29 lab=VSS}
C {lab_pin.sym} 1380 740 0 0 {name=l30 lab=VSS}
T {half the pmos} 1420 730 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1780 740 0 0 {name=MPA2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1800 770 0 0 {name=l31 lab=AN2}
C {lab_pin.sym} 1760 740 0 0 {name=l32 lab=A2}
C {lab_pin.sym} 1800 710 0 0 {name=l33 lab=VDDP}
C {lab_pin.sym} 1800 740 0 0 {name=l34 lab=VDDP}
T {drives 4 tree pmos and 4 nmos} 1840 730 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 740 0 0 {name=MNA2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 710 0 0 {name=l35 lab=AN2}
C {lab_pin.sym} 2180 740 0 0 {name=l36 lab=A2}
C {lab_pin.sym} 2220 770 0 0 {name=l37 lab=VSS}
C {lab_pin.sym} 2220 740 0 0 {name=l38 lab=VSS}
T {half the pmos} 2260 730 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 900 0 0 {name=MPE l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 930 0 0 {name=l39 lab=ENB}
C {lab_pin.sym} 80 900 0 0 {name=l40 lab=WLEN}
C {lab_pin.sym} 120 870 0 0 {name=l41 lab=VDDP}
C {lab_pin.sym} 120 900 0 0 {name=l42 lab=VDDP}
T {ends the wordline pulse} 160 890 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 900 0 0 {name=MNE l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 870 0 0 {name=l43 lab=ENB}
C {lab_pin.sym} 500 900 0 0 {name=l44 lab=WLEN}
C {lab_pin.sym} 540 930 0 0 {name=l45 lab=VSS}
C {lab_pin.sym} 540 900 0 0 {name=l46 lab=VSS}
T {fast fall opens the tree root} 580 890 0 0 0.2 0.2 {}
T {shared pull-up tree} 0 1020 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 1120 0 0 {name=MPR l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 1150 0 0 {name=l47 lab=T}
C {lab_pin.sym} 80 1120 0 0 {name=l48 lab=ENB}
C {lab_pin.sym} 120 1090 0 0 {name=l49 lab=VDDP}
C {lab_pin.sym} 120 1120 0 0 {name=l50 lab=VDDP}
T {root, one path at a time} 160 1110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 1120 0 0 {name=MPT0 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 1150 0 0 {name=l51 lab=T0}
C {lab_pin.sym} 500 1120 0 0 {name=l52 lab=A2}
C {lab_pin.sym} 540 1090 0 0 {name=l53 lab=T}
C {lab_pin.sym} 540 1120 0 0 {name=l54 lab=VDDP}
T {stack of four, wide} 580 1110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 940 1120 0 0 {name=MPT00 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 960 1150 0 0 {name=l55 lab=T00}
C {lab_pin.sym} 920 1120 0 0 {name=l56 lab=A1}
C {lab_pin.sym} 960 1090 0 0 {name=l57 lab=T0}
C {lab_pin.sym} 960 1120 0 0 {name=l58 lab=VDDP}
T {stack of four, wide} 1000 1110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1360 1120 0 0 {name=MPT000 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1380 1150 0 0 {name=l59 lab=NOR0}
C {lab_pin.sym} 1340 1120 0 0 {name=l60 lab=A0}
C {lab_pin.sym} 1380 1090 0 0 {name=l61 lab=T00}
C {lab_pin.sym} 1380 1120 0 0 {name=l62 lab=VDDP}
T {stack of four, wide} 1420 1110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1780 1120 0 0 {name=MPT001 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1800 1150 0 0 {name=l63 lab=NOR1}
C {lab_pin.sym} 1760 1120 0 0 {name=l64 lab=AN0}
C {lab_pin.sym} 1800 1090 0 0 {name=l65 lab=T00}
C {lab_pin.sym} 1800 1120 0 0 {name=l66 lab=VDDP}
T {stack of four, wide} 1840 1110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 1120 0 0 {name=MPT01 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2220 1150 0 0 {name=l67 lab=T01}
C {lab_pin.sym} 2180 1120 0 0 {name=l68 lab=AN1}
C {lab_pin.sym} 2220 1090 0 0 {name=l69 lab=T0}
C {lab_pin.sym} 2220 1120 0 0 {name=l70 lab=VDDP}
T {stack of four, wide} 2260 1110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 1280 0 0 {name=MPT010 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 1310 0 0 {name=l71 lab=NOR2}
C {lab_pin.sym} 80 1280 0 0 {name=l72 lab=A0}
C {lab_pin.sym} 120 1250 0 0 {name=l73 lab=T01}
C {lab_pin.sym} 120 1280 0 0 {name=l74 lab=VDDP}
T {stack of four, wide} 160 1270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 1280 0 0 {name=MPT011 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 1310 0 0 {name=l75 lab=NOR3}
C {lab_pin.sym} 500 1280 0 0 {name=l76 lab=AN0}
C {lab_pin.sym} 540 1250 0 0 {name=l77 lab=T01}
C {lab_pin.sym} 540 1280 0 0 {name=l78 lab=VDDP}
T {stack of four, wide} 580 1270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 940 1280 0 0 {name=MPT1 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 960 1310 0 0 {name=l79 lab=T1}
C {lab_pin.sym} 920 1280 0 0 {name=l80 lab=AN2}
C {lab_pin.sym} 960 1250 0 0 {name=l81 lab=T}
C {lab_pin.sym} 960 1280 0 0 {name=l82 lab=VDDP}
T {stack of four, wide} 1000 1270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1360 1280 0 0 {name=MPT10 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1380 1310 0 0 {name=l83 lab=T10}
C {lab_pin.sym} 1340 1280 0 0 {name=l84 lab=A1}
C {lab_pin.sym} 1380 1250 0 0 {name=l85 lab=T1}
C {lab_pin.sym} 1380 1280 0 0 {name=l86 lab=VDDP}
T {stack of four, wide} 1420 1270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1780 1280 0 0 {name=MPT100 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1800 1310 0 0 {name=l87 lab=NOR4}
C {lab_pin.sym} 1760 1280 0 0 {name=l88 lab=A0}
C {lab_pin.sym} 1800 1250 0 0 {name=l89 lab=T10}
C {lab_pin.sym} 1800 1280 0 0 {name=l90 lab=VDDP}
T {stack of four, wide} 1840 1270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 1280 0 0 {name=MPT101 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2220 1310 0 0 {name=l91 lab=NOR5}
C {lab_pin.sym} 2180 1280 0 0 {name=l92 lab=AN0}
C {lab_pin.sym} 2220 1250 0 0 {name=l93 lab=T10}
C {lab_pin.sym} 2220 1280 0 0 {name=l94 lab=VDDP}
T {stack of four, wide} 2260 1270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 1440 0 0 {name=MPT11 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 1470 0 0 {name=l95 lab=T11}
C {lab_pin.sym} 80 1440 0 0 {name=l96 lab=AN1}
C {lab_pin.sym} 120 1410 0 0 {name=l97 lab=T1}
C {lab_pin.sym} 120 1440 0 0 {name=l98 lab=VDDP}
T {stack of four, wide} 160 1430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 1440 0 0 {name=MPT110 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 1470 0 0 {name=l99 lab=NOR6}
C {lab_pin.sym} 500 1440 0 0 {name=l100 lab=A0}
C {lab_pin.sym} 540 1410 0 0 {name=l101 lab=T11}
C {lab_pin.sym} 540 1440 0 0 {name=l102 lab=VDDP}
T {stack of four, wide} 580 1430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 940 1440 0 0 {name=MPT111 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 960 1470 0 0 {name=l103 lab=NOR7}
C {lab_pin.sym} 920 1440 0 0 {name=l104 lab=AN0}
C {lab_pin.sym} 960 1410 0 0 {name=l105 lab=T11}
C {lab_pin.sym} 960 1440 0 0 {name=l106 lab=VDDP}
T {stack of four, wide} 1000 1430 0 0 0.2 0.2 {}
T {nor pull-downs} 0 1560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 1660 0 0 {name=MN00 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 1630 0 0 {name=l107 lab=NOR0}
C {lab_pin.sym} 80 1660 0 0 {name=l108 lab=ENB}
C {lab_pin.sym} 120 1690 0 0 {name=l109 lab=VSS}
C {lab_pin.sym} 120 1660 0 0 {name=l110 lab=VSS}
T {clears the word at pulse end} 160 1650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 1660 0 0 {name=MN01 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 1630 0 0 {name=l111 lab=NOR0}
C {lab_pin.sym} 500 1660 0 0 {name=l112 lab=A2}
C {lab_pin.sym} 540 1690 0 0 {name=l113 lab=VSS}
C {lab_pin.sym} 540 1660 0 0 {name=l114 lab=VSS}
T {holds low, small drain} 580 1650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 940 1660 0 0 {name=MN02 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 960 1630 0 0 {name=l115 lab=NOR0}
C {lab_pin.sym} 920 1660 0 0 {name=l116 lab=A1}
C {lab_pin.sym} 960 1690 0 0 {name=l117 lab=VSS}
C {lab_pin.sym} 960 1660 0 0 {name=l118 lab=VSS}
T {holds low, small drain} 1000 1650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1360 1660 0 0 {name=MN03 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1380 1630 0 0 {name=l119 lab=NOR0}
C {lab_pin.sym} 1340 1660 0 0 {name=l120 lab=A0}
C {lab_pin.sym} 1380 1690 0 0 {name=l121 lab=VSS}
C {lab_pin.sym} 1380 1660 0 0 {name=l122 lab=VSS}
T {holds low, small drain} 1420 1650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1780 1660 0 0 {name=MN10 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1800 1630 0 0 {name=l123 lab=NOR1}
C {lab_pin.sym} 1760 1660 0 0 {name=l124 lab=ENB}
C {lab_pin.sym} 1800 1690 0 0 {name=l125 lab=VSS}
C {lab_pin.sym} 1800 1660 0 0 {name=l126 lab=VSS}
T {clears the word at pulse end} 1840 1650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 1660 0 0 {name=MN11 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 1630 0 0 {name=l127 lab=NOR1}
C {lab_pin.sym} 2180 1660 0 0 {name=l128 lab=A2}
C {lab_pin.sym} 2220 1690 0 0 {name=l129 lab=VSS}
C {lab_pin.sym} 2220 1660 0 0 {name=l130 lab=VSS}
T {holds low, small drain} 2260 1650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 1820 0 0 {name=MN12 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 1790 0 0 {name=l131 lab=NOR1}
C {lab_pin.sym} 80 1820 0 0 {name=l132 lab=A1}
C {lab_pin.sym} 120 1850 0 0 {name=l133 lab=VSS}
C {lab_pin.sym} 120 1820 0 0 {name=l134 lab=VSS}
T {holds low, small drain} 160 1810 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 1820 0 0 {name=MN13 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 1790 0 0 {name=l135 lab=NOR1}
C {lab_pin.sym} 500 1820 0 0 {name=l136 lab=AN0}
C {lab_pin.sym} 540 1850 0 0 {name=l137 lab=VSS}
C {lab_pin.sym} 540 1820 0 0 {name=l138 lab=VSS}
T {holds low, small drain} 580 1810 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 940 1820 0 0 {name=MN20 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 960 1790 0 0 {name=l139 lab=NOR2}
C {lab_pin.sym} 920 1820 0 0 {name=l140 lab=ENB}
C {lab_pin.sym} 960 1850 0 0 {name=l141 lab=VSS}
C {lab_pin.sym} 960 1820 0 0 {name=l142 lab=VSS}
T {clears the word at pulse end} 1000 1810 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1360 1820 0 0 {name=MN21 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1380 1790 0 0 {name=l143 lab=NOR2}
C {lab_pin.sym} 1340 1820 0 0 {name=l144 lab=A2}
C {lab_pin.sym} 1380 1850 0 0 {name=l145 lab=VSS}
C {lab_pin.sym} 1380 1820 0 0 {name=l146 lab=VSS}
T {holds low, small drain} 1420 1810 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1780 1820 0 0 {name=MN22 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1800 1790 0 0 {name=l147 lab=NOR2}
C {lab_pin.sym} 1760 1820 0 0 {name=l148 lab=AN1}
C {lab_pin.sym} 1800 1850 0 0 {name=l149 lab=VSS}
C {lab_pin.sym} 1800 1820 0 0 {name=l150 lab=VSS}
T {holds low, small drain} 1840 1810 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 1820 0 0 {name=MN23 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 1790 0 0 {name=l151 lab=NOR2}
C {lab_pin.sym} 2180 1820 0 0 {name=l152 lab=A0}
C {lab_pin.sym} 2220 1850 0 0 {name=l153 lab=VSS}
C {lab_pin.sym} 2220 1820 0 0 {name=l154 lab=VSS}
T {holds low, small drain} 2260 1810 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 1980 0 0 {name=MN30 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 1950 0 0 {name=l155 lab=NOR3}
C {lab_pin.sym} 80 1980 0 0 {name=l156 lab=ENB}
C {lab_pin.sym} 120 2010 0 0 {name=l157 lab=VSS}
C {lab_pin.sym} 120 1980 0 0 {name=l158 lab=VSS}
T {clears the word at pulse end} 160 1970 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 1980 0 0 {name=MN31 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 1950 0 0 {name=l159 lab=NOR3}
C {lab_pin.sym} 500 1980 0 0 {name=l160 lab=A2}
C {lab_pin.sym} 540 2010 0 0 {name=l161 lab=VSS}
C {lab_pin.sym} 540 1980 0 0 {name=l162 lab=VSS}
T {holds low, small drain} 580 1970 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 940 1980 0 0 {name=MN32 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 960 1950 0 0 {name=l163 lab=NOR3}
C {lab_pin.sym} 920 1980 0 0 {name=l164 lab=AN1}
C {lab_pin.sym} 960 2010 0 0 {name=l165 lab=VSS}
C {lab_pin.sym} 960 1980 0 0 {name=l166 lab=VSS}
T {holds low, small drain} 1000 1970 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1360 1980 0 0 {name=MN33 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1380 1950 0 0 {name=l167 lab=NOR3}
C {lab_pin.sym} 1340 1980 0 0 {name=l168 lab=AN0}
C {lab_pin.sym} 1380 2010 0 0 {name=l169 lab=VSS}
C {lab_pin.sym} 1380 1980 0 0 {name=l170 lab=VSS}
T {holds low, small drain} 1420 1970 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1780 1980 0 0 {name=MN40 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1800 1950 0 0 {name=l171 lab=NOR4}
C {lab_pin.sym} 1760 1980 0 0 {name=l172 lab=ENB}
C {lab_pin.sym} 1800 2010 0 0 {name=l173 lab=VSS}
C {lab_pin.sym} 1800 1980 0 0 {name=l174 lab=VSS}
T {clears the word at pulse end} 1840 1970 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 1980 0 0 {name=MN41 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 1950 0 0 {name=l175 lab=NOR4}
C {lab_pin.sym} 2180 1980 0 0 {name=l176 lab=AN2}
C {lab_pin.sym} 2220 2010 0 0 {name=l177 lab=VSS}
C {lab_pin.sym} 2220 1980 0 0 {name=l178 lab=VSS}
T {holds low, small drain} 2260 1970 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 2140 0 0 {name=MN42 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 2110 0 0 {name=l179 lab=NOR4}
C {lab_pin.sym} 80 2140 0 0 {name=l180 lab=A1}
C {lab_pin.sym} 120 2170 0 0 {name=l181 lab=VSS}
C {lab_pin.sym} 120 2140 0 0 {name=l182 lab=VSS}
T {holds low, small drain} 160 2130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 2140 0 0 {name=MN43 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 2110 0 0 {name=l183 lab=NOR4}
C {lab_pin.sym} 500 2140 0 0 {name=l184 lab=A0}
C {lab_pin.sym} 540 2170 0 0 {name=l185 lab=VSS}
C {lab_pin.sym} 540 2140 0 0 {name=l186 lab=VSS}
T {holds low, small drain} 580 2130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 940 2140 0 0 {name=MN50 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 960 2110 0 0 {name=l187 lab=NOR5}
C {lab_pin.sym} 920 2140 0 0 {name=l188 lab=ENB}
C {lab_pin.sym} 960 2170 0 0 {name=l189 lab=VSS}
C {lab_pin.sym} 960 2140 0 0 {name=l190 lab=VSS}
T {clears the word at pulse end} 1000 2130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1360 2140 0 0 {name=MN51 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1380 2110 0 0 {name=l191 lab=NOR5}
C {lab_pin.sym} 1340 2140 0 0 {name=l192 lab=AN2}
C {lab_pin.sym} 1380 2170 0 0 {name=l193 lab=VSS}
C {lab_pin.sym} 1380 2140 0 0 {name=l194 lab=VSS}
T {holds low, small drain} 1420 2130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1780 2140 0 0 {name=MN52 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1800 2110 0 0 {name=l195 lab=NOR5}
C {lab_pin.sym} 1760 2140 0 0 {name=l196 lab=A1}
C {lab_pin.sym} 1800 2170 0 0 {name=l197 lab=VSS}
C {lab_pin.sym} 1800 2140 0 0 {name=l198 lab=VSS}
T {holds low, small drain} 1840 2130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 2140 0 0 {name=MN53 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 2110 0 0 {name=l199 lab=NOR5}
C {lab_pin.sym} 2180 2140 0 0 {name=l200 lab=AN0}
C {lab_pin.sym} 2220 2170 0 0 {name=l201 lab=VSS}
C {lab_pin.sym} 2220 2140 0 0 {name=l202 lab=VSS}
T {holds low, small drain} 2260 2130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 2300 0 0 {name=MN60 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 2270 0 0 {name=l203 lab=NOR6}
C {lab_pin.sym} 80 2300 0 0 {name=l204 lab=ENB}
C {lab_pin.sym} 120 2330 0 0 {name=l205 lab=VSS}
C {lab_pin.sym} 120 2300 0 0 {name=l206 lab=VSS}
T {clears the word at pulse end} 160 2290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 2300 0 0 {name=MN61 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 2270 0 0 {name=l207 lab=NOR6}
C {lab_pin.sym} 500 2300 0 0 {name=l208 lab=AN2}
C {lab_pin.sym} 540 2330 0 0 {name=l209 lab=VSS}
C {lab_pin.sym} 540 2300 0 0 {name=l210 lab=VSS}
T {holds low, small drain} 580 2290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 940 2300 0 0 {name=MN62 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 960 2270 0 0 {name=l211 lab=NOR6}
C {lab_pin.sym} 920 2300 0 0 {name=l212 lab=AN1}
C {lab_pin.sym} 960 2330 0 0 {name=l213 lab=VSS}
C {lab_pin.sym} 960 2300 0 0 {name=l214 lab=VSS}
T {holds low, small drain} 1000 2290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1360 2300 0 0 {name=MN63 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1380 2270 0 0 {name=l215 lab=NOR6}
C {lab_pin.sym} 1340 2300 0 0 {name=l216 lab=A0}
C {lab_pin.sym} 1380 2330 0 0 {name=l217 lab=VSS}
C {lab_pin.sym} 1380 2300 0 0 {name=l218 lab=VSS}
T {holds low, small drain} 1420 2290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1780 2300 0 0 {name=MN70 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1800 2270 0 0 {name=l219 lab=NOR7}
C {lab_pin.sym} 1760 2300 0 0 {name=l220 lab=ENB}
C {lab_pin.sym} 1800 2330 0 0 {name=l221 lab=VSS}
C {lab_pin.sym} 1800 2300 0 0 {name=l222 lab=VSS}
T {clears the word at pulse end} 1840 2290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 2300 0 0 {name=MN71 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 2270 0 0 {name=l223 lab=NOR7}
C {lab_pin.sym} 2180 2300 0 0 {name=l224 lab=AN2}
C {lab_pin.sym} 2220 2330 0 0 {name=l225 lab=VSS}
C {lab_pin.sym} 2220 2300 0 0 {name=l226 lab=VSS}
T {holds low, small drain} 2260 2290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 2460 0 0 {name=MN72 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 2430 0 0 {name=l227 lab=NOR7}
C {lab_pin.sym} 80 2460 0 0 {name=l228 lab=AN1}
C {lab_pin.sym} 120 2490 0 0 {name=l229 lab=VSS}
C {lab_pin.sym} 120 2460 0 0 {name=l230 lab=VSS}
T {holds low, small drain} 160 2450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 2460 0 0 {name=MN73 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 2430 0 0 {name=l231 lab=NOR7}
C {lab_pin.sym} 500 2460 0 0 {name=l232 lab=AN0}
C {lab_pin.sym} 540 2490 0 0 {name=l233 lab=VSS}
C {lab_pin.sym} 540 2460 0 0 {name=l234 lab=VSS}
T {holds low, small drain} 580 2450 0 0 0.2 0.2 {}
T {wordline drivers} 0 2580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 2680 0 0 {name=MPD0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 2710 0 0 {name=l235 lab=WLB0}
C {lab_pin.sym} 80 2680 0 0 {name=l236 lab=NOR0}
C {lab_pin.sym} 120 2650 0 0 {name=l237 lab=VDDP}
C {lab_pin.sym} 120 2680 0 0 {name=l238 lab=VDDP}
T {light load on nor node} 160 2670 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 2680 0 0 {name=MND0 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 2650 0 0 {name=l239 lab=WLB0}
C {lab_pin.sym} 500 2680 0 0 {name=l240 lab=NOR0}
C {lab_pin.sym} 540 2710 0 0 {name=l241 lab=VSS}
C {lab_pin.sym} 540 2680 0 0 {name=l242 lab=VSS}
T {light load on nor node} 580 2670 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 940 2680 0 0 {name=MPW0 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 960 2710 0 0 {name=l243 lab=WL0}
C {lab_pin.sym} 920 2680 0 0 {name=l244 lab=WLB0}
C {lab_pin.sym} 960 2650 0 0 {name=l245 lab=VDDP}
C {lab_pin.sym} 960 2680 0 0 {name=l246 lab=VDDP}
T {7 fF wordline, fast rise} 1000 2670 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1360 2680 0 0 {name=MNW0 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1380 2650 0 0 {name=l247 lab=WL0}
C {lab_pin.sym} 1340 2680 0 0 {name=l248 lab=WLB0}
C {lab_pin.sym} 1380 2710 0 0 {name=l249 lab=VSS}
C {lab_pin.sym} 1380 2680 0 0 {name=l250 lab=VSS}
T {fall sets the read swing} 1420 2670 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1780 2680 0 0 {name=MPD1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1800 2710 0 0 {name=l251 lab=WLB1}
C {lab_pin.sym} 1760 2680 0 0 {name=l252 lab=NOR1}
C {lab_pin.sym} 1800 2650 0 0 {name=l253 lab=VDDP}
C {lab_pin.sym} 1800 2680 0 0 {name=l254 lab=VDDP}
T {light load on nor node} 1840 2670 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 2680 0 0 {name=MND1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 2650 0 0 {name=l255 lab=WLB1}
C {lab_pin.sym} 2180 2680 0 0 {name=l256 lab=NOR1}
C {lab_pin.sym} 2220 2710 0 0 {name=l257 lab=VSS}
C {lab_pin.sym} 2220 2680 0 0 {name=l258 lab=VSS}
T {light load on nor node} 2260 2670 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 2840 0 0 {name=MPW1 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 2870 0 0 {name=l259 lab=WL1}
C {lab_pin.sym} 80 2840 0 0 {name=l260 lab=WLB1}
C {lab_pin.sym} 120 2810 0 0 {name=l261 lab=VDDP}
C {lab_pin.sym} 120 2840 0 0 {name=l262 lab=VDDP}
T {7 fF wordline, fast rise} 160 2830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 2840 0 0 {name=MNW1 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 2810 0 0 {name=l263 lab=WL1}
C {lab_pin.sym} 500 2840 0 0 {name=l264 lab=WLB1}
C {lab_pin.sym} 540 2870 0 0 {name=l265 lab=VSS}
C {lab_pin.sym} 540 2840 0 0 {name=l266 lab=VSS}
T {fall sets the read swing} 580 2830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 940 2840 0 0 {name=MPD2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 960 2870 0 0 {name=l267 lab=WLB2}
C {lab_pin.sym} 920 2840 0 0 {name=l268 lab=NOR2}
C {lab_pin.sym} 960 2810 0 0 {name=l269 lab=VDDP}
C {lab_pin.sym} 960 2840 0 0 {name=l270 lab=VDDP}
T {light load on nor node} 1000 2830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1360 2840 0 0 {name=MND2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1380 2810 0 0 {name=l271 lab=WLB2}
C {lab_pin.sym} 1340 2840 0 0 {name=l272 lab=NOR2}
C {lab_pin.sym} 1380 2870 0 0 {name=l273 lab=VSS}
C {lab_pin.sym} 1380 2840 0 0 {name=l274 lab=VSS}
T {light load on nor node} 1420 2830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1780 2840 0 0 {name=MPW2 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1800 2870 0 0 {name=l275 lab=WL2}
C {lab_pin.sym} 1760 2840 0 0 {name=l276 lab=WLB2}
C {lab_pin.sym} 1800 2810 0 0 {name=l277 lab=VDDP}
C {lab_pin.sym} 1800 2840 0 0 {name=l278 lab=VDDP}
T {7 fF wordline, fast rise} 1840 2830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 2840 0 0 {name=MNW2 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 2810 0 0 {name=l279 lab=WL2}
C {lab_pin.sym} 2180 2840 0 0 {name=l280 lab=WLB2}
C {lab_pin.sym} 2220 2870 0 0 {name=l281 lab=VSS}
C {lab_pin.sym} 2220 2840 0 0 {name=l282 lab=VSS}
T {fall sets the read swing} 2260 2830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 3000 0 0 {name=MPD3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 3030 0 0 {name=l283 lab=WLB3}
C {lab_pin.sym} 80 3000 0 0 {name=l284 lab=NOR3}
C {lab_pin.sym} 120 2970 0 0 {name=l285 lab=VDDP}
C {lab_pin.sym} 120 3000 0 0 {name=l286 lab=VDDP}
T {light load on nor node} 160 2990 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 3000 0 0 {name=MND3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 2970 0 0 {name=l287 lab=WLB3}
C {lab_pin.sym} 500 3000 0 0 {name=l288 lab=NOR3}
C {lab_pin.sym} 540 3030 0 0 {name=l289 lab=VSS}
C {lab_pin.sym} 540 3000 0 0 {name=l290 lab=VSS}
T {light load on nor node} 580 2990 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 940 3000 0 0 {name=MPW3 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 960 3030 0 0 {name=l291 lab=WL3}
C {lab_pin.sym} 920 3000 0 0 {name=l292 lab=WLB3}
C {lab_pin.sym} 960 2970 0 0 {name=l293 lab=VDDP}
C {lab_pin.sym} 960 3000 0 0 {name=l294 lab=VDDP}
T {7 fF wordline, fast rise} 1000 2990 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1360 3000 0 0 {name=MNW3 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1380 2970 0 0 {name=l295 lab=WL3}
C {lab_pin.sym} 1340 3000 0 0 {name=l296 lab=WLB3}
C {lab_pin.sym} 1380 3030 0 0 {name=l297 lab=VSS}
C {lab_pin.sym} 1380 3000 0 0 {name=l298 lab=VSS}
T {fall sets the read swing} 1420 2990 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1780 3000 0 0 {name=MPD4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1800 3030 0 0 {name=l299 lab=WLB4}
C {lab_pin.sym} 1760 3000 0 0 {name=l300 lab=NOR4}
C {lab_pin.sym} 1800 2970 0 0 {name=l301 lab=VDDP}
C {lab_pin.sym} 1800 3000 0 0 {name=l302 lab=VDDP}
T {light load on nor node} 1840 2990 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 3000 0 0 {name=MND4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 2970 0 0 {name=l303 lab=WLB4}
C {lab_pin.sym} 2180 3000 0 0 {name=l304 lab=NOR4}
C {lab_pin.sym} 2220 3030 0 0 {name=l305 lab=VSS}
C {lab_pin.sym} 2220 3000 0 0 {name=l306 lab=VSS}
T {light load on nor node} 2260 2990 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 3160 0 0 {name=MPW4 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 3190 0 0 {name=l307 lab=WL4}
C {lab_pin.sym} 80 3160 0 0 {name=l308 lab=WLB4}
C {lab_pin.sym} 120 3130 0 0 {name=l309 lab=VDDP}
C {lab_pin.sym} 120 3160 0 0 {name=l310 lab=VDDP}
T {7 fF wordline, fast rise} 160 3150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 3160 0 0 {name=MNW4 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 3130 0 0 {name=l311 lab=WL4}
C {lab_pin.sym} 500 3160 0 0 {name=l312 lab=WLB4}
C {lab_pin.sym} 540 3190 0 0 {name=l313 lab=VSS}
C {lab_pin.sym} 540 3160 0 0 {name=l314 lab=VSS}
T {fall sets the read swing} 580 3150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 940 3160 0 0 {name=MPD5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 960 3190 0 0 {name=l315 lab=WLB5}
C {lab_pin.sym} 920 3160 0 0 {name=l316 lab=NOR5}
C {lab_pin.sym} 960 3130 0 0 {name=l317 lab=VDDP}
C {lab_pin.sym} 960 3160 0 0 {name=l318 lab=VDDP}
T {light load on nor node} 1000 3150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1360 3160 0 0 {name=MND5 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1380 3130 0 0 {name=l319 lab=WLB5}
C {lab_pin.sym} 1340 3160 0 0 {name=l320 lab=NOR5}
C {lab_pin.sym} 1380 3190 0 0 {name=l321 lab=VSS}
C {lab_pin.sym} 1380 3160 0 0 {name=l322 lab=VSS}
T {light load on nor node} 1420 3150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1780 3160 0 0 {name=MPW5 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1800 3190 0 0 {name=l323 lab=WL5}
C {lab_pin.sym} 1760 3160 0 0 {name=l324 lab=WLB5}
C {lab_pin.sym} 1800 3130 0 0 {name=l325 lab=VDDP}
C {lab_pin.sym} 1800 3160 0 0 {name=l326 lab=VDDP}
T {7 fF wordline, fast rise} 1840 3150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 3160 0 0 {name=MNW5 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 3130 0 0 {name=l327 lab=WL5}
C {lab_pin.sym} 2180 3160 0 0 {name=l328 lab=WLB5}
C {lab_pin.sym} 2220 3190 0 0 {name=l329 lab=VSS}
C {lab_pin.sym} 2220 3160 0 0 {name=l330 lab=VSS}
T {fall sets the read swing} 2260 3150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 3320 0 0 {name=MPD6 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 3350 0 0 {name=l331 lab=WLB6}
C {lab_pin.sym} 80 3320 0 0 {name=l332 lab=NOR6}
C {lab_pin.sym} 120 3290 0 0 {name=l333 lab=VDDP}
C {lab_pin.sym} 120 3320 0 0 {name=l334 lab=VDDP}
T {light load on nor node} 160 3310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 3320 0 0 {name=MND6 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 3290 0 0 {name=l335 lab=WLB6}
C {lab_pin.sym} 500 3320 0 0 {name=l336 lab=NOR6}
C {lab_pin.sym} 540 3350 0 0 {name=l337 lab=VSS}
C {lab_pin.sym} 540 3320 0 0 {name=l338 lab=VSS}
T {light load on nor node} 580 3310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 940 3320 0 0 {name=MPW6 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 960 3350 0 0 {name=l339 lab=WL6}
C {lab_pin.sym} 920 3320 0 0 {name=l340 lab=WLB6}
C {lab_pin.sym} 960 3290 0 0 {name=l341 lab=VDDP}
C {lab_pin.sym} 960 3320 0 0 {name=l342 lab=VDDP}
T {7 fF wordline, fast rise} 1000 3310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1360 3320 0 0 {name=MNW6 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1380 3290 0 0 {name=l343 lab=WL6}
C {lab_pin.sym} 1340 3320 0 0 {name=l344 lab=WLB6}
C {lab_pin.sym} 1380 3350 0 0 {name=l345 lab=VSS}
C {lab_pin.sym} 1380 3320 0 0 {name=l346 lab=VSS}
T {fall sets the read swing} 1420 3310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1780 3320 0 0 {name=MPD7 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1800 3350 0 0 {name=l347 lab=WLB7}
C {lab_pin.sym} 1760 3320 0 0 {name=l348 lab=NOR7}
C {lab_pin.sym} 1800 3290 0 0 {name=l349 lab=VDDP}
C {lab_pin.sym} 1800 3320 0 0 {name=l350 lab=VDDP}
T {light load on nor node} 1840 3310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 3320 0 0 {name=MND7 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 3290 0 0 {name=l351 lab=WLB7}
C {lab_pin.sym} 2180 3320 0 0 {name=l352 lab=NOR7}
C {lab_pin.sym} 2220 3350 0 0 {name=l353 lab=VSS}
C {lab_pin.sym} 2220 3320 0 0 {name=l354 lab=VSS}
T {light load on nor node} 2260 3310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 3480 0 0 {name=MPW7 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 3510 0 0 {name=l355 lab=WL7}
C {lab_pin.sym} 80 3480 0 0 {name=l356 lab=WLB7}
C {lab_pin.sym} 120 3450 0 0 {name=l357 lab=VDDP}
C {lab_pin.sym} 120 3480 0 0 {name=l358 lab=VDDP}
T {7 fF wordline, fast rise} 160 3470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 3480 0 0 {name=MNW7 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 3450 0 0 {name=l359 lab=WL7}
C {lab_pin.sym} 500 3480 0 0 {name=l360 lab=WLB7}
C {lab_pin.sym} 540 3510 0 0 {name=l361 lab=VSS}
C {lab_pin.sym} 540 3480 0 0 {name=l362 lab=VSS}
T {fall sets the read swing} 580 3470 0 0 0.2 0.2 {}
