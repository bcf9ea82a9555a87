* read of 0x55 from word 2 at 35 ns: the even bits rise
.meas tran read0_b0 trig v(clk) val='vdd/2' rise=1 td=34.7n targ v(q0) val='vdd/2' rise=1 td=35n
.meas tran read0_b2 trig v(clk) val='vdd/2' rise=1 td=34.7n targ v(q2) val='vdd/2' rise=1 td=35n
.meas tran read0_b4 trig v(clk) val='vdd/2' rise=1 td=34.7n targ v(q4) val='vdd/2' rise=1 td=35n
.meas tran read0_b6 trig v(clk) val='vdd/2' rise=1 td=34.7n targ v(q6) val='vdd/2' rise=1 td=35n

* read of 0xaa from word 5 at 45 ns: every bit toggles
.meas tran read1_b0 trig v(clk) val='vdd/2' rise=1 td=44.7n targ v(q0) val='vdd/2' fall=1 td=45n
.meas tran read1_b1 trig v(clk) val='vdd/2' rise=1 td=44.7n targ v(q1) val='vdd/2' rise=1 td=45n
.meas tran read1_b2 trig v(clk) val='vdd/2' rise=1 td=44.7n targ v(q2) val='vdd/2' fall=1 td=45n
.meas tran read1_b3 trig v(clk) val='vdd/2' rise=1 td=44.7n targ v(q3) val='vdd/2' rise=1 td=45n
.meas tran read1_b4 trig v(clk) val='vdd/2' rise=1 td=44.7n targ v(q4) val='vdd/2' fall=1 td=45n
.meas tran read1_b5 trig v(clk) val='vdd/2' rise=1 td=44.7n targ v(q5) val='vdd/2' rise=1 td=45n
.meas tran read1_b6 trig v(clk) val='vdd/2' rise=1 td=44.7n targ v(q6) val='vdd/2' fall=1 td=45n
.meas tran read1_b7 trig v(clk) val='vdd/2' rise=1 td=44.7n targ v(q7) val='vdd/2' rise=1 td=45n

* Q at the end, and the inner timing of the second read
.meas tran q0_end find v(q0) at=48.9n
.meas tran q1_end find v(q1) at=48.9n
.meas tran q2_end find v(q2) at=48.9n
.meas tran q3_end find v(q3) at=48.9n
.meas tran q4_end find v(q4) at=48.9n
.meas tran q5_end find v(q5) at=48.9n
.meas tran q6_end find v(q6) at=48.9n
.meas tran q7_end find v(q7) at=48.9n
.meas tran read_wl trig v(clk) val='vdd/2' rise=1 td=44.7n targ v(xmacro.wl5) val='vdd/2' rise=1 td=45n
.meas tran read_sae trig v(clk) val='vdd/2' rise=1 td=44.7n targ v(xmacro.sae) val='vdd/2' rise=1 td=45n
