cadet sense amplifier on its column: decision time, energy and bitline kickback
.param twait=0.3n tcycle=5n

vdd vdd 0 {vdd}
vddp vddp 0 {vdd}
vpre vdd_pre 0 {vdd}

* column as in cadet_column, with precharge and write driver on their own supply so the bitline charge is seen apart
xcell0 wl0 bl blb vdd 0 cadet_bitcell
xcell1 wl1 bl blb vdd 0 cadet_bitcell
xcell2 0 bl blb vdd 0 cadet_bitcell
xcell3 0 bl blb vdd 0 cadet_bitcell
xcell4 0 bl blb vdd 0 cadet_bitcell
xcell5 0 bl blb vdd 0 cadet_bitcell
xcell6 0 bl blb vdd 0 cadet_bitcell
xcell7 0 bl blb vdd 0 cadet_bitcell
xprecharge pre_n bl blb vdd_pre cadet_precharge
xwrite 0 0 bl blb vdd_pre 0 cadet_write_driver
xsense sae bl blb trim3 trim2 trim1 trim0 out outb vddp 0 cadet_sense_amp
xwire_bl bl 0 cparasitic c=4.5f
xwire_blb blb 0 cparasitic c=4.5f
xwire_out out 0 cparasitic c=3f
xwire_outb outb 0 cparasitic c=3f
xwl0_load wl0 0 cparasitic c=38f
xwl1_load wl1 0 cparasitic c=38f

* output latch
xlatch1 q out qb vdd 0 sg13g2_nand2_1
xlatch2 qb outb q vdd 0 sg13g2_nand2_1

* reads of cell 0 (zero) and cell 1 (one), first at code +7 and then at -7
* the wordline falls as SAE rises and precharge returns 0.3 ns later, as in the macro
vpre_in pre_in 0 pulse(0 {vdd} 1.9n 20p 20p {twait+0.4n} {tcycle})
vwl0_in wl0_in 0 pulse(0 {vdd} 2n 20p 20p {twait} {2*tcycle})
vwl1_in wl1_in 0 pulse(0 {vdd} {2n+tcycle} 20p 20p {twait} {2*tcycle})
vsae_in sae_in 0 pulse(0 {vdd} {2n+twait} 20p 20p 1.5n {tcycle})
xpre_drv pre_n pre_in vdd 0 sg13g2_buf_4
xwl0_drv wl0 wl0_in vdd 0 sg13g2_buf_4
xwl1_drv wl1 wl1_in vdd 0 sg13g2_buf_4
xsae_drv sae sae_in vdd 0 sg13g2_buf_2
vt3 t3_in 0 pwl(0 0 {1n+2*tcycle} 0 {1.05n+2*tcycle} {vdd})
xt3 trim3 t3_in vdd 0 sg13g2_buf_1
xt2 trim2 vdd vdd 0 sg13g2_buf_1
xt1 trim1 vdd vdd 0 sg13g2_buf_1
xt0 trim0 vdd vdd 0 sg13g2_buf_1

.ic v(xcell0.q)=0 v(xcell0.qb)={vdd} v(xcell1.q)={vdd} v(xcell1.qb)=0

.tran 20p {2n+4*tcycle}

* split at SAE
.meas tran bl_sae0 find v(bl) when v(sae)={vdd/2} rise=1
.meas tran blb_sae0 find v(blb) when v(sae)={vdd/2} rise=1
.meas tran bl_sae1 find v(bl) when v(sae)={vdd/2} rise=2
.meas tran blb_sae1 find v(blb) when v(sae)={vdd/2} rise=2
.meas tran split_zero_mv param='(blb_sae0-bl_sae0)*1e3'
.meas tran split_one_mv param='(bl_sae1-blb_sae1)*1e3'

* decision, SAE to the rising output
.meas tran t_zero_p7 trig v(sae) val={vdd/2} rise=1 targ v(outb) val={vdd/2} rise=1
.meas tran t_one_p7 trig v(sae) val={vdd/2} rise=2 targ v(out) val={vdd/2} rise=1
.meas tran t_zero_m7 trig v(sae) val={vdd/2} rise=3 targ v(outb) val={vdd/2} rise=2
.meas tran t_one_m7 trig v(sae) val={vdd/2} rise=4 targ v(out) val={vdd/2} rise=2
.meas tran decision_zero_p7_ps param='t_zero_p7*1e12'
.meas tran decision_one_p7_ps param='t_one_p7*1e12'
.meas tran decision_zero_m7_ps param='t_zero_m7*1e12'
.meas tran decision_one_m7_ps param='t_one_m7*1e12'

* energy of a firing from VDDP, in windows that leave out the code change
.meas tran q_zero_p7 integ i(vddp) from={1.5n} to={5.5n}
.meas tran q_one_p7 integ i(vddp) from={1.5n+tcycle} to={5.5n+tcycle}
.meas tran q_zero_m7 integ i(vddp) from={1.5n+2*tcycle} to={5.5n+2*tcycle}
.meas tran q_one_m7 integ i(vddp) from={1.5n+3*tcycle} to={5.5n+3*tcycle}
.meas tran energy_zero_p7_fj param='-q_zero_p7*vdd*1e15'
.meas tran energy_one_p7_fj param='-q_one_p7*vdd*1e15'
.meas tran energy_zero_m7_fj param='-q_zero_m7*vdd*1e15'
.meas tran energy_one_m7_fj param='-q_one_m7*vdd*1e15'

* lowest bitlines from SAE to the return of precharge, and the bitline charge that precharge puts back
.meas tran high_bitline_zero min v(blb) from={2n+twait} to={2.3n+twait}
.meas tran high_bitline_one min v(bl) from={2n+twait+tcycle} to={2.3n+twait+tcycle}
.meas tran low_bitline_zero min v(bl) from={2n+twait} to={2.3n+twait}
.meas tran low_bitline_one min v(blb) from={2n+twait+tcycle} to={2.3n+twait+tcycle}
.meas tran q_bitline_zero integ i(vpre) from={1.5n} to={1.5n+tcycle}
.meas tran q_bitline_one integ i(vpre) from={1.5n+tcycle} to={1.5n+2*tcycle}
.meas tran bitline_energy_zero_fj param='-q_bitline_zero*vdd*1e15'
.meas tran bitline_energy_one_fj param='-q_bitline_one*vdd*1e15'
.end
