cadet model: clock to wordline and SAE through control and decoder
.include "@HEADER@"
.include "@NETLIST@"
.include "@STDCELLS@"
.include "@MEASURES@"

vdd vdd 0 pwl(0 0 2n {vdd})
vclamp clamp 0 0

* clock as the macro benches drive it, rising edges at 5, 15 and 25 ns
vclk clk_src 0 pulse(0 {vdd} 5n 50p 50p 4.95n 10n)
xclkbuf clk clk_src vdd 0 sg13g2_buf_8

* pins through kit buffers about 0.2 ns after CLK
* edge 5: refused by PRE_HOLD, 15: write 0x55 to word 2, 25: read word 3
.param d=0.1n e=50p
vph ph_src 0 pwl(0 {vdd} {5n+d} {vdd} {5n+d+e} 0)
ven en_src 0 pwl(0 0 {5n+d} 0 {5n+d+e} {vdd})
vwe we_src 0 pwl(0 0 {5n+d} 0 {5n+d+e} {vdd} {15n+d} {vdd} {15n+d+e} 0)
va0 a0_src 0 pwl(0 0 {15n+d} 0 {15n+d+e} {vdd})
va1 a1_src 0 pwl(0 0 {5n+d} 0 {5n+d+e} {vdd})
vd0 d0_src 0 pwl(0 0 {5n+d} 0 {5n+d+e} {vdd} {15n+d} {vdd} {15n+d+e} 0)
xph pre_hold ph_src vdd 0 sg13g2_buf_1
xen en en_src vdd 0 sg13g2_buf_1
xwe we we_src vdd 0 sg13g2_buf_1
xa0 a0 a0_src vdd 0 sg13g2_buf_1
xa1 a1 a1_src vdd 0 sg13g2_buf_1
xa2 a2 0 vdd 0 sg13g2_buf_1
xd0 d0 d0_src vdd 0 sg13g2_buf_1
xd1 d1 0 vdd 0 sg13g2_buf_1

xctl clk en we a0 a1 a2 d0 d1 d0 d1 d0 d1 d0 d1 pre_hold aq0 aq1 aq2
+ dq0 dq1 dq2 dq3 dq4 dq5 dq6 dq7 wlen pre_n wen sae read_end vdd 0 cadet_control
xdec aq0 aq1 aq2 wlen read_end wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 vdd 0 cadet_decoder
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
xwl2 wl2 vdd 0 wordline_load
xwl3 wl3 vdd 0 wordline_load

* the wordlines that stay low carry sixteen access gates (about 30 fF) and their wire as capacitance only
xcwl0 wl0 0 cparasitic c=34f
xcwl1 wl1 0 cparasitic c=34f
xcwl4 wl4 0 cparasitic c=34f
xcwl5 wl5 0 cparasitic c=34f
xcwl6 wl6 0 cparasitic c=34f
xcwl7 wl7 0 cparasitic c=34f

* column loads: 8 columns and 40 um of wire, and on SAE the eight sense amplifiers themselves on bitlines held
* apart by 100 mV, since their tails and reset devices load SAE about twice as much as an estimate of gates
xcpre pre_n 0 cparasitic c=30f
xcwen wen 0 cparasitic c=22f
xcsae sae 0 cparasitic c=3f
vbl bl 0 {vdd}
vblb blb 0 {vdd-0.1}
xsense0 sae bl blb 0 0 0 0 out0 outb0 vdd 0 cadet_sense_amp
xsense1 sae bl blb 0 0 0 0 out1 outb1 vdd 0 cadet_sense_amp
xsense2 sae bl blb 0 0 0 0 out2 outb2 vdd 0 cadet_sense_amp
xsense3 sae bl blb 0 0 0 0 out3 outb3 vdd 0 cadet_sense_amp
xsense4 sae bl blb 0 0 0 0 out4 outb4 vdd 0 cadet_sense_amp
xsense5 sae bl blb 0 0 0 0 out5 outb5 vdd 0 cadet_sense_amp
xsense6 sae bl blb 0 0 0 0 out6 outb6 vdd 0 cadet_sense_amp
xsense7 sae bl blb 0 0 0 0 out7 outb7 vdd 0 cadet_sense_amp
xcdq0 dq0 0 cparasitic c=5.5f
xcdq1 dq1 0 cparasitic c=5.5f
xcdq2 dq2 0 cparasitic c=5.5f
xcdq3 dq3 0 cparasitic c=5.5f
xcdq4 dq4 0 cparasitic c=5.5f
xcdq5 dq5 0 cparasitic c=5.5f
xcdq6 dq6 0 cparasitic c=5.5f
xcdq7 dq7 0 cparasitic c=5.5f

.save v(clk) v(wlen) v(wl2) v(wl3) v(sae) v(read_end)
.tran 0.1n 29n uic
.end
