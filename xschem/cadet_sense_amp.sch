v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -600 -600 0 0 {name=p1 lab=SAE}
C {ipin.sym} -600 -560 0 0 {name=p2 lab=BL}
C {ipin.sym} -600 -520 0 0 {name=p3 lab=BLB}
C {ipin.sym} -600 -480 0 0 {name=p4 lab=TRIM3}
C {ipin.sym} -600 -440 0 0 {name=p5 lab=TRIM2}
C {ipin.sym} -600 -400 0 0 {name=p6 lab=TRIM1}
C {ipin.sym} -600 -360 0 0 {name=p7 lab=TRIM0}
C {opin.sym} -600 -320 0 0 {name=p8 lab=OUT}
C {opin.sym} -600 -280 0 0 {name=p9 lab=OUTB}
C {iopin.sym} -600 -240 0 0 {name=p10 lab=VDDP}
C {iopin.sym} -600 -200 0 0 {name=p11 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 300 0 0 {name=M1 l=0.27u w=5.5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 300 0 0 {name=l1 sig_type=std_logic lab=BL}
C {lab_pin.sym} 20 270 0 1 {name=l2 sig_type=std_logic lab=INT}
C {lab_pin.sym} 20 330 0 1 {name=l3 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 20 300 0 1 {name=l4 sig_type=std_logic lab=VSS}
T {1.5 um2 gate: 4.7 mV sigma, step near 3.7 mV} 60 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 300 0 0 {name=M2 l=0.27u w=5.5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 300 0 0 {name=l5 sig_type=std_logic lab=BLB}
C {lab_pin.sym} 420 270 0 1 {name=l6 sig_type=std_logic lab=INTB}
C {lab_pin.sym} 420 330 0 1 {name=l7 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 420 300 0 1 {name=l8 sig_type=std_logic lab=VSS}
T {matched to M1} 460 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 500 0 0 {name=M0 l=0.13u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 500 0 0 {name=l9 sig_type=std_logic lab=SAE}
C {lab_pin.sym} 220 470 0 1 {name=l10 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 220 530 0 1 {name=l11 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 500 0 1 {name=l12 sig_type=std_logic lab=VSS}
T {moderate tail: a strong one collapses INT at ff before the latch} 260 490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 100 0 0 {name=M3 l=0.4u w=3u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 100 0 0 {name=l13 sig_type=std_logic lab=LATB}
C {lab_pin.sym} 20 70 0 1 {name=l14 sig_type=std_logic lab=LAT}
C {lab_pin.sym} 20 130 0 1 {name=l15 sig_type=std_logic lab=INT}
C {lab_pin.sym} 20 100 0 1 {name=l16 sig_type=std_logic lab=VSS}
T {1.2 um2: latch offset refers almost 1:1} 60 90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 100 0 0 {name=M4 l=0.4u w=3u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 100 0 0 {name=l17 sig_type=std_logic lab=LAT}
C {lab_pin.sym} 420 70 0 1 {name=l18 sig_type=std_logic lab=LATB}
C {lab_pin.sym} 420 130 0 1 {name=l19 sig_type=std_logic lab=INTB}
C {lab_pin.sym} 420 100 0 1 {name=l20 sig_type=std_logic lab=VSS}
T {matched to M3} 460 90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -100 0 0 {name=M5 l=0.4u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 -100 0 0 {name=l21 sig_type=std_logic lab=LATB}
C {lab_pin.sym} 20 -130 0 1 {name=l22 sig_type=std_logic lab=VDDP}
C {lab_pin.sym} 20 -70 0 1 {name=l23 sig_type=std_logic lab=LAT}
C {lab_pin.sym} 20 -100 0 1 {name=l24 sig_type=std_logic lab=VDDP}
T {0.6 um2 for the same reason} 60 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -100 0 0 {name=M6 l=0.4u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 -100 0 0 {name=l25 sig_type=std_logic lab=LAT}
C {lab_pin.sym} 420 -130 0 1 {name=l26 sig_type=std_logic lab=VDDP}
C {lab_pin.sym} 420 -70 0 1 {name=l27 sig_type=std_logic lab=LATB}
C {lab_pin.sym} 420 -100 0 1 {name=l28 sig_type=std_logic lab=VDDP}
T {matched to M5} 460 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -300 200 0 0 {name=M7 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -320 200 0 0 {name=l29 sig_type=std_logic lab=SAE}
C {lab_pin.sym} -280 170 0 1 {name=l30 sig_type=std_logic lab=VDDP}
C {lab_pin.sym} -280 230 0 1 {name=l31 sig_type=std_logic lab=INT}
C {lab_pin.sym} -280 200 0 1 {name=l32 sig_type=std_logic lab=VDDP}
T {resets 28 fF well inside the precharge} -240 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 200 0 0 {name=M8 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 680 200 0 0 {name=l33 sig_type=std_logic lab=SAE}
C {lab_pin.sym} 720 170 0 1 {name=l34 sig_type=std_logic lab=VDDP}
C {lab_pin.sym} 720 230 0 1 {name=l35 sig_type=std_logic lab=INTB}
C {lab_pin.sym} 720 200 0 1 {name=l36 sig_type=std_logic lab=VDDP}
T {matched to M7} 760 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -300 -100 0 0 {name=M9 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -320 -100 0 0 {name=l37 sig_type=std_logic lab=SAE}
C {lab_pin.sym} -280 -130 0 1 {name=l38 sig_type=std_logic lab=VDDP}
C {lab_pin.sym} -280 -70 0 1 {name=l39 sig_type=std_logic lab=LAT}
C {lab_pin.sym} -280 -100 0 1 {name=l40 sig_type=std_logic lab=VDDP}
T {small node, small reset} -240 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -100 0 0 {name=M10 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 680 -100 0 0 {name=l41 sig_type=std_logic lab=SAE}
C {lab_pin.sym} 720 -130 0 1 {name=l42 sig_type=std_logic lab=VDDP}
C {lab_pin.sym} 720 -70 0 1 {name=l43 sig_type=std_logic lab=LATB}
C {lab_pin.sym} 720 -100 0 1 {name=l44 sig_type=std_logic lab=VDDP}
T {matched to M9} 760 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -200 0 0 {name=M11 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 -200 0 0 {name=l45 sig_type=std_logic lab=LAT}
C {lab_pin.sym} 1020 -230 0 1 {name=l46 sig_type=std_logic lab=VDDP}
C {lab_pin.sym} 1020 -170 0 1 {name=l47 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 1020 -200 0 1 {name=l48 sig_type=std_logic lab=VDDP}
T {nmos-heavy: low trip point hides the losing side dip} 1060 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 -50 0 0 {name=M12 l=0.13u w=1.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 -50 0 0 {name=l49 sig_type=std_logic lab=LAT}
C {lab_pin.sym} 1020 -80 0 1 {name=l50 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 1020 -20 0 1 {name=l51 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1020 -50 0 1 {name=l52 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 150 0 0 {name=M13 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 150 0 0 {name=l53 sig_type=std_logic lab=LATB}
C {lab_pin.sym} 1020 120 0 1 {name=l54 sig_type=std_logic lab=VDDP}
C {lab_pin.sym} 1020 180 0 1 {name=l55 sig_type=std_logic lab=OUTB}
C {lab_pin.sym} 1020 150 0 1 {name=l56 sig_type=std_logic lab=VDDP}
T {matched to M11} 1060 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 300 0 0 {name=M14 l=0.13u w=1.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 300 0 0 {name=l57 sig_type=std_logic lab=LATB}
C {lab_pin.sym} 1020 270 0 1 {name=l58 sig_type=std_logic lab=OUTB}
C {lab_pin.sym} 1020 330 0 1 {name=l59 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1020 300 0 1 {name=l60 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 -500 0 0 {name=M15 l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1380 -500 0 0 {name=l61 sig_type=std_logic lab=TRIM3}
C {lab_pin.sym} 1420 -530 0 1 {name=l62 sig_type=std_logic lab=VDDP}
C {lab_pin.sym} 1420 -470 0 1 {name=l63 sig_type=std_logic lab=SIGN_N}
C {lab_pin.sym} 1420 -500 0 1 {name=l64 sig_type=std_logic lab=VDDP}
T {static logic, minimum size} 1460 -510 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 -350 0 0 {name=M16 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1380 -350 0 0 {name=l65 sig_type=std_logic lab=TRIM3}
C {lab_pin.sym} 1420 -380 0 1 {name=l66 sig_type=std_logic lab=SIGN_N}
C {lab_pin.sym} 1420 -320 0 1 {name=l67 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1420 -350 0 1 {name=l68 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 -150 0 0 {name=M17 l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1380 -150 0 0 {name=l69 sig_type=std_logic lab=TRIM0}
C {lab_pin.sym} 1420 -180 0 1 {name=l70 sig_type=std_logic lab=VDDP}
C {lab_pin.sym} 1420 -120 0 1 {name=l71 sig_type=std_logic lab=MAG_N0}
C {lab_pin.sym} 1420 -150 0 1 {name=l72 sig_type=std_logic lab=VDDP}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 0 0 0 {name=M18 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1380 0 0 0 {name=l73 sig_type=std_logic lab=TRIM0}
C {lab_pin.sym} 1420 -30 0 1 {name=l74 sig_type=std_logic lab=MAG_N0}
C {lab_pin.sym} 1420 30 0 1 {name=l75 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1420 0 0 1 {name=l76 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 250 0 0 {name=M19 l=0.13u w=0.9u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1380 250 0 0 {name=l77 sig_type=std_logic lab=SIGN_N}
C {lab_pin.sym} 1420 220 0 1 {name=l78 sig_type=std_logic lab=VDDP}
C {lab_pin.sym} 1420 280 0 1 {name=l79 sig_type=std_logic lab=NOR0_0}
C {lab_pin.sym} 1420 250 0 1 {name=l80 sig_type=std_logic lab=VDDP}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 350 0 0 {name=M20 l=0.13u w=0.9u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1380 350 0 0 {name=l81 sig_type=std_logic lab=MAG_N0}
C {lab_pin.sym} 1420 320 0 1 {name=l82 sig_type=std_logic lab=NOR0_0}
C {lab_pin.sym} 1420 380 0 1 {name=l83 sig_type=std_logic lab=EN0}
C {lab_pin.sym} 1420 350 0 1 {name=l84 sig_type=std_logic lab=VDDP}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 470 0 0 {name=M21 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1380 470 0 0 {name=l85 sig_type=std_logic lab=MAG_N0}
C {lab_pin.sym} 1420 440 0 1 {name=l86 sig_type=std_logic lab=EN0}
C {lab_pin.sym} 1420 500 0 1 {name=l87 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1420 470 0 1 {name=l88 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 470 0 0 {name=M22 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 470 0 0 {name=l89 sig_type=std_logic lab=SIGN_N}
C {lab_pin.sym} 1620 440 0 1 {name=l90 sig_type=std_logic lab=EN0}
C {lab_pin.sym} 1620 500 0 1 {name=l91 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1620 470 0 1 {name=l92 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 700 0 0 {name=M23 l=0.13u w=0.9u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1380 700 0 0 {name=l93 sig_type=std_logic lab=TRIM3}
C {lab_pin.sym} 1420 670 0 1 {name=l94 sig_type=std_logic lab=VDDP}
C {lab_pin.sym} 1420 730 0 1 {name=l95 sig_type=std_logic lab=NOR1_0}
C {lab_pin.sym} 1420 700 0 1 {name=l96 sig_type=std_logic lab=VDDP}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 800 0 0 {name=M24 l=0.13u w=0.9u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1380 800 0 0 {name=l97 sig_type=std_logic lab=MAG_N0}
C {lab_pin.sym} 1420 770 0 1 {name=l98 sig_type=std_logic lab=NOR1_0}
C {lab_pin.sym} 1420 830 0 1 {name=l99 sig_type=std_logic lab=ENB0}
C {lab_pin.sym} 1420 800 0 1 {name=l100 sig_type=std_logic lab=VDDP}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 920 0 0 {name=M25 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1380 920 0 0 {name=l101 sig_type=std_logic lab=MAG_N0}
C {lab_pin.sym} 1420 890 0 1 {name=l102 sig_type=std_logic lab=ENB0}
C {lab_pin.sym} 1420 950 0 1 {name=l103 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1420 920 0 1 {name=l104 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 920 0 0 {name=M26 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 920 0 0 {name=l105 sig_type=std_logic lab=TRIM3}
C {lab_pin.sym} 1620 890 0 1 {name=l106 sig_type=std_logic lab=ENB0}
C {lab_pin.sym} 1620 950 0 1 {name=l107 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1620 920 0 1 {name=l108 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1900 -150 0 0 {name=M27 l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1880 -150 0 0 {name=l109 sig_type=std_logic lab=TRIM1}
C {lab_pin.sym} 1920 -180 0 1 {name=l110 sig_type=std_logic lab=VDDP}
C {lab_pin.sym} 1920 -120 0 1 {name=l111 sig_type=std_logic lab=MAG_N1}
C {lab_pin.sym} 1920 -150 0 1 {name=l112 sig_type=std_logic lab=VDDP}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 0 0 0 {name=M28 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1880 0 0 0 {name=l113 sig_type=std_logic lab=TRIM1}
C {lab_pin.sym} 1920 -30 0 1 {name=l114 sig_type=std_logic lab=MAG_N1}
C {lab_pin.sym} 1920 30 0 1 {name=l115 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1920 0 0 1 {name=l116 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1900 250 0 0 {name=M29 l=0.13u w=0.9u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1880 250 0 0 {name=l117 sig_type=std_logic lab=SIGN_N}
C {lab_pin.sym} 1920 220 0 1 {name=l118 sig_type=std_logic lab=VDDP}
C {lab_pin.sym} 1920 280 0 1 {name=l119 sig_type=std_logic lab=NOR0_1}
C {lab_pin.sym} 1920 250 0 1 {name=l120 sig_type=std_logic lab=VDDP}
C {sg13g2_pr/sg13_lv_pmos.sym} 1900 350 0 0 {name=M30 l=0.13u w=0.9u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1880 350 0 0 {name=l121 sig_type=std_logic lab=MAG_N1}
C {lab_pin.sym} 1920 320 0 1 {name=l122 sig_type=std_logic lab=NOR0_1}
C {lab_pin.sym} 1920 380 0 1 {name=l123 sig_type=std_logic lab=EN1}
C {lab_pin.sym} 1920 350 0 1 {name=l124 sig_type=std_logic lab=VDDP}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 470 0 0 {name=M31 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1880 470 0 0 {name=l125 sig_type=std_logic lab=MAG_N1}
C {lab_pin.sym} 1920 440 0 1 {name=l126 sig_type=std_logic lab=EN1}
C {lab_pin.sym} 1920 500 0 1 {name=l127 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1920 470 0 1 {name=l128 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 470 0 0 {name=M32 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2080 470 0 0 {name=l129 sig_type=std_logic lab=SIGN_N}
C {lab_pin.sym} 2120 440 0 1 {name=l130 sig_type=std_logic lab=EN1}
C {lab_pin.sym} 2120 500 0 1 {name=l131 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2120 470 0 1 {name=l132 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1900 700 0 0 {name=M33 l=0.13u w=0.9u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1880 700 0 0 {name=l133 sig_type=std_logic lab=TRIM3}
C {lab_pin.sym} 1920 670 0 1 {name=l134 sig_type=std_logic lab=VDDP}
C {lab_pin.sym} 1920 730 0 1 {name=l135 sig_type=std_logic lab=NOR1_1}
C {lab_pin.sym} 1920 700 0 1 {name=l136 sig_type=std_logic lab=VDDP}
C {sg13g2_pr/sg13_lv_pmos.sym} 1900 800 0 0 {name=M34 l=0.13u w=0.9u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1880 800 0 0 {name=l137 sig_type=std_logic lab=MAG_N1}
C {lab_pin.sym} 1920 770 0 1 {name=l138 sig_type=std_logic lab=NOR1_1}
C {lab_pin.sym} 1920 830 0 1 {name=l139 sig_type=std_logic lab=ENB1}
C {lab_pin.sym} 1920 800 0 1 {name=l140 sig_type=std_logic lab=VDDP}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 920 0 0 {name=M35 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1880 920 0 0 {name=l141 sig_type=std_logic lab=MAG_N1}
C {lab_pin.sym} 1920 890 0 1 {name=l142 sig_type=std_logic lab=ENB1}
C {lab_pin.sym} 1920 950 0 1 {name=l143 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1920 920 0 1 {name=l144 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 920 0 0 {name=M36 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2080 920 0 0 {name=l145 sig_type=std_logic lab=TRIM3}
C {lab_pin.sym} 2120 890 0 1 {name=l146 sig_type=std_logic lab=ENB1}
C {lab_pin.sym} 2120 950 0 1 {name=l147 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2120 920 0 1 {name=l148 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 -150 0 0 {name=M37 l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2380 -150 0 0 {name=l149 sig_type=std_logic lab=TRIM2}
C {lab_pin.sym} 2420 -180 0 1 {name=l150 sig_type=std_logic lab=VDDP}
C {lab_pin.sym} 2420 -120 0 1 {name=l151 sig_type=std_logic lab=MAG_N2}
C {lab_pin.sym} 2420 -150 0 1 {name=l152 sig_type=std_logic lab=VDDP}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 0 0 0 {name=M38 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2380 0 0 0 {name=l153 sig_type=std_logic lab=TRIM2}
C {lab_pin.sym} 2420 -30 0 1 {name=l154 sig_type=std_logic lab=MAG_N2}
C {lab_pin.sym} 2420 30 0 1 {name=l155 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2420 0 0 1 {name=l156 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 250 0 0 {name=M39 l=0.13u w=0.9u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2380 250 0 0 {name=l157 sig_type=std_logic lab=SIGN_N}
C {lab_pin.sym} 2420 220 0 1 {name=l158 sig_type=std_logic lab=VDDP}
C {lab_pin.sym} 2420 280 0 1 {name=l159 sig_type=std_logic lab=NOR0_2}
C {lab_pin.sym} 2420 250 0 1 {name=l160 sig_type=std_logic lab=VDDP}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 350 0 0 {name=M40 l=0.13u w=0.9u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2380 350 0 0 {name=l161 sig_type=std_logic lab=MAG_N2}
C {lab_pin.sym} 2420 320 0 1 {name=l162 sig_type=std_logic lab=NOR0_2}
C {lab_pin.sym} 2420 380 0 1 {name=l163 sig_type=std_logic lab=EN2}
C {lab_pin.sym} 2420 350 0 1 {name=l164 sig_type=std_logic lab=VDDP}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 470 0 0 {name=M41 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2380 470 0 0 {name=l165 sig_type=std_logic lab=MAG_N2}
C {lab_pin.sym} 2420 440 0 1 {name=l166 sig_type=std_logic lab=EN2}
C {lab_pin.sym} 2420 500 0 1 {name=l167 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2420 470 0 1 {name=l168 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 470 0 0 {name=M42 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2580 470 0 0 {name=l169 sig_type=std_logic lab=SIGN_N}
C {lab_pin.sym} 2620 440 0 1 {name=l170 sig_type=std_logic lab=EN2}
C {lab_pin.sym} 2620 500 0 1 {name=l171 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2620 470 0 1 {name=l172 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 700 0 0 {name=M43 l=0.13u w=0.9u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2380 700 0 0 {name=l173 sig_type=std_logic lab=TRIM3}
C {lab_pin.sym} 2420 670 0 1 {name=l174 sig_type=std_logic lab=VDDP}
C {lab_pin.sym} 2420 730 0 1 {name=l175 sig_type=std_logic lab=NOR1_2}
C {lab_pin.sym} 2420 700 0 1 {name=l176 sig_type=std_logic lab=VDDP}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 800 0 0 {name=M44 l=0.13u w=0.9u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2380 800 0 0 {name=l177 sig_type=std_logic lab=MAG_N2}
C {lab_pin.sym} 2420 770 0 1 {name=l178 sig_type=std_logic lab=NOR1_2}
C {lab_pin.sym} 2420 830 0 1 {name=l179 sig_type=std_logic lab=ENB2}
C {lab_pin.sym} 2420 800 0 1 {name=l180 sig_type=std_logic lab=VDDP}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 920 0 0 {name=M45 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2380 920 0 0 {name=l181 sig_type=std_logic lab=MAG_N2}
C {lab_pin.sym} 2420 890 0 1 {name=l182 sig_type=std_logic lab=ENB2}
C {lab_pin.sym} 2420 950 0 1 {name=l183 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2420 920 0 1 {name=l184 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 920 0 0 {name=M46 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2580 920 0 0 {name=l185 sig_type=std_logic lab=TRIM3}
C {lab_pin.sym} 2620 890 0 1 {name=l186 sig_type=std_logic lab=ENB2}
C {lab_pin.sym} 2620 950 0 1 {name=l187 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2620 920 0 1 {name=l188 sig_type=std_logic lab=VSS}
T {a positive code (TRIM3 low) loads INTB, which cancels a positive offset} 1400 -620 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -300 900 0 0 {name=C3 model=cap_cmim w=1.14u l=1.14u m=1 spiceprefix=X}
C {lab_pin.sym} -300 870 0 1 {name=l189 sig_type=std_logic lab=INT}
C {lab_pin.sym} -300 930 0 1 {name=l190 sig_type=std_logic lab=MID0}
T {minimum mim, Ca} -260 890 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -300 1020 0 0 {name=C4 model=cap_cmim w=2.28u l=2.28u m=1 spiceprefix=X}
C {lab_pin.sym} -300 990 0 1 {name=l191 sig_type=std_logic lab=MID0}
C {lab_pin.sym} -300 1050 0 1 {name=l192 sig_type=std_logic lab=VSS}
T {4 Ca: unit swings 0.2 Ca} -260 1010 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -260 1160 0 0 {name=M47 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -280 1160 0 0 {name=l193 sig_type=std_logic lab=EN0}
C {lab_pin.sym} -240 1130 0 1 {name=l194 sig_type=std_logic lab=MID0}
C {lab_pin.sym} -240 1190 0 1 {name=l195 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -240 1160 0 1 {name=l196 sig_type=std_logic lab=VSS}
T {few ps against Ca} -200 1150 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -120 900 0 0 {name=C5 model=cap_cmim w=1.14u l=1.14u m=1 spiceprefix=X}
C {lab_pin.sym} -120 870 0 1 {name=l197 sig_type=std_logic lab=INT}
C {lab_pin.sym} -120 930 0 1 {name=l198 sig_type=std_logic lab=MID1}
C {sg13g2_pr/cap_cmim.sym} -120 1020 0 0 {name=C6 model=cap_cmim w=2.28u l=2.28u m=1 spiceprefix=X}
C {lab_pin.sym} -120 990 0 1 {name=l199 sig_type=std_logic lab=MID1}
C {lab_pin.sym} -120 1050 0 1 {name=l200 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} -80 1160 0 0 {name=M48 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -100 1160 0 0 {name=l201 sig_type=std_logic lab=EN1}
C {lab_pin.sym} -60 1130 0 1 {name=l202 sig_type=std_logic lab=MID1}
C {lab_pin.sym} -60 1190 0 1 {name=l203 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -60 1160 0 1 {name=l204 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 60 900 0 0 {name=C7 model=cap_cmim w=1.14u l=1.14u m=1 spiceprefix=X}
C {lab_pin.sym} 60 870 0 1 {name=l205 sig_type=std_logic lab=INT}
C {lab_pin.sym} 60 930 0 1 {name=l206 sig_type=std_logic lab=MID2}
C {sg13g2_pr/cap_cmim.sym} 60 1020 0 0 {name=C8 model=cap_cmim w=2.28u l=2.28u m=1 spiceprefix=X}
C {lab_pin.sym} 60 990 0 1 {name=l207 sig_type=std_logic lab=MID2}
C {lab_pin.sym} 60 1050 0 1 {name=l208 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 1160 0 0 {name=M49 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 80 1160 0 0 {name=l209 sig_type=std_logic lab=EN1}
C {lab_pin.sym} 120 1130 0 1 {name=l210 sig_type=std_logic lab=MID2}
C {lab_pin.sym} 120 1190 0 1 {name=l211 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 120 1160 0 1 {name=l212 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 240 900 0 0 {name=C9 model=cap_cmim w=1.14u l=1.14u m=1 spiceprefix=X}
C {lab_pin.sym} 240 870 0 1 {name=l213 sig_type=std_logic lab=INT}
C {lab_pin.sym} 240 930 0 1 {name=l214 sig_type=std_logic lab=MID3}
C {sg13g2_pr/cap_cmim.sym} 240 1020 0 0 {name=C10 model=cap_cmim w=2.28u l=2.28u m=1 spiceprefix=X}
C {lab_pin.sym} 240 990 0 1 {name=l215 sig_type=std_logic lab=MID3}
C {lab_pin.sym} 240 1050 0 1 {name=l216 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 280 1160 0 0 {name=M50 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 260 1160 0 0 {name=l217 sig_type=std_logic lab=EN2}
C {lab_pin.sym} 300 1130 0 1 {name=l218 sig_type=std_logic lab=MID3}
C {lab_pin.sym} 300 1190 0 1 {name=l219 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 300 1160 0 1 {name=l220 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 420 900 0 0 {name=C11 model=cap_cmim w=1.14u l=1.14u m=1 spiceprefix=X}
C {lab_pin.sym} 420 870 0 1 {name=l221 sig_type=std_logic lab=INT}
C {lab_pin.sym} 420 930 0 1 {name=l222 sig_type=std_logic lab=MID4}
C {sg13g2_pr/cap_cmim.sym} 420 1020 0 0 {name=C12 model=cap_cmim w=2.28u l=2.28u m=1 spiceprefix=X}
C {lab_pin.sym} 420 990 0 1 {name=l223 sig_type=std_logic lab=MID4}
C {lab_pin.sym} 420 1050 0 1 {name=l224 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 1160 0 0 {name=M51 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 1160 0 0 {name=l225 sig_type=std_logic lab=EN2}
C {lab_pin.sym} 480 1130 0 1 {name=l226 sig_type=std_logic lab=MID4}
C {lab_pin.sym} 480 1190 0 1 {name=l227 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 480 1160 0 1 {name=l228 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 600 900 0 0 {name=C13 model=cap_cmim w=1.14u l=1.14u m=1 spiceprefix=X}
C {lab_pin.sym} 600 870 0 1 {name=l229 sig_type=std_logic lab=INT}
C {lab_pin.sym} 600 930 0 1 {name=l230 sig_type=std_logic lab=MID5}
C {sg13g2_pr/cap_cmim.sym} 600 1020 0 0 {name=C14 model=cap_cmim w=2.28u l=2.28u m=1 spiceprefix=X}
C {lab_pin.sym} 600 990 0 1 {name=l231 sig_type=std_logic lab=MID5}
C {lab_pin.sym} 600 1050 0 1 {name=l232 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 1160 0 0 {name=M52 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 1160 0 0 {name=l233 sig_type=std_logic lab=EN2}
C {lab_pin.sym} 660 1130 0 1 {name=l234 sig_type=std_logic lab=MID5}
C {lab_pin.sym} 660 1190 0 1 {name=l235 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 660 1160 0 1 {name=l236 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 780 900 0 0 {name=C15 model=cap_cmim w=1.14u l=1.14u m=1 spiceprefix=X}
C {lab_pin.sym} 780 870 0 1 {name=l237 sig_type=std_logic lab=INT}
C {lab_pin.sym} 780 930 0 1 {name=l238 sig_type=std_logic lab=MID6}
C {sg13g2_pr/cap_cmim.sym} 780 1020 0 0 {name=C16 model=cap_cmim w=2.28u l=2.28u m=1 spiceprefix=X}
C {lab_pin.sym} 780 990 0 1 {name=l239 sig_type=std_logic lab=MID6}
C {lab_pin.sym} 780 1050 0 1 {name=l240 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 820 1160 0 0 {name=M53 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 1160 0 0 {name=l241 sig_type=std_logic lab=EN2}
C {lab_pin.sym} 840 1130 0 1 {name=l242 sig_type=std_logic lab=MID6}
C {lab_pin.sym} 840 1190 0 1 {name=l243 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 840 1160 0 1 {name=l244 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} -300 1350 0 0 {name=C17 model=cap_cmim w=1.14u l=1.14u m=1 spiceprefix=X}
C {lab_pin.sym} -300 1320 0 1 {name=l245 sig_type=std_logic lab=INTB}
C {lab_pin.sym} -300 1380 0 1 {name=l246 sig_type=std_logic lab=MIDB0}
T {minimum mim, Ca} -260 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -300 1470 0 0 {name=C18 model=cap_cmim w=2.28u l=2.28u m=1 spiceprefix=X}
C {lab_pin.sym} -300 1440 0 1 {name=l247 sig_type=std_logic lab=MIDB0}
C {lab_pin.sym} -300 1500 0 1 {name=l248 sig_type=std_logic lab=VSS}
T {4 Ca: unit swings 0.2 Ca} -260 1460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -260 1610 0 0 {name=M54 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -280 1610 0 0 {name=l249 sig_type=std_logic lab=ENB0}
C {lab_pin.sym} -240 1580 0 1 {name=l250 sig_type=std_logic lab=MIDB0}
C {lab_pin.sym} -240 1640 0 1 {name=l251 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -240 1610 0 1 {name=l252 sig_type=std_logic lab=VSS}
T {few ps against Ca} -200 1600 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -120 1350 0 0 {name=C19 model=cap_cmim w=1.14u l=1.14u m=1 spiceprefix=X}
C {lab_pin.sym} -120 1320 0 1 {name=l253 sig_type=std_logic lab=INTB}
C {lab_pin.sym} -120 1380 0 1 {name=l254 sig_type=std_logic lab=MIDB1}
C {sg13g2_pr/cap_cmim.sym} -120 1470 0 0 {name=C20 model=cap_cmim w=2.28u l=2.28u m=1 spiceprefix=X}
C {lab_pin.sym} -120 1440 0 1 {name=l255 sig_type=std_logic lab=MIDB1}
C {lab_pin.sym} -120 1500 0 1 {name=l256 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} -80 1610 0 0 {name=M55 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -100 1610 0 0 {name=l257 sig_type=std_logic lab=ENB1}
C {lab_pin.sym} -60 1580 0 1 {name=l258 sig_type=std_logic lab=MIDB1}
C {lab_pin.sym} -60 1640 0 1 {name=l259 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -60 1610 0 1 {name=l260 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 60 1350 0 0 {name=C21 model=cap_cmim w=1.14u l=1.14u m=1 spiceprefix=X}
C {lab_pin.sym} 60 1320 0 1 {name=l261 sig_type=std_logic lab=INTB}
C {lab_pin.sym} 60 1380 0 1 {name=l262 sig_type=std_logic lab=MIDB2}
C {sg13g2_pr/cap_cmim.sym} 60 1470 0 0 {name=C22 model=cap_cmim w=2.28u l=2.28u m=1 spiceprefix=X}
C {lab_pin.sym} 60 1440 0 1 {name=l263 sig_type=std_logic lab=MIDB2}
C {lab_pin.sym} 60 1500 0 1 {name=l264 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 1610 0 0 {name=M56 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 80 1610 0 0 {name=l265 sig_type=std_logic lab=ENB1}
C {lab_pin.sym} 120 1580 0 1 {name=l266 sig_type=std_logic lab=MIDB2}
C {lab_pin.sym} 120 1640 0 1 {name=l267 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 120 1610 0 1 {name=l268 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 240 1350 0 0 {name=C23 model=cap_cmim w=1.14u l=1.14u m=1 spiceprefix=X}
C {lab_pin.sym} 240 1320 0 1 {name=l269 sig_type=std_logic lab=INTB}
C {lab_pin.sym} 240 1380 0 1 {name=l270 sig_type=std_logic lab=MIDB3}
C {sg13g2_pr/cap_cmim.sym} 240 1470 0 0 {name=C24 model=cap_cmim w=2.28u l=2.28u m=1 spiceprefix=X}
C {lab_pin.sym} 240 1440 0 1 {name=l271 sig_type=std_logic lab=MIDB3}
C {lab_pin.sym} 240 1500 0 1 {name=l272 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 280 1610 0 0 {name=M57 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 260 1610 0 0 {name=l273 sig_type=std_logic lab=ENB2}
C {lab_pin.sym} 300 1580 0 1 {name=l274 sig_type=std_logic lab=MIDB3}
C {lab_pin.sym} 300 1640 0 1 {name=l275 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 300 1610 0 1 {name=l276 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 420 1350 0 0 {name=C25 model=cap_cmim w=1.14u l=1.14u m=1 spiceprefix=X}
C {lab_pin.sym} 420 1320 0 1 {name=l277 sig_type=std_logic lab=INTB}
C {lab_pin.sym} 420 1380 0 1 {name=l278 sig_type=std_logic lab=MIDB4}
C {sg13g2_pr/cap_cmim.sym} 420 1470 0 0 {name=C26 model=cap_cmim w=2.28u l=2.28u m=1 spiceprefix=X}
C {lab_pin.sym} 420 1440 0 1 {name=l279 sig_type=std_logic lab=MIDB4}
C {lab_pin.sym} 420 1500 0 1 {name=l280 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 1610 0 0 {name=M58 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 1610 0 0 {name=l281 sig_type=std_logic lab=ENB2}
C {lab_pin.sym} 480 1580 0 1 {name=l282 sig_type=std_logic lab=MIDB4}
C {lab_pin.sym} 480 1640 0 1 {name=l283 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 480 1610 0 1 {name=l284 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 600 1350 0 0 {name=C27 model=cap_cmim w=1.14u l=1.14u m=1 spiceprefix=X}
C {lab_pin.sym} 600 1320 0 1 {name=l285 sig_type=std_logic lab=INTB}
C {lab_pin.sym} 600 1380 0 1 {name=l286 sig_type=std_logic lab=MIDB5}
C {sg13g2_pr/cap_cmim.sym} 600 1470 0 0 {name=C28 model=cap_cmim w=2.28u l=2.28u m=1 spiceprefix=X}
C {lab_pin.sym} 600 1440 0 1 {name=l287 sig_type=std_logic lab=MIDB5}
C {lab_pin.sym} 600 1500 0 1 {name=l288 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 1610 0 0 {name=M59 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 1610 0 0 {name=l289 sig_type=std_logic lab=ENB2}
C {lab_pin.sym} 660 1580 0 1 {name=l290 sig_type=std_logic lab=MIDB5}
C {lab_pin.sym} 660 1640 0 1 {name=l291 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 660 1610 0 1 {name=l292 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 780 1350 0 0 {name=C29 model=cap_cmim w=1.14u l=1.14u m=1 spiceprefix=X}
C {lab_pin.sym} 780 1320 0 1 {name=l293 sig_type=std_logic lab=INTB}
C {lab_pin.sym} 780 1380 0 1 {name=l294 sig_type=std_logic lab=MIDB6}
C {sg13g2_pr/cap_cmim.sym} 780 1470 0 0 {name=C30 model=cap_cmim w=2.28u l=2.28u m=1 spiceprefix=X}
C {lab_pin.sym} 780 1440 0 1 {name=l295 sig_type=std_logic lab=MIDB6}
C {lab_pin.sym} 780 1500 0 1 {name=l296 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 820 1610 0 0 {name=M60 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 1610 0 0 {name=l297 sig_type=std_logic lab=ENB2}
C {lab_pin.sym} 840 1580 0 1 {name=l298 sig_type=std_logic lab=MIDB6}
C {lab_pin.sym} 840 1640 0 1 {name=l299 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 840 1610 0 1 {name=l300 sig_type=std_logic lab=VSS}
