v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {a cell on a small bitline: MNS0 is five access devices on the replica wordline over the
read device and a pull-down, so READ_END follows the cell's read current} -80 300 0 0 0.2 0.2 {}
T {the output trips early (PMOS four times the NMOS); READ_END also carries the decoder's
read-end gates, so the pair is 0.8/0.2 um} -80 350 0 0 0.2 0.2 {}
N -80 -240 310 -240 {lab=VDDP}
N -80 240 310 240 {lab=VSS}
N 20 -240 20 -180 {lab=VDDP}
N 140 -240 140 -180 {lab=VDDP}
N 20 -120 20 -60 {lab=SENSE_BL}
N 140 -120 140 -90 {lab=SENSE_BL}
N 20 -90 140 -90 {lab=SENSE_BL}
N 20 0 20 30 {lab=#net1}
N 20 90 20 120 {lab=#net2}
N 20 180 20 240 {lab=VSS}
N 20 -150 50 -150 {lab=VDDP}
N 50 -150 50 -240 {lab=VDDP}
N 140 -150 170 -150 {lab=VDDP}
N 170 -150 170 -240 {lab=VDDP}
N 20 -30 50 -30 {lab=VSS}
N 20 60 50 60 {lab=VSS}
N 20 150 50 150 {lab=VSS}
N 50 -30 50 240 {lab=VSS}
N -20 -150 -20 -30 {lab=RWL}
N -80 -90 -20 -90 {lab=RWL}
N -80 60 -20 60 {lab=READ}
N 140 -90 200 -90 {lab=SENSE_BL}
N 200 -90 200 0 {lab=SENSE_BL}
N 200 0 240 0 {lab=SENSE_BL}
N 240 -60 240 60 {lab=SENSE_BL}
N 280 -240 280 -90 {lab=VDDP}
N 280 -30 280 30 {lab=READ_END}
N 280 90 280 240 {lab=VSS}
N 280 -60 310 -60 {lab=VDDP}
N 310 -60 310 -240 {lab=VDDP}
N 280 60 310 60 {lab=VSS}
N 310 60 310 240 {lab=VSS}
N 280 0 380 0 {lab=READ_END}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -150 0 0 {name=MPS0 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 120 -150 0 0 {name=MPS1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -30 0 0 {name=MNS0 l=1.5u w=0.75u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 60 0 0 {name=MNS1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 150 0 0 {name=MNS2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 -60 0 0 {name=MPO l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 60 0 0 {name=MNO l=0.13u w=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 100 -150 0 0 {name=l1 lab=READ}
C {lab_pin.sym} -20 150 0 0 {name=l2 lab=VDDP}
C {ipin.sym} -80 -90 0 0 {name=p1 lab=RWL}
C {ipin.sym} -80 60 0 0 {name=p2 lab=READ}
C {opin.sym} 380 0 0 0 {name=p3 lab=READ_END}
C {iopin.sym} -80 -240 0 1 {name=p4 lab=VDDP}
C {iopin.sym} -80 240 0 1 {name=p5 lab=VSS}
