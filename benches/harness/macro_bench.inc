* supplies ramp up from 0 V with every node at 0 (uic), as at power-up
* the macro's own supply is apart from the bench logic, so its current is the macro's alone
vmacro vdd_macro 0 pwl(0 0 3n {vdd})
vbench vdd 0 pwl(0 0 3n {vdd})

* clock through a kit buffer
vclock clock_source 0 pulse(0 {vdd} 5n 50p 50p 4.95n 10n)
xclock_buffer clk clock_source vdd 0 sg13g2_buf_8

* PD from a launch flip-flop and the access pins from kit buffers, about 0.2 ns after the rising edge
* RST_N comes from a buffer, so it is low from time zero and not a power-up state of a flip-flop
apower_bridge [rst_n_v pd_v] [rst_n_next pd_next] stimulus_levels
.model stimulus_levels dac_bridge out_low=0 out_high={vdd} t_rise=100p t_fall=100p
xdrive_rst_n rst_n rst_n_next vdd 0 sg13g2_buf_1
xlaunch_pd pd clk pd_next vdd vdd 0 sg13g2_dfrbpq_1
apins_bridge [en_v we_v a0_v a1_v a2_v d0_v d1_v d2_v d3_v d4_v d5_v d6_v d7_v]
+ [en_next we_next a0_next a1_next a2_next d0_next d1_next d2_next d3_next d4_next d5_next d6_next d7_next] stimulus_levels
xdrive_en en en_next vdd 0 sg13g2_buf_1
xdrive_we we we_next vdd 0 sg13g2_buf_1
xdrive_a0 a0 a0_next vdd 0 sg13g2_buf_1
xdrive_a1 a1 a1_next vdd 0 sg13g2_buf_1
xdrive_a2 a2 a2_next vdd 0 sg13g2_buf_1
xdrive_d0 d0 d0_next vdd 0 sg13g2_buf_1
xdrive_d1 d1 d1_next vdd 0 sg13g2_buf_1
xdrive_d2 d2 d2_next vdd 0 sg13g2_buf_1
xdrive_d3 d3 d3_next vdd 0 sg13g2_buf_1
xdrive_d4 d4 d4_next vdd 0 sg13g2_buf_1
xdrive_d5 d5 d5_next vdd 0 sg13g2_buf_1
xdrive_d6 d6 d6_next vdd 0 sg13g2_buf_1
xdrive_d7 d7 d7_next vdd 0 sg13g2_buf_1

* trim codes tied to zero
xtrim_tie trim_zero 0 vdd 0 sg13g2_buf_1

* macro
xmacro clk en we a0 a1 a2 d0 d1 d2 d3 d4 d5 d6 d7
+ trim_zero trim_zero trim_zero trim_zero trim_zero trim_zero trim_zero trim_zero
+ trim_zero trim_zero trim_zero trim_zero trim_zero trim_zero trim_zero trim_zero
+ trim_zero trim_zero trim_zero trim_zero trim_zero trim_zero trim_zero trim_zero
+ trim_zero trim_zero trim_zero trim_zero trim_zero trim_zero trim_zero trim_zero
+ q0 q1 q2 q3 q4 q5 q6 q7 hdr_n0 hdr_n1 clamp iso pre_hold vdd_macro 0 cadet_macro

* Q loads: 10 fF of wire and the D pin of a kit flip-flop (1.4 fF in its typical Liberty)
xwire_q0 q0 0 cparasitic c=10f
xwire_q1 q1 0 cparasitic c=10f
xwire_q2 q2 0 cparasitic c=10f
xwire_q3 q3 0 cparasitic c=10f
xwire_q4 q4 0 cparasitic c=10f
xwire_q5 q5 0 cparasitic c=10f
xwire_q6 q6 0 cparasitic c=10f
xwire_q7 q7 0 cparasitic c=10f
xd_pin0 q0 0 cparasitic c=1.4f
xd_pin1 q1 0 cparasitic c=1.4f
xd_pin2 q2 0 cparasitic c=1.4f
xd_pin3 q3 0 cparasitic c=1.4f
xd_pin4 q4 0 cparasitic c=1.4f
xd_pin5 q5 0 cparasitic c=1.4f
xd_pin6 q6 0 cparasitic c=1.4f
xd_pin7 q7 0 cparasitic c=1.4f
