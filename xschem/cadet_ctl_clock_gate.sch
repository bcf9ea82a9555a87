v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {enable} -20 -300 0 0 0.3 0.3 {}
T {latch open while CLK is low} 340 -300 0 0 0.3 0.3 {}
T {gate and driver} 820 -300 0 0 0.3 0.3 {}
T {the enable is latched while CLK is low, so it is settled before the edge and cannot change while the gated clock is high} -80 300 0 0 0.2 0.2 {}
T {both edges of the gated clock must stay sharp for its load (wg, wpb, wnb): on a slow fall
the masters open while the slaves still pass} -80 340 0 0 0.2 0.2 {}
N -80 -240 1150 -240 {lab=VDDP}
N -80 240 1150 240 {lab=VSS}
N 20 -240 20 -230 {lab=VDDP}
N 20 -170 20 -160 {lab=#net1}
N 20 -100 20 -90 {lab=#net2}
N 20 -30 20 60 {lab=E}
N 20 30 260 30 {lab=E}
N 140 30 140 60 {lab=E}
N 260 30 260 60 {lab=E}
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
N -80 -200 -20 -200 {lab=OFF0}
N -80 -130 -20 -130 {lab=OFF1}
N -80 -60 -20 -60 {lab=OFF2}
N 260 30 340 30 {lab=E}
N 340 -130 340 130 {lab=E}
N 340 -130 420 -130 {lab=E}
N 420 -130 420 -90 {lab=E}
N 340 130 420 130 {lab=E}
N 420 130 420 90 {lab=E}
N 420 -30 420 30 {lab=L}
N 420 -60 450 -60 {lab=VDDP}
N 450 -60 450 -240 {lab=VDDP}
N 420 60 450 60 {lab=VSS}
N 450 60 450 240 {lab=VSS}
N 560 -240 560 -90 {lab=VDDP}
N 560 -30 560 30 {lab=LB}
N 560 90 560 240 {lab=VSS}
N 520 -60 520 60 {lab=L}
N 420 0 520 0 {lab=L}
N 560 -60 590 -60 {lab=VDDP}
N 590 -60 590 -240 {lab=VDDP}
N 560 60 590 60 {lab=VSS}
N 590 60 590 240 {lab=VSS}
N 680 -240 680 -200 {lab=VDDP}
N 680 -140 680 -130 {lab=#net3}
N 680 -70 680 70 {lab=L}
N 680 130 680 140 {lab=#net4}
N 680 200 680 240 {lab=VSS}
N 680 -170 650 -170 {lab=VDDP}
N 680 -100 650 -100 {lab=VDDP}
N 650 -100 650 -240 {lab=VDDP}
N 680 100 650 100 {lab=VSS}
N 680 170 650 170 {lab=VSS}
N 650 100 650 240 {lab=VSS}
N 720 -100 720 100 {lab=LB}
N 560 -20 720 -20 {lab=LB}
N 680 20 520 20 {lab=L}
N 680 50 800 50 {lab=L}
N 800 -90 800 150 {lab=L}
N 800 -90 820 -90 {lab=L}
N 800 150 820 150 {lab=L}
N 860 -240 860 -120 {lab=VDDP}
N 980 -240 980 -120 {lab=VDDP}
N 860 -60 860 30 {lab=GCLK_N}
N 980 -60 980 -30 {lab=GCLK_N}
N 860 -30 980 -30 {lab=GCLK_N}
N 860 90 860 120 {lab=#net5}
N 860 180 860 240 {lab=VSS}
N 860 -90 890 -90 {lab=VDDP}
N 890 -90 890 -240 {lab=VDDP}
N 980 -90 1010 -90 {lab=VDDP}
N 1010 -90 1010 -240 {lab=VDDP}
N 860 60 890 60 {lab=VSS}
N 890 60 890 240 {lab=VSS}
N 860 150 890 150 {lab=VSS}
N 1120 -240 1120 -90 {lab=VDDP}
N 1120 -30 1120 30 {lab=GCLK}
N 1120 90 1120 240 {lab=VSS}
N 1080 -60 1080 60 {lab=GCLK_N}
N 980 -30 1080 -30 {lab=GCLK_N}
N 1040 -30 1040 -170 {lab=GCLK_N}
N 1120 -60 1150 -60 {lab=VDDP}
N 1150 -60 1150 -240 {lab=VDDP}
N 1120 60 1150 60 {lab=VSS}
N 1150 60 1150 240 {lab=VSS}
N 1120 0 1220 0 {lab=GCLK}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -200 0 0 {name=MPE0 l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -130 0 0 {name=MPE1 l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -60 0 0 {name=MPE2 l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 90 0 0 {name=MNE0 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 120 90 0 0 {name=MNE1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 90 0 0 {name=MNE2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -60 0 0 {name=MPI l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 60 0 0 {name=MNI l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 540 -60 0 0 {name=MPF l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 540 60 0 0 {name=MNF l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -170 0 1 {name=MPK1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -100 0 1 {name=MPK0 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 100 0 1 {name=MNK0 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 170 0 1 {name=MNK1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 -90 0 0 {name=MPG0 l=0.13u w=\{wg\} ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 -90 0 0 {name=MPG1 l=0.13u w=\{wg\} ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 60 0 0 {name=MNG0 l=0.13u w=\{wg\} ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 150 0 0 {name=MNG1 l=0.13u w=\{wg\} ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 -60 0 0 {name=MPB l=0.13u w=\{wpb\} ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 60 0 0 {name=MNB l=0.13u w=\{wnb\} ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 100 90 0 0 {name=l1 lab=OFF1}
C {lab_pin.sym} 220 90 0 0 {name=l2 lab=OFF2}
C {lab_pin.sym} -20 90 0 0 {name=l3 lab=OFF0}
C {lab_pin.sym} 380 -60 0 0 {name=l4 lab=CLK}
C {lab_pin.sym} 380 60 0 0 {name=l5 lab=CLKN}
C {lab_pin.sym} 720 -170 0 1 {name=l6 lab=CLKN}
C {lab_pin.sym} 720 170 0 1 {name=l7 lab=CLK}
C {lab_pin.sym} 940 -90 0 0 {name=l8 lab=CLK}
C {lab_pin.sym} 820 60 0 0 {name=l9 lab=CLK}
C {ipin.sym} -80 -200 0 0 {name=p1 lab=OFF0}
C {ipin.sym} -80 -130 0 0 {name=p2 lab=OFF1}
C {ipin.sym} -80 -60 0 0 {name=p3 lab=OFF2}
C {ipin.sym} -160 140 0 0 {name=p4 lab=CLK}
C {ipin.sym} -160 180 0 0 {name=p5 lab=CLKN}
C {opin.sym} 1220 0 0 0 {name=p6 lab=GCLK}
C {opin.sym} 1040 -170 0 0 {name=p7 lab=GCLK_N}
C {iopin.sym} -80 -240 0 1 {name=p8 lab=VDDP}
C {iopin.sym} -80 240 0 1 {name=p9 lab=VSS}
