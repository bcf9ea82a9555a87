* write of word 2 at the edge at 15 ns, read of word 3 at 25 ns
.meas tran write_wl_rise trig v(clk) val='vdd/2' rise=1 td=14.5n targ v(wl2) val='vdd/2' rise=1 td=15n
.meas tran write_wl_fall trig v(clk) val='vdd/2' rise=1 td=14.5n targ v(wl2) val='vdd/2' fall=1 td=15n
.meas tran read_wl_rise trig v(clk) val='vdd/2' rise=1 td=24.5n targ v(wl3) val='vdd/2' rise=1 td=25n
.meas tran read_wl_fall trig v(clk) val='vdd/2' rise=1 td=24.5n targ v(wl3) val='vdd/2' fall=1 td=25n
.meas tran read_sae_rise trig v(clk) val='vdd/2' rise=1 td=24.5n targ v(sae) val='vdd/2' rise=1 td=25n
.meas tran read_wlen_rise trig v(clk) val='vdd/2' rise=1 td=24.5n targ v(wlen) val='vdd/2' rise=1 td=25n
.meas tran read_end_rise trig v(clk) val='vdd/2' rise=1 td=24.5n targ v(read_end) val='vdd/2' rise=1 td=25n
.meas tran clk_to_wl_ns param='read_wl_rise*1e9'
.meas tran clk_to_sae_ns param='read_sae_rise*1e9'
.meas tran read_wl_end_ns param='read_wl_fall*1e9'
.meas tran write_wl_end_ns param='write_wl_fall*1e9'
.meas tran write_clk_to_wl_ns param='write_wl_rise*1e9'
.meas tran read_end_lead_ns param='(read_sae_rise-read_end_rise)*1e9'
.meas tran wlen_to_wl_ns param='(read_wl_rise-read_wlen_rise)*1e9'
