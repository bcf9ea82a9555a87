v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
N -40 -200 250 -200 {lab=VDDP}
N 20 -200 20 -170 {lab=VDDP}
N 220 -200 220 -170 {lab=VDDP}
N 20 -140 50 -140 {lab=VDDP}
N 50 -140 50 -200 {lab=VDDP}
N 220 -140 250 -140 {lab=VDDP}
N 250 -140 250 -200 {lab=VDDP}
N -80 -40 -20 -40 {lab=D}
N -20 -140 -20 60 {lab=D}
N 20 -110 20 30 {lab=D_N}
N 20 -40 180 -40 {lab=D_N}
N 180 -140 180 180 {lab=D_N}
N 180 180 720 180 {lab=D_N}
N 720 90 720 180 {lab=D_N}
N 220 -110 220 30 {lab=D_BUF}
N 220 20 420 20 {lab=D_BUF}
N 420 20 420 110 {lab=D_BUF}
N 420 110 500 110 {lab=D_BUF}
N 500 90 500 110 {lab=D_BUF}
N 500 -20 500 30 {lab=BL}
N 720 -20 720 30 {lab=BLB}
N 500 -20 400 -20 {lab=BL}
N 720 -20 820 -20 {lab=BLB}
N 300 0 680 0 {lab=WEN}
N 460 0 460 60 {lab=WEN}
N 680 0 680 60 {lab=WEN}
N -40 140 250 140 {lab=VSS}
N 20 90 20 140 {lab=VSS}
N 220 90 220 140 {lab=VSS}
N 20 60 50 60 {lab=VSS}
N 50 60 50 140 {lab=VSS}
N 220 60 250 60 {lab=VSS}
N 250 60 250 140 {lab=VSS}
N 500 60 530 60 {lab=VSS}
N 720 60 750 60 {lab=VSS}
C {ipin.sym} -80 -40 0 0 {name=p1 lab=D}
C {ipin.sym} 300 0 0 0 {name=p2 lab=WEN}
C {iopin.sym} 400 -20 0 1 {name=p3 lab=BL}
C {iopin.sym} 820 -20 0 0 {name=p4 lab=BLB}
C {iopin.sym} -40 -200 0 1 {name=p5 lab=VDDP}
C {iopin.sym} -40 140 0 1 {name=p6 lab=VSS}
C {lab_pin.sym} 530 60 0 1 {name=l1 lab=VSS}
C {lab_pin.sym} 750 60 0 1 {name=l2 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -140 0 0 {name=MP1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X hide_texts=true}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 60 0 0 {name=MN1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X hide_texts=true}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -140 0 0 {name=MP2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X hide_texts=true}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 60 0 0 {name=MN2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X hide_texts=true}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 60 0 0 {name=MTL l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X hide_texts=true}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 60 0 0 {name=MTR l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X hide_texts=true}
T {MP1 0.3/0.13} 60 -175 0 0 0.2 0.2 {}
T {MN1 0.6/0.13} 60 30 0 0 0.2 0.2 {}
T {MP2 0.3/0.13} 260 -175 0 0 0.2 0.2 {}
T {MN2 0.6/0.13} 260 35 0 0 0.2 0.2 {}
T {MTL 0.6/0.13} 540 85 0 0 0.2 0.2 {}
T {MTR 0.6/0.13} 760 85 0 0 0.2 0.2 {}
T {pull-ups only hold the high side,
pull-downs as wide as the pass devices} -60 200 0 0 0.2 0.2 {}
T {pass devices: bitline to 10 % in 0.18 ns at ss} 440 220 0 0 0.2 0.2 {}
