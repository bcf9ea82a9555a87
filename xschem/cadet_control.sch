v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {clock and access enables} -400 -360 0 0 0.4 0.4 {}
T {flip-flops: access, write and address on the access clock, data on the write clock} 460 200 0 0 0.4 0.4 {}
T {wordline enable, replica wordline, precharge, write enable, read timing and write end} 840 380 0 0 0.4 0.4 {}
T {the only node clocked
in idle cycles} -160 180 0 0 0.2 0.2 {}
T {refused while held} -20 -170 0 0 0.2 0.2 {}
T {held in reset while held; reset by either end} 540 250 0 0 0.2 0.2 {}
T {two stages after ACT, so that the address
settles before the tree opens} 700 590 0 0 0.2 0.2 {}
T {trips with the replica low} 1420 640 0 0 0.2 0.2 {}
T {precharge gates of the eight columns} 2080 690 0 0 0.2 0.2 {}
T {write gates of the eight columns} 2080 870 0 0 0.2 0.2 {}
T {eight sense amplifiers' tails and resets} 1940 1070 0 0 0.2 0.2 {}
T {each write-end stage pulls down through one long NMOS, so the write pulse slows as the cell's access device does;
the ends reach the access flip-flop's reset through two more inverters, because driven straight from the slow nodes
its loop regenerated so slowly that ngspice stopped at the end of a write} 1400 1600 0 0 0.2 0.2 {}
N -400 -40 -200 -40 {lab=EN}
N -400 -120 -20 -120 {lab=PRE_HOLD}
N -20 -120 -20 -20 {lab=PRE_HOLD}
N -20 -20 20 -20 {lab=PRE_HOLD}
N -20 -20 -20 300 {lab=PRE_HOLD}
N -20 300 20 300 {lab=PRE_HOLD}
N -120 -40 -60 -40 {lab=EN_B}
N -60 -40 20 -40 {lab=EN_B}
N -60 -40 -60 260 {lab=EN_B}
N -60 260 20 260 {lab=EN_B}
N -400 100 -240 100 {lab=CLK}
N -240 100 -40 100 {lab=CLK}
N -240 100 -240 140 {lab=CLK}
N -240 140 -200 140 {lab=CLK}
N -40 20 -40 100 {lab=CLK}
N -40 100 -40 320 {lab=CLK}
N -40 20 20 20 {lab=CLK}
N -40 320 20 320 {lab=CLK}
N -120 140 -80 140 {lab=CLKN}
N -80 40 -80 140 {lab=CLKN}
N -80 140 -80 340 {lab=CLKN}
N -80 40 20 40 {lab=CLKN}
N -80 340 20 340 {lab=CLKN}
N -400 260 -300 260 {lab=WE}
N -300 260 -200 260 {lab=WE}
N -300 260 -300 740 {lab=WE}
N -300 740 420 740 {lab=WE}
N -120 260 -100 260 {lab=WE_B}
N -100 260 -100 280 {lab=WE_B}
N -100 280 20 280 {lab=WE_B}
N 180 -20 300 -20 {lab=GCLKA}
N 180 20 340 20 {lab=GCLKA_N}
N 180 280 220 280 {lab=GCLKW}
N 180 320 260 320 {lab=GCLKW_N}
N 300 -20 300 540 {lab=GCLKA}
N 300 540 300 760 {lab=GCLKA}
N 300 760 300 980 {lab=GCLKA}
N 300 980 300 1200 {lab=GCLKA}
N 300 1200 300 1420 {lab=GCLKA}
N 300 1420 300 1460 {lab=GCLKA}
N 300 540 420 540 {lab=GCLKA}
N 300 760 420 760 {lab=GCLKA}
N 300 980 420 980 {lab=GCLKA}
N 300 1200 420 1200 {lab=GCLKA}
N 300 1420 420 1420 {lab=GCLKA}
N 340 20 340 560 {lab=GCLKA_N}
N 340 560 340 780 {lab=GCLKA_N}
N 340 780 340 1000 {lab=GCLKA_N}
N 340 1000 340 1220 {lab=GCLKA_N}
N 340 1220 340 1440 {lab=GCLKA_N}
N 340 560 420 560 {lab=GCLKA_N}
N 340 780 420 780 {lab=GCLKA_N}
N 340 1000 420 1000 {lab=GCLKA_N}
N 340 1220 420 1220 {lab=GCLKA_N}
N 340 1440 420 1440 {lab=GCLKA_N}
N 220 280 220 1680 {lab=GCLKW}
N 220 1680 220 1900 {lab=GCLKW}
N 220 1900 220 2120 {lab=GCLKW}
N 220 2120 220 2340 {lab=GCLKW}
N 220 2340 220 2560 {lab=GCLKW}
N 220 2560 220 2780 {lab=GCLKW}
N 220 2780 220 3000 {lab=GCLKW}
N 220 3000 220 3220 {lab=GCLKW}
N 220 3220 220 3260 {lab=GCLKW}
N 220 1680 420 1680 {lab=GCLKW}
N 220 1900 420 1900 {lab=GCLKW}
N 220 2120 420 2120 {lab=GCLKW}
N 220 2340 420 2340 {lab=GCLKW}
N 220 2560 420 2560 {lab=GCLKW}
N 220 2780 420 2780 {lab=GCLKW}
N 220 3000 420 3000 {lab=GCLKW}
N 220 3220 420 3220 {lab=GCLKW}
N 260 320 260 1700 {lab=GCLKW_N}
N 260 1700 260 1920 {lab=GCLKW_N}
N 260 1920 260 2140 {lab=GCLKW_N}
N 260 2140 260 2360 {lab=GCLKW_N}
N 260 2360 260 2580 {lab=GCLKW_N}
N 260 2580 260 2800 {lab=GCLKW_N}
N 260 2800 260 3020 {lab=GCLKW_N}
N 260 3020 260 3240 {lab=GCLKW_N}
N 260 1700 420 1700 {lab=GCLKW_N}
N 260 1920 420 1920 {lab=GCLKW_N}
N 260 2140 420 2140 {lab=GCLKW_N}
N 260 2360 420 2360 {lab=GCLKW_N}
N 260 2580 420 2580 {lab=GCLKW_N}
N 260 2800 420 2800 {lab=GCLKW_N}
N 260 3020 420 3020 {lab=GCLKW_N}
N 260 3240 420 3240 {lab=GCLKW_N}
N -400 960 420 960 {lab=A0}
N 580 980 700 980 {lab=AQ0}
N -400 1180 420 1180 {lab=A1}
N 580 1200 700 1200 {lab=AQ1}
N -400 1400 420 1400 {lab=A2}
N 580 1420 700 1420 {lab=AQ2}
N -400 1660 420 1660 {lab=D0}
N 580 1680 700 1680 {lab=DQ0}
N -400 1880 420 1880 {lab=D1}
N 580 1900 700 1900 {lab=DQ1}
N -400 2100 420 2100 {lab=D2}
N 580 2120 700 2120 {lab=DQ2}
N -400 2320 420 2320 {lab=D3}
N 580 2340 700 2340 {lab=DQ3}
N -400 2540 420 2540 {lab=D4}
N 580 2560 700 2560 {lab=DQ4}
N -400 2760 420 2760 {lab=D5}
N 580 2780 700 2780 {lab=DQ5}
N -400 2980 420 2980 {lab=D6}
N 580 3000 700 3000 {lab=DQ6}
N -400 3200 420 3200 {lab=D7}
N 580 3220 700 3220 {lab=DQ7}
N 620 400 650 400 {lab=RSTB}
N 650 400 680 400 {lab=RSTB}
N 650 400 650 330 {lab=RSTB}
N 650 330 400 330 {lab=RSTB}
N 400 330 400 600 {lab=RSTB}
N 400 600 420 600 {lab=RSTB}
N 760 400 780 400 {lab=RST}
N 780 400 780 310 {lab=RST}
N 780 310 380 310 {lab=RST}
N 380 310 380 580 {lab=RST}
N 380 580 420 580 {lab=RST}
N 580 540 840 540 {lab=ACT}
N 960 560 1020 560 {lab=WLEN_B}
N 1100 560 1140 560 {lab=WLEN}
N 1140 560 1180 560 {lab=WLEN}
N 1140 560 1140 460 {lab=WLEN}
N 1140 460 2700 460 {lab=WLEN}
N 1340 560 1380 560 {lab=RWL}
N 1380 560 1380 740 {lab=RWL}
N 1380 740 1380 1080 {lab=RWL}
N 1380 1080 1380 1480 {lab=RWL}
N 1380 740 1440 740 {lab=RWL}
N 1520 740 1580 740 {lab=RWL_LOW}
N 580 580 620 580 {lab=ACT_B}
N 620 580 620 680 {lab=ACT_B}
N 620 680 1560 680 {lab=ACT_B}
N 1560 680 1560 700 {lab=ACT_B}
N 1560 700 1580 700 {lab=ACT_B}
N 1700 720 1760 720 {lab=PRE_OFF}
N 1840 720 1880 720 {lab=PRE_OFF_B}
N 1880 720 1920 720 {lab=PRE_OFF_B}
N 2000 720 2700 720 {lab=PRE_N}
N 1880 720 1880 920 {lab=PRE_OFF_B}
N 1880 920 1900 920 {lab=PRE_OFF_B}
N 580 800 660 800 {lab=READ}
N 660 800 660 880 {lab=READ}
N 660 880 1400 880 {lab=READ}
N 1400 880 1900 880 {lab=READ}
N 2020 900 2080 900 {lab=WEN_B}
N 2160 900 2220 900 {lab=WEN_D}
N 2300 900 2700 900 {lab=WEN}
N 1380 1080 1420 1080 {lab=RWL}
N 1400 880 1400 1100 {lab=READ}
N 1400 1100 1420 1100 {lab=READ}
N 1580 1100 1620 1100 {lab=READ_END}
N 1620 1100 1660 1100 {lab=READ_END}
N 1620 1100 1620 1180 {lab=READ_END}
N 1620 1180 1620 1360 {lab=READ_END}
N 1620 1360 2700 1360 {lab=READ_END}
N 1740 1100 1800 1100 {lab=SAE_B}
N 1880 1100 2700 1100 {lab=SAE}
N 1620 1180 1660 1180 {lab=READ_END}
N 1740 1180 1770 1180 {lab=END_READ_B}
N 1770 1180 1800 1180 {lab=END_READ_B}
N 1770 1180 1770 1240 {lab=END_READ_B}
N 1880 1180 1940 1180 {lab=END_READ_SHARP}
N 1380 1480 1440 1480 {lab=RWL}
N 580 760 640 760 {lab=WEQ}
N 640 760 640 1520 {lab=WEQ}
N 640 1520 1440 1520 {lab=WEQ}
N 1560 1500 1620 1500 {lab=WRITE0}
N 1700 1500 1740 1500 {lab=WRITE1}
N 1900 1500 1940 1500 {lab=WRITE3}
N 2100 1500 2140 1500 {lab=WRITE5}
N 2220 1500 2250 1500 {lab=WRITE6}
N 2250 1500 2280 1500 {lab=WRITE6}
N 2250 1500 2250 1560 {lab=WRITE6}
N 2360 1500 2420 1500 {lab=END_WRITE}
C {ipin.sym} -400 100 0 0 {name=p1 lab=CLK}
C {ipin.sym} -400 -40 0 0 {name=p2 lab=EN}
C {ipin.sym} -400 260 0 0 {name=p3 lab=WE}
C {ipin.sym} -400 960 0 0 {name=p4 lab=A0}
C {ipin.sym} -400 1180 0 0 {name=p5 lab=A1}
C {ipin.sym} -400 1400 0 0 {name=p6 lab=A2}
C {ipin.sym} -400 1660 0 0 {name=p7 lab=D0}
C {ipin.sym} -400 1880 0 0 {name=p8 lab=D1}
C {ipin.sym} -400 2100 0 0 {name=p9 lab=D2}
C {ipin.sym} -400 2320 0 0 {name=p10 lab=D3}
C {ipin.sym} -400 2540 0 0 {name=p11 lab=D4}
C {ipin.sym} -400 2760 0 0 {name=p12 lab=D5}
C {ipin.sym} -400 2980 0 0 {name=p13 lab=D6}
C {ipin.sym} -400 3200 0 0 {name=p14 lab=D7}
C {ipin.sym} -400 -120 0 0 {name=p15 lab=PRE_HOLD}
C {opin.sym} 700 980 0 0 {name=p16 lab=AQ0}
C {opin.sym} 700 1200 0 0 {name=p17 lab=AQ1}
C {opin.sym} 700 1420 0 0 {name=p18 lab=AQ2}
C {opin.sym} 700 1680 0 0 {name=p19 lab=DQ0}
C {opin.sym} 700 1900 0 0 {name=p20 lab=DQ1}
C {opin.sym} 700 2120 0 0 {name=p21 lab=DQ2}
C {opin.sym} 700 2340 0 0 {name=p22 lab=DQ3}
C {opin.sym} 700 2560 0 0 {name=p23 lab=DQ4}
C {opin.sym} 700 2780 0 0 {name=p24 lab=DQ5}
C {opin.sym} 700 3000 0 0 {name=p25 lab=DQ6}
C {opin.sym} 700 3220 0 0 {name=p26 lab=DQ7}
C {opin.sym} 2700 460 0 0 {name=p27 lab=WLEN}
C {opin.sym} 2700 720 0 0 {name=p28 lab=PRE_N}
C {opin.sym} 2700 900 0 0 {name=p29 lab=WEN}
C {opin.sym} 2700 1100 0 0 {name=p30 lab=SAE}
C {opin.sym} 2700 1360 0 0 {name=p31 lab=READ_END}
C {iopin.sym} -400 -240 0 1 {name=p32 lab=VDDP}
C {iopin.sym} -400 -200 0 1 {name=p33 lab=VSS}
C {cadet_ctl_inv.sym} -160 -40 0 0 {name=xenable_en wp=0.3u wn=0.15u}
C {cadet_ctl_inv.sym} -160 140 0 0 {name=xclock_inv wp=0.3u wn=0.15u}
C {cadet_ctl_inv.sym} -160 260 0 0 {name=xenable_we wp=0.3u wn=0.15u}
C {cadet_ctl_clock_gate.sym} 100 0 0 0 {name=xgate_access wg=0.6u wpb=0.8u wnb=0.5u}
C {cadet_ctl_clock_gate.sym} 100 300 0 0 {name=xgate_write wg=0.6u wpb=1u wnb=0.6u}
C {sg13g2_pr/cap_cpara.sym} 300 1490 0 0 {name=clock_wire_a model=cparasitic C=1f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 220 3290 0 0 {name=clock_wire_w model=cparasitic C=1.5f spiceprefix=X}
C {cadet_dffr.sym} 500 560 0 0 {name=xflop_access wp=0.8u wn=0.2u ws=0.3u}
C {cadet_dff.sym} 500 780 0 0 {name=xflop_we wp=0.25u wn=0.15u ws=0.15u}
C {cadet_dff.sym} 500 1000 0 0 {name=xflop_a0 wp=0.5u wn=0.3u ws=0.15u}
C {cadet_dff.sym} 500 1220 0 0 {name=xflop_a1 wp=0.5u wn=0.3u ws=0.15u}
C {cadet_dff.sym} 500 1440 0 0 {name=xflop_a2 wp=0.5u wn=0.3u ws=0.15u}
C {cadet_dff.sym} 500 1700 0 0 {name=xflop_d0 wp=0.3u wn=0.2u ws=0.15u}
C {cadet_dff.sym} 500 1920 0 0 {name=xflop_d1 wp=0.3u wn=0.2u ws=0.15u}
C {cadet_dff.sym} 500 2140 0 0 {name=xflop_d2 wp=0.3u wn=0.2u ws=0.15u}
C {cadet_dff.sym} 500 2360 0 0 {name=xflop_d3 wp=0.3u wn=0.2u ws=0.15u}
C {cadet_dff.sym} 500 2580 0 0 {name=xflop_d4 wp=0.3u wn=0.2u ws=0.15u}
C {cadet_dff.sym} 500 2800 0 0 {name=xflop_d5 wp=0.3u wn=0.2u ws=0.15u}
C {cadet_dff.sym} 500 3020 0 0 {name=xflop_d6 wp=0.3u wn=0.2u ws=0.15u}
C {cadet_dff.sym} 500 3240 0 0 {name=xflop_d7 wp=0.3u wn=0.2u ws=0.15u}
C {cadet_ctl_nor3.sym} 560 400 0 0 {name=xreset_nor wp=0.45u wn=0.15u}
C {cadet_ctl_inv.sym} 720 400 0 0 {name=xreset_inv wp=0.3u wn=0.15u}
C {cadet_ctl_nand3.sym} 900 560 0 0 {name=xwlen_nand wp=0.6u wn=0.6u}
C {cadet_ctl_inv.sym} 1060 560 0 0 {name=xwlen_inv wp=1.2u wn=0.6u}
C {cadet_ctl_replica.sym} 1260 560 0 0 {name=xreplica}
C {cadet_ctl_inv.sym} 1480 740 0 0 {name=xprecharge_detect wp=0.15u wn=0.3u}
C {cadet_ctl_nand2.sym} 1640 720 0 0 {name=xprecharge_nand wp=0.3u wn=0.3u}
C {cadet_ctl_inv.sym} 1800 720 0 0 {name=xprecharge_buffer wp=0.3u wn=0.15u}
C {cadet_ctl_inv.sym} 1960 720 0 0 {name=xprecharge_driver wp=1u wn=0.5u}
C {cadet_ctl_nor2.sym} 1960 900 0 0 {name=xwrite_enable_nor wp=0.3u wn=0.15u}
C {cadet_ctl_inv.sym} 2120 900 0 0 {name=xwrite_enable_buffer wp=0.3u wn=0.15u}
C {cadet_ctl_inv.sym} 2260 900 0 0 {name=xwrite_enable_driver wp=1u wn=0.5u}
C {cadet_ctl_sense_timing.sym} 1500 1100 0 0 {name=xsense_timing}
C {cadet_ctl_inv.sym} 1700 1100 0 0 {name=xsae_buffer wp=1u wn=0.5u}
C {cadet_ctl_inv.sym} 1840 1100 0 0 {name=xsae_driver wp=2u wn=1u}
C {cadet_ctl_inv.sym} 1700 1180 0 0 {name=xsense_end_b wp=0.3u wn=0.3u}
C {cadet_ctl_inv.sym} 1840 1180 0 0 {name=xsense_end_sharp wp=0.3u wn=0.15u}
C {cadet_ctl_nand2.sym} 1500 1500 0 0 {name=xwrite_end_nand wp=0.3u wn=0.3u}
C {cadet_ctl_inv.sym} 1660 1500 0 0 {name=xwrite_end_inv wp=0.3u wn=0.15u}
C {cadet_ctl_write_stage.sym} 1820 1500 0 0 {name=xwrite_end_stage0 wp=0.3u wn=0.15u}
C {cadet_ctl_write_stage.sym} 2020 1500 0 0 {name=xwrite_end_stage1 wp=1.2u wn=0.45u}
C {cadet_ctl_inv.sym} 2180 1500 0 0 {name=xwrite_end_buffer wp=0.3u wn=0.15u}
C {cadet_ctl_inv.sym} 2320 1500 0 0 {name=xwrite_end_inv2 wp=0.3u wn=0.15u}
C {lab_pin.sym} -160 -70 0 1 {name=l1 lab=VDDP}
C {lab_pin.sym} -160 -10 0 1 {name=l2 lab=VSS}
C {lab_pin.sym} -160 110 0 1 {name=l3 lab=VDDP}
C {lab_pin.sym} -160 170 0 1 {name=l4 lab=VSS}
C {lab_pin.sym} -160 230 0 1 {name=l5 lab=VDDP}
C {lab_pin.sym} -160 290 0 1 {name=l6 lab=VSS}
C {lab_pin.sym} 100 -80 0 1 {name=l7 lab=VDDP}
C {lab_pin.sym} 100 80 0 1 {name=l8 lab=VSS}
C {lab_pin.sym} 20 0 0 0 {name=l9 lab=VSS}
C {lab_pin.sym} 100 220 0 1 {name=l10 lab=VDDP}
C {lab_pin.sym} 100 380 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} 300 1520 0 0 {name=l12 lab=VSS}
C {lab_pin.sym} 220 3320 0 0 {name=l13 lab=VSS}
C {lab_pin.sym} 500 480 0 1 {name=l14 lab=VDDP}
C {lab_pin.sym} 500 640 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 420 520 0 0 {name=l16 lab=VDDP}
C {lab_pin.sym} 500 700 0 1 {name=l17 lab=VDDP}
C {lab_pin.sym} 500 860 0 1 {name=l18 lab=VSS}
C {lab_pin.sym} 500 920 0 1 {name=l19 lab=VDDP}
C {lab_pin.sym} 500 1080 0 1 {name=l20 lab=VSS}
C {lab_pin.sym} 500 1140 0 1 {name=l21 lab=VDDP}
C {lab_pin.sym} 500 1300 0 1 {name=l22 lab=VSS}
C {lab_pin.sym} 500 1360 0 1 {name=l23 lab=VDDP}
C {lab_pin.sym} 500 1520 0 1 {name=l24 lab=VSS}
C {lab_pin.sym} 500 1620 0 1 {name=l25 lab=VDDP}
C {lab_pin.sym} 500 1780 0 1 {name=l26 lab=VSS}
C {lab_pin.sym} 500 1840 0 1 {name=l27 lab=VDDP}
C {lab_pin.sym} 500 2000 0 1 {name=l28 lab=VSS}
C {lab_pin.sym} 500 2060 0 1 {name=l29 lab=VDDP}
C {lab_pin.sym} 500 2220 0 1 {name=l30 lab=VSS}
C {lab_pin.sym} 500 2280 0 1 {name=l31 lab=VDDP}
C {lab_pin.sym} 500 2440 0 1 {name=l32 lab=VSS}
C {lab_pin.sym} 500 2500 0 1 {name=l33 lab=VDDP}
C {lab_pin.sym} 500 2660 0 1 {name=l34 lab=VSS}
C {lab_pin.sym} 500 2720 0 1 {name=l35 lab=VDDP}
C {lab_pin.sym} 500 2880 0 1 {name=l36 lab=VSS}
C {lab_pin.sym} 500 2940 0 1 {name=l37 lab=VDDP}
C {lab_pin.sym} 500 3100 0 1 {name=l38 lab=VSS}
C {lab_pin.sym} 500 3160 0 1 {name=l39 lab=VDDP}
C {lab_pin.sym} 500 3320 0 1 {name=l40 lab=VSS}
C {lab_pin.sym} 560 340 0 1 {name=l41 lab=VDDP}
C {lab_pin.sym} 560 460 0 1 {name=l42 lab=VSS}
C {lab_pin.sym} 500 380 0 0 {name=l43 lab=END_WRITE}
C {lab_pin.sym} 500 400 0 0 {name=l44 lab=END_READ_SHARP}
C {lab_pin.sym} 500 420 0 0 {name=l45 lab=PRE_HOLD}
C {lab_pin.sym} 720 370 0 1 {name=l46 lab=VDDP}
C {lab_pin.sym} 720 430 0 1 {name=l47 lab=VSS}
C {lab_pin.sym} 900 500 0 1 {name=l48 lab=VDDP}
C {lab_pin.sym} 900 620 0 1 {name=l49 lab=VSS}
C {lab_pin.sym} 840 560 0 0 {name=l50 lab=END_READ_B}
C {lab_pin.sym} 840 580 0 0 {name=l51 lab=WRITE6}
C {lab_pin.sym} 1060 530 0 1 {name=l52 lab=VDDP}
C {lab_pin.sym} 1060 590 0 1 {name=l53 lab=VSS}
C {lab_pin.sym} 1260 510 0 1 {name=l54 lab=VDDP}
C {lab_pin.sym} 1260 610 0 1 {name=l55 lab=VSS}
C {lab_pin.sym} 1380 560 0 0 {name=l56 lab=RWL}
C {lab_pin.sym} 1480 710 0 1 {name=l57 lab=VDDP}
C {lab_pin.sym} 1480 770 0 1 {name=l58 lab=VSS}
C {lab_pin.sym} 1640 660 0 1 {name=l59 lab=VDDP}
C {lab_pin.sym} 1640 780 0 1 {name=l60 lab=VSS}
C {lab_pin.sym} 1800 690 0 1 {name=l61 lab=VDDP}
C {lab_pin.sym} 1800 750 0 1 {name=l62 lab=VSS}
C {lab_pin.sym} 1960 690 0 1 {name=l63 lab=VDDP}
C {lab_pin.sym} 1960 750 0 1 {name=l64 lab=VSS}
C {lab_pin.sym} 1960 840 0 1 {name=l65 lab=VDDP}
C {lab_pin.sym} 1960 960 0 1 {name=l66 lab=VSS}
C {lab_pin.sym} 2120 870 0 1 {name=l67 lab=VDDP}
C {lab_pin.sym} 2120 930 0 1 {name=l68 lab=VSS}
C {lab_pin.sym} 2260 870 0 1 {name=l69 lab=VDDP}
C {lab_pin.sym} 2260 930 0 1 {name=l70 lab=VSS}
C {lab_pin.sym} 1500 1040 0 1 {name=l71 lab=VDDP}
C {lab_pin.sym} 1500 1160 0 1 {name=l72 lab=VSS}
C {lab_pin.sym} 1700 1070 0 1 {name=l73 lab=VDDP}
C {lab_pin.sym} 1700 1130 0 1 {name=l74 lab=VSS}
C {lab_pin.sym} 1840 1070 0 1 {name=l75 lab=VDDP}
C {lab_pin.sym} 1840 1130 0 1 {name=l76 lab=VSS}
C {lab_pin.sym} 1700 1150 0 1 {name=l77 lab=VDDP}
C {lab_pin.sym} 1700 1210 0 1 {name=l78 lab=VSS}
C {lab_pin.sym} 1840 1150 0 1 {name=l79 lab=VDDP}
C {lab_pin.sym} 1840 1210 0 1 {name=l80 lab=VSS}
C {lab_pin.sym} 1770 1240 0 1 {name=l81 lab=END_READ_B}
C {lab_pin.sym} 1940 1180 0 1 {name=l82 lab=END_READ_SHARP}
C {lab_pin.sym} 1500 1440 0 1 {name=l83 lab=VDDP}
C {lab_pin.sym} 1500 1560 0 1 {name=l84 lab=VSS}
C {lab_pin.sym} 1660 1470 0 1 {name=l85 lab=VDDP}
C {lab_pin.sym} 1660 1530 0 1 {name=l86 lab=VSS}
C {lab_pin.sym} 1820 1450 0 1 {name=l87 lab=VDDP}
C {lab_pin.sym} 1820 1550 0 1 {name=l88 lab=VSS}
C {lab_pin.sym} 2020 1450 0 1 {name=l89 lab=VDDP}
C {lab_pin.sym} 2020 1550 0 1 {name=l90 lab=VSS}
C {lab_pin.sym} 2180 1470 0 1 {name=l91 lab=VDDP}
C {lab_pin.sym} 2180 1530 0 1 {name=l92 lab=VSS}
C {lab_pin.sym} 2320 1470 0 1 {name=l93 lab=VDDP}
C {lab_pin.sym} 2320 1530 0 1 {name=l94 lab=VSS}
C {lab_pin.sym} 2250 1560 0 1 {name=l95 lab=WRITE6}
C {lab_pin.sym} 2420 1500 0 1 {name=l96 lab=END_WRITE}
C {lab_wire.sym} -120 140 0 0 {name=w1 sig_type=std_logic lab=CLKN}
C {lab_wire.sym} -120 -40 0 0 {name=w2 sig_type=std_logic lab=EN_B}
C {lab_wire.sym} -120 260 0 0 {name=w3 sig_type=std_logic lab=WE_B}
C {lab_wire.sym} 180 -20 0 0 {name=w4 sig_type=std_logic lab=GCLKA}
C {lab_wire.sym} 180 20 0 0 {name=w5 sig_type=std_logic lab=GCLKA_N}
C {lab_wire.sym} 180 280 0 0 {name=w6 sig_type=std_logic lab=GCLKW}
C {lab_wire.sym} 180 320 0 0 {name=w7 sig_type=std_logic lab=GCLKW_N}
C {lab_wire.sym} 580 540 0 0 {name=w8 sig_type=std_logic lab=ACT}
C {lab_wire.sym} 580 580 0 0 {name=w9 sig_type=std_logic lab=ACT_B}
C {lab_wire.sym} 580 760 0 0 {name=w10 sig_type=std_logic lab=WEQ}
C {lab_wire.sym} 580 800 0 0 {name=w11 sig_type=std_logic lab=READ}
C {lab_wire.sym} 620 400 0 0 {name=w12 sig_type=std_logic lab=RSTB}
C {lab_wire.sym} 760 400 0 0 {name=w13 sig_type=std_logic lab=RST}
C {lab_wire.sym} 1520 740 0 0 {name=w14 sig_type=std_logic lab=RWL_LOW}
C {lab_wire.sym} 1840 720 0 0 {name=w15 sig_type=std_logic lab=PRE_OFF_B}
C {lab_wire.sym} 1560 1500 0 0 {name=w16 sig_type=std_logic lab=WRITE0}
