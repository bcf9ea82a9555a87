CADET entry write: a write in the cycle that requests power-down, then wake and read, with the sequencer co-simulated

.include ../spice/cadet_macro.spice
.include ../spice/cadet_column.spice
.include harness/macro_bench.inc
.include harness/sequencer.inc
.include meas/entry_write_bits.inc
.include meas/entry_write_schedule.inc

apower_source [rst_n_v pd_v] power_vectors
.model power_vectors d_source input_file="$ROOT/benches/vectors/entry_write_power.vec"
apins_source [en_v we_v a0_v a1_v a2_v d0_v d1_v d2_v d3_v d4_v d5_v d6_v d7_v] pin_vectors
.model pin_vectors d_source input_file="$ROOT/benches/vectors/entry_write_pins.vec"

.save v(clk) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7)
.tran 0.2n {t_stop} uic
.end
