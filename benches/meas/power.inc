* average power of the macro over the alternating cycles
.meas tran supply_current avg i(vmacro) from=t_window_start to=t_window_end
.meas tran power_uw param='-supply_current*vdd*1e6'
