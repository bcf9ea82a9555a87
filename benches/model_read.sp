cadet model: transistor read of the whole macro
.include "@HEADER@"
.include "@NETLIST@"
.include "@STDCELLS@"
.include "@MACRO@"
@COLUMN@
.include "@MEASURES@"

* supplies ramp up from 0 V with every node at 0 (uic), as at power-up
vmacro vdd_macro 0 pwl(0 0 3n {vdd})
vbench vdd 0 pwl(0 0 3n {vdd})

* clock through a kit buffer, rising edges at 5, 15, 25, 35 and 45 ns
vclock clock_source 0 pulse(0 {vdd} 5n 50p 50p 4.95n 10n)
xclock_buffer clk clock_source vdd 0 sg13g2_buf_8

* header on, clamps, isolation and precharge hold released at 10 ns
vrelease release 0 pwl(0 0 10n 0 10.1n {vdd})
xheader_on header_on 0 vdd 0 sg13g2_buf_4
xhold_release hold release vdd 0 sg13g2_inv_4

* pins through kit buffers 0.2 ns after the edge: write 0x55 to word 2 at 15 ns and 0xaa to word 5 at 25 ns,
* read word 2 at 35 ns and word 5 at 45 ns, so that the second read toggles every Q bit
.param d=0.1n e=100p
ven en_src 0 pwl(0 0 {5n+d} 0 {5n+d+e} {vdd})
vwe we_src 0 pwl(0 0 {5n+d} 0 {5n+d+e} {vdd} {25n+d} {vdd} {25n+d+e} 0)
va0 a0_src 0 pwl(0 0 {15n+d} 0 {15n+d+e} {vdd} {25n+d} {vdd} {25n+d+e} 0 {35n+d} 0 {35n+d+e} {vdd})
va1 a1_src 0 pwl(0 0 {5n+d} 0 {5n+d+e} {vdd} {15n+d} {vdd} {15n+d+e} 0 {25n+d} 0 {25n+d+e} {vdd}
+ {35n+d} {vdd} {35n+d+e} 0)
va2 a2_src 0 pwl(0 0 {15n+d} 0 {15n+d+e} {vdd} {25n+d} {vdd} {25n+d+e} 0 {35n+d} 0 {35n+d+e} {vdd})
vdeven deven_src 0 pwl(0 0 {5n+d} 0 {5n+d+e} {vdd} {15n+d} {vdd} {15n+d+e} 0)
vdodd dodd_src 0 pwl(0 0 {15n+d} 0 {15n+d+e} {vdd} {25n+d} {vdd} {25n+d+e} 0)
xdrive_en en en_src vdd 0 sg13g2_buf_1
xdrive_we we we_src vdd 0 sg13g2_buf_1
xdrive_a0 a0 a0_src vdd 0 sg13g2_buf_1
xdrive_a1 a1 a1_src vdd 0 sg13g2_buf_1
xdrive_a2 a2 a2_src vdd 0 sg13g2_buf_1
xdrive_d0 d0 deven_src vdd 0 sg13g2_buf_1
xdrive_d1 d1 dodd_src vdd 0 sg13g2_buf_1
xdrive_d2 d2 deven_src vdd 0 sg13g2_buf_1
xdrive_d3 d3 dodd_src vdd 0 sg13g2_buf_1
xdrive_d4 d4 deven_src vdd 0 sg13g2_buf_1
xdrive_d5 d5 dodd_src vdd 0 sg13g2_buf_1
xdrive_d6 d6 deven_src vdd 0 sg13g2_buf_1
xdrive_d7 d7 dodd_src vdd 0 sg13g2_buf_1

* trim codes tied to zero
xtrim_tie trim_zero 0 vdd 0 sg13g2_buf_1

xmacro clk en we a0 a1 a2 d0 d1 d2 d3 d4 d5 d6 d7
+ trim_zero trim_zero trim_zero trim_zero trim_zero trim_zero trim_zero trim_zero
+ trim_zero trim_zero trim_zero trim_zero trim_zero trim_zero trim_zero trim_zero
+ trim_zero trim_zero trim_zero trim_zero trim_zero trim_zero trim_zero trim_zero
+ trim_zero trim_zero trim_zero trim_zero trim_zero trim_zero trim_zero trim_zero
+ q0 q1 q2 q3 q4 q5 q6 q7 header_on header_on hold hold hold vdd_macro 0 cadet_macro

* Q loads: 10 fF of wire and the D pin of a kit flip-flop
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

.save v(clk) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(xmacro.wl2) v(xmacro.wl5) v(xmacro.sae)
* a 0.1 ns print step caps the time step, since at sf Newton stopped at a 0.2 ns step at the end of the supply ramp
.tran 0.1n 49n uic
.end
