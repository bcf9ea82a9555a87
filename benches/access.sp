CADET access: eight writes, alternating read and write, a read after a read, sequencer pins held active after reset

.include ../spice/cadet_macro.spice
.include ../spice/cadet_column.spice
.include harness/macro_bench.inc
.include meas/access_schedule.inc
.include meas/access_times.inc
.include meas/access_bits.inc
.include meas/power.inc

apower_source [rst_n_v pd_v] power_vectors
.model power_vectors d_source input_file="$ROOT/benches/vectors/access_power.vec"
apins_source [en_v we_v a0_v a1_v a2_v d0_v d1_v d2_v d3_v d4_v d5_v d6_v d7_v] pin_vectors
.model pin_vectors d_source input_file="$ROOT/benches/vectors/access_pins.vec"

* power-mode pins through kit cells: header on, clamps, isolation and precharge hold released with RST_N
xheader_on header_on 0 vdd 0 sg13g2_buf_4
xhold_release hold rst_n vdd 0 sg13g2_inv_4
vhdr_n0 hdr_n0 header_on 0
vhdr_n1 hdr_n1 header_on 0
vclamp clamp hold 0
viso iso hold 0
vhold pre_hold hold 0

.save v(clk) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(xmacro.sae) i(vmacro)
+ v(xmacro.wl0) v(xmacro.wl1) v(xmacro.wl2) v(xmacro.wl3) v(xmacro.wl4) v(xmacro.wl5) v(xmacro.wl6) v(xmacro.wl7)
+ v(xmacro.xcol0.bl) v(xmacro.xcol0.blb) v(xmacro.xcol1.bl) v(xmacro.xcol1.blb) v(xmacro.xcol2.bl) v(xmacro.xcol2.blb)
+ v(xmacro.xcol3.bl) v(xmacro.xcol3.blb) v(xmacro.xcol4.bl) v(xmacro.xcol4.blb) v(xmacro.xcol5.bl) v(xmacro.xcol5.blb)
+ v(xmacro.xcol6.bl) v(xmacro.xcol6.blb) v(xmacro.xcol7.bl) v(xmacro.xcol7.blb)
.tran 0.2n {t_stop} uic
.end
