v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -300 -300 0 0 {name=p1 lab=WL}
C {iopin.sym} -300 -270 0 0 {name=p2 lab=BL}
C {iopin.sym} -300 -240 0 0 {name=p3 lab=BLB}
C {iopin.sym} -300 -210 0 0 {name=p4 lab=VDD}
C {iopin.sym} -300 -180 0 0 {name=p5 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -200 0 0 {name=MPQ l=1u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 -230 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} 80 -200 0 0 {name=l2 lab=QB}
C {lab_pin.sym} 120 -170 0 0 {name=l3 lab=Q}
C {lab_pin.sym} 120 -200 0 0 {name=l4 lab=VDD}
T {long: loses to the access device in a write} 150 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 -80 0 0 {name=MNQ l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 -110 0 0 {name=l5 lab=Q}
C {lab_pin.sym} 80 -80 0 0 {name=l6 lab=QB}
C {lab_pin.sym} 120 -50 0 0 {name=l7 lab=Q_FOOT}
C {lab_pin.sym} 120 -80 0 0 {name=l8 lab=VSS}
T {stack of two: read ratio near 10} 150 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 40 0 0 {name=MFQ l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 10 0 0 {name=l9 lab=Q_FOOT}
C {lab_pin.sym} 80 40 0 0 {name=l10 lab=QB}
C {lab_pin.sym} 120 70 0 0 {name=l11 lab=VSS}
C {lab_pin.sym} 120 40 0 0 {name=l12 lab=VSS}
T {footer, same as the stack above} 150 30 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -200 0 0 {name=MPB l=1u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 -230 0 0 {name=l13 lab=VDD}
C {lab_pin.sym} 480 -200 0 0 {name=l14 lab=Q}
C {lab_pin.sym} 520 -170 0 0 {name=l15 lab=QB}
C {lab_pin.sym} 520 -200 0 0 {name=l16 lab=VDD}
T {long: loses to the access device in a write} 550 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 -80 0 0 {name=MNB l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 -110 0 0 {name=l17 lab=QB}
C {lab_pin.sym} 480 -80 0 0 {name=l18 lab=Q}
C {lab_pin.sym} 520 -50 0 0 {name=l19 lab=QB_FOOT}
C {lab_pin.sym} 520 -80 0 0 {name=l20 lab=VSS}
T {stack of two: read ratio near 10} 550 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 40 0 0 {name=MFB l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 10 0 0 {name=l21 lab=QB_FOOT}
C {lab_pin.sym} 480 40 0 0 {name=l22 lab=Q}
C {lab_pin.sym} 520 70 0 0 {name=l23 lab=VSS}
C {lab_pin.sym} 520 40 0 0 {name=l24 lab=VSS}
T {footer, same as the stack above} 550 30 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -100 -80 0 0 {name=MAQ l=1.5u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -80 -110 0 0 {name=l25 lab=BL}
C {lab_pin.sym} -120 -80 0 0 {name=l26 lab=WL}
C {lab_pin.sym} -80 -50 0 0 {name=l27 lab=Q}
C {lab_pin.sym} -80 -80 0 0 {name=l28 lab=VSS}
T {long: read current for a 0.2 to 0.5 V split at sense} -60 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -80 0 0 {name=MAB l=1.5u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -110 0 0 {name=l29 lab=BLB}
C {lab_pin.sym} 780 -80 0 0 {name=l30 lab=WL}
C {lab_pin.sym} 820 -50 0 0 {name=l31 lab=QB}
C {lab_pin.sym} 820 -80 0 0 {name=l32 lab=VSS}
T {long: read current for a 0.2 to 0.5 V split at sense} 840 -150 0 0 0.2 0.2 {}
