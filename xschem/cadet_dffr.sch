v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {pin delay} -20 -300 0 0 0.3 0.3 {}
T {master} 220 -300 0 0 0.3 0.3 {}
T {slave} 800 -300 0 0 0.3 0.3 {}
T {two small inverters delay D, so that a pin that changes 0.2 ns after the edge
cannot pass the master before its gate has closed at ss} -80 320 0 0 0.2 0.2 {}
T {R and RB reset both latches; the output NOR also clears Q at power-up} -80 380 0 0 0.2 0.2 {}
T {output NOR (wp, wn) and slave gate (ws) set by each instance} -80 420 0 0 0.2 0.2 {}
N -80 -240 1300 -240 {lab=VDDP}
N -80 240 1300 240 {lab=VSS}
N 20 -240 20 -90 {lab=VDDP}
N 20 -30 20 30 {lab=DN}
N 20 90 20 240 {lab=VSS}
N -20 -60 -20 60 {lab=D}
N -80 0 -20 0 {lab=D}
N 20 -60 50 -60 {lab=VDDP}
N 50 -60 50 -240 {lab=VDDP}
N 20 60 50 60 {lab=VSS}
N 50 60 50 240 {lab=VSS}
N 20 0 120 0 {lab=DN}
N 160 -240 160 -90 {lab=VDDP}
N 160 -30 160 30 {lab=DD}
N 160 90 160 240 {lab=VSS}
N 120 -60 120 60 {lab=DN}
N 160 -60 190 -60 {lab=VDDP}
N 190 -60 190 -240 {lab=VDDP}
N 160 60 190 60 {lab=VSS}
N 190 60 190 240 {lab=VSS}
N 160 0 220 0 {lab=DD}
N 220 -130 220 130 {lab=DD}
N 220 -130 320 -130 {lab=DD}
N 320 -130 320 -90 {lab=DD}
N 220 130 320 130 {lab=DD}
N 320 130 320 90 {lab=DD}
N 320 -30 320 30 {lab=M}
N 320 -60 350 -60 {lab=VDDP}
N 350 -60 350 -240 {lab=VDDP}
N 320 60 350 60 {lab=VSS}
N 350 60 350 240 {lab=VSS}
N 320 0 440 0 {lab=M}
N 480 -240 480 -120 {lab=VDDP}
N 600 -240 600 -120 {lab=VDDP}
N 480 -60 480 30 {lab=MB}
N 600 -60 600 -30 {lab=MB}
N 480 -30 600 -30 {lab=MB}
N 480 90 480 120 {lab=#net1}
N 480 180 480 240 {lab=VSS}
N 480 -90 510 -90 {lab=VDDP}
N 510 -90 510 -240 {lab=VDDP}
N 600 -90 630 -90 {lab=VDDP}
N 630 -90 630 -240 {lab=VDDP}
N 480 60 510 60 {lab=VSS}
N 510 60 510 240 {lab=VSS}
N 480 150 510 150 {lab=VSS}
N 440 -90 440 60 {lab=M}
N 680 -240 680 -200 {lab=VDDP}
N 680 -140 680 -130 {lab=#net2}
N 680 -70 680 70 {lab=M}
N 680 130 680 140 {lab=#net3}
N 680 200 680 240 {lab=VSS}
N 680 -170 650 -170 {lab=VDDP}
N 680 -100 650 -100 {lab=VDDP}
N 650 -100 650 -240 {lab=VDDP}
N 680 100 650 100 {lab=VSS}
N 680 170 650 170 {lab=VSS}
N 650 100 650 240 {lab=VSS}
N 720 -100 720 100 {lab=MB}
N 600 -30 720 -30 {lab=MB}
N 680 20 440 20 {lab=M}
N 720 0 800 0 {lab=MB}
N 800 -130 800 130 {lab=MB}
N 800 -130 900 -130 {lab=MB}
N 900 -130 900 -90 {lab=MB}
N 800 130 900 130 {lab=MB}
N 900 130 900 90 {lab=MB}
N 900 -30 900 30 {lab=QB}
N 900 -60 930 -60 {lab=VDDP}
N 930 -60 930 -240 {lab=VDDP}
N 900 60 930 60 {lab=VSS}
N 930 60 930 240 {lab=VSS}
N 900 0 1020 0 {lab=QB}
N 1060 -240 1060 -200 {lab=VDDP}
N 1060 -140 1060 -130 {lab=#net4}
N 1060 -70 1060 60 {lab=Q}
N 1160 60 1160 30 {lab=Q}
N 1060 30 1160 30 {lab=Q}
N 1060 120 1060 240 {lab=VSS}
N 1160 120 1160 240 {lab=VSS}
N 1060 -170 1090 -170 {lab=VDDP}
N 1060 -100 1090 -100 {lab=VDDP}
N 1090 -100 1090 -240 {lab=VDDP}
N 1060 90 1090 90 {lab=VSS}
N 1090 90 1090 240 {lab=VSS}
N 1160 90 1190 90 {lab=VSS}
N 1190 90 1190 240 {lab=VSS}
N 1020 -100 1020 90 {lab=QB}
N 1260 -240 1260 -200 {lab=VDDP}
N 1260 -140 1260 -130 {lab=#net5}
N 1260 -70 1260 70 {lab=QB}
N 1260 130 1260 140 {lab=#net6}
N 1260 200 1260 240 {lab=VSS}
N 1260 -170 1230 -170 {lab=VDDP}
N 1260 -100 1230 -100 {lab=VDDP}
N 1230 -100 1230 -240 {lab=VDDP}
N 1260 100 1230 100 {lab=VSS}
N 1260 170 1230 170 {lab=VSS}
N 1230 100 1230 240 {lab=VSS}
N 1300 -100 1300 100 {lab=Q}
N 1060 -20 1300 -20 {lab=Q}
N 1260 20 1020 20 {lab=QB}
N 1300 0 1380 0 {lab=Q}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -60 0 0 {name=MPD0 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 60 0 0 {name=MND0 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 140 -60 0 0 {name=MPD1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 140 60 0 0 {name=MND1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -60 0 0 {name=MPI l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 60 0 0 {name=MNI l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 460 -90 0 0 {name=MPF0 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 580 -90 0 0 {name=MPF1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 60 0 0 {name=MNF0 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 150 0 0 {name=MNF1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -170 0 1 {name=MPK1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -100 0 1 {name=MPK0 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 100 0 1 {name=MNK0 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 170 0 1 {name=MNK1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 880 -60 0 0 {name=MPO l=0.13u w=\{ws\} ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 60 0 0 {name=MNO l=0.13u w=\{ws\} ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 -170 0 0 {name=MPQ1 l=0.13u w=\{wp\} ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 -100 0 0 {name=MPQ0 l=0.13u w=\{wp\} ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 90 0 0 {name=MNQ0 l=0.13u w=\{wn\} ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1140 90 0 0 {name=MNQ1 l=0.13u w=\{wn\} ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 -170 0 1 {name=MPL1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 -100 0 1 {name=MPL0 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 100 0 1 {name=MNL0 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 170 0 1 {name=MNL1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 -60 0 0 {name=l1 lab=CK}
C {lab_pin.sym} 280 60 0 0 {name=l2 lab=CKB}
C {lab_pin.sym} 560 -90 0 0 {name=l3 lab=RB}
C {lab_pin.sym} 440 150 0 0 {name=l4 lab=RB}
C {lab_pin.sym} 720 -170 0 1 {name=l5 lab=CKB}
C {lab_pin.sym} 720 170 0 1 {name=l6 lab=CK}
C {lab_pin.sym} 860 -60 0 0 {name=l7 lab=CKB}
C {lab_pin.sym} 860 60 0 0 {name=l8 lab=CK}
C {lab_pin.sym} 1020 -170 0 0 {name=l9 lab=R}
C {lab_pin.sym} 1120 90 0 0 {name=l10 lab=R}
C {lab_pin.sym} 1300 -170 0 1 {name=l11 lab=CK}
C {lab_pin.sym} 1300 170 0 1 {name=l12 lab=CKB}
C {ipin.sym} -80 0 0 0 {name=p1 lab=D}
C {ipin.sym} -160 -160 0 0 {name=p2 lab=CK}
C {ipin.sym} -160 -120 0 0 {name=p3 lab=CKB}
C {ipin.sym} -160 120 0 0 {name=p4 lab=R}
C {ipin.sym} -160 160 0 0 {name=p5 lab=RB}
C {opin.sym} 1380 0 0 0 {name=p6 lab=Q}
C {opin.sym} 980 0 0 0 {name=p7 lab=QB}
C {iopin.sym} -80 -240 0 1 {name=p8 lab=VDDP}
C {iopin.sym} -80 240 0 1 {name=p9 lab=VSS}
