v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -300 -300 0 0 {name=p1 lab=D}
C {ipin.sym} -300 -270 0 0 {name=p2 lab=WEN}
C {iopin.sym} -300 -240 0 0 {name=p3 lab=BL}
C {iopin.sym} -300 -210 0 0 {name=p4 lab=BLB}
C {iopin.sym} -300 -180 0 0 {name=p5 lab=VDDP}
C {iopin.sym} -300 -150 0 0 {name=p6 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -200 0 0 {name=MP1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -230 0 0 {name=l1 lab=VDDP}
C {lab_pin.sym} -20 -200 0 0 {name=l2 lab=D}
C {lab_pin.sym} 20 -170 0 0 {name=l3 lab=D_N}
C {lab_pin.sym} 20 -200 0 0 {name=l4 lab=VDDP}
T {only holds the high side} 50 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -80 0 0 {name=MN1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -110 0 0 {name=l5 lab=D_N}
C {lab_pin.sym} -20 -80 0 0 {name=l6 lab=D}
C {lab_pin.sym} 20 -50 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} 20 -80 0 0 {name=l8 lab=VSS}
T {as wide as the pass device it feeds} 50 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -200 0 0 {name=MP2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -230 0 0 {name=l9 lab=VDDP}
C {lab_pin.sym} 280 -200 0 0 {name=l10 lab=D_N}
C {lab_pin.sym} 320 -170 0 0 {name=l11 lab=D_BUF}
C {lab_pin.sym} 320 -200 0 0 {name=l12 lab=VDDP}
T {only holds the high side} 350 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -80 0 0 {name=MN2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -110 0 0 {name=l13 lab=D_BUF}
C {lab_pin.sym} 280 -80 0 0 {name=l14 lab=D_N}
C {lab_pin.sym} 320 -50 0 0 {name=l15 lab=VSS}
C {lab_pin.sym} 320 -80 0 0 {name=l16 lab=VSS}
T {as wide as the pass device it feeds} 350 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -80 0 0 {name=MTL l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -110 0 0 {name=l17 lab=BL}
C {lab_pin.sym} 580 -80 0 0 {name=l18 lab=WEN}
C {lab_pin.sym} 620 -50 0 0 {name=l19 lab=D_BUF}
C {lab_pin.sym} 620 -80 0 0 {name=l20 lab=VSS}
T {bitline to 10 % in 0.18 ns at ss} 650 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 -80 0 0 {name=MTR l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 -110 0 0 {name=l21 lab=BLB}
C {lab_pin.sym} 880 -80 0 0 {name=l22 lab=WEN}
C {lab_pin.sym} 920 -50 0 0 {name=l23 lab=D_N}
C {lab_pin.sym} 920 -80 0 0 {name=l24 lab=VSS}
T {bitline to 10 % in 0.18 ns at ss} 950 -90 0 0 0.2 0.2 {}
