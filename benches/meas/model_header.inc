* segment 0 on to the rail at 90 %, segment 0 off to the rail at 10 %
.meas tran rail_rise trig v(hdr_n0) val='vdd/2' fall=1 td=5n targ v(vddp) val='0.9*vdd' rise=1 td=5n
.meas tran rail_fall trig v(hdr_n0) val='vdd/2' rise=1 td=35n targ v(vddp) val='0.1*vdd' fall=1 td=35n
.meas tran rail_rise_ns param='rail_rise*1e9'
.meas tran rail_fall_ns param='rail_fall*1e9'
