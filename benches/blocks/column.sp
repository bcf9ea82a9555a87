cadet column: eight bitcells, precharge and write driver

vdd vdd 0 {vdd}
vddp vddp 0 {vdd}
vhold vdd_hold 0 {vdd}

* column
xcell0 wl0 bl blb vdd 0 cadet_bitcell
xcell1 wl1 bl blb vdd 0 cadet_bitcell
xcell2 wl2 bl blb vdd 0 cadet_bitcell
xcell3 wl3 bl blb vdd 0 cadet_bitcell
xcell4 wl4 bl blb vdd 0 cadet_bitcell
xcell5 wl5 bl blb vdd 0 cadet_bitcell
xcell6 wl6 bl blb vdd 0 cadet_bitcell
xcell7 wl7 bl blb vdd 0 cadet_bitcell
xprecharge pre_n bl blb vddp cadet_precharge
xwrite d wen bl blb vddp 0 cadet_write_driver

* bitline loads: 30 um of wire and the sense amplifier gate
xbl_wire bl 0 cparasitic c=4.5f
xblb_wire blb 0 cparasitic c=4.5f
xbl_sense bl 0 cparasitic c=2f
xblb_sense blb 0 cparasitic c=2f

* the other seven columns of each row: 14 access gates and 40 um of wire
xwl0_load wl0 0 cparasitic c=38f
xwl1_load wl1 0 cparasitic c=38f
xwl2_load wl2 0 cparasitic c=38f
xwl3_load wl3 0 cparasitic c=38f
xwl4_load wl4 0 cparasitic c=38f
xwl5_load wl5 0 cparasitic c=38f
xwl6_load wl6 0 cparasitic c=38f
xwl7_load wl7 0 cparasitic c=38f

* hold cell with bitlines and wordline at 0, as in power-down
xhold 0 0 0 vdd_hold 0 cadet_bitcell

* drivers
vpre pre_in 0 pwl(0 0 2n 0 2.05n {vdd} 4n {vdd} 4.05n 0 7n 0 7.05n {vdd} 9n {vdd} 9.05n 0
+ 12n 0 12.05n {vdd} 13.2n {vdd} 13.25n 0 17n 0 17.05n {vdd} 18.2n {vdd} 18.25n 0)
vwen wen_in 0 pwl(0 0 2n 0 2.05n {vdd} 3.6n {vdd} 3.65n 0 7n 0 7.05n {vdd} 8.6n {vdd} 8.65n 0)
vd d_in 0 pwl(0 {vdd} 5n {vdd} 5.05n 0)
vwl0 wl0_in 0 pwl(0 0 2.2n 0 2.25n {vdd} 3.6n {vdd} 3.65n 0)
vwl1 wl1_in 0 pwl(0 0 7.2n 0 7.25n {vdd} 8.6n {vdd} 8.65n 0)
vwl2 wl2_in 0 pwl(0 0 12.2n 0 12.25n {vdd} 12.9n {vdd} 12.95n 0)
vwl3 wl3_in 0 pwl(0 0 17.2n 0 17.25n {vdd} 17.9n {vdd} 17.95n 0)
xpre_drv pre_n pre_in vddp 0 sg13g2_buf_4
xwen_drv wen wen_in vddp 0 sg13g2_buf_4
xd_drv d d_in vddp 0 sg13g2_buf_1
xwl0_drv wl0 wl0_in vddp 0 sg13g2_buf_4
xwl1_drv wl1 wl1_in vddp 0 sg13g2_buf_4
xwl2_drv wl2 wl2_in vddp 0 sg13g2_buf_4
xwl3_drv wl3 wl3_in vddp 0 sg13g2_buf_4
xwl4_drv wl4 0 vddp 0 sg13g2_buf_4
xwl5_drv wl5 0 vddp 0 sg13g2_buf_4
xwl6_drv wl6 0 vddp 0 sg13g2_buf_4
xwl7_drv wl7 0 vddp 0 sg13g2_buf_4

* cells 0, 2, 4, 6 hold 0 and the others 1
.ic v(xcell0.q)=0 v(xcell0.qb)={vdd} v(xcell1.q)={vdd} v(xcell1.qb)=0
+ v(xcell2.q)=0 v(xcell2.qb)={vdd} v(xcell3.q)={vdd} v(xcell3.qb)=0
+ v(xcell4.q)=0 v(xcell4.qb)={vdd} v(xcell5.q)={vdd} v(xcell5.qb)=0
+ v(xcell6.q)=0 v(xcell6.qb)={vdd} v(xcell7.q)={vdd} v(xcell7.qb)=0
+ v(xhold.q)={vdd} v(xhold.qb)=0

.tran 5p 22n

* write 1 into cell 0, then 0 into cell 1
.meas tran t_wl0 when v(wl0)='vdd/2' rise=1
.meas tran t_cell0 when v(xcell0.q)=v(xcell0.qb) rise=1
.meas tran write1_ps param='(t_cell0-t_wl0)*1e12'
.meas tran t_wl1 when v(wl1)='vdd/2' rise=1
.meas tran t_cell1 when v(xcell1.qb)=v(xcell1.q) rise=1
.meas tran write0_ps param='(t_cell1-t_wl1)*1e12'

* precharge after each write, to 95 % of the supply
.meas tran t_pre0 when v(pre_n)='vdd/2' fall=1 td=3n
.meas tran t_blb_up when v(blb)='0.95*vdd' rise=1 td=3n
.meas tran t_pre1 when v(pre_n)='vdd/2' fall=1 td=8n
.meas tran t_bl_up when v(bl)='0.95*vdd' rise=1 td=8n
.meas tran recover_ps param='max(t_blb_up-t_pre0, t_bl_up-t_pre1)*1e12'

* read 0 from cell 2, then 1 from cell 3
* .meas takes no measured time in at=, so the split is interpolated between two samples that bracket every corner
.meas tran t_wl2 when v(wl2)='vdd/2' rise=1
.meas tran split0_early find par('v(blb)-v(bl)') at=12.6n
.meas tran split0_late find par('v(blb)-v(bl)') at=12.8n
.meas tran split0_mv param='1000*(split0_early+(split0_late-split0_early)*(t_wl2+0.4n-12.6n)/0.2n)'
.meas tran t_wl3 when v(wl3)='vdd/2' rise=1
.meas tran split1_early find par('v(bl)-v(blb)') at=17.6n
.meas tran split1_late find par('v(bl)-v(blb)') at=17.8n
.meas tran split1_mv param='1000*(split1_early+(split1_late-split1_early)*(t_wl3+0.4n-17.6n)/0.2n)'
.meas tran split_mv param='min(split0_mv, split1_mv)'
.meas tran bump0 max v(xcell2.q) from=12n to=14n
.meas tran bump1 max v(xcell3.qb) from=17n to=19n
.meas tran bump_mv param='max(bump0, bump1)*1000'

* every cell ends in its expected state
.meas tran q0 find v(xcell0.q) at=21.5n
.meas tran q1 find v(xcell1.q) at=21.5n
.meas tran q2 find v(xcell2.q) at=21.5n
.meas tran q3 find v(xcell3.q) at=21.5n
.meas tran q4 find v(xcell4.q) at=21.5n
.meas tran q5 find v(xcell5.q) at=21.5n
.meas tran q6 find v(xcell6.q) at=21.5n
.meas tran q7 find v(xcell7.q) at=21.5n
.meas tran qhold find v(xhold.q) at=21.5n
.meas tran state_errors param='(q0<vdd/2)+(q1>vdd/2)+(q2>vdd/2)+(q3<vdd/2)+(q4>vdd/2)+(q5<vdd/2)+(q6>vdd/2)+(q7<vdd/2)+(qhold<vdd/2)'

.meas tran hold_na avg par('-i(vhold)*1e9') from=15n to=21n

.end
