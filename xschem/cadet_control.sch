v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -300 0 0 0 {name=p1 lab=CLK}
C {ipin.sym} -300 40 0 0 {name=p2 lab=EN}
C {ipin.sym} -300 80 0 0 {name=p3 lab=WE}
C {ipin.sym} -300 120 0 0 {name=p4 lab=A0}
C {ipin.sym} -300 160 0 0 {name=p5 lab=A1}
C {ipin.sym} -300 200 0 0 {name=p6 lab=A2}
C {ipin.sym} -300 240 0 0 {name=p7 lab=D0}
C {ipin.sym} -300 280 0 0 {name=p8 lab=D1}
C {ipin.sym} -300 320 0 0 {name=p9 lab=D2}
C {ipin.sym} -300 360 0 0 {name=p10 lab=D3}
C {ipin.sym} -300 400 0 0 {name=p11 lab=D4}
C {ipin.sym} -300 440 0 0 {name=p12 lab=D5}
C {ipin.sym} -300 480 0 0 {name=p13 lab=D6}
C {ipin.sym} -300 520 0 0 {name=p14 lab=D7}
C {ipin.sym} -300 560 0 0 {name=p15 lab=PRE_HOLD}
C {opin.sym} -300 600 0 0 {name=p16 lab=AQ0}
C {opin.sym} -300 640 0 0 {name=p17 lab=AQ1}
C {opin.sym} -300 680 0 0 {name=p18 lab=AQ2}
C {opin.sym} -300 720 0 0 {name=p19 lab=DQ0}
C {opin.sym} -300 760 0 0 {name=p20 lab=DQ1}
C {opin.sym} -300 800 0 0 {name=p21 lab=DQ2}
C {opin.sym} -300 840 0 0 {name=p22 lab=DQ3}
C {opin.sym} -300 880 0 0 {name=p23 lab=DQ4}
C {opin.sym} -300 920 0 0 {name=p24 lab=DQ5}
C {opin.sym} -300 960 0 0 {name=p25 lab=DQ6}
C {opin.sym} -300 1000 0 0 {name=p26 lab=DQ7}
C {opin.sym} -300 1040 0 0 {name=p27 lab=WLEN}
C {opin.sym} -300 1080 0 0 {name=p28 lab=PRE_N}
C {opin.sym} -300 1120 0 0 {name=p29 lab=WEN}
C {opin.sym} -300 1160 0 0 {name=p30 lab=SAE}
C {iopin.sym} -300 1200 0 0 {name=p31 lab=VDDP}
C {iopin.sym} -300 1240 0 0 {name=p32 lab=VSS}
T {clock buffer and input flip-flops} 0 1360 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_buf_8.sym} 140 1460 0 0 {name=xclk VDD=VDDP VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 100 1460 0 0 {name=l33 lab=CLK}
C {lab_pin.sym} 180 1460 0 0 {name=l34 lab=CLKB}
T {13 clock pins} 100 1500 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nor2b_1.sym} 600 1460 0 0 {name=xgate VDD=VDDP VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 540 1440 0 0 {name=l35 lab=PRE_HOLD}
C {lab_pin.sym} 540 1480 0 0 {name=l36 lab=EN}
C {lab_pin.sym} 660 1460 0 0 {name=l37 lab=ENG}
T {en refused while held} 560 1500 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nor3_1.sym} 1060 1460 0 0 {name=xrst VDD=VDDP VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 1000 1420 0 0 {name=l38 lab=PRE_HOLD}
C {lab_pin.sym} 1000 1460 0 0 {name=l39 lab=DONER}
C {lab_pin.sym} 1000 1500 0 0 {name=l40 lab=DONEW}
C {lab_pin.sym} 1120 1460 0 0 {name=l41 lab=RSTB}
T {clears the access flop} 1020 1500 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 1520 1460 0 0 {name=xen VDD=VDDP VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 1430 1440 0 0 {name=l42 lab=CLKB}
C {lab_pin.sym} 1430 1460 0 0 {name=l43 lab=ENG}
C {lab_pin.sym} 1430 1480 0 0 {name=l44 lab=RSTB}
C {lab_pin.sym} 1610 1440 0 0 {name=l45 lab=ACT}
C {lab_pin.sym} 1610 1460 0 0 {name=l46 lab=ACTN}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 140 1620 0 0 {name=xwe VDD=VDDP VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 50 1600 0 0 {name=l47 lab=CLKB}
C {lab_pin.sym} 50 1620 0 0 {name=l48 lab=WE}
C {lab_pin.sym} 50 1640 0 0 {name=l49 lab=VDDP}
C {lab_pin.sym} 230 1600 0 0 {name=l50 lab=WEQ}
C {lab_pin.sym} 230 1620 0 0 {name=l51 lab=RDQ}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 600 1620 0 0 {name=xa0 VDD=VDDP VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 510 1600 0 0 {name=l52 lab=CLKB}
C {lab_pin.sym} 510 1620 0 0 {name=l53 lab=A0}
C {lab_pin.sym} 510 1640 0 0 {name=l54 lab=VDDP}
C {lab_pin.sym} 690 1600 0 0 {name=l55 lab=AQ0}
C {lab_pin.sym} 690 1620 0 0 {name=l56 lab=AQN0}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 1060 1620 0 0 {name=xa1 VDD=VDDP VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 970 1600 0 0 {name=l57 lab=CLKB}
C {lab_pin.sym} 970 1620 0 0 {name=l58 lab=A1}
C {lab_pin.sym} 970 1640 0 0 {name=l59 lab=VDDP}
C {lab_pin.sym} 1150 1600 0 0 {name=l60 lab=AQ1}
C {lab_pin.sym} 1150 1620 0 0 {name=l61 lab=AQN1}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 1520 1620 0 0 {name=xa2 VDD=VDDP VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 1430 1600 0 0 {name=l62 lab=CLKB}
C {lab_pin.sym} 1430 1620 0 0 {name=l63 lab=A2}
C {lab_pin.sym} 1430 1640 0 0 {name=l64 lab=VDDP}
C {lab_pin.sym} 1610 1600 0 0 {name=l65 lab=AQ2}
C {lab_pin.sym} 1610 1620 0 0 {name=l66 lab=AQN2}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 140 1780 0 0 {name=xd0 VDD=VDDP VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 50 1760 0 0 {name=l67 lab=CLKB}
C {lab_pin.sym} 50 1780 0 0 {name=l68 lab=D0}
C {lab_pin.sym} 50 1800 0 0 {name=l69 lab=VDDP}
C {lab_pin.sym} 230 1760 0 0 {name=l70 lab=DQ0}
C {lab_pin.sym} 230 1780 0 0 {name=l71 lab=DQN0}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 600 1780 0 0 {name=xd1 VDD=VDDP VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 510 1760 0 0 {name=l72 lab=CLKB}
C {lab_pin.sym} 510 1780 0 0 {name=l73 lab=D1}
C {lab_pin.sym} 510 1800 0 0 {name=l74 lab=VDDP}
C {lab_pin.sym} 690 1760 0 0 {name=l75 lab=DQ1}
C {lab_pin.sym} 690 1780 0 0 {name=l76 lab=DQN1}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 1060 1780 0 0 {name=xd2 VDD=VDDP VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 970 1760 0 0 {name=l77 lab=CLKB}
C {lab_pin.sym} 970 1780 0 0 {name=l78 lab=D2}
C {lab_pin.sym} 970 1800 0 0 {name=l79 lab=VDDP}
C {lab_pin.sym} 1150 1760 0 0 {name=l80 lab=DQ2}
C {lab_pin.sym} 1150 1780 0 0 {name=l81 lab=DQN2}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 1520 1780 0 0 {name=xd3 VDD=VDDP VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 1430 1760 0 0 {name=l82 lab=CLKB}
C {lab_pin.sym} 1430 1780 0 0 {name=l83 lab=D3}
C {lab_pin.sym} 1430 1800 0 0 {name=l84 lab=VDDP}
C {lab_pin.sym} 1610 1760 0 0 {name=l85 lab=DQ3}
C {lab_pin.sym} 1610 1780 0 0 {name=l86 lab=DQN3}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 140 1940 0 0 {name=xd4 VDD=VDDP VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 50 1920 0 0 {name=l87 lab=CLKB}
C {lab_pin.sym} 50 1940 0 0 {name=l88 lab=D4}
C {lab_pin.sym} 50 1960 0 0 {name=l89 lab=VDDP}
C {lab_pin.sym} 230 1920 0 0 {name=l90 lab=DQ4}
C {lab_pin.sym} 230 1940 0 0 {name=l91 lab=DQN4}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 600 1940 0 0 {name=xd5 VDD=VDDP VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 510 1920 0 0 {name=l92 lab=CLKB}
C {lab_pin.sym} 510 1940 0 0 {name=l93 lab=D5}
C {lab_pin.sym} 510 1960 0 0 {name=l94 lab=VDDP}
C {lab_pin.sym} 690 1920 0 0 {name=l95 lab=DQ5}
C {lab_pin.sym} 690 1940 0 0 {name=l96 lab=DQN5}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 1060 1940 0 0 {name=xd6 VDD=VDDP VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 970 1920 0 0 {name=l97 lab=CLKB}
C {lab_pin.sym} 970 1940 0 0 {name=l98 lab=D6}
C {lab_pin.sym} 970 1960 0 0 {name=l99 lab=VDDP}
C {lab_pin.sym} 1150 1920 0 0 {name=l100 lab=DQ6}
C {lab_pin.sym} 1150 1940 0 0 {name=l101 lab=DQN6}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 1520 1940 0 0 {name=xd7 VDD=VDDP VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 1430 1920 0 0 {name=l102 lab=CLKB}
C {lab_pin.sym} 1430 1940 0 0 {name=l103 lab=D7}
C {lab_pin.sym} 1430 1960 0 0 {name=l104 lab=VDDP}
C {lab_pin.sym} 1610 1920 0 0 {name=l105 lab=DQ7}
C {lab_pin.sym} 1610 1940 0 0 {name=l106 lab=DQN7}
T {wordline enable} 0 2060 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nand2_2.sym} 140 2160 0 0 {name=xwl1 VDD=VDDP VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 80 2140 0 0 {name=l107 lab=ACT}
C {lab_pin.sym} 80 2180 0 0 {name=l108 lab=RSTB}
C {lab_pin.sym} 200 2160 0 0 {name=l109 lab=WLENB}
T {stop ahead of the flop reset} 100 2200 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_4.sym} 600 2160 0 0 {name=xwl2 VDD=VDDP VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 560 2160 0 0 {name=l110 lab=WLENB}
C {lab_pin.sym} 640 2160 0 0 {name=l111 lab=WLEN}
T {decoder and replica enables} 560 2200 0 0 0.2 0.2 {}
T {replica wordline} 0 2280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 2380 0 0 {name=MRPE l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 2410 0 0 {name=l112 lab=RENB}
C {lab_pin.sym} 80 2380 0 0 {name=l113 lab=WLEN}
C {lab_pin.sym} 120 2350 0 0 {name=l114 lab=VDDP}
C {lab_pin.sym} 120 2380 0 0 {name=l115 lab=VDDP}
T {as decoder enable} 160 2370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 2380 0 0 {name=MRNE l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 2350 0 0 {name=l116 lab=RENB}
C {lab_pin.sym} 540 2380 0 0 {name=l117 lab=WLEN}
C {lab_pin.sym} 580 2410 0 0 {name=l118 lab=VSS}
C {lab_pin.sym} 580 2380 0 0 {name=l119 lab=VSS}
T {as decoder enable} 620 2370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1020 2380 0 0 {name=MRL0 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1040 2350 0 0 {name=l120 lab=VSS}
C {lab_pin.sym} 1000 2380 0 0 {name=l121 lab=RENB}
C {lab_pin.sym} 1040 2410 0 0 {name=l122 lab=VSS}
C {lab_pin.sym} 1040 2380 0 0 {name=l123 lab=VSS}
T {gate load of the other words} 1080 2370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1480 2380 0 0 {name=MRL1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1500 2350 0 0 {name=l124 lab=VSS}
C {lab_pin.sym} 1460 2380 0 0 {name=l125 lab=RENB}
C {lab_pin.sym} 1500 2410 0 0 {name=l126 lab=VSS}
C {lab_pin.sym} 1500 2380 0 0 {name=l127 lab=VSS}
T {gate load of the other words} 1540 2370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 2540 0 0 {name=MRL2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 2510 0 0 {name=l128 lab=VSS}
C {lab_pin.sym} 80 2540 0 0 {name=l129 lab=RENB}
C {lab_pin.sym} 120 2570 0 0 {name=l130 lab=VSS}
C {lab_pin.sym} 120 2540 0 0 {name=l131 lab=VSS}
T {gate load of the other words} 160 2530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 2540 0 0 {name=MRL3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 2510 0 0 {name=l132 lab=VSS}
C {lab_pin.sym} 540 2540 0 0 {name=l133 lab=RENB}
C {lab_pin.sym} 580 2570 0 0 {name=l134 lab=VSS}
C {lab_pin.sym} 580 2540 0 0 {name=l135 lab=VSS}
T {gate load of the other words} 620 2530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1020 2540 0 0 {name=MRL4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1040 2510 0 0 {name=l136 lab=VSS}
C {lab_pin.sym} 1000 2540 0 0 {name=l137 lab=RENB}
C {lab_pin.sym} 1040 2570 0 0 {name=l138 lab=VSS}
C {lab_pin.sym} 1040 2540 0 0 {name=l139 lab=VSS}
T {gate load of the other words} 1080 2530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1480 2540 0 0 {name=MRL5 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1500 2510 0 0 {name=l140 lab=VSS}
C {lab_pin.sym} 1460 2540 0 0 {name=l141 lab=RENB}
C {lab_pin.sym} 1500 2570 0 0 {name=l142 lab=VSS}
C {lab_pin.sym} 1500 2540 0 0 {name=l143 lab=VSS}
T {gate load of the other words} 1540 2530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 2700 0 0 {name=MRL6 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 2670 0 0 {name=l144 lab=VSS}
C {lab_pin.sym} 80 2700 0 0 {name=l145 lab=RENB}
C {lab_pin.sym} 120 2730 0 0 {name=l146 lab=VSS}
C {lab_pin.sym} 120 2700 0 0 {name=l147 lab=VSS}
T {gate load of the other words} 160 2690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 2700 0 0 {name=MRPR l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 2730 0 0 {name=l148 lab=RT}
C {lab_pin.sym} 540 2700 0 0 {name=l149 lab=RENB}
C {lab_pin.sym} 580 2670 0 0 {name=l150 lab=VDDP}
C {lab_pin.sym} 580 2700 0 0 {name=l151 lab=VDDP}
T {as tree root} 620 2690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1020 2700 0 0 {name=MRP2 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1040 2730 0 0 {name=l152 lab=RT2}
C {lab_pin.sym} 1000 2700 0 0 {name=l153 lab=VSS}
C {lab_pin.sym} 1040 2670 0 0 {name=l154 lab=RT}
C {lab_pin.sym} 1040 2700 0 0 {name=l155 lab=VDDP}
T {as tree, always on} 1080 2690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1480 2700 0 0 {name=MRP1 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1500 2730 0 0 {name=l156 lab=RT1}
C {lab_pin.sym} 1460 2700 0 0 {name=l157 lab=VSS}
C {lab_pin.sym} 1500 2670 0 0 {name=l158 lab=RT2}
C {lab_pin.sym} 1500 2700 0 0 {name=l159 lab=VDDP}
T {as tree, always on} 1540 2690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 2860 0 0 {name=MRP0 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 2890 0 0 {name=l160 lab=RNOR}
C {lab_pin.sym} 80 2860 0 0 {name=l161 lab=VSS}
C {lab_pin.sym} 120 2830 0 0 {name=l162 lab=RT1}
C {lab_pin.sym} 120 2860 0 0 {name=l163 lab=VDDP}
T {as tree, always on} 160 2850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 2860 0 0 {name=MRS0 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 2890 0 0 {name=l164 lab=RT}
C {lab_pin.sym} 540 2860 0 0 {name=l165 lab=VDDP}
C {lab_pin.sym} 580 2830 0 0 {name=l166 lab=RT}
C {lab_pin.sym} 580 2860 0 0 {name=l167 lab=VDDP}
T {off sibling branch} 620 2850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1020 2860 0 0 {name=MRS1 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1040 2890 0 0 {name=l168 lab=RT2}
C {lab_pin.sym} 1000 2860 0 0 {name=l169 lab=VDDP}
C {lab_pin.sym} 1040 2830 0 0 {name=l170 lab=RT2}
C {lab_pin.sym} 1040 2860 0 0 {name=l171 lab=VDDP}
T {off sibling branch} 1080 2850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1480 2860 0 0 {name=MRS2 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1500 2890 0 0 {name=l172 lab=RT1}
C {lab_pin.sym} 1460 2860 0 0 {name=l173 lab=VDDP}
C {lab_pin.sym} 1500 2830 0 0 {name=l174 lab=RT1}
C {lab_pin.sym} 1500 2860 0 0 {name=l175 lab=VDDP}
T {off sibling branch} 1540 2850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 3020 0 0 {name=MRN0 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 2990 0 0 {name=l176 lab=RNOR}
C {lab_pin.sym} 80 3020 0 0 {name=l177 lab=RENB}
C {lab_pin.sym} 120 3050 0 0 {name=l178 lab=VSS}
C {lab_pin.sym} 120 3020 0 0 {name=l179 lab=VSS}
T {as nor enable} 160 3010 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 3020 0 0 {name=MRN1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 2990 0 0 {name=l180 lab=RNOR}
C {lab_pin.sym} 540 3020 0 0 {name=l181 lab=VSS}
C {lab_pin.sym} 580 3050 0 0 {name=l182 lab=VSS}
C {lab_pin.sym} 580 3020 0 0 {name=l183 lab=VSS}
T {off literal, drain load} 620 3010 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1020 3020 0 0 {name=MRN2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1040 2990 0 0 {name=l184 lab=RNOR}
C {lab_pin.sym} 1000 3020 0 0 {name=l185 lab=VSS}
C {lab_pin.sym} 1040 3050 0 0 {name=l186 lab=VSS}
C {lab_pin.sym} 1040 3020 0 0 {name=l187 lab=VSS}
T {off literal, drain load} 1080 3010 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1480 3020 0 0 {name=MRN3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1500 2990 0 0 {name=l188 lab=RNOR}
C {lab_pin.sym} 1460 3020 0 0 {name=l189 lab=VSS}
C {lab_pin.sym} 1500 3050 0 0 {name=l190 lab=VSS}
C {lab_pin.sym} 1500 3020 0 0 {name=l191 lab=VSS}
T {off literal, drain load} 1540 3010 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 3180 0 0 {name=MRPD l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 3210 0 0 {name=l192 lab=RWLB}
C {lab_pin.sym} 80 3180 0 0 {name=l193 lab=RNOR}
C {lab_pin.sym} 120 3150 0 0 {name=l194 lab=VDDP}
C {lab_pin.sym} 120 3180 0 0 {name=l195 lab=VDDP}
T {as driver} 160 3170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 3180 0 0 {name=MRND l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 3150 0 0 {name=l196 lab=RWLB}
C {lab_pin.sym} 540 3180 0 0 {name=l197 lab=RNOR}
C {lab_pin.sym} 580 3210 0 0 {name=l198 lab=VSS}
C {lab_pin.sym} 580 3180 0 0 {name=l199 lab=VSS}
T {as driver} 620 3170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1020 3180 0 0 {name=MRPW l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1040 3210 0 0 {name=l200 lab=RWL}
C {lab_pin.sym} 1000 3180 0 0 {name=l201 lab=RWLB}
C {lab_pin.sym} 1040 3150 0 0 {name=l202 lab=VDDP}
C {lab_pin.sym} 1040 3180 0 0 {name=l203 lab=VDDP}
T {as driver} 1080 3170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1480 3180 0 0 {name=MRNW l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1500 3150 0 0 {name=l204 lab=RWL}
C {lab_pin.sym} 1460 3180 0 0 {name=l205 lab=RWLB}
C {lab_pin.sym} 1500 3210 0 0 {name=l206 lab=VSS}
C {lab_pin.sym} 1500 3180 0 0 {name=l207 lab=VSS}
T {as driver} 1540 3170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 3340 0 0 {name=MRG0 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 3310 0 0 {name=l208 lab=VSS}
C {lab_pin.sym} 80 3340 0 0 {name=l209 lab=RWL}
C {lab_pin.sym} 120 3370 0 0 {name=l210 lab=VSS}
C {lab_pin.sym} 120 3340 0 0 {name=l211 lab=VSS}
T {0.35 fF access gate} 160 3330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 3340 0 0 {name=MRG1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 3310 0 0 {name=l212 lab=VSS}
C {lab_pin.sym} 540 3340 0 0 {name=l213 lab=RWL}
C {lab_pin.sym} 580 3370 0 0 {name=l214 lab=VSS}
C {lab_pin.sym} 580 3340 0 0 {name=l215 lab=VSS}
T {0.35 fF access gate} 620 3330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1020 3340 0 0 {name=MRG2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1040 3310 0 0 {name=l216 lab=VSS}
C {lab_pin.sym} 1000 3340 0 0 {name=l217 lab=RWL}
C {lab_pin.sym} 1040 3370 0 0 {name=l218 lab=VSS}
C {lab_pin.sym} 1040 3340 0 0 {name=l219 lab=VSS}
T {0.35 fF access gate} 1080 3330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1480 3340 0 0 {name=MRG3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1500 3310 0 0 {name=l220 lab=VSS}
C {lab_pin.sym} 1460 3340 0 0 {name=l221 lab=RWL}
C {lab_pin.sym} 1500 3370 0 0 {name=l222 lab=VSS}
C {lab_pin.sym} 1500 3340 0 0 {name=l223 lab=VSS}
T {0.35 fF access gate} 1540 3330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 3500 0 0 {name=MRG4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 3470 0 0 {name=l224 lab=VSS}
C {lab_pin.sym} 80 3500 0 0 {name=l225 lab=RWL}
C {lab_pin.sym} 120 3530 0 0 {name=l226 lab=VSS}
C {lab_pin.sym} 120 3500 0 0 {name=l227 lab=VSS}
T {0.35 fF access gate} 160 3490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 3500 0 0 {name=MRG5 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 3470 0 0 {name=l228 lab=VSS}
C {lab_pin.sym} 540 3500 0 0 {name=l229 lab=RWL}
C {lab_pin.sym} 580 3530 0 0 {name=l230 lab=VSS}
C {lab_pin.sym} 580 3500 0 0 {name=l231 lab=VSS}
T {0.35 fF access gate} 620 3490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1020 3500 0 0 {name=MRG6 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1040 3470 0 0 {name=l232 lab=VSS}
C {lab_pin.sym} 1000 3500 0 0 {name=l233 lab=RWL}
C {lab_pin.sym} 1040 3530 0 0 {name=l234 lab=VSS}
C {lab_pin.sym} 1040 3500 0 0 {name=l235 lab=VSS}
T {0.35 fF access gate} 1080 3490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1480 3500 0 0 {name=MRG7 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1500 3470 0 0 {name=l236 lab=VSS}
C {lab_pin.sym} 1460 3500 0 0 {name=l237 lab=RWL}
C {lab_pin.sym} 1500 3530 0 0 {name=l238 lab=VSS}
C {lab_pin.sym} 1500 3500 0 0 {name=l239 lab=VSS}
T {0.35 fF access gate} 1540 3490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 3660 0 0 {name=MRC l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 3630 0 0 {name=l240 lab=RWL}
C {lab_pin.sym} 80 3660 0 0 {name=l241 lab=VSS}
C {lab_pin.sym} 120 3690 0 0 {name=l242 lab=VSS}
C {lab_pin.sym} 120 3660 0 0 {name=l243 lab=VSS}
T {as clamp, off} 160 3650 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 560 3660 0 0 {name=CRWL model=cparasitic C=3.75f spiceprefix=X}
C {lab_pin.sym} 560 3630 0 0 {name=l244 lab=RWL}
C {lab_pin.sym} 560 3690 0 0 {name=l245 lab=VSS}
T {25 um of wordline} 620 3680 0 0 0.2 0.2 {}
T {replica low detect} 0 3780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 3880 0 0 {name=MDP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 3910 0 0 {name=l246 lab=DETB}
C {lab_pin.sym} 80 3880 0 0 {name=l247 lab=RWL}
C {lab_pin.sym} 120 3850 0 0 {name=l248 lab=VDDP}
C {lab_pin.sym} 120 3880 0 0 {name=l249 lab=VDDP}
T {weak, trips low} 160 3870 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 3880 0 0 {name=MDN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 3850 0 0 {name=l250 lab=DETB}
C {lab_pin.sym} 540 3880 0 0 {name=l251 lab=RWL}
C {lab_pin.sym} 580 3910 0 0 {name=l252 lab=VSS}
C {lab_pin.sym} 580 3880 0 0 {name=l253 lab=VSS}
T {strong, trips low} 620 3870 0 0 0.2 0.2 {}
T {precharge and write enables} 0 4000 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nand3_1.sym} 140 4100 0 0 {name=xpre VDD=VDDP VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 80 4060 0 0 {name=l254 lab=ACTN}
C {lab_pin.sym} 80 4100 0 0 {name=l255 lab=WLENB}
C {lab_pin.sym} 80 4140 0 0 {name=l256 lab=DETB}
C {lab_pin.sym} 200 4100 0 0 {name=l257 lab=PREI}
C {sg13g2_stdcells/sg13g2_buf_4.sym} 600 4100 0 0 {name=xpreb VDD=VDDP VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 560 4100 0 0 {name=l258 lab=PREI}
C {lab_pin.sym} 640 4100 0 0 {name=l259 lab=PRE_N}
T {24 fF of precharge gates} 560 4140 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 1060 4100 0 0 {name=xwx VDD=VDDP VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 1000 4080 0 0 {name=l260 lab=WLENB}
C {lab_pin.sym} 1000 4120 0 0 {name=l261 lab=DETB}
C {lab_pin.sym} 1120 4100 0 0 {name=l262 lab=WX}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 1520 4100 0 0 {name=xwen VDD=VDDP VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 1460 4080 0 0 {name=l263 lab=WEQ}
C {lab_pin.sym} 1460 4120 0 0 {name=l264 lab=WX}
C {lab_pin.sym} 1580 4100 0 0 {name=l265 lab=WENB}
C {sg13g2_stdcells/sg13g2_inv_4.sym} 140 4260 0 0 {name=xwenb VDD=VDDP VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 100 4260 0 0 {name=l266 lab=WENB}
C {lab_pin.sym} 180 4260 0 0 {name=l267 lab=WEN}
T {16 fF of write gates} 100 4300 0 0 0.2 0.2 {}
T {sense enable chain} 0 4380 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 140 4480 0 0 {name=xs0 VDD=VDDP VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 80 4460 0 0 {name=l268 lab=RWL}
C {lab_pin.sym} 80 4500 0 0 {name=l269 lab=RDQ}
C {lab_pin.sym} 200 4480 0 0 {name=l270 lab=S0}
T {read gate at chain input} 100 4520 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 600 4480 0 0 {name=xs1 VDD=VDDP VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 560 4480 0 0 {name=l271 lab=S0}
C {lab_pin.sym} 640 4480 0 0 {name=l272 lab=S1}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1060 4480 0 0 {name=xs2 VDD=VDDP VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 1020 4480 0 0 {name=l273 lab=S1}
C {lab_pin.sym} 1100 4480 0 0 {name=l274 lab=S2}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1520 4480 0 0 {name=xs3 VDD=VDDP VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 1480 4480 0 0 {name=l275 lab=S2}
C {lab_pin.sym} 1560 4480 0 0 {name=l276 lab=S3}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 140 4640 0 0 {name=xr1 VDD=VDDP VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 100 4640 0 0 {name=l277 lab=S3}
C {lab_pin.sym} 180 4640 0 0 {name=l278 lab=R1}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 600 4640 0 0 {name=xr2 VDD=VDDP VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 560 4640 0 0 {name=l279 lab=R1}
C {lab_pin.sym} 640 4640 0 0 {name=l280 lab=R2}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1060 4640 0 0 {name=xr3 VDD=VDDP VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 1020 4640 0 0 {name=l281 lab=R2}
C {lab_pin.sym} 1100 4640 0 0 {name=l282 lab=R3}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1520 4640 0 0 {name=xr4 VDD=VDDP VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 1480 4640 0 0 {name=l283 lab=R3}
C {lab_pin.sym} 1560 4640 0 0 {name=l284 lab=R4}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 140 4800 0 0 {name=xr5 VDD=VDDP VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 100 4800 0 0 {name=l285 lab=R4}
C {lab_pin.sym} 180 4800 0 0 {name=l286 lab=R5}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 600 4800 0 0 {name=xr6 VDD=VDDP VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 560 4800 0 0 {name=l287 lab=R5}
C {lab_pin.sym} 640 4800 0 0 {name=l288 lab=DONER}
C {sg13g2_stdcells/sg13g2_buf_4.sym} 1060 4800 0 0 {name=xsae VDD=VDDP VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 1020 4800 0 0 {name=l289 lab=S3}
C {lab_pin.sym} 1100 4800 0 0 {name=l290 lab=SAE}
T {32 fF of sense amplifiers} 1020 4840 0 0 0.2 0.2 {}
T {write pulse} 0 4920 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 140 5020 0 0 {name=xw0 VDD=VDDP VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 80 5000 0 0 {name=l291 lab=RWL}
C {lab_pin.sym} 80 5040 0 0 {name=l292 lab=WEQ}
C {lab_pin.sym} 200 5020 0 0 {name=l293 lab=W0}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 600 5020 0 0 {name=xw1 VDD=VDDP VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 560 5020 0 0 {name=l294 lab=W0}
C {lab_pin.sym} 640 5020 0 0 {name=l295 lab=W1}
C {sg13g2_stdcells/sg13g2_dlygate4sd1_1.sym} 1060 5020 0 0 {name=xwd0 VDD=VDDP VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 1020 5020 0 0 {name=l296 lab=W1}
C {lab_pin.sym} 1100 5020 0 0 {name=l297 lab=DONEW}
