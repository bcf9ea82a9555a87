v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -300 0 0 0 {name=p1 lab=CLAMP}
C {iopin.sym} -300 40 0 0 {name=p2 lab=WL0}
C {iopin.sym} -300 80 0 0 {name=p3 lab=WL1}
C {iopin.sym} -300 120 0 0 {name=p4 lab=WL2}
C {iopin.sym} -300 160 0 0 {name=p5 lab=WL3}
C {iopin.sym} -300 200 0 0 {name=p6 lab=WL4}
C {iopin.sym} -300 240 0 0 {name=p7 lab=WL5}
C {iopin.sym} -300 280 0 0 {name=p8 lab=WL6}
C {iopin.sym} -300 320 0 0 {name=p9 lab=WL7}
C {iopin.sym} -300 360 0 0 {name=p10 lab=VSS}
T {wordline clamps} 0 480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 580 0 0 {name=MC0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 550 0 0 {name=l11 lab=WL0}
C {lab_pin.sym} 80 580 0 0 {name=l12 lab=CLAMP}
C {lab_pin.sym} 120 610 0 0 {name=l13 lab=VSS}
C {lab_pin.sym} 120 580 0 0 {name=l14 lab=VSS}
T {beats a 3u driver pmos on a ramping rail} 160 570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 580 0 0 {name=MC1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 550 0 0 {name=l15 lab=WL1}
C {lab_pin.sym} 500 580 0 0 {name=l16 lab=CLAMP}
C {lab_pin.sym} 540 610 0 0 {name=l17 lab=VSS}
C {lab_pin.sym} 540 580 0 0 {name=l18 lab=VSS}
T {beats a 3u driver pmos on a ramping rail} 580 570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 940 580 0 0 {name=MC2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 960 550 0 0 {name=l19 lab=WL2}
C {lab_pin.sym} 920 580 0 0 {name=l20 lab=CLAMP}
C {lab_pin.sym} 960 610 0 0 {name=l21 lab=VSS}
C {lab_pin.sym} 960 580 0 0 {name=l22 lab=VSS}
T {beats a 3u driver pmos on a ramping rail} 1000 570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1360 580 0 0 {name=MC3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1380 550 0 0 {name=l23 lab=WL3}
C {lab_pin.sym} 1340 580 0 0 {name=l24 lab=CLAMP}
C {lab_pin.sym} 1380 610 0 0 {name=l25 lab=VSS}
C {lab_pin.sym} 1380 580 0 0 {name=l26 lab=VSS}
T {beats a 3u driver pmos on a ramping rail} 1420 570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 740 0 0 {name=MC4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 710 0 0 {name=l27 lab=WL4}
C {lab_pin.sym} 80 740 0 0 {name=l28 lab=CLAMP}
C {lab_pin.sym} 120 770 0 0 {name=l29 lab=VSS}
C {lab_pin.sym} 120 740 0 0 {name=l30 lab=VSS}
T {beats a 3u driver pmos on a ramping rail} 160 730 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 740 0 0 {name=MC5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 710 0 0 {name=l31 lab=WL5}
C {lab_pin.sym} 500 740 0 0 {name=l32 lab=CLAMP}
C {lab_pin.sym} 540 770 0 0 {name=l33 lab=VSS}
C {lab_pin.sym} 540 740 0 0 {name=l34 lab=VSS}
T {beats a 3u driver pmos on a ramping rail} 580 730 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 940 740 0 0 {name=MC6 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 960 710 0 0 {name=l35 lab=WL6}
C {lab_pin.sym} 920 740 0 0 {name=l36 lab=CLAMP}
C {lab_pin.sym} 960 770 0 0 {name=l37 lab=VSS}
C {lab_pin.sym} 960 740 0 0 {name=l38 lab=VSS}
T {beats a 3u driver pmos on a ramping rail} 1000 730 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1360 740 0 0 {name=MC7 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1380 710 0 0 {name=l39 lab=WL7}
C {lab_pin.sym} 1340 740 0 0 {name=l40 lab=CLAMP}
C {lab_pin.sym} 1380 770 0 0 {name=l41 lab=VSS}
C {lab_pin.sym} 1380 740 0 0 {name=l42 lab=VSS}
T {beats a 3u driver pmos on a ramping rail} 1420 730 0 0 0.2 0.2 {}
