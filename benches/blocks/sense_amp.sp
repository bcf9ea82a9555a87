cadet sense amplifier decision time and energy
.param vsplit=0.075 tcycle=10n code=0

vdd vdd 0 {vdd}
vddp vddp 0 {vdd}

vsae sae_in 0 pulse(0 {vdd} 2n 20p 20p 1.5n {tcycle})
xsae sae sae_in vdd 0 sg13g2_buf_2

vbl bl_src 0 pwl(0 {vdd} 11n {vdd} 11.05n {vdd-vsplit})
vblb blb_src 0 pwl(0 {vdd-vsplit} 11n {vdd-vsplit} 11.05n {vdd})
xrbl bl_src bl 0 rppd w=0.5u l=2u
xrblb blb_src blb 0 rppd w=0.5u l=2u
xcbl bl 0 cparasitic c=20f
xcblb blb 0 cparasitic c=20f

vt3 t3_in 0 {code<0 ? vdd : 0}
vt2 t2_in 0 {abs(code) >= 4 ? vdd : 0}
vt1 t1_in 0 {floor(abs(code)/2) - 2*floor(abs(code)/4) > 0.5 ? vdd : 0}
vt0 t0_in 0 {abs(code) - 2*floor(abs(code)/2) > 0.5 ? vdd : 0}
xt3 trim3 t3_in vdd 0 sg13g2_buf_1
xt2 trim2 t2_in vdd 0 sg13g2_buf_1
xt1 trim1 t1_in vdd 0 sg13g2_buf_1
xt0 trim0 t0_in vdd 0 sg13g2_buf_1

xsa sae bl blb trim3 trim2 trim1 trim0 out outb vddp 0 cadet_sense_amp

xwout out 0 cparasitic c=4f
xwoutb outb 0 cparasitic c=4f
xlatch1 q out qb vdd 0 sg13g2_nand2_1
xlatch2 qb outb q vdd 0 sg13g2_nand2_1

.tran 50p 22n
.meas tran t_one trig v(sae) val={vdd/2} rise=1 targ v(out) val={vdd/2} rise=1
.meas tran t_zero trig v(sae) val={vdd/2} rise=2 targ v(outb) val={vdd/2} rise=1
.meas tran q_one integ i(vddp) from=1.9n to=11.9n
.meas tran q_zero integ i(vddp) from=11.9n to=21.9n
.meas tran glitch_one max v(outb) from=2n to=3.4n
.meas tran glitch_zero max v(out) from=12n to=13.4n
.meas tran t_one_ps param='t_one*1e12'
.meas tran t_zero_ps param='t_zero*1e12'
.meas tran e_one_fj param='-q_one*vdd*1e15'
.meas tran e_zero_fj param='-q_zero*vdd*1e15'
.end
