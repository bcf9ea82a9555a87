cadet bitcell hold current with its footers and with the footers shorted
.param t_hold_from=5n t_hold_to=10n
.include ../meas/datasheet_hold.inc

* each cell has its own array supply, precharge supply and ground, so that each current is seen apart
* the precharge holds both bitlines at VDD, and the wordline is low
* the precharge gate has a 0 V source of its own, because about 11 pA of the precharge supply's
* current at tt leaves through the precharge gate and never reaches the cell
vcell_footer vdd_footer 0 {vdd}
vpre_footer pre_footer 0 {vdd}
vss_footer gnd_footer 0 0
vgate_footer gate_footer 0 0
xfooter 0 bl_footer blb_footer vdd_footer gnd_footer cadet_bitcell
xpre_footer gate_footer bl_footer blb_footer pre_footer cadet_precharge

vcell_plain vdd_plain 0 {vdd}
vpre_plain pre_plain 0 {vdd}
vss_plain gnd_plain 0 0
vgate_plain gate_plain 0 0
xplain 0 bl_plain blb_plain vdd_plain gnd_plain bitcell_no_footer
xpre_plain gate_plain bl_plain blb_plain pre_plain cadet_precharge

* cadet_bitcell with each footer's drain tied to its source, so that the storage nodes keep the footers' gate
* load; keep the sizes equal to the schematic's by hand
.subckt bitcell_no_footer WL BL BLB VDD VSS
xmpq q qb VDD VDD sg13_lv_pmos w=0.15u l=1u ng=1
xmnq q qb VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
xmfq VSS qb VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
xmpb qb q VDD VDD sg13_lv_pmos w=0.15u l=1u ng=1
xmnb qb q VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
xmfb VSS q VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
xmaq BL WL q VSS sg13_lv_nmos w=0.15u l=1.5u ng=1
xmab BLB WL qb VSS sg13_lv_nmos w=0.15u l=1.5u ng=1
.ends bitcell_no_footer

.ic v(xfooter.q)={vdd} v(xfooter.qb)=0 v(xplain.q)={vdd} v(xplain.qb)=0

.tran 10p {t_hold_to}
.end
