cadet column: read delay and wordline load of the drawn column

vdd vdd 0 {vdd}
vddp vddp 0 {vdd}

xcol wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 pre_n wen d sae 0 0 0 0 out outb vdd vddp 0 cadet_column

* sense amplifier held in reset, outputs on the output latch's input load
xsae sae 0 vddp 0 sg13g2_buf_1
xout_load out 0 cparasitic c=3f
xoutb_load outb 0 cparasitic c=3f

* the other seven columns on wordlines 3 and 4, from this column's extracted load
xwl3_load wl3_drive 0 cparasitic c=35f
xwl4_load wl4_drive 0 cparasitic c=35f
vwl3_sense wl3_drive wl3 0
vwl4_sense wl4_drive wl4 0

* drivers: write 0 into cell 3 and 1 into cell 4, then read both
vpre pre_in 0 pwl(0 0 2n 0 2.05n {vdd} 4.6n {vdd} 4.65n 0 7n 0 7.05n {vdd} 9.6n {vdd} 9.65n 0
+ 12n 0 12.05n {vdd} 14.6n {vdd} 14.65n 0 17n 0 17.05n {vdd} 19.6n {vdd} 19.65n 0)
vwen wen_in 0 pwl(0 0 2.1n 0 2.15n {vdd} 4.3n {vdd} 4.35n 0 7.1n 0 7.15n {vdd} 9.3n {vdd} 9.35n 0)
vd d_in 0 pwl(0 0 6n 0 6.05n {vdd})
vwl3 wl3_in 0 pwl(0 0 2.2n 0 2.25n {vdd} 4.2n {vdd} 4.25n 0 12.2n 0 12.25n {vdd} 13.2n {vdd} 13.25n 0)
vwl4 wl4_in 0 pwl(0 0 7.2n 0 7.25n {vdd} 9.2n {vdd} 9.25n 0 17.2n 0 17.25n {vdd} 18.2n {vdd} 18.25n 0)
xpre_drv pre_n pre_in vddp 0 sg13g2_buf_4
xwen_drv wen wen_in vddp 0 sg13g2_buf_4
xd_drv d d_in vddp 0 sg13g2_buf_1
xwl3_drv wl3_drive wl3_in vddp 0 sg13g2_buf_4
xwl4_drv wl4_drive wl4_in vddp 0 sg13g2_buf_4
xwl0_drv wl0 0 vddp 0 sg13g2_buf_4
xwl1_drv wl1 0 vddp 0 sg13g2_buf_4
xwl2_drv wl2 0 vddp 0 sg13g2_buf_4
xwl5_drv wl5 0 vddp 0 sg13g2_buf_4
xwl6_drv wl6 0 vddp 0 sg13g2_buf_4
xwl7_drv wl7 0 vddp 0 sg13g2_buf_4

.tran 5p 20n

.param t_read0=12.1n t_read1=17.1n
.include meas/column_read.inc

.end
