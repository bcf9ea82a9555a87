CADET wake: reset with PD high, three cycles off, wake, then a read of 0xFF with the sequencer co-simulated

.include ../spice/cadet_macro.spice
.include ../spice/cadet_column.spice
.include harness/macro_bench.inc
.include harness/sequencer.inc
.include meas/wake_schedule.inc
.include meas/wake.inc

apower_source [rst_n_v pd_v] power_vectors
.model power_vectors d_source input_file="$ROOT/benches/vectors/wake_power.vec"
apins_source [en_v we_v a0_v a1_v a2_v d0_v d1_v d2_v d3_v d4_v d5_v d6_v d7_v] pin_vectors
.model pin_vectors d_source input_file="$ROOT/benches/vectors/wake_pins.vec"

* word 0 holds 0xFF through the power-down
.ic v(xmacro.xcol0.xcell0.q)={vdd} v(xmacro.xcol0.xcell0.qb)=0 v(xmacro.xcol1.xcell0.q)={vdd} v(xmacro.xcol1.xcell0.qb)=0 v(xmacro.xcol2.xcell0.q)={vdd} v(xmacro.xcol2.xcell0.qb)=0 v(xmacro.xcol3.xcell0.q)={vdd} v(xmacro.xcol3.xcell0.qb)=0
.ic v(xmacro.xcol4.xcell0.q)={vdd} v(xmacro.xcol4.xcell0.qb)=0 v(xmacro.xcol5.xcell0.q)={vdd} v(xmacro.xcol5.xcell0.qb)=0 v(xmacro.xcol6.xcell0.q)={vdd} v(xmacro.xcol6.xcell0.qb)=0 v(xmacro.xcol7.xcell0.q)={vdd} v(xmacro.xcol7.xcell0.qb)=0

.save v(clk) v(pd) i(vmacro) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(xmacro.vddp)
.tran 0.2n {t_stop}
.end
