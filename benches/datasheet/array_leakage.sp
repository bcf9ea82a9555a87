cadet column in power-down: the array's leakage through its access devices against the cells' own
.param t_leak_from=5n t_leak_to=10n
.include ../meas/datasheet_array_leakage.inc

* the array has its own supply and ground, so that what leaves it through the bitlines is their difference
varray vdd_array 0 {vdd}
vss_array gnd_array 0 0
vheader vdd_header 0 {vdd}
vlogic vdd_logic 0 {vdd}

* reference cell with both bitlines held at VDD by its own precharge, so that its high node's access device has
* no drain voltage and its supply carries only the cell's own leakage
vcell_ref vdd_ref 0 {vdd}
vpre_ref pre_ref 0 {vdd}
xref 0 bl_ref blb_ref vdd_ref 0 cadet_bitcell
xpre_ref 0 bl_ref blb_ref pre_ref cadet_precharge

* power-down as the sequencer leaves it: header off with VDDP discharged, wordlines clamped
xhdr0_drv hdr_n0 vdd_logic vdd_logic 0 sg13g2_buf_1
xhdr1_drv hdr_n1 vdd_logic vdd_logic 0 sg13g2_buf_1
xheader hdr_n0 hdr_n1 vdd_header vddp 0 cadet_header
xclamp_drv clamp vdd_logic vdd_logic 0 sg13g2_buf_1
xclamp clamp wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 0 cadet_wl_clamp

* column controls from logic on the empty VDDP, as the control leaves them
xpre_drv pre_n 0 vddp 0 sg13g2_buf_1
xwen_drv wen 0 vddp 0 sg13g2_buf_1
xd_drv d 0 vddp 0 sg13g2_buf_1
xsae_drv sae 0 vddp 0 sg13g2_buf_1
xtrim3_drv trim3 0 vddp 0 sg13g2_buf_1
xtrim2_drv trim2 0 vddp 0 sg13g2_buf_1
xtrim1_drv trim1 0 vddp 0 sg13g2_buf_1
xtrim0_drv trim0 0 vddp 0 sg13g2_buf_1

* column as in cadet_column, holding a checkerboard
xcell0 wl0 bl blb vdd_array gnd_array cadet_bitcell
xcell1 wl1 bl blb vdd_array gnd_array cadet_bitcell
xcell2 wl2 bl blb vdd_array gnd_array cadet_bitcell
xcell3 wl3 bl blb vdd_array gnd_array cadet_bitcell
xcell4 wl4 bl blb vdd_array gnd_array cadet_bitcell
xcell5 wl5 bl blb vdd_array gnd_array cadet_bitcell
xcell6 wl6 bl blb vdd_array gnd_array cadet_bitcell
xcell7 wl7 bl blb vdd_array gnd_array cadet_bitcell
xprecharge pre_n bl blb vddp cadet_precharge
xwrite d wen bl blb vddp 0 cadet_write_driver
xsense sae bl blb trim3 trim2 trim1 trim0 out outb vddp 0 cadet_sense_amp
xwire_bl bl 0 cparasitic c=4.5f
xwire_blb blb 0 cparasitic c=4.5f

.ic v(xref.q)={vdd} v(xref.qb)=0
+ v(xcell0.q)={vdd} v(xcell0.qb)=0 v(xcell2.q)={vdd} v(xcell2.qb)=0 v(xcell4.q)={vdd} v(xcell4.qb)=0 v(xcell6.q)={vdd} v(xcell6.qb)=0
+ v(xcell1.q)=0 v(xcell1.qb)={vdd} v(xcell3.q)=0 v(xcell3.qb)={vdd} v(xcell5.q)=0 v(xcell5.qb)={vdd} v(xcell7.q)=0 v(xcell7.qb)={vdd}

.tran 10p {t_leak_to}
.end
