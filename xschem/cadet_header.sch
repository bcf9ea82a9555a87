v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {segment 0: one eighth, limits inrush} -60 -140 0 0 0.3 0.3 {}
T {segment 1: the rest, 48 um in all keeps the off-current near 0.35 uA at ff 105 C} 140 -140 0 0 0.3 0.3 {}
T {empties VDDP while segment 0 is off} 540 -140 0 0 0.3 0.3 {}
T {about 2.4 pF of MIM holds an access's droop} 740 -140 0 0 0.3 0.3 {}
C {ipin.sym} -200 -300 0 0 {name=p1 lab=HDR_N0}
C {ipin.sym} -200 -280 0 0 {name=p2 lab=HDR_N1}
C {iopin.sym} -100 -300 0 0 {name=p3 lab=VDD}
C {iopin.sym} -100 -280 0 0 {name=p4 lab=VDDP}
C {iopin.sym} -100 -260 0 0 {name=p5 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MSEG0 l=0.13u w=6u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 0 0 0 {name=l1 lab=HDR_N0}
C {lab_pin.sym} 20 -30 0 0 {name=l2 lab=VDD}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=VDDP}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 0 0 0 {name=MSEG1 l=0.13u w=42u ng=21 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 0 0 0 {name=l5 lab=HDR_N1}
C {lab_pin.sym} 220 -30 0 0 {name=l6 lab=VDD}
C {lab_pin.sym} 220 30 0 0 {name=l7 lab=VDDP}
C {lab_pin.sym} 220 0 0 0 {name=l8 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=MDISCHARGE l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 0 0 0 {name=l9 lab=HDR_N0}
C {lab_pin.sym} 620 -30 0 0 {name=l10 lab=VDDP}
C {lab_pin.sym} 620 30 0 0 {name=l11 lab=VSS}
C {lab_pin.sym} 620 0 0 0 {name=l12 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 800 0 0 0 {name=CDECAP0 model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 800 -30 0 0 {name=l13 lab=VDDP}
C {lab_pin.sym} 800 30 0 0 {name=l14 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 900 0 0 0 {name=CDECAP1 model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 900 -30 0 0 {name=l15 lab=VDDP}
C {lab_pin.sym} 900 30 0 0 {name=l16 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1000 0 0 0 {name=CDECAP2 model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1000 -30 0 0 {name=l17 lab=VDDP}
C {lab_pin.sym} 1000 30 0 0 {name=l18 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1100 0 0 0 {name=CDECAP3 model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1100 -30 0 0 {name=l19 lab=VDDP}
C {lab_pin.sym} 1100 30 0 0 {name=l20 lab=VSS}
