* average power of each block over the access bench's alternating cycles, from the ammeters that the power rerun
* puts in cadet_macro; the VDDP blocks are charged at VDD through the header
.meas tran control_current avg i(v.xmacro.vpower_control) from=t_window_start to=t_window_end
.meas tran decoder_current avg i(v.xmacro.vpower_decoder) from=t_window_start to=t_window_end
.meas tran columns_current avg i(v.xmacro.vpower_columns) from=t_window_start to=t_window_end
.meas tran output_current avg i(v.xmacro.vpower_output) from=t_window_start to=t_window_end
.meas tran array_current avg i(v.xmacro.vpower_array) from=t_window_start to=t_window_end
.meas tran isolation_current avg i(v.xmacro.vpower_isolation) from=t_window_start to=t_window_end
.meas tran power_control_uw param='control_current*vdd*1e6'
.meas tran power_decoder_uw param='decoder_current*vdd*1e6'
.meas tran power_columns_uw param='columns_current*vdd*1e6'
.meas tran power_output_uw param='output_current*vdd*1e6'
.meas tran power_array_uw param='array_current*vdd*1e6'
.meas tran power_isolation_uw param='isolation_current*vdd*1e6'
