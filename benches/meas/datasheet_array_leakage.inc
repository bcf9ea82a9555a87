* bitline and rail levels in power-down, and their drift across the window
.meas tran bl_level avg v(bl) from=t_leak_from to=t_leak_to
.meas tran blb_level avg v(blb) from=t_leak_from to=t_leak_to
.meas tran bl_start find v(bl) at=t_leak_from
.meas tran bl_end find v(bl) at=t_leak_to
.meas tran vddp_level avg v(vddp) from=t_leak_from to=t_leak_to
.meas tran pd_bitline_mv param='max(bl_level,blb_level)*1000'
.meas tran pd_bitline_drift_mv param='(bl_end-bl_start)*1000'
.meas tran pd_vddp_mv param='vddp_level*1000'

* the column's array current, the cells' own part (eight times the reference cell) and the rest, which flows
* through the access devices of the high nodes into the bitlines
.meas tran array_supply avg i(varray) from=t_leak_from to=t_leak_to
.meas tran array_ground avg i(vss_array) from=t_leak_from to=t_leak_to
.meas tran reference_supply avg i(vcell_ref) from=t_leak_from to=t_leak_to
.meas tran header_supply avg i(vheader) from=t_leak_from to=t_leak_to
.meas tran pd_array_na param='-array_supply*1e9'
.meas tran pd_cells_na param='-8*reference_supply*1e9'
.meas tran pd_access_na param='(8*reference_supply-array_supply)*1e9'
.meas tran pd_access_share_pct param='100*(8*reference_supply-array_supply)/(-array_supply)'

* most of the access current returns into the low nodes of the other cells through their access devices, and
* only this part leaves the array for the periphery
.meas tran pd_to_periphery_na param='(-array_supply-array_ground)*1e9'
.meas tran pd_header_na param='-header_supply*1e9'
.meas tran pd_macro_array_ua param='-8*array_supply*1e6'
