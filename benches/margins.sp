CADET cell margins: one cell of word 0 written both ways and read, with the control, decoder and its column's periphery

* supplies ramp up from 0 V with every node at 0 (uic), as at power-up
vdd vdd 0 pwl(0 0 3n {vdd})
vddp vddp 0 pwl(0 0 3n {vdd})

* clock through a kit buffer, first rising edge at 5 ns
vclock clock_source 0 pulse(0 {vdd} 5n 50p 50p 4.95n 10n)
xclock_buffer clk clock_source vdd 0 sg13g2_buf_8

* edges: t1 write 0, t2 write 1, t3 read, t4 write 0, t5 read
* each pin changes 0.2 ns after the edge before the one that samples it; the first ones and the
* precharge hold change at t0, once the supplies are up and before the first edge
.param t0=3.8n t1=5n t2=15n t3=25n t4=35n t5=45n t_stop=50n
ven en_source 0 pwl(0 0 {t0+0.15n} 0 {t0+0.25n} {vdd})
vwe we_source 0 pwl(0 0 {t0+0.15n} 0 {t0+0.25n} {vdd} {t2+0.15n} {vdd} {t2+0.25n} 0
+ {t3+0.15n} 0 {t3+0.25n} {vdd} {t4+0.15n} {vdd} {t4+0.25n} 0)
vd d_source 0 pwl(0 0 {t1+0.15n} 0 {t1+0.25n} {vdd} {t3+0.15n} {vdd} {t3+0.25n} 0)
vhold hold_source 0 pwl(0 {vdd} {t0+0.15n} {vdd} {t0+0.25n} 0)
xdrive_en en en_source vdd 0 sg13g2_buf_1
xdrive_we we we_source vdd 0 sg13g2_buf_1
xdrive_d d d_source vdd 0 sg13g2_buf_1
xdrive_hold pre_hold hold_source vdd 0 sg13g2_buf_1
xtie address_zero 0 vdd 0 sg13g2_buf_1

* control and decoder of the macro, word 0 selected
xcontrol clk en we address_zero address_zero address_zero d d d d d d d d pre_hold aq0 aq1 aq2
+ dq0 dq1 dq2 dq3 dq4 dq5 dq6 dq7 wlen pre_n wen sae read_end vddp 0 cadet_control
xdecoder aq0 aq1 aq2 wlen read_end wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 vddp 0 cadet_decoder

* the cell under test with its column's periphery
xcell wl0 bl blb vdd 0 cadet_bitcell
xprecharge pre_n bl blb vddp cadet_precharge
xwrite dq0 wen bl blb vddp 0 cadet_write_driver
xsense sae bl blb 0 0 0 0 out outb vddp 0 cadet_sense_amp

* loads of the rest of the macro: seven cells' drains and 30 um of wire on each bitline
xload_bl bl 0 cparasitic c=6.6f
xload_blb blb 0 cparasitic c=6.6f
* 14 access gates of 0.15/1.5 um and 40 um of wire on wordline 0, 16 gates on the others
xload_wl0 wl0 0 cparasitic c=38f
xload_wl1 wl1 0 cparasitic c=41f
xload_wl2 wl2 0 cparasitic c=41f
xload_wl3 wl3 0 cparasitic c=41f
xload_wl4 wl4 0 cparasitic c=41f
xload_wl5 wl5 0 cparasitic c=41f
xload_wl6 wl6 0 cparasitic c=41f
xload_wl7 wl7 0 cparasitic c=41f
* seven more columns on the column controls, with 45 um of wire
xload_pre_n pre_n 0 cparasitic c=30f
xload_wen wen 0 cparasitic c=22f
xload_sae sae 0 cparasitic c=38f
xload_out out 0 cparasitic c=4f
xload_outb outb 0 cparasitic c=4f
xload_dq dq0 0 cparasitic c=4.5f

* trip point of the cell's inverter at the corner, for the read disturb
* a bench copy of one inverter of cadet_bitcell with its sizes, drawn without mismatch and swept slowly
vtrip_supply trip_vdd 0 {vdd}
vtrip_in trip_in 0 pwl(0 0 {t_stop} {vdd})
xtrip_pull_up trip_out trip_in trip_vdd trip_vdd sg13_lv_pmos w=0.15u l=1u mm_ok=0
xtrip_pull_down trip_out trip_in trip_foot 0 sg13_lv_nmos w=0.3u l=0.13u mm_ok=0
xtrip_footer trip_foot trip_in 0 0 sg13_lv_nmos w=0.3u l=0.13u mm_ok=0

.include meas/margins.inc

.save v(clk) v(wl0) v(xcell.q) v(xcell.qb) v(bl) v(blb) v(sae)
.tran 0.1n {t_stop} uic
.end
