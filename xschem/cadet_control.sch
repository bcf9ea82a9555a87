v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -120 0 0 0 {name=p1 lab=CLK}
C {ipin.sym} 250 0 0 0 {name=p2 lab=EN}
C {ipin.sym} 600 0 0 0 {name=p3 lab=WE}
C {ipin.sym} 1220 360 0 0 {name=p7 lab=A0}
C {ipin.sym} 1520 360 0 0 {name=p9 lab=A1}
C {ipin.sym} 1820 360 0 0 {name=p11 lab=A2}
C {ipin.sym} -80 760 0 0 {name=p13 lab=D0}
C {ipin.sym} 220 760 0 0 {name=p15 lab=D1}
C {ipin.sym} 520 760 0 0 {name=p17 lab=D2}
C {ipin.sym} 820 760 0 0 {name=p19 lab=D3}
C {ipin.sym} 1120 760 0 0 {name=p21 lab=D4}
C {ipin.sym} 1420 760 0 0 {name=p23 lab=D5}
C {ipin.sym} 1720 760 0 0 {name=p25 lab=D6}
C {ipin.sym} 2020 760 0 0 {name=p27 lab=D7}
C {ipin.sym} 340 420 0 0 {name=p6 lab=PRE_HOLD}
C {opin.sym} 1380 380 0 0 {name=p8 lab=AQ0}
C {opin.sym} 1680 380 0 0 {name=p10 lab=AQ1}
C {opin.sym} 1980 380 0 0 {name=p12 lab=AQ2}
C {opin.sym} 80 780 0 0 {name=p14 lab=DQ0}
C {opin.sym} 380 780 0 0 {name=p16 lab=DQ1}
C {opin.sym} 680 780 0 0 {name=p18 lab=DQ2}
C {opin.sym} 980 780 0 0 {name=p20 lab=DQ3}
C {opin.sym} 1280 780 0 0 {name=p22 lab=DQ4}
C {opin.sym} 1580 780 0 0 {name=p24 lab=DQ5}
C {opin.sym} 1880 780 0 0 {name=p26 lab=DQ6}
C {opin.sym} 2180 780 0 0 {name=p28 lab=DQ7}
C {opin.sym} 250 1140 0 0 {name=p29 lab=WLEN}
C {opin.sym} 1220 1200 0 0 {name=p30 lab=PRE_N}
C {opin.sym} 1820 1200 0 0 {name=p31 lab=WEN}
C {opin.sym} 500 1600 0 0 {name=p33 lab=SAE}
C {opin.sym} 140 1540 0 0 {name=p32 lab=READ_END}
C {iopin.sym} -240 -120 0 1 {name=p4 lab=VDDP}
C {iopin.sym} -240 120 0 1 {name=p5 lab=VSS}
T {clock and access enables} -240 -200 0 0 0.4 0.4 {}
T {access, write and address flip-flops on the access clock} -240 200 0 0 0.4 0.4 {}
T {data flip-flops, clocked in writes only} -240 600 0 0 0.4 0.4 {}
T {wordline enable, replica wordline, precharge and write enable} -240 1000 0 0 0.4 0.4 {}
T {read timing and sense enable} -240 1400 0 0 0.4 0.4 {}
T {write end} -240 1800 0 0 0.4 0.4 {}
T {the only node clocked in idle cycles} -60 50 0 0 0.2 0.2 {}
T {wire} 1230 60 0 0 0.2 0.2 {}
T {wire} 1630 60 0 0 0.2 0.2 {}
T {refused while held} 1020 90 0 0 0.2 0.2 {}
T {held in reset while held;
reset by either end} 340 470 0 0 0.2 0.2 {}
T {two stages after ACT, so that the address settles before the tree opens} -60 1270 0 0 0.2 0.2 {}
T {decoder and replica} 110 1240 0 0 0.2 0.2 {}
T {trips with the replica low} 560 1240 0 0 0.2 0.2 {}
T {30 fF of precharge gates} 1080 1240 0 0 0.2 0.2 {}
T {write flip-flop settled by now} 1340 1270 0 0 0.2 0.2 {}
T {22 fF of write gates} 1680 1240 0 0 0.2 0.2 {}
T {eight sense amplifiers' tails and
resets, about 120 fF in use} 360 1640 0 0 0.2 0.2 {}
T {the slow timing nodes reach the access flip-flop's reset through two more inverters;
driven straight from them, its loop regenerated so slowly that ngspice stopped at the end of a write} -60 2160 0 0 0.2 0.2 {}
N -240 -120 1700 -120 {lab=VDDP}
N -240 120 1700 120 {lab=VSS}
N -120 0 -40 0 {lab=CLK}
N 40 0 100 0 {lab=CLKN}
N 0 -30 0 -120 {lab=VDDP}
N 0 30 0 120 {lab=VSS}
N 250 0 310 0 {lab=EN}
N 390 0 440 0 {lab=EN_B}
N 350 -30 350 -120 {lab=VDDP}
N 350 30 350 120 {lab=VSS}
N 600 0 660 0 {lab=WE}
N 740 0 790 0 {lab=WE_B}
N 700 -30 700 -120 {lab=VDDP}
N 700 30 700 120 {lab=VSS}
N 1180 -20 1210 -20 {lab=GCLKA}
N 1210 -20 1300 -20 {lab=GCLKA}
N 1210 40 1210 120 {lab=VSS}
N 1180 20 1180 60 {lab=GCLKA_N}
N 1100 -80 1100 -120 {lab=VDDP}
N 1100 80 1100 120 {lab=VSS}
N 1580 -20 1610 -20 {lab=GCLKW}
N 1610 -20 1700 -20 {lab=GCLKW}
N 1610 40 1610 120 {lab=VSS}
N 1580 20 1580 60 {lab=GCLKW_N}
N 1500 -80 1500 -120 {lab=VDDP}
N 1500 80 1500 120 {lab=VSS}
C {cadet_ctl_inv.sym} 0 0 0 0 {name=xclock_inv wp=0.3u wn=0.15u}
C {cadet_ctl_inv.sym} 350 0 0 0 {name=xenable_en wp=0.3u wn=0.15u}
C {cadet_ctl_inv.sym} 700 0 0 0 {name=xenable_we wp=0.3u wn=0.15u}
C {cadet_ctl_clock_gate.sym} 1100 0 0 0 {name=xgate_access}
C {cadet_ctl_clock_gate.sym} 1500 0 0 0 {name=xgate_write}
C {sg13g2_pr/cap_cpara.sym} 1210 10 0 0 {name=clock_wire_a model=cparasitic C=1f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 1610 10 0 0 {name=clock_wire_w model=cparasitic C=1.5f spiceprefix=X}
C {lab_pin.sym} 100 0 0 1 {name=l1 lab=CLKN}
C {lab_pin.sym} 440 0 0 1 {name=l2 lab=EN_B}
C {lab_pin.sym} 790 0 0 1 {name=l3 lab=WE_B}
C {lab_pin.sym} 1020 -40 0 0 {name=l4 lab=EN_B}
C {lab_pin.sym} 1020 -20 0 0 {name=l5 lab=PRE_HOLD}
C {lab_pin.sym} 1020 0 0 0 {name=l6 lab=VSS}
C {lab_pin.sym} 1020 20 0 0 {name=l7 lab=CLK}
C {lab_pin.sym} 1020 40 0 0 {name=l8 lab=CLKN}
C {lab_pin.sym} 1300 -20 0 1 {name=l9 lab=GCLKA}
C {lab_pin.sym} 1180 60 0 1 {name=l10 lab=GCLKA_N}
C {lab_pin.sym} 1420 -40 0 0 {name=l11 lab=EN_B}
C {lab_pin.sym} 1420 -20 0 0 {name=l12 lab=WE_B}
C {lab_pin.sym} 1420 0 0 0 {name=l13 lab=PRE_HOLD}
C {lab_pin.sym} 1420 20 0 0 {name=l14 lab=CLK}
C {lab_pin.sym} 1420 40 0 0 {name=l15 lab=CLKN}
C {lab_pin.sym} 1700 -20 0 1 {name=l16 lab=GCLKW}
C {lab_pin.sym} 1580 60 0 1 {name=l17 lab=GCLKW_N}
N -240 280 2000 280 {lab=VDDP}
N -240 520 2000 520 {lab=VSS}
C {lab_pin.sym} -240 280 0 0 {name=l18 lab=VDDP}
C {lab_pin.sym} -240 520 0 0 {name=l19 lab=VSS}
N 0 320 0 280 {lab=VDDP}
N 0 480 0 520 {lab=VSS}
C {cadet_dff.sym} 0 400 0 0 {name=xflop_access wp=0.8u wn=0.3u ws=0.3u}
C {lab_pin.sym} -80 360 0 0 {name=l20 lab=VDDP}
C {lab_pin.sym} -80 380 0 0 {name=l21 lab=GCLKA}
C {lab_pin.sym} -80 400 0 0 {name=l22 lab=GCLKA_N}
C {lab_pin.sym} -80 420 0 0 {name=l23 lab=RST}
C {lab_pin.sym} -80 440 0 0 {name=l24 lab=RSTB}
C {lab_pin.sym} 80 380 0 1 {name=l25 lab=ACT}
C {lab_pin.sym} 80 420 0 1 {name=l26 lab=ACT_B}
N 460 400 560 400 {lab=RSTB}
N 500 400 500 460 {lab=RSTB}
N 640 400 680 400 {lab=RST}
N 400 340 400 280 {lab=VDDP}
N 400 460 400 520 {lab=VSS}
N 600 370 600 280 {lab=VDDP}
N 600 430 600 520 {lab=VSS}
C {cadet_ctl_nor3.sym} 400 400 0 0 {name=xreset_nor wp=0.45u wn=0.15u}
C {cadet_ctl_inv.sym} 600 400 0 0 {name=xreset_inv wp=0.3u wn=0.15u}
C {lab_pin.sym} 340 380 0 0 {name=l27 lab=END_WRITE}
C {lab_pin.sym} 340 400 0 0 {name=l28 lab=END_READ_SHARP}
C {lab_pin.sym} 500 460 0 1 {name=l29 lab=RSTB}
C {lab_pin.sym} 680 400 0 1 {name=l30 lab=RST}
N 1000 320 1000 280 {lab=VDDP}
N 1000 480 1000 520 {lab=VSS}
C {cadet_dff.sym} 1000 400 0 0 {name=xflop_we wp=0.45u wn=0.15u ws=0.15u}
C {lab_pin.sym} 920 360 0 0 {name=l31 lab=WE}
C {lab_pin.sym} 920 380 0 0 {name=l32 lab=GCLKA}
C {lab_pin.sym} 920 400 0 0 {name=l33 lab=GCLKA_N}
C {lab_pin.sym} 920 420 0 0 {name=l34 lab=VSS}
C {lab_pin.sym} 920 440 0 0 {name=l35 lab=VDDP}
C {lab_pin.sym} 1080 380 0 1 {name=l36 lab=WEQ}
C {lab_pin.sym} 1080 420 0 1 {name=l37 lab=READ}
N 1300 320 1300 280 {lab=VDDP}
N 1300 480 1300 520 {lab=VSS}
C {cadet_dff.sym} 1300 400 0 0 {name=xflop_a0 wp=1u wn=0.3u ws=0.15u}
C {lab_pin.sym} 1220 380 0 0 {name=l38 lab=GCLKA}
C {lab_pin.sym} 1220 400 0 0 {name=l39 lab=GCLKA_N}
C {lab_pin.sym} 1220 420 0 0 {name=l40 lab=VSS}
C {lab_pin.sym} 1220 440 0 0 {name=l41 lab=VDDP}
N 1600 320 1600 280 {lab=VDDP}
N 1600 480 1600 520 {lab=VSS}
C {cadet_dff.sym} 1600 400 0 0 {name=xflop_a1 wp=1u wn=0.3u ws=0.15u}
C {lab_pin.sym} 1520 380 0 0 {name=l42 lab=GCLKA}
C {lab_pin.sym} 1520 400 0 0 {name=l43 lab=GCLKA_N}
C {lab_pin.sym} 1520 420 0 0 {name=l44 lab=VSS}
C {lab_pin.sym} 1520 440 0 0 {name=l45 lab=VDDP}
N 1900 320 1900 280 {lab=VDDP}
N 1900 480 1900 520 {lab=VSS}
C {cadet_dff.sym} 1900 400 0 0 {name=xflop_a2 wp=1u wn=0.3u ws=0.15u}
C {lab_pin.sym} 1820 380 0 0 {name=l46 lab=GCLKA}
C {lab_pin.sym} 1820 400 0 0 {name=l47 lab=GCLKA_N}
C {lab_pin.sym} 1820 420 0 0 {name=l48 lab=VSS}
C {lab_pin.sym} 1820 440 0 0 {name=l49 lab=VDDP}
N -240 680 2200 680 {lab=VDDP}
N -240 920 2200 920 {lab=VSS}
C {lab_pin.sym} -240 680 0 0 {name=l50 lab=VDDP}
C {lab_pin.sym} -240 920 0 0 {name=l51 lab=VSS}
N 0 720 0 680 {lab=VDDP}
N 0 880 0 920 {lab=VSS}
C {cadet_dff.sym} 0 800 0 0 {name=xflop_d0 wp=0.6u wn=0.2u ws=0.15u}
C {lab_pin.sym} -80 780 0 0 {name=l52 lab=GCLKW}
C {lab_pin.sym} -80 800 0 0 {name=l53 lab=GCLKW_N}
C {lab_pin.sym} -80 820 0 0 {name=l54 lab=VSS}
C {lab_pin.sym} -80 840 0 0 {name=l55 lab=VDDP}
N 300 720 300 680 {lab=VDDP}
N 300 880 300 920 {lab=VSS}
C {cadet_dff.sym} 300 800 0 0 {name=xflop_d1 wp=0.6u wn=0.2u ws=0.15u}
C {lab_pin.sym} 220 780 0 0 {name=l56 lab=GCLKW}
C {lab_pin.sym} 220 800 0 0 {name=l57 lab=GCLKW_N}
C {lab_pin.sym} 220 820 0 0 {name=l58 lab=VSS}
C {lab_pin.sym} 220 840 0 0 {name=l59 lab=VDDP}
N 600 720 600 680 {lab=VDDP}
N 600 880 600 920 {lab=VSS}
C {cadet_dff.sym} 600 800 0 0 {name=xflop_d2 wp=0.6u wn=0.2u ws=0.15u}
C {lab_pin.sym} 520 780 0 0 {name=l60 lab=GCLKW}
C {lab_pin.sym} 520 800 0 0 {name=l61 lab=GCLKW_N}
C {lab_pin.sym} 520 820 0 0 {name=l62 lab=VSS}
C {lab_pin.sym} 520 840 0 0 {name=l63 lab=VDDP}
N 900 720 900 680 {lab=VDDP}
N 900 880 900 920 {lab=VSS}
C {cadet_dff.sym} 900 800 0 0 {name=xflop_d3 wp=0.6u wn=0.2u ws=0.15u}
C {lab_pin.sym} 820 780 0 0 {name=l64 lab=GCLKW}
C {lab_pin.sym} 820 800 0 0 {name=l65 lab=GCLKW_N}
C {lab_pin.sym} 820 820 0 0 {name=l66 lab=VSS}
C {lab_pin.sym} 820 840 0 0 {name=l67 lab=VDDP}
N 1200 720 1200 680 {lab=VDDP}
N 1200 880 1200 920 {lab=VSS}
C {cadet_dff.sym} 1200 800 0 0 {name=xflop_d4 wp=0.6u wn=0.2u ws=0.15u}
C {lab_pin.sym} 1120 780 0 0 {name=l68 lab=GCLKW}
C {lab_pin.sym} 1120 800 0 0 {name=l69 lab=GCLKW_N}
C {lab_pin.sym} 1120 820 0 0 {name=l70 lab=VSS}
C {lab_pin.sym} 1120 840 0 0 {name=l71 lab=VDDP}
N 1500 720 1500 680 {lab=VDDP}
N 1500 880 1500 920 {lab=VSS}
C {cadet_dff.sym} 1500 800 0 0 {name=xflop_d5 wp=0.6u wn=0.2u ws=0.15u}
C {lab_pin.sym} 1420 780 0 0 {name=l72 lab=GCLKW}
C {lab_pin.sym} 1420 800 0 0 {name=l73 lab=GCLKW_N}
C {lab_pin.sym} 1420 820 0 0 {name=l74 lab=VSS}
C {lab_pin.sym} 1420 840 0 0 {name=l75 lab=VDDP}
N 1800 720 1800 680 {lab=VDDP}
N 1800 880 1800 920 {lab=VSS}
C {cadet_dff.sym} 1800 800 0 0 {name=xflop_d6 wp=0.6u wn=0.2u ws=0.15u}
C {lab_pin.sym} 1720 780 0 0 {name=l76 lab=GCLKW}
C {lab_pin.sym} 1720 800 0 0 {name=l77 lab=GCLKW_N}
C {lab_pin.sym} 1720 820 0 0 {name=l78 lab=VSS}
C {lab_pin.sym} 1720 840 0 0 {name=l79 lab=VDDP}
N 2100 720 2100 680 {lab=VDDP}
N 2100 880 2100 920 {lab=VSS}
C {cadet_dff.sym} 2100 800 0 0 {name=xflop_d7 wp=0.6u wn=0.2u ws=0.15u}
C {lab_pin.sym} 2020 780 0 0 {name=l80 lab=GCLKW}
C {lab_pin.sym} 2020 800 0 0 {name=l81 lab=GCLKW_N}
C {lab_pin.sym} 2020 820 0 0 {name=l82 lab=VSS}
C {lab_pin.sym} 2020 840 0 0 {name=l83 lab=VDDP}
N -240 1080 1900 1080 {lab=VDDP}
N -240 1320 1900 1320 {lab=VSS}
C {lab_pin.sym} -240 1080 0 0 {name=l84 lab=VDDP}
C {lab_pin.sym} -240 1320 0 0 {name=l85 lab=VSS}
N 60 1200 110 1200 {lab=WLEN_B}
N 0 1140 0 1080 {lab=VDDP}
N 0 1260 0 1320 {lab=VSS}
C {cadet_ctl_nand3.sym} 0 1200 0 0 {name=xwlen_nand wp=0.6u wn=0.6u}
C {lab_pin.sym} -60 1180 0 0 {name=l86 lab=ACT}
C {lab_pin.sym} -60 1200 0 0 {name=l87 lab=END_READ_B}
C {lab_pin.sym} -60 1220 0 0 {name=l88 lab=WRITE6}
N 190 1200 310 1200 {lab=WLEN}
N 250 1200 250 1140 {lab=WLEN}
N 150 1170 150 1080 {lab=VDDP}
N 150 1230 150 1320 {lab=VSS}
C {cadet_ctl_inv.sym} 150 1200 0 0 {name=xwlen_inv wp=1.6u wn=0.6u}
N 470 1200 560 1200 {lab=RWL}
N 520 1200 520 1140 {lab=RWL}
N 390 1150 390 1080 {lab=VDDP}
N 390 1250 390 1320 {lab=VSS}
C {cadet_ctl_replica.sym} 390 1200 0 0 {name=xreplica}
C {lab_pin.sym} 520 1140 0 1 {name=l89 lab=RWL}
N 640 1200 700 1200 {lab=RWL_LOW}
N 700 1200 700 1220 {lab=RWL_LOW}
N 700 1220 740 1220 {lab=RWL_LOW}
N 700 1200 700 1140 {lab=RWL_LOW}
N 600 1170 600 1080 {lab=VDDP}
N 600 1230 600 1320 {lab=VSS}
C {cadet_ctl_inv.sym} 600 1200 0 0 {name=xprecharge_detect wp=0.15u wn=0.3u}
C {lab_pin.sym} 700 1140 0 1 {name=l90 lab=RWL_LOW}
N 860 1200 920 1200 {lab=PRE_OFF}
N 800 1140 800 1080 {lab=VDDP}
N 800 1260 800 1320 {lab=VSS}
C {cadet_ctl_nand2.sym} 800 1200 0 0 {name=xprecharge_nand wp=0.3u wn=0.3u}
C {lab_pin.sym} 740 1180 0 0 {name=l91 lab=ACT_B}
N 1000 1200 1080 1200 {lab=PRE_OFF_B}
N 1040 1200 1040 1140 {lab=PRE_OFF_B}
N 960 1170 960 1080 {lab=VDDP}
N 960 1230 960 1320 {lab=VSS}
C {cadet_ctl_inv.sym} 960 1200 0 0 {name=xprecharge_buffer wp=0.6u wn=0.3u}
C {lab_pin.sym} 1040 1140 0 1 {name=l92 lab=PRE_OFF_B}
N 1160 1200 1220 1200 {lab=PRE_N}
N 1120 1170 1120 1080 {lab=VDDP}
N 1120 1230 1120 1320 {lab=VSS}
C {cadet_ctl_inv.sym} 1120 1200 0 0 {name=xprecharge_driver wp=2u wn=1u}
N 1460 1200 1520 1200 {lab=WRITE_ON}
N 1400 1140 1400 1080 {lab=VDDP}
N 1400 1260 1400 1320 {lab=VSS}
C {cadet_ctl_nor2.sym} 1400 1200 0 0 {name=xwrite_enable_nor wp=0.3u wn=0.15u}
C {lab_pin.sym} 1340 1180 0 0 {name=l93 lab=READ}
C {lab_pin.sym} 1340 1220 0 0 {name=l94 lab=PRE_OFF_B}
N 1600 1200 1680 1200 {lab=WRITE_ON_B}
N 1560 1170 1560 1080 {lab=VDDP}
N 1560 1230 1560 1320 {lab=VSS}
C {cadet_ctl_inv.sym} 1560 1200 0 0 {name=xwrite_enable_buffer wp=0.45u wn=0.3u}
N 1760 1200 1820 1200 {lab=WEN}
N 1720 1170 1720 1080 {lab=VDDP}
N 1720 1230 1720 1320 {lab=VSS}
C {cadet_ctl_inv.sym} 1720 1200 0 0 {name=xwrite_enable_driver wp=1.6u wn=0.8u}
N -240 1480 1100 1480 {lab=VDDP}
N -240 1720 1100 1720 {lab=VSS}
C {lab_pin.sym} -240 1480 0 0 {name=l95 lab=VDDP}
C {lab_pin.sym} -240 1720 0 0 {name=l96 lab=VSS}
N 80 1600 200 1600 {lab=READ_END}
N 140 1600 140 1540 {lab=READ_END}
N 0 1540 0 1480 {lab=VDDP}
N 0 1660 0 1720 {lab=VSS}
C {cadet_ctl_sense_timing.sym} 0 1600 0 0 {name=xsense_timing}
C {lab_pin.sym} -80 1580 0 0 {name=l97 lab=RWL}
C {lab_pin.sym} -80 1600 0 0 {name=l98 lab=READ}
N 280 1600 360 1600 {lab=SENSE4}
N 240 1570 240 1480 {lab=VDDP}
N 240 1630 240 1720 {lab=VSS}
C {cadet_ctl_inv.sym} 240 1600 0 0 {name=xsae_buffer wp=1u wn=0.5u}
N 440 1600 500 1600 {lab=SAE}
N 400 1570 400 1480 {lab=VDDP}
N 400 1630 400 1720 {lab=VSS}
C {cadet_ctl_inv.sym} 400 1600 0 0 {name=xsae_driver wp=2u wn=1u}
N 780 1600 860 1600 {lab=END_READ_B}
N 820 1600 820 1540 {lab=END_READ_B}
N 740 1570 740 1480 {lab=VDDP}
N 740 1630 740 1720 {lab=VSS}
C {cadet_ctl_inv.sym} 740 1600 0 0 {name=xsense_end_b wp=0.3u wn=0.3u}
C {lab_pin.sym} 700 1600 0 0 {name=l100 lab=READ_END}
C {lab_pin.sym} 820 1540 0 1 {name=l101 lab=END_READ_B}
N 940 1600 1000 1600 {lab=END_READ_SHARP}
N 900 1570 900 1480 {lab=VDDP}
N 900 1630 900 1720 {lab=VSS}
C {cadet_ctl_inv.sym} 900 1600 0 0 {name=xsense_end_sharp wp=0.3u wn=0.15u}
C {lab_pin.sym} 1000 1600 0 1 {name=l102 lab=END_READ_SHARP}
N -240 1880 1300 1880 {lab=VDDP}
N -240 2120 1300 2120 {lab=VSS}
C {lab_pin.sym} -240 1880 0 0 {name=l103 lab=VDDP}
C {lab_pin.sym} -240 2120 0 0 {name=l104 lab=VSS}
N 60 2000 160 2000 {lab=WRITE0}
N 100 2000 100 1940 {lab=WRITE0}
N 0 1940 0 1880 {lab=VDDP}
N 0 2060 0 2120 {lab=VSS}
C {cadet_ctl_nand2.sym} 0 2000 0 0 {name=xwrite_end_nand wp=0.3u wn=0.3u}
C {lab_pin.sym} -60 1980 0 0 {name=l105 lab=RWL}
C {lab_pin.sym} -60 2020 0 0 {name=l106 lab=WEQ}
C {lab_pin.sym} 100 1940 0 1 {name=l107 lab=WRITE0}
N 240 2000 320 2000 {lab=WRITE1}
N 200 1970 200 1880 {lab=VDDP}
N 200 2030 200 2120 {lab=VSS}
C {cadet_ctl_inv.sym} 200 2000 0 0 {name=xwrite_end_inv wp=0.3u wn=0.15u}
N 480 2000 640 2000 {lab=WRITE3}
N 400 1950 400 1880 {lab=VDDP}
N 400 2050 400 2120 {lab=VSS}
C {cadet_ctl_write_stage.sym} 400 2000 0 0 {name=xwrite_end_stage0 wp=0.3u wn=0.15u}
N 800 2000 880 2000 {lab=WRITE5}
N 720 1950 720 1880 {lab=VDDP}
N 720 2050 720 2120 {lab=VSS}
C {cadet_ctl_write_stage.sym} 720 2000 0 0 {name=xwrite_end_stage1 wp=1.2u wn=0.45u}
N 960 2000 1040 2000 {lab=WRITE6}
N 1000 2000 1000 1940 {lab=WRITE6}
N 920 1970 920 1880 {lab=VDDP}
N 920 2030 920 2120 {lab=VSS}
C {cadet_ctl_inv.sym} 920 2000 0 0 {name=xwrite_end_buffer wp=0.3u wn=0.15u}
C {lab_pin.sym} 1000 1940 0 1 {name=l110 lab=WRITE6}
N 1120 2000 1180 2000 {lab=END_WRITE}
N 1080 1970 1080 1880 {lab=VDDP}
N 1080 2030 1080 2120 {lab=VSS}
C {cadet_ctl_inv.sym} 1080 2000 0 0 {name=xwrite_end_inv2 wp=0.3u wn=0.15u}
C {lab_pin.sym} 1180 2000 0 1 {name=l111 lab=END_WRITE}
