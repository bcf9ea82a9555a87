v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} 0 -190 0 0 {name=p1 lab=OUT}
C {ipin.sym} 650 -80 0 0 {name=p2 lab=OUTB}
C {ipin.sym} 650 160 0 0 {name=p3 lab=ISO}
C {opin.sym} 1680 -120 0 0 {name=p4 lab=Q}
C {iopin.sym} 860 -400 0 0 {name=p5 lab=VDDP}
C {iopin.sym} 1680 -400 0 0 {name=p6 lab=VDD}
C {iopin.sym} 1680 0 0 0 {name=p7 lab=VSS}
T {set: OUT high clears DATA_N} 40 -560 0 0 0.25 0.25 {}
T {reset: OUTB or ISO high clears DATA} 680 -560 0 0 0.25 0.25 {}
T {isolation on VDD: Q low while ISO is high} 1360 -560 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -320 0 0 {name=MP1 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -230 0 0 {name=MP2 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 -60 0 0 {name=MN1 l=0.13u w=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 -60 0 0 {name=MN2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 120 -350 120 -400 {lab=VDDP}
N 120 -290 120 -260 {}
N 120 -320 150 -320 {lab=VDDP}
N 120 -230 150 -230 {lab=VDDP}
N 150 -400 150 -320 {lab=VDDP}
N 150 -320 150 -230 {lab=VDDP}
N 120 -30 120 0 {lab=VSS}
N 120 -60 150 -60 {lab=VSS}
N 150 -60 150 0 {lab=VSS}
N 260 -30 260 0 {lab=VSS}
N 260 -60 290 -60 {lab=VSS}
N 290 -60 290 0 {lab=VSS}
T {MP1, MP2 0.8u: DATA_N rises through both} 40 30 0 0 0.2 0.2 {}
T {onto the isolation gate} 40 55 0 0 0.2 0.2 {}
T {MN1 0.2u sets within the OUT pulse} 40 80 0 0 0.2 0.2 {}
T {MN2 0.15u holds} 40 105 0 0 0.2 0.2 {}
N 80 -320 40 -320 {lab=OUT}
N 40 -320 40 -190 {lab=OUT}
N 40 -190 40 -60 {lab=OUT}
N 40 -60 80 -60 {lab=OUT}
N 0 -190 40 -190 {lab=OUT}
N 120 -200 120 -120 {lab=DATA_N}
N 120 -120 120 -90 {lab=DATA_N}
N 120 -120 260 -120 {lab=DATA_N}
N 260 -120 260 -90 {lab=DATA_N}
N 260 -120 320 -120 {lab=DATA_N}
N 320 -120 320 -460 {lab=DATA_N}
N 80 -230 60 -230 {lab=DATA}
N 60 -230 60 -150 {lab=DATA}
N 60 -150 190 -150 {lab=DATA}
N 190 -150 190 -60 {lab=DATA}
N 190 -60 220 -60 {lab=DATA}
N 190 -150 380 -150 {lab=DATA}
N 380 -150 380 -100 {lab=DATA}
N 380 -100 760 -100 {lab=DATA}
C {sg13g2_pr/sg13_lv_pmos.sym} 740 -320 0 0 {name=MP3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 740 -230 0 0 {name=MP4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 740 -140 0 0 {name=MP5 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 740 -60 0 0 {name=MN3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 -60 0 0 {name=MN4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1020 -60 0 0 {name=MN5 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 760 -350 760 -400 {lab=VDDP}
N 760 -290 760 -260 {}
N 760 -200 760 -170 {}
N 760 -320 790 -320 {lab=VDDP}
N 760 -230 790 -230 {lab=VDDP}
N 760 -140 790 -140 {lab=VDDP}
N 790 -400 790 -320 {lab=VDDP}
N 790 -320 790 -230 {lab=VDDP}
N 790 -230 790 -140 {lab=VDDP}
N 760 -30 760 0 {lab=VSS}
N 760 -60 790 -60 {lab=VSS}
N 790 -60 790 0 {lab=VSS}
N 900 -30 900 0 {lab=VSS}
N 900 -60 930 -60 {lab=VSS}
N 930 -60 930 0 {lab=VSS}
N 1040 -30 1040 0 {lab=VSS}
N 1040 -60 1070 -60 {lab=VSS}
N 1070 -60 1070 0 {lab=VSS}
T {MP3 to MP5 0.3u: DATA rises after a set,} 740 30 0 0 0.2 0.2 {}
T {off the Q path} 740 55 0 0 0.2 0.2 {}
T {MN3 0.3u: Q falls two stages after OUTB} 740 80 0 0 0.2 0.2 {}
C {lab_pin.sym} 720 -230 0 0 {name=l1 sig_type=std_logic lab=ISO}
C {lab_pin.sym} 860 -60 0 0 {name=l2 sig_type=std_logic lab=ISO}
N 720 -140 700 -140 {lab=OUTB}
N 700 -140 700 -80 {lab=OUTB}
N 700 -80 700 -60 {lab=OUTB}
N 700 -60 720 -60 {lab=OUTB}
N 650 -80 700 -80 {lab=OUTB}
N 760 -110 760 -100 {lab=DATA}
N 760 -100 760 -90 {lab=DATA}
N 760 -100 900 -100 {lab=DATA}
N 900 -100 900 -90 {lab=DATA}
N 900 -100 1040 -100 {lab=DATA}
N 1040 -100 1040 -90 {lab=DATA}
N 320 -460 680 -460 {lab=DATA_N}
N 680 -460 980 -460 {lab=DATA_N}
N 980 -460 1340 -460 {lab=DATA_N}
N 680 -460 680 -320 {lab=DATA_N}
N 680 -320 720 -320 {lab=DATA_N}
N 980 -460 980 -60 {lab=DATA_N}
N 980 -60 1000 -60 {lab=DATA_N}
N 1340 -460 1340 -230 {lab=DATA_N}
N 1340 -230 1400 -230 {lab=DATA_N}
N 1340 -230 1340 -160 {lab=DATA_N}
N 1340 -160 1520 -160 {lab=DATA_N}
N 1520 -160 1520 -60 {lab=DATA_N}
N 1520 -60 1540 -60 {lab=DATA_N}
C {sg13g2_pr/sg13_lv_pmos.sym} 1420 -320 0 0 {name=MP6 l=0.13u w=1.6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1420 -230 0 0 {name=MP7 l=0.13u w=1.6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1420 -60 0 0 {name=MN6 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 -60 0 0 {name=MN7 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1440 -350 1440 -400 {lab=VDD}
N 1440 -290 1440 -260 {}
N 1440 -320 1470 -320 {lab=VDD}
N 1440 -230 1470 -230 {lab=VDD}
N 1470 -400 1470 -320 {lab=VDD}
N 1470 -320 1470 -230 {lab=VDD}
N 1440 -30 1440 0 {lab=VSS}
N 1440 -60 1470 -60 {lab=VSS}
N 1470 -60 1470 0 {lab=VSS}
N 1580 -30 1580 0 {lab=VSS}
N 1580 -60 1610 -60 {lab=VSS}
N 1610 -60 1610 0 {lab=VSS}
T {MP6, MP7 1.6u in two fingers, MN6, MN7 0.5u:} 1360 30 0 0 0.2 0.2 {}
T {Q and its 11.4 fF within the access budget} 1360 55 0 0 0.2 0.2 {}
C {lab_pin.sym} 1400 -320 0 0 {name=l3 sig_type=std_logic lab=ISO}
C {lab_pin.sym} 1400 -60 0 0 {name=l4 sig_type=std_logic lab=ISO}
N 1440 -200 1440 -120 {lab=Q}
N 1440 -120 1440 -90 {lab=Q}
N 1440 -120 1580 -120 {lab=Q}
N 1580 -120 1580 -90 {lab=Q}
N 1580 -120 1680 -120 {lab=Q}
C {lab_wire.sym} 970 -100 0 0 {name=l90 sig_type=std_logic lab=DATA}
C {lab_wire.sym} 420 -460 0 0 {name=l91 sig_type=std_logic lab=DATA_N}
N 120 -400 150 -400 {lab=VDDP}
N 150 -400 760 -400 {lab=VDDP}
N 760 -400 790 -400 {lab=VDDP}
N 790 -400 860 -400 {lab=VDDP}
N 1440 -400 1470 -400 {lab=VDD}
N 1470 -400 1680 -400 {lab=VDD}
N 120 0 150 0 {lab=VSS}
N 150 0 260 0 {lab=VSS}
N 260 0 290 0 {lab=VSS}
N 290 0 760 0 {lab=VSS}
N 760 0 790 0 {lab=VSS}
N 790 0 900 0 {lab=VSS}
N 900 0 930 0 {lab=VSS}
N 930 0 1040 0 {lab=VSS}
N 1040 0 1070 0 {lab=VSS}
N 1070 0 1440 0 {lab=VSS}
N 1440 0 1470 0 {lab=VSS}
N 1470 0 1580 0 {lab=VSS}
N 1580 0 1610 0 {lab=VSS}
N 1610 0 1680 0 {lab=VSS}
N 650 160 700 160 {lab=ISO}
C {lab_pin.sym} 700 160 0 1 {name=l5 sig_type=std_logic lab=ISO}
