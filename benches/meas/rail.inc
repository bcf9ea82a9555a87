* periphery rail at the end of power-down
.meas tran vddp_pd_end find v(xmacro.vddp) at=t_pd_end
.meas tran vddp_pd_end_mv param='vddp_pd_end*1000'
