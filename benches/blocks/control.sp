* cadet control, decoder and wordline clamps

vdd vdd 0 {vdd}
vddp vddp 0 {vdd}
vclamp clamp 0 0

* clock, first rising edge at 10 ns
vclk clk_src 0 pulse(0 {vdd} 10n 50p 50p 4.95n 10n)
xclkbuf clk clk_src vdd 0 sg13g2_buf_2

* launch flip-flops, reset for the first 2 ns
vrst rst_src 0 pwl(0 0 2n 0 2.05n {vdd})
xrstbuf rstb rst_src vdd 0 sg13g2_buf_1

* edge 20: write word 2 (0x55), 30: read word 3, 40: write word 4 (0xaa), 50: read word 2,
* 60: idle, 70: read word 5 refused by PRE_HOLD
.param t1=5n t2=15n t3=25n t4=35n t5=45n t6=55n
ven en_d 0 pwl(0 0 {t1} 0 {t1+50p} {vdd} {t5} {vdd} {t5+50p} 0 {t6} 0 {t6+50p} {vdd})
vwe we_d 0 pwl(0 0 {t1} 0 {t1+50p} {vdd} {t2} {vdd} {t2+50p} 0 {t3} 0 {t3+50p} {vdd} {t4} {vdd} {t4+50p} 0)
va0 a0_d 0 pwl(0 0 {t2} 0 {t2+50p} {vdd} {t3} {vdd} {t3+50p} 0 {t6} 0 {t6+50p} {vdd})
va1 a1_d 0 pwl(0 0 {t1} 0 {t1+50p} {vdd} {t3} {vdd} {t3+50p} 0 {t4} 0 {t4+50p} {vdd} {t6} {vdd} {t6+50p} 0)
va2 a2_d 0 pwl(0 0 {t3} 0 {t3+50p} {vdd} {t4} {vdd} {t4+50p} 0 {t6} 0 {t6+50p} {vdd})
vd0 d0_d 0 pwl(0 0 {t1} 0 {t1+50p} {vdd} {t3} {vdd} {t3+50p} 0)
vd1 d1_d 0 pwl(0 0 {t3} 0 {t3+50p} {vdd})
vph ph_src 0 pwl(0 {vdd} 3n {vdd} 3.05n 0 65n 0 65.05n {vdd} 75n {vdd} 75.05n 0)
xphbuf pre_hold ph_src vdd 0 sg13g2_buf_1

xfen en en_n clk en_d rstb vdd 0 sg13g2_dfrbp_1
xfwe we we_n clk we_d rstb vdd 0 sg13g2_dfrbp_1
xfa0 a0 a0_n clk a0_d rstb vdd 0 sg13g2_dfrbp_1
xfa1 a1 a1_n clk a1_d rstb vdd 0 sg13g2_dfrbp_1
xfa2 a2 a2_n clk a2_d rstb vdd 0 sg13g2_dfrbp_1
xfd0 d0 d0_n clk d0_d rstb vdd 0 sg13g2_dfrbp_1
xfd1 d1 d1_n clk d1_d rstb vdd 0 sg13g2_dfrbp_1
xfd2 d2 d2_n clk d0_d rstb vdd 0 sg13g2_dfrbp_1
xfd3 d3 d3_n clk d1_d rstb vdd 0 sg13g2_dfrbp_1
xfd4 d4 d4_n clk d0_d rstb vdd 0 sg13g2_dfrbp_1
xfd5 d5 d5_n clk d1_d rstb vdd 0 sg13g2_dfrbp_1
xfd6 d6 d6_n clk d0_d rstb vdd 0 sg13g2_dfrbp_1
xfd7 d7 d7_n clk d1_d rstb vdd 0 sg13g2_dfrbp_1

xctl clk en we a0 a1 a2 d0 d1 d2 d3 d4 d5 d6 d7 pre_hold aq0 aq1 aq2
+ dq0 dq1 dq2 dq3 dq4 dq5 dq6 dq7 wlen pre_n wen sae vddp 0 cadet_control
xdec aq0 aq1 aq2 wlen wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 vddp 0 cadet_decoder
xclamp clamp wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 0 cadet_wl_clamp

* wordlines: 8 access gates and 25 um of wire each
xcw0 wl0 0 cparasitic c=6.55f
xcw1 wl1 0 cparasitic c=6.55f
xcw2 wl2 0 cparasitic c=6.55f
xcw3 wl3 0 cparasitic c=6.55f
xcw4 wl4 0 cparasitic c=6.55f
xcw5 wl5 0 cparasitic c=6.55f
xcw6 wl6 0 cparasitic c=6.55f
xcw7 wl7 0 cparasitic c=6.55f

* column loads: 8 columns and 40 um of wire
xcpre pre_n 0 cparasitic c=30f
xcwen wen 0 cparasitic c=22f
xcsae sae 0 cparasitic c=38f
xcdq0 dq0 0 cparasitic c=5.5f
xcdq1 dq1 0 cparasitic c=5.5f
xcdq2 dq2 0 cparasitic c=5.5f
xcdq3 dq3 0 cparasitic c=5.5f
xcdq4 dq4 0 cparasitic c=5.5f
xcdq5 dq5 0 cparasitic c=5.5f
xcdq6 dq6 0 cparasitic c=5.5f
xcdq7 dq7 0 cparasitic c=5.5f

* the capture flip-flops have no reset, so their slave latches are preset for the operating point
.nodeset v(xctl.xwe.net5)=0 v(xctl.xwe.net2)={vdd} v(xctl.xa0.net5)=0 v(xctl.xa0.net2)={vdd} v(xctl.xa1.net5)=0 v(xctl.xa1.net2)={vdd}
+ v(xctl.xa2.net5)=0 v(xctl.xa2.net2)={vdd} v(xctl.xd0.net5)=0 v(xctl.xd0.net2)={vdd} v(xctl.xd1.net5)=0 v(xctl.xd1.net2)={vdd}
+ v(xctl.xd2.net5)=0 v(xctl.xd2.net2)={vdd} v(xctl.xd3.net5)=0 v(xctl.xd3.net2)={vdd} v(xctl.xd4.net5)=0 v(xctl.xd4.net2)={vdd}
+ v(xctl.xd5.net5)=0 v(xctl.xd5.net2)={vdd} v(xctl.xd6.net5)=0 v(xctl.xd6.net2)={vdd} v(xctl.xd7.net5)=0 v(xctl.xd7.net2)={vdd}

.tran 5p 80n
.save v(clk) v(wl0) v(wl1) v(wl2) v(wl3) v(wl4) v(wl5) v(wl6) v(wl7) v(wlen) v(pre_n) v(wen) v(sae)
+ v(xctl.rwl) i(vddp)

* write word 2
.meas tran w2_clk_wl TRIG v(clk) VAL={vdd/2} RISE=2 TARG v(wl2) VAL={vdd/2} RISE=1
.meas tran w2_wl_width TRIG v(wl2) VAL={vdd/2} RISE=1 TARG v(wl2) VAL={vdd/2} FALL=1
.meas tran w2_wen_width TRIG v(wen) VAL={vdd/2} RISE=1 TARG v(wen) VAL={vdd/2} FALL=1
.meas tran w2_wen_after_wl TRIG v(wl2) VAL={vdd/2} FALL=1 TARG v(wen) VAL={vdd/2} FALL=1
.meas tran w2_pre_lead TRIG v(pre_n) VAL={vdd/2} RISE=1 TARG v(wl2) VAL={0.1*vdd} RISE=1
.meas tran w2_pre_lag TRIG v(wl2) VAL={0.1*vdd} FALL=1 TARG v(pre_n) VAL={vdd/2} FALL=1
.meas tran w2_sae_max MAX v(sae) FROM=20n TO=30n

* read word 3
.meas tran r3_clk_wl TRIG v(clk) VAL={vdd/2} RISE=3 TARG v(wl3) VAL={vdd/2} RISE=1
.meas tran r3_wl_sae TRIG v(wl3) VAL={vdd/2} RISE=1 TARG v(sae) VAL={vdd/2} RISE=1
.meas tran r3_sae_wl TRIG v(sae) VAL={vdd/2} RISE=1 TARG v(wl3) VAL={vdd/2} FALL=1
.meas tran r3_sae_wlen TRIG v(sae) VAL={vdd/2} RISE=1 TARG v(wlen) VAL={vdd/2} FALL=2
.meas tran r3_sae_width TRIG v(sae) VAL={vdd/2} RISE=1 TARG v(sae) VAL={vdd/2} FALL=1
.meas tran r3_wl_width TRIG v(wl3) VAL={vdd/2} RISE=1 TARG v(wl3) VAL={vdd/2} FALL=1
.meas tran r3_pre_lead TRIG v(pre_n) VAL={vdd/2} RISE=2 TARG v(wl3) VAL={0.1*vdd} RISE=1
.meas tran r3_pre_lag TRIG v(wl3) VAL={0.1*vdd} FALL=1 TARG v(pre_n) VAL={vdd/2} FALL=2
.meas tran r3_wen_max MAX v(wen) FROM=30n TO=40n

* write word 4
.meas tran w4_clk_wl TRIG v(clk) VAL={vdd/2} RISE=4 TARG v(wl4) VAL={vdd/2} RISE=1
.meas tran w4_wl_width TRIG v(wl4) VAL={vdd/2} RISE=1 TARG v(wl4) VAL={vdd/2} FALL=1
.meas tran w4_wen_width TRIG v(wen) VAL={vdd/2} RISE=2 TARG v(wen) VAL={vdd/2} FALL=2
.meas tran w4_wen_after_wl TRIG v(wl4) VAL={vdd/2} FALL=1 TARG v(wen) VAL={vdd/2} FALL=2
.meas tran w4_pre_lead TRIG v(pre_n) VAL={vdd/2} RISE=3 TARG v(wl4) VAL={0.1*vdd} RISE=1
.meas tran w4_pre_lag TRIG v(wl4) VAL={0.1*vdd} FALL=1 TARG v(pre_n) VAL={vdd/2} FALL=3
.meas tran w4_sae_max MAX v(sae) FROM=40n TO=50n

* read word 2
.meas tran r2_clk_wl TRIG v(clk) VAL={vdd/2} RISE=5 TARG v(wl2) VAL={vdd/2} RISE=2
.meas tran r2_wl_sae TRIG v(wl2) VAL={vdd/2} RISE=2 TARG v(sae) VAL={vdd/2} RISE=2
.meas tran r2_sae_wl TRIG v(sae) VAL={vdd/2} RISE=2 TARG v(wl2) VAL={vdd/2} FALL=2
.meas tran r2_sae_width TRIG v(sae) VAL={vdd/2} RISE=2 TARG v(sae) VAL={vdd/2} FALL=2
.meas tran r2_pre_lead TRIG v(pre_n) VAL={vdd/2} RISE=4 TARG v(wl2) VAL={0.1*vdd} RISE=2
.meas tran r2_pre_lag TRIG v(wl2) VAL={0.1*vdd} FALL=2 TARG v(pre_n) VAL={vdd/2} FALL=4
.meas tran r2_wen_max MAX v(wen) FROM=50n TO=60n

* unselected wordlines
.meas tran wl0_max MAX v(wl0) FROM=10n TO=80n
.meas tran wl1_max MAX v(wl1) FROM=10n TO=80n
.meas tran wl2_max MAX v(wl2) FROM=30n TO=50n
.meas tran wl3_max_a MAX v(wl3) FROM=10n TO=30n
.meas tran wl3_max_b MAX v(wl3) FROM=40n TO=80n
.meas tran wl4_max_a MAX v(wl4) FROM=10n TO=40n
.meas tran wl4_max_b MAX v(wl4) FROM=50n TO=80n
.meas tran wl5_max MAX v(wl5) FROM=10n TO=80n
.meas tran wl6_max MAX v(wl6) FROM=10n TO=80n
.meas tran wl7_max MAX v(wl7) FROM=10n TO=80n

* idle cycle and refused access
.meas tran idle_wlen_max MAX v(wlen) FROM=60n TO=70n
.meas tran idle_pre_max MAX v(pre_n) FROM=60n TO=70n
.meas tran hold_wlen_max MAX v(wlen) FROM=70n TO=80n
.meas tran hold_pre_max MAX v(pre_n) FROM=70n TO=80n
.meas tran hold_sae_max MAX v(sae) FROM=70n TO=80n
.meas tran hold_wen_max MAX v(wen) FROM=70n TO=80n
.meas tran hold_wl5_max MAX v(wl5) FROM=70n TO=80n


* supply current of control and decoder
.meas tran i_access AVG i(vddp) FROM=20n TO=60n
.meas tran i_idle AVG i(vddp) FROM=60n TO=70n

* derived figures
.meas tran w2_clk_wl_ps param='w2_clk_wl*1e12'
.meas tran w4_clk_wl_ps param='w4_clk_wl*1e12'
.meas tran r3_clk_wl_ps param='r3_clk_wl*1e12'
.meas tran r2_clk_wl_ps param='r2_clk_wl*1e12'
.meas tran r3_wl_sae_ps param='r3_wl_sae*1e12'
.meas tran r2_wl_sae_ps param='r2_wl_sae*1e12'
.meas tran r3_sae_wl_ps param='r3_sae_wl*1e12'
.meas tran r2_sae_wl_ps param='r2_sae_wl*1e12'
.meas tran r3_sae_wlen_ps param='r3_sae_wlen*1e12'
.meas tran r3_sae_width_ps param='r3_sae_width*1e12'
.meas tran r2_sae_width_ps param='r2_sae_width*1e12'
.meas tran r3_wl_width_ps param='r3_wl_width*1e12'
.meas tran w2_wl_width_ps param='w2_wl_width*1e12'
.meas tran w2_wen_width_ps param='w2_wen_width*1e12'
.meas tran w4_wen_width_ps param='w4_wen_width*1e12'
.meas tran w2_wen_after_wl_ps param='w2_wen_after_wl*1e12'
.meas tran w4_wen_after_wl_ps param='w4_wen_after_wl*1e12'
.meas tran pre_lead_min_ps param='min(min(w2_pre_lead,r3_pre_lead),min(w4_pre_lead,r2_pre_lead))*1e12'
.meas tran pre_lag_min_ps param='min(min(w2_pre_lag,r3_pre_lag),min(w4_pre_lag,r2_pre_lag))*1e12'
.meas tran sae_in_write_max param='max(w2_sae_max,w4_sae_max)'
.meas tran wen_in_read_max param='max(r3_wen_max,r2_wen_max)'
.meas tran other_wl_max param='max(max(max(wl0_max,wl1_max),max(wl2_max,wl3_max_a)),max(max(wl3_max_b,wl4_max_a),max(max(wl4_max_b,wl5_max),max(wl6_max,wl7_max))))'
.meas tran hold_max param='max(max(hold_wlen_max,hold_pre_max),max(max(hold_sae_max,hold_wen_max),hold_wl5_max))'
.meas tran power_access_uw param='-i_access*vdd*1e6'
.meas tran power_idle_uw param='-i_idle*vdd*1e6'

.end
