v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
N -80 -240 290 -240 {lab=VDDP}
N -80 240 290 240 {lab=VSS}
N 20 -240 20 -230 {lab=VDDP}
N 20 -170 20 -160 {lab=#net1}
N 20 -100 20 -90 {lab=#net2}
N 20 -30 20 60 {lab=Y}
N 20 30 260 30 {lab=Y}
N 140 30 140 60 {lab=Y}
N 260 30 260 60 {lab=Y}
N 20 120 20 240 {lab=VSS}
N 140 120 140 240 {lab=VSS}
N 260 120 260 240 {lab=VSS}
N 20 -200 50 -200 {lab=VDDP}
N 20 -130 50 -130 {lab=VDDP}
N 20 -60 50 -60 {lab=VDDP}
N 50 -60 50 -240 {lab=VDDP}
N 20 90 50 90 {lab=VSS}
N 50 90 50 240 {lab=VSS}
N 140 90 170 90 {lab=VSS}
N 170 90 170 240 {lab=VSS}
N 260 90 290 90 {lab=VSS}
N 290 90 290 240 {lab=VSS}
N -80 -200 -20 -200 {lab=C}
N -80 -130 -20 -130 {lab=B}
N -80 -60 -20 -60 {lab=A}
N 260 30 360 30 {lab=Y}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -200 0 0 {name=MPC l=0.13u w=\{wp\} ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -130 0 0 {name=MPB l=0.13u w=\{wp\} ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -60 0 0 {name=MPA l=0.13u w=\{wp\} ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 90 0 0 {name=MNA l=0.13u w=\{wn\} ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 120 90 0 0 {name=MNB l=0.13u w=\{wn\} ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 90 0 0 {name=MNC l=0.13u w=\{wn\} ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 90 0 0 {name=l1 lab=A}
C {lab_pin.sym} 100 90 0 0 {name=l2 lab=B}
C {lab_pin.sym} 220 90 0 0 {name=l3 lab=C}
C {ipin.sym} -80 -60 0 0 {name=p1 lab=A}
C {ipin.sym} -80 -130 0 0 {name=p2 lab=B}
C {ipin.sym} -80 -200 0 0 {name=p3 lab=C}
C {opin.sym} 360 30 0 0 {name=p4 lab=Y}
C {iopin.sym} -80 -240 0 1 {name=p5 lab=VDDP}
C {iopin.sym} -80 240 0 1 {name=p6 lab=VSS}
T {widths set by each instance} -80 280 0 0 0.2 0.2 {}
