v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {set inverter} -40 -300 0 0 0.3 0.3 {}
T {reset NOR: sense 0 or isolation} 160 -300 0 0 0.3 0.3 {}
T {NAND latch, periphery side} 560 -300 0 0 0.3 0.3 {}
T {isolation NOR on VDD, Q low while ISO} 1360 -300 0 0 0.3 0.3 {}
C {ipin.sym} -200 -400 0 0 {name=p1 lab=OUT}
C {ipin.sym} -200 -380 0 0 {name=p2 lab=OUTB}
C {ipin.sym} -200 -360 0 0 {name=p3 lab=ISO}
C {opin.sym} -100 -400 0 0 {name=p4 lab=Q}
C {iopin.sym} -100 -380 0 0 {name=p5 lab=VDDP}
C {iopin.sym} -100 -360 0 0 {name=p6 lab=VDD}
C {iopin.sym} -100 -340 0 0 {name=p7 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -200 0 0 {name=MP1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 -200 0 0 {name=l1 lab=OUT}
C {lab_pin.sym} 20 -230 0 0 {name=l2 lab=VDDP}
C {lab_pin.sym} 20 -170 0 0 {name=l3 lab=SET_N}
C {lab_pin.sym} 20 -200 0 0 {name=l4 lab=VDDP}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MN1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 0 0 0 {name=l5 lab=OUT}
C {lab_pin.sym} 20 -30 0 0 {name=l6 lab=SET_N}
C {lab_pin.sym} 20 30 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} 20 0 0 0 {name=l8 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -200 0 0 {name=MP2 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {series pair, 2x} 240 -240 0 0 0.2 0.2 {}
C {lab_pin.sym} 180 -200 0 0 {name=l9 lab=OUTB}
C {lab_pin.sym} 220 -230 0 0 {name=l10 lab=VDDP}
C {lab_pin.sym} 220 -170 0 0 {name=l11 lab=RESET_MID}
C {lab_pin.sym} 220 -200 0 0 {name=l12 lab=VDDP}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -200 0 0 {name=MP3 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 -200 0 0 {name=l13 lab=ISO}
C {lab_pin.sym} 420 -230 0 0 {name=l14 lab=RESET_MID}
C {lab_pin.sym} 420 -170 0 0 {name=l15 lab=RESET_N}
C {lab_pin.sym} 420 -200 0 0 {name=l16 lab=VDDP}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 0 0 0 {name=MN2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 0 0 0 {name=l17 lab=OUTB}
C {lab_pin.sym} 220 -30 0 0 {name=l18 lab=RESET_N}
C {lab_pin.sym} 220 30 0 0 {name=l19 lab=VSS}
C {lab_pin.sym} 220 0 0 0 {name=l20 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=MN3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 0 0 0 {name=l21 lab=ISO}
C {lab_pin.sym} 420 -30 0 0 {name=l22 lab=RESET_N}
C {lab_pin.sym} 420 30 0 0 {name=l23 lab=VSS}
C {lab_pin.sym} 420 0 0 0 {name=l24 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -200 0 0 {name=MP4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 -200 0 0 {name=l25 lab=SET_N}
C {lab_pin.sym} 620 -230 0 0 {name=l26 lab=VDDP}
C {lab_pin.sym} 620 -170 0 0 {name=l27 lab=DATA}
C {lab_pin.sym} 620 -200 0 0 {name=l28 lab=VDDP}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -200 0 0 {name=MP5 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 780 -200 0 0 {name=l29 lab=DATA_N}
C {lab_pin.sym} 820 -230 0 0 {name=l30 lab=VDDP}
C {lab_pin.sym} 820 -170 0 0 {name=l31 lab=DATA}
C {lab_pin.sym} 820 -200 0 0 {name=l32 lab=VDDP}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=MN4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 0 0 0 {name=l33 lab=SET_N}
C {lab_pin.sym} 620 -30 0 0 {name=l34 lab=DATA}
C {lab_pin.sym} 620 30 0 0 {name=l35 lab=SET_MID}
C {lab_pin.sym} 620 0 0 0 {name=l36 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 0 0 0 {name=MN5 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 0 0 0 {name=l37 lab=DATA_N}
C {lab_pin.sym} 820 -30 0 0 {name=l38 lab=SET_MID}
C {lab_pin.sym} 820 30 0 0 {name=l39 lab=VSS}
C {lab_pin.sym} 820 0 0 0 {name=l40 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -200 0 0 {name=MP6 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 -200 0 0 {name=l41 lab=RESET_N}
C {lab_pin.sym} 1020 -230 0 0 {name=l42 lab=VDDP}
C {lab_pin.sym} 1020 -170 0 0 {name=l43 lab=DATA_N}
C {lab_pin.sym} 1020 -200 0 0 {name=l44 lab=VDDP}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -200 0 0 {name=MP7 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 -200 0 0 {name=l45 lab=DATA}
C {lab_pin.sym} 1220 -230 0 0 {name=l46 lab=VDDP}
C {lab_pin.sym} 1220 -170 0 0 {name=l47 lab=DATA_N}
C {lab_pin.sym} 1220 -200 0 0 {name=l48 lab=VDDP}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 0 0 0 {name=MN6 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 0 0 0 {name=l49 lab=RESET_N}
C {lab_pin.sym} 1020 -30 0 0 {name=l50 lab=DATA_N}
C {lab_pin.sym} 1020 30 0 0 {name=l51 lab=RESET_MID_N}
C {lab_pin.sym} 1020 0 0 0 {name=l52 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=MN7 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 0 0 0 {name=l53 lab=DATA}
C {lab_pin.sym} 1220 -30 0 0 {name=l54 lab=RESET_MID_N}
C {lab_pin.sym} 1220 30 0 0 {name=l55 lab=VSS}
C {lab_pin.sym} 1220 0 0 0 {name=l56 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 -200 0 0 {name=MP8 l=0.13u w=2.0u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
T {series pair drives 10 fF and a flip-flop} 1440 -240 0 0 0.2 0.2 {}
C {lab_pin.sym} 1380 -200 0 0 {name=l57 lab=ISO}
C {lab_pin.sym} 1420 -230 0 0 {name=l58 lab=VDD}
C {lab_pin.sym} 1420 -170 0 0 {name=l59 lab=ISO_MID}
C {lab_pin.sym} 1420 -200 0 0 {name=l60 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 -200 0 0 {name=MP9 l=0.13u w=2.0u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 -200 0 0 {name=l61 lab=DATA_N}
C {lab_pin.sym} 1620 -230 0 0 {name=l62 lab=ISO_MID}
C {lab_pin.sym} 1620 -170 0 0 {name=l63 lab=Q}
C {lab_pin.sym} 1620 -200 0 0 {name=l64 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 0 0 0 {name=MN8 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1380 0 0 0 {name=l65 lab=ISO}
C {lab_pin.sym} 1420 -30 0 0 {name=l66 lab=Q}
C {lab_pin.sym} 1420 30 0 0 {name=l67 lab=VSS}
C {lab_pin.sym} 1420 0 0 0 {name=l68 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 0 0 0 {name=MN9 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 0 0 0 {name=l69 lab=DATA_N}
C {lab_pin.sym} 1620 -30 0 0 {name=l70 lab=Q}
C {lab_pin.sym} 1620 30 0 0 {name=l71 lab=VSS}
C {lab_pin.sym} 1620 0 0 0 {name=l72 lab=VSS}
