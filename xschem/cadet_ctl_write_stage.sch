v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {MN pulls the slow node down through one device twice as long as the cell's access device,
so the stage slows as the access device does over process, supply and temperature} -80 300 0 0 0.2 0.2 {}
T {the output inverter's gate is the load that sets the stage's delay, so its widths are set
by each instance} -80 350 0 0 0.2 0.2 {}
N -80 -240 210 -240 {lab=VDDP}
N -80 240 210 240 {lab=VSS}
N 20 -240 20 -90 {lab=VDDP}
N 20 -30 20 30 {lab=SLOW}
N 20 90 20 240 {lab=VSS}
N -20 -60 -20 60 {lab=IN}
N -80 0 -20 0 {lab=IN}
N 20 -60 50 -60 {lab=VDDP}
N 50 -60 50 -240 {lab=VDDP}
N 20 60 50 60 {lab=VSS}
N 50 60 50 240 {lab=VSS}
N 20 0 140 0 {lab=SLOW}
N 140 -60 140 60 {lab=SLOW}
N 180 -240 180 -90 {lab=VDDP}
N 180 -30 180 30 {lab=OUT}
N 180 90 180 240 {lab=VSS}
N 180 -60 210 -60 {lab=VDDP}
N 210 -60 210 -240 {lab=VDDP}
N 180 60 210 60 {lab=VSS}
N 210 60 210 240 {lab=VSS}
N 180 0 280 0 {lab=OUT}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -60 0 0 {name=MP l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 60 0 0 {name=MN l=3u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 160 -60 0 0 {name=MPO l=0.13u w=\{wp\} ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 160 60 0 0 {name=MNO l=0.13u w=\{wn\} ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {ipin.sym} -80 0 0 0 {name=p1 lab=IN}
C {opin.sym} 280 0 0 0 {name=p2 lab=OUT}
C {iopin.sym} -80 -240 0 1 {name=p3 lab=VDDP}
C {iopin.sym} -80 240 0 1 {name=p4 lab=VSS}
