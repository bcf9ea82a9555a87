v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
N -80 -240 170 -240 {lab=VDDP}
N -80 240 170 240 {lab=VSS}
N 20 -240 20 -120 {lab=VDDP}
N 140 -240 140 -120 {lab=VDDP}
N 20 -60 20 30 {lab=Y}
N 140 -60 140 -30 {lab=Y}
N 20 -30 140 -30 {lab=Y}
N 20 90 20 120 {lab=#net1}
N 20 180 20 240 {lab=VSS}
N 20 -90 50 -90 {lab=VDDP}
N 50 -90 50 -240 {lab=VDDP}
N 140 -90 170 -90 {lab=VDDP}
N 170 -90 170 -240 {lab=VDDP}
N 20 60 50 60 {lab=VSS}
N 50 60 50 240 {lab=VSS}
N 20 150 50 150 {lab=VSS}
N -20 -90 -20 60 {lab=A}
N -80 0 -20 0 {lab=A}
N -80 150 -20 150 {lab=B}
N 140 -30 240 -30 {lab=Y}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -90 0 0 {name=MPA l=0.13u w=\{wp\} ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 120 -90 0 0 {name=MPB l=0.13u w=\{wp\} ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 60 0 0 {name=MNA l=0.13u w=\{wn\} ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 150 0 0 {name=MNB l=0.13u w=\{wn\} ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 100 -90 0 0 {name=l1 lab=B}
C {ipin.sym} -80 0 0 0 {name=p1 lab=A}
C {ipin.sym} -80 150 0 0 {name=p2 lab=B}
C {opin.sym} 240 -30 0 0 {name=p3 lab=Y}
C {iopin.sym} -80 -240 0 1 {name=p4 lab=VDDP}
C {iopin.sym} -80 240 0 1 {name=p5 lab=VSS}
T {widths set by each instance} -80 280 0 0 0.2 0.2 {}
