v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
N -80 -140 60 -140 {lab=VDDP}
N -80 140 60 140 {lab=VSS}
N 20 -140 20 -90 {lab=VDDP}
N 20 -30 20 30 {lab=Y}
N 20 90 20 140 {lab=VSS}
N -20 -60 -20 60 {lab=A}
N -80 0 -20 0 {lab=A}
N 20 0 100 0 {lab=Y}
N 20 -60 60 -60 {lab=VDDP}
N 60 -60 60 -140 {lab=VDDP}
N 20 60 60 60 {lab=VSS}
N 60 60 60 140 {lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -60 0 0 {name=MP l=0.13u w=\{wp\} ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 60 0 0 {name=MN l=0.13u w=\{wn\} ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {ipin.sym} -80 0 0 0 {name=p1 lab=A}
C {opin.sym} 100 0 0 0 {name=p2 lab=Y}
C {iopin.sym} -80 -140 0 1 {name=p3 lab=VDDP}
C {iopin.sym} -80 140 0 1 {name=p4 lab=VSS}
T {widths set by each instance} -80 180 0 0 0.2 0.2 {}
