v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -300 -300 0 0 {name=p1 lab=PRE_N}
C {iopin.sym} -300 -270 0 0 {name=p2 lab=BL}
C {iopin.sym} -300 -240 0 0 {name=p3 lab=BLB}
C {iopin.sym} -300 -210 0 0 {name=p4 lab=VDDP}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -100 0 0 {name=MPL l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -130 0 0 {name=l1 lab=VDDP}
C {lab_pin.sym} -20 -100 0 0 {name=l2 lab=PRE_N}
C {lab_pin.sym} 20 -70 0 0 {name=l3 lab=BL}
C {lab_pin.sym} 20 -100 0 0 {name=l4 lab=VDDP}
T {restores a written bitline in 0.4 ns at ss} 50 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -100 0 0 {name=MPR l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -130 0 0 {name=l5 lab=VDDP}
C {lab_pin.sym} 280 -100 0 0 {name=l6 lab=PRE_N}
C {lab_pin.sym} 320 -70 0 0 {name=l7 lab=BLB}
C {lab_pin.sym} 320 -100 0 0 {name=l8 lab=VDDP}
T {restores a written bitline in 0.4 ns at ss} 350 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 150 50 0 0 {name=MEQ l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 170 20 0 0 {name=l9 lab=BL}
C {lab_pin.sym} 130 50 0 0 {name=l10 lab=PRE_N}
C {lab_pin.sym} 170 80 0 0 {name=l11 lab=BLB}
C {lab_pin.sym} 170 50 0 0 {name=l12 lab=VDDP}
T {equaliser, small: only the residual split} 200 40 0 0 0.2 0.2 {}
