* reads of cell 3 (0, pulls BL) and cell 4 (1, pulls BLB), from the wordline's second rise to a 75 mV split
.meas tran t_wl3 when v(wl3)='vdd/2' rise=2
.meas tran t_bl when v(xcol.bl)='vdd-0.075' fall=1 td=t_read0
.meas tran read0_ps param='(t_bl-t_wl3)*1e12'
.meas tran t_wl4 when v(wl4)='vdd/2' rise=2
.meas tran t_blb when v(xcol.blb)='vdd-0.075' fall=1 td=t_read1
.meas tran read1_ps param='(t_blb-t_wl4)*1e12'
.meas tran split_ps param='max(read0_ps, read1_ps)'

* this column's wordline load, from the charge of the read's rising edge
.meas tran wl_charge integ i(vwl3_sense) from=t_read0 to='t_read0+0.8n'
.meas tran wl_cap_ff param='wl_charge/vdd*1e15'
