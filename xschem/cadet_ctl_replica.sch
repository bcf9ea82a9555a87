v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {a copy of the decoder's tree and wordline driver on a quarter-size driver; the sense-timing
device's gate is most of RWL's load, about a third of a word's} -80 300 0 0 0.2 0.2 {}
T {tree, always on} 220 -100 0 0 0.2 0.2 {}
N -80 -240 600 -240 {lab=VDDP}
N -80 240 600 240 {lab=VSS}
N 20 -240 20 -90 {lab=VDDP}
N 20 -30 20 30 {lab=ENABLE_B}
N 20 90 20 240 {lab=VSS}
N -20 -60 -20 60 {lab=WLEN}
N -80 0 -20 0 {lab=WLEN}
N 20 -60 50 -60 {lab=VDDP}
N 50 -60 50 -240 {lab=VDDP}
N 20 60 50 60 {lab=VSS}
N 50 60 50 240 {lab=VSS}
N 20 0 80 0 {lab=ENABLE_B}
N 80 -200 80 110 {lab=ENABLE_B}
N 80 -200 140 -200 {lab=ENABLE_B}
N 80 110 140 110 {lab=ENABLE_B}
N 180 -240 180 -230 {lab=VDDP}
N 180 -170 180 -160 {lab=#net1}
N 180 -100 180 -90 {lab=#net2}
N 180 -30 180 -20 {lab=#net3}
N 180 40 180 80 {lab=REPLICA_NOR}
N 180 140 180 240 {lab=VSS}
N 180 -200 210 -200 {lab=VDDP}
N 180 -130 210 -130 {lab=VDDP}
N 180 -60 210 -60 {lab=VDDP}
N 180 10 210 10 {lab=VDDP}
N 210 10 210 -240 {lab=VDDP}
N 180 110 210 110 {lab=VSS}
N 210 110 210 240 {lab=VSS}
N 140 -130 140 10 {lab=VSS}
N 180 60 280 60 {lab=REPLICA_NOR}
N 280 -60 280 60 {lab=REPLICA_NOR}
N 320 -240 320 -90 {lab=VDDP}
N 320 -30 320 30 {lab=REPLICA_WLB}
N 320 90 320 240 {lab=VSS}
N 320 -60 350 -60 {lab=VDDP}
N 350 -60 350 -240 {lab=VDDP}
N 320 60 350 60 {lab=VSS}
N 350 60 350 240 {lab=VSS}
N 320 0 420 0 {lab=REPLICA_WLB}
N 420 -60 420 60 {lab=REPLICA_WLB}
N 460 -240 460 -90 {lab=VDDP}
N 460 -30 460 30 {lab=RWL}
N 460 90 460 240 {lab=VSS}
N 460 -60 490 -60 {lab=VDDP}
N 490 -60 490 -240 {lab=VDDP}
N 460 60 490 60 {lab=VSS}
N 490 60 490 240 {lab=VSS}
N 460 0 600 0 {lab=RWL}
N 560 60 560 240 {lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -60 0 0 {name=MPE l=0.13u w=0.25u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 60 0 0 {name=MNE l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 160 -200 0 0 {name=MPR l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 160 -130 0 0 {name=MPT2 l=0.13u w=0.25u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 160 -60 0 0 {name=MPT1 l=0.13u w=0.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 160 10 0 0 {name=MPT0 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 160 110 0 0 {name=MNR l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -60 0 0 {name=MPD l=0.13u w=0.25u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 60 0 0 {name=MND l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 440 -60 0 0 {name=MPW l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 440 60 0 0 {name=MNW l=0.13u w=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 560 30 0 0 {name=CRWL model=cparasitic C=0.8f spiceprefix=X}
C {lab_pin.sym} 140 -130 0 0 {name=l1 lab=VSS}
C {ipin.sym} -80 0 0 0 {name=p1 lab=WLEN}
C {opin.sym} 600 0 0 0 {name=p2 lab=RWL}
C {iopin.sym} -80 -240 0 1 {name=p3 lab=VDDP}
C {iopin.sym} -80 240 0 1 {name=p4 lab=VSS}
