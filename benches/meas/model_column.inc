* read of a one from word 2 at 8 ns
.meas tran wl_one when v(wl2)='vdd/2' rise=1 td=7.5n
.meas tran sae_one when v(sae)='vdd/2' rise=1 td=7.5n
.meas tran bl_one find v(xcol.bl) when v(sae)='vdd/2' rise=1 td=7.5n
.meas tran blb_one find v(xcol.blb) when v(sae)='vdd/2' rise=1 td=7.5n
.meas tran q_one trig v(sae) val='vdd/2' rise=1 td=7.5n targ v(q) val='vdd/2' rise=1 td=7.5n

* read of a zero from word 3 at 12 ns
.meas tran wl_zero when v(wl3)='vdd/2' rise=1 td=11.5n
.meas tran sae_zero when v(sae)='vdd/2' rise=1 td=11.5n
.meas tran bl_zero find v(xcol.bl) when v(sae)='vdd/2' rise=1 td=11.5n
.meas tran blb_zero find v(xcol.blb) when v(sae)='vdd/2' rise=1 td=11.5n
.meas tran q_zero trig v(sae) val='vdd/2' rise=1 td=11.5n targ v(q) val='vdd/2' fall=1 td=11.5n

* split in the read's own direction, per ns of wordline before SAE
.meas tran split_one_mv param='(bl_one-blb_one)*1e3'
.meas tran split_zero_mv param='(blb_zero-bl_zero)*1e3'
.meas tran split_rate_one param='split_one_mv/((sae_one-wl_one)*1e9)'
.meas tran split_rate_zero param='split_zero_mv/((sae_zero-wl_zero)*1e9)'
.meas tran split_rate_mv_per_ns param='min(split_rate_one,split_rate_zero)'
.meas tran sae_to_q_ns param='max(q_one,q_zero)*1e9'
.meas tran wl_to_sae_ns param='max(sae_one-wl_one,sae_zero-wl_zero)*1e9'
