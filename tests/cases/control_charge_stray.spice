.subckt cadet_control CLK VDDP VSS
xclock_inv CLK CLKN VDDP VSS cadet_ctl_inv
xmystery CLKN OUT VDDP VSS cadet_ctl_inv
.ends
