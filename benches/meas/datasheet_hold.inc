* hold current of each cell: all that reaches its ground, the cell's own part from its supply, and the part that
* comes from its bitlines through the off access device on the low node, less the precharge's gate current
.meas tran footer_ground avg i(vss_footer) from=t_hold_from to=t_hold_to
.meas tran footer_supply avg i(vcell_footer) from=t_hold_from to=t_hold_to
.meas tran footer_bitlines avg i(vpre_footer) from=t_hold_from to=t_hold_to
.meas tran footer_gate avg i(vgate_footer) from=t_hold_from to=t_hold_to
.meas tran plain_ground avg i(vss_plain) from=t_hold_from to=t_hold_to
.meas tran plain_supply avg i(vcell_plain) from=t_hold_from to=t_hold_to
.meas tran plain_bitlines avg i(vpre_plain) from=t_hold_from to=t_hold_to
.meas tran plain_gate avg i(vgate_plain) from=t_hold_from to=t_hold_to
.meas tran hold_footer_pa param='footer_ground*1e12'
.meas tran hold_plain_pa param='plain_ground*1e12'
.meas tran own_footer_pa param='-footer_supply*1e12'
.meas tran own_plain_pa param='-plain_supply*1e12'
.meas tran bitlines_footer_pa param='-(footer_bitlines+footer_gate)*1e12'
.meas tran bitlines_plain_pa param='-(plain_bitlines+plain_gate)*1e12'
.meas tran own_ratio param='footer_supply/plain_supply'
