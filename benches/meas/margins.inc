* write margins: wordline fall less the time the written cell flips (its two nodes cross)
.meas tran w1_wl_rise when v(wl0)='vdd/2' rise=1 td=t2
.meas tran w1_wl_fall when v(wl0)='vdd/2' fall=1 td=t2
.meas tran w1_flip when v(xcell.q)=v(xcell.qb) rise=1 td=t2
.meas tran w0_wl_rise when v(wl0)='vdd/2' rise=1 td=t4
.meas tran w0_wl_fall when v(wl0)='vdd/2' fall=1 td=t4
.meas tran w0_flip when v(xcell.q)=v(xcell.qb) fall=1 td=t4
.meas tran w1_margin param='(w1_wl_fall-w1_flip)*1e9'
.meas tran w0_margin param='(w0_wl_fall-w0_flip)*1e9'
.meas tran write_margin_ns param='min(w1_margin,w0_margin)'
.meas tran w1_ratio param='(w1_wl_fall-w1_wl_rise)/(w1_flip-w1_wl_rise)'
.meas tran w0_ratio param='(w0_wl_fall-w0_wl_rise)/(w0_flip-w0_wl_rise)'
.meas tran write_ratio param='min(w1_ratio,w0_ratio)'

* trip point: the input of the cell's inverter where its output equals it
.meas tran trip find v(trip_in) when v(trip_out)=v(trip_in) td=t0
.meas tran trip_mv param='trip*1000'
.meas tran trip_qb param='trip'
.meas tran trip_q param='trip'

* read disturb: the low node's peak and the high node's dip in each read, against the other inverter's trip point
.meas tran r1_low max v(xcell.qb) from=t3 to=t4
.meas tran r1_high min v(xcell.q) from=t3 to=t4
.meas tran r0_low max v(xcell.q) from=t5 to=t_stop
.meas tran r0_high min v(xcell.qb) from=t5 to=t_stop
.meas tran r1_low_mv param='(trip_qb-r1_low)*1000'
.meas tran r1_high_mv param='(r1_high-trip_q)*1000'
.meas tran r0_low_mv param='(trip_q-r0_low)*1000'
.meas tran r0_high_mv param='(r0_high-trip_qb)*1000'
.meas tran read_low_mv param='min(r1_low_mv,r0_low_mv)'
.meas tran read_high_mv param='min(r1_high_mv,r0_high_mv)'
.meas tran read_disturb_mv param='min(read_low_mv,read_high_mv)'
