* power-down current of array, clamps and off header, from the macro's own supply, once VDDP is empty
.meas tran off_current avg i(vmacro) from=t_off_from to=t_off_to
.meas tran vddp_off find v(xmacro.vddp) at=t_off_from
.meas tran vddp_off_mv param='vddp_off*1000'
.meas tran pd_current_ua param='-off_current*1e6'

* wake-up: PD falling at the launch flip-flop to the last Q bit of the first read
.meas tran pd_fall when v(pd)='vdd/2' fall=1 td=t_pd_launch
.meas tran q0_rise when v(q0)='vdd/2' rise=1 td=t_first_read
.meas tran q1_rise when v(q1)='vdd/2' rise=1 td=t_first_read
.meas tran q2_rise when v(q2)='vdd/2' rise=1 td=t_first_read
.meas tran q3_rise when v(q3)='vdd/2' rise=1 td=t_first_read
.meas tran q4_rise when v(q4)='vdd/2' rise=1 td=t_first_read
.meas tran q5_rise when v(q5)='vdd/2' rise=1 td=t_first_read
.meas tran q6_rise when v(q6)='vdd/2' rise=1 td=t_first_read
.meas tran q7_rise when v(q7)='vdd/2' rise=1 td=t_first_read
.meas tran last_bit param='max(q0_rise,max(q1_rise,max(q2_rise,max(q3_rise,max(q4_rise,max(q5_rise,max(q6_rise,q7_rise)))))))'
.meas tran wake_ns param='(last_bit-pd_fall)*1e9'

* Q must stay low from isolation release until the first read
.meas tran q0_idle max v(q0) from=t_pd_launch to=t_first_read
.meas tran q1_idle max v(q1) from=t_pd_launch to=t_first_read
.meas tran q2_idle max v(q2) from=t_pd_launch to=t_first_read
.meas tran q3_idle max v(q3) from=t_pd_launch to=t_first_read
.meas tran q4_idle max v(q4) from=t_pd_launch to=t_first_read
.meas tran q5_idle max v(q5) from=t_pd_launch to=t_first_read
.meas tran q6_idle max v(q6) from=t_pd_launch to=t_first_read
.meas tran q7_idle max v(q7) from=t_pd_launch to=t_first_read
.meas tran q_idle_mv param='max(q0_idle,max(q1_idle,max(q2_idle,max(q3_idle,max(q4_idle,max(q5_idle,max(q6_idle,q7_idle)))))))*1000'
