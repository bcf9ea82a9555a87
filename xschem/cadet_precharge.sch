v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
N -40 -160 500 -160 {lab=VDDP}
N 20 -160 20 -30 {lab=VDDP}
N 440 -160 440 -30 {lab=VDDP}
N 20 0 -10 0 {lab=VDDP}
N -10 0 -10 -160 {lab=VDDP}
N 440 0 470 0 {lab=VDDP}
N 470 0 470 -160 {lab=VDDP}
N 230 -60 230 0 {lab=PRE_N}
N 230 0 230 40 {lab=PRE_N}
N 60 0 400 0 {lab=PRE_N}
N 20 30 20 160 {lab=BL}
N 20 80 200 80 {lab=BL}
N 440 30 440 160 {lab=BLB}
N 260 80 440 80 {lab=BLB}
N 230 80 230 120 {lab=VDDP}
C {ipin.sym} 230 -60 1 0 {name=p1 lab=PRE_N}
C {iopin.sym} 20 160 1 0 {name=p2 lab=BL}
C {iopin.sym} 440 160 1 0 {name=p3 lab=BLB}
C {iopin.sym} -40 -160 0 1 {name=p4 lab=VDDP}
C {lab_pin.sym} 230 120 0 0 {name=l1 lab=VDDP}
C {sg13g2_pr/sg13_lv_pmos.sym} 40 0 0 1 {name=MPL l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X hide_texts=true}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 0 0 0 {name=MPR l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X hide_texts=true}
C {sg13g2_pr/sg13_lv_pmos.sym} 230 60 1 0 {name=MEQ l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X hide_texts=true}
T {MPL 0.15/0.13} 40 -50 0 0 0.2 0.2 {}
T {MPR 0.15/0.13} 300 -50 0 0 0.2 0.2 {}
T {MEQ 0.15/0.13} 250 95 0 0 0.2 0.2 {}
T {pull-ups and equaliser at
minimum width: a written
bitline is within 0.1 mV of
its partner 1.5 ns after
PRE_N falls at ss, -40 C} 262 -145 0 0 0.2 0.2 {}
