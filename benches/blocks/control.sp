* cadet control, decoder and wordline clamps from power-up

* control and decoder on supplies of their own, so that each energy can be read
vdd vdd 0 pwl(0 0 2n {vdd})
vctl vddp_control 0 pwl(0 0 2n {vdd})
vdec vddp_decoder 0 pwl(0 0 2n {vdd})
vclamp clamp 0 0

* clock through a kit buffer, rising edges at 10, 20, ... 90 ns
vclk clk_src 0 pulse(0 {vdd} 10n 50p 50p 4.95n 10n)
xclkbuf clk clk_src vdd 0 sg13g2_buf_2

* pins pass a kit buffer and reach the control about 0.2 ns after CLK, the hold case of the access bench
* edge 10: access refused by PRE_HOLD, 20: write word 2 (0x55), 30: read word 3, 40: write word 4 (0xaa),
* 50: read word 2, 60: read word 5, 70: idle with pins moving, 80: access refused by PRE_HOLD
.param d=0.21n e=50p
ven en_src 0 pwl(0 0 {5n+d} 0 {5n+d+e} {vdd} {60n+d} {vdd} {60n+d+e} 0 {70n+d} 0 {70n+d+e} {vdd})
vwe we_src 0 pwl(0 0 {10n+d} 0 {10n+d+e} {vdd} {20n+d} {vdd} {20n+d+e} 0 {30n+d} 0 {30n+d+e} {vdd}
+ {40n+d} {vdd} {40n+d+e} 0 {60n+d} 0 {60n+d+e} {vdd} {70n+d} {vdd} {70n+d+e} 0)
va0 a0_src 0 pwl(0 0 {20n+d} 0 {20n+d+e} {vdd} {30n+d} {vdd} {30n+d+e} 0 {50n+d} 0 {50n+d+e} {vdd}
+ {60n+d} {vdd} {60n+d+e} 0 {70n+d} 0 {70n+d+e} {vdd})
va1 a1_src 0 pwl(0 0 {10n+d} 0 {10n+d+e} {vdd} {30n+d} {vdd} {30n+d+e} 0 {40n+d} 0 {40n+d+e} {vdd}
+ {50n+d} {vdd} {50n+d+e} 0 {70n+d} 0 {70n+d+e} {vdd})
va2 a2_src 0 pwl(0 0 {30n+d} 0 {30n+d+e} {vdd} {40n+d} {vdd} {40n+d+e} 0 {50n+d} 0 {50n+d+e} {vdd}
+ {60n+d} {vdd} {60n+d+e} 0)
vd0 d0_src 0 pwl(0 0 {10n+d} 0 {10n+d+e} {vdd} {20n+d} {vdd} {20n+d+e} 0 {40n+d} 0 {40n+d+e} {vdd}
+ {60n+d} {vdd} {60n+d+e} 0)
vd1 d1_src 0 pwl(0 {vdd} {10n+d} {vdd} {10n+d+e} 0 {20n+d} 0 {20n+d+e} {vdd} {40n+d} {vdd} {40n+d+e}
+ 0 {60n+d} 0 {60n+d+e} {vdd})
vph ph_src 0 pwl(0 {vdd} {10n+d} {vdd} {10n+d+e} 0 {75n+d} 0 {75n+d+e} {vdd})
xen en en_src vdd 0 sg13g2_buf_1
xwe we we_src vdd 0 sg13g2_buf_1
xa0 a0 a0_src vdd 0 sg13g2_buf_1
xa1 a1 a1_src vdd 0 sg13g2_buf_1
xa2 a2 a2_src vdd 0 sg13g2_buf_1
xd0 d0 d0_src vdd 0 sg13g2_buf_1
xd1 d1 d1_src vdd 0 sg13g2_buf_1
xd2 d2 d0_src vdd 0 sg13g2_buf_1
xd3 d3 d1_src vdd 0 sg13g2_buf_1
xd4 d4 d0_src vdd 0 sg13g2_buf_1
xd5 d5 d1_src vdd 0 sg13g2_buf_1
xd6 d6 d0_src vdd 0 sg13g2_buf_1
xd7 d7 d1_src vdd 0 sg13g2_buf_1
xph pre_hold ph_src vdd 0 sg13g2_buf_1

xctl clk en we a0 a1 a2 d0 d1 d2 d3 d4 d5 d6 d7 pre_hold aq0 aq1 aq2
+ dq0 dq1 dq2 dq3 dq4 dq5 dq6 dq7 wlen pre_n wen sae read_end vddp_control 0 cadet_control
xdec aq0 aq1 aq2 wlen read_end wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 vddp_decoder 0 cadet_decoder
xclamp clamp wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 0 cadet_wl_clamp

* wordline loads: sixteen access gates, half facing a low storage node, and 25 um of wire
.subckt wordline_load wl vdd vss
xlow0 vss wl vss vss sg13_lv_nmos w=0.15u l=1.5u
xlow1 vss wl vss vss sg13_lv_nmos w=0.15u l=1.5u
xlow2 vss wl vss vss sg13_lv_nmos w=0.15u l=1.5u
xlow3 vss wl vss vss sg13_lv_nmos w=0.15u l=1.5u
xlow4 vss wl vss vss sg13_lv_nmos w=0.15u l=1.5u
xlow5 vss wl vss vss sg13_lv_nmos w=0.15u l=1.5u
xlow6 vss wl vss vss sg13_lv_nmos w=0.15u l=1.5u
xlow7 vss wl vss vss sg13_lv_nmos w=0.15u l=1.5u
xhigh0 vdd wl vdd vss sg13_lv_nmos w=0.15u l=1.5u
xhigh1 vdd wl vdd vss sg13_lv_nmos w=0.15u l=1.5u
xhigh2 vdd wl vdd vss sg13_lv_nmos w=0.15u l=1.5u
xhigh3 vdd wl vdd vss sg13_lv_nmos w=0.15u l=1.5u
xhigh4 vdd wl vdd vss sg13_lv_nmos w=0.15u l=1.5u
xhigh5 vdd wl vdd vss sg13_lv_nmos w=0.15u l=1.5u
xhigh6 vdd wl vdd vss sg13_lv_nmos w=0.15u l=1.5u
xhigh7 vdd wl vdd vss sg13_lv_nmos w=0.15u l=1.5u
xwire wl vss cparasitic c=3.8f
.ends
xwl0 wl0 vdd 0 wordline_load
xwl1 wl1 vdd 0 wordline_load
xwl2 wl2 vdd 0 wordline_load
xwl3 wl3 vdd 0 wordline_load
xwl4 wl4 vdd 0 wordline_load
xwl5 wl5 vdd 0 wordline_load
xwl6 wl6 vdd 0 wordline_load
xwl7 wl7 vdd 0 wordline_load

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

.tran 5p 90n uic
.save v(clk) v(a0) v(d0) v(wl0) v(wl1) v(wl2) v(wl3) v(wl4) v(wl5) v(wl6) v(wl7) v(wlen) v(pre_n) v(wen) v(sae)
+ v(dq0) v(dq1) v(aq0) v(xctl.rwl) i(vctl) i(vdec)

* pins against the clock
.meas tran input_delay TRIG v(clk) VAL={vdd/2} RISE=2 TARG v(a0) VAL={vdd/2} RISE=1

* write word 2
.meas tran w2_clk_wl TRIG v(clk) VAL={vdd/2} RISE=2 TARG v(wl2) VAL={vdd/2} RISE=1
.meas tran w2_wl_width TRIG v(wl2) VAL={vdd/2} RISE=1 TARG v(wl2) VAL={vdd/2} FALL=1
.meas tran w2_wen_lead TRIG v(wen) VAL={vdd/2} RISE=1 TARG v(wl2) VAL={vdd/2} RISE=1
.meas tran w2_wen_lag TRIG v(wl2) VAL={vdd/2} FALL=1 TARG v(wen) VAL={vdd/2} FALL=1
.meas tran w2_pre_lead TRIG v(pre_n) VAL={vdd/2} RISE=1 TD=19n TARG v(wl2) VAL={0.1*vdd} RISE=1 TD=19n
.meas tran w2_pre_lag TRIG v(wl2) VAL={0.1*vdd} FALL=1 TD=19n TARG v(pre_n) VAL={vdd/2} FALL=1 TD=19n
.meas tran w2_sae_max MAX v(sae) FROM=20n TO=30n
.meas tran w2_dq0 FIND v(dq0) AT=29n
.meas tran w2_dq1 FIND v(dq1) AT=29n

* read word 3
.meas tran r3_clk_wl TRIG v(clk) VAL={vdd/2} RISE=3 TARG v(wl3) VAL={vdd/2} RISE=1
.meas tran r3_wl_sae TRIG v(wl3) VAL={vdd/2} RISE=1 TARG v(sae) VAL={vdd/2} RISE=1
.meas tran r3_sae_wl TRIG v(sae) VAL={vdd/2} RISE=1 TARG v(wl3) VAL={vdd/2} FALL=1
.meas tran r3_wl_width TRIG v(wl3) VAL={vdd/2} RISE=1 TARG v(wl3) VAL={vdd/2} FALL=1
.meas tran r3_sae_width TRIG v(sae) VAL={vdd/2} RISE=1 TARG v(sae) VAL={vdd/2} FALL=1
.meas tran r3_pre_lead TRIG v(pre_n) VAL={vdd/2} RISE=1 TD=29n TARG v(wl3) VAL={0.1*vdd} RISE=1 TD=29n
.meas tran r3_pre_lag TRIG v(wl3) VAL={0.1*vdd} FALL=1 TD=29n TARG v(pre_n) VAL={vdd/2} FALL=1 TD=29n
.meas tran r3_wen_max MAX v(wen) FROM=30n TO=40n

* write word 4
.meas tran w4_clk_wl TRIG v(clk) VAL={vdd/2} RISE=4 TARG v(wl4) VAL={vdd/2} RISE=1
.meas tran w4_wl_width TRIG v(wl4) VAL={vdd/2} RISE=1 TARG v(wl4) VAL={vdd/2} FALL=1
.meas tran w4_wen_lag TRIG v(wl4) VAL={vdd/2} FALL=1 TARG v(wen) VAL={vdd/2} FALL=2
.meas tran w4_sae_max MAX v(sae) FROM=40n TO=50n
.meas tran w4_dq0 FIND v(dq0) AT=49n
.meas tran w4_dq1 FIND v(dq1) AT=49n

* read word 2, then read word 5
.meas tran r2_clk_wl TRIG v(clk) VAL={vdd/2} RISE=5 TARG v(wl2) VAL={vdd/2} RISE=2
.meas tran r2_wl_sae TRIG v(wl2) VAL={vdd/2} RISE=2 TARG v(sae) VAL={vdd/2} RISE=2
.meas tran r2_sae_wl TRIG v(sae) VAL={vdd/2} RISE=2 TARG v(wl2) VAL={vdd/2} FALL=2
.meas tran r5_clk_wl TRIG v(clk) VAL={vdd/2} RISE=6 TARG v(wl5) VAL={vdd/2} RISE=1
.meas tran r5_sae_wl TRIG v(sae) VAL={vdd/2} RISE=3 TARG v(wl5) VAL={vdd/2} FALL=1
.meas tran r5_wen_max MAX v(wen) FROM=50n TO=70n

* wordlines outside their own access
.meas tran wl0_max MAX v(wl0) FROM=3n TO=90n
.meas tran wl1_max MAX v(wl1) FROM=3n TO=90n
.meas tran wl2_max_a MAX v(wl2) FROM=3n TO=20n
.meas tran wl2_max_b MAX v(wl2) FROM=30n TO=50n
.meas tran wl2_max_c MAX v(wl2) FROM=60n TO=90n
.meas tran wl3_max_a MAX v(wl3) FROM=3n TO=30n
.meas tran wl3_max_b MAX v(wl3) FROM=40n TO=90n
.meas tran wl4_max_a MAX v(wl4) FROM=3n TO=40n
.meas tran wl4_max_b MAX v(wl4) FROM=50n TO=90n
.meas tran wl5_max_a MAX v(wl5) FROM=3n TO=60n
.meas tran wl5_max_b MAX v(wl5) FROM=70n TO=90n
.meas tran wl6_max MAX v(wl6) FROM=3n TO=90n
.meas tran wl7_max MAX v(wl7) FROM=3n TO=90n

* power-up, refused and idle cycles
.meas tran startup_wl_max MAX v(wl2) FROM=0 TO=3n
.meas tran startup_wlen_max MAX v(wlen) FROM=3n TO=20n
.meas tran startup_pre_max MAX v(pre_n) FROM=3n TO=20n
.meas tran startup_wen_max MAX v(wen) FROM=3n TO=20n
.meas tran startup_sae_max MAX v(sae) FROM=3n TO=20n
.meas tran idle_wlen_max MAX v(wlen) FROM=70n TO=80n
.meas tran idle_pre_max MAX v(pre_n) FROM=70n TO=80n
.meas tran hold_wlen_max MAX v(wlen) FROM=80n TO=90n
.meas tran hold_pre_max MAX v(pre_n) FROM=80n TO=90n
.meas tran hold_sae_max MAX v(sae) FROM=80n TO=90n
.meas tran hold_wen_max MAX v(wen) FROM=80n TO=90n

* supply charge of each cycle, from just before its edge
.meas tran q_ctl_write INTEG i(vctl) FROM=19.9n TO=29.9n
.meas tran q_dec_write INTEG i(vdec) FROM=19.9n TO=29.9n
.meas tran q_ctl_read INTEG i(vctl) FROM=29.9n TO=39.9n
.meas tran q_dec_read INTEG i(vdec) FROM=29.9n TO=39.9n
.meas tran q_ctl_idle INTEG i(vctl) FROM=69.9n TO=79.9n
.meas tran q_dec_idle INTEG i(vdec) FROM=69.9n TO=79.9n

* derived figures
.meas tran input_delay_ps param='input_delay*1e12'
.meas tran clk_wl_max_ps param='max(max(w2_clk_wl,w4_clk_wl),max(max(r3_clk_wl,r2_clk_wl),r5_clk_wl))*1e12'
.meas tran write_wl_min_ps param='min(w2_wl_width,w4_wl_width)*1e12'
.meas tran read_wl_ps param='r3_wl_width*1e12'
.meas tran wl_sae_ps param='r3_wl_sae*1e12'
.meas tran sae_wl_fall_ps param='max(max(r3_sae_wl,r2_sae_wl),r5_sae_wl)*1e12'
.meas tran wen_lead_ps param='w2_wen_lead*1e12'
.meas tran wen_lag_min_ps param='min(w2_wen_lag,w4_wen_lag)*1e12'
.meas tran pre_lead_min_ps param='min(w2_pre_lead,r3_pre_lead)*1e12'
.meas tran pre_lag_min_ps param='min(w2_pre_lag,r3_pre_lag)*1e12'
.meas tran sae_in_write_max param='max(w2_sae_max,w4_sae_max)'
.meas tran wen_in_read_max param='max(r3_wen_max,r5_wen_max)'
.meas tran data_wrong param='(w2_dq0<vdd/2)+(w2_dq1>vdd/2)+(w4_dq0>vdd/2)+(w4_dq1<vdd/2)'
.meas tran other_wl_a param='max(max(max(wl0_max,wl1_max),max(wl2_max_a,wl2_max_b)),max(max(wl2_max_c,wl3_max_a),wl3_max_b))'
.meas tran other_wl_b param='max(max(max(wl4_max_a,wl4_max_b),max(wl5_max_a,wl5_max_b)),max(wl6_max,wl7_max))'
.meas tran other_wl_max param='max(other_wl_a,other_wl_b)'
.meas tran quiet_max param='max(max(max(startup_wlen_max,startup_wen_max),max(startup_pre_max,startup_sae_max)),max(max(idle_wlen_max,idle_pre_max),max(max(hold_wlen_max,hold_pre_max),max(hold_sae_max,hold_wen_max))))'
.meas tran energy_write_control_fj param='-q_ctl_write*vdd*1e15'
.meas tran energy_write_decoder_fj param='-q_dec_write*vdd*1e15'
.meas tran energy_read_control_fj param='-q_ctl_read*vdd*1e15'
.meas tran energy_read_decoder_fj param='-q_dec_read*vdd*1e15'
.meas tran energy_idle_control_fj param='-q_ctl_idle*vdd*1e15'
.meas tran energy_idle_decoder_fj param='-q_dec_idle*vdd*1e15'
.meas tran power_alternating_uw param='-(q_ctl_write+q_dec_write+q_ctl_read+q_dec_read)*vdd/20e-9*1e6'

.end
