cadet model: bitline split rate and SAE to Q on one column
.include "@HEADER@"
.include "@NETLIST@"
.include "@STDCELLS@"
.include "@MEASURES@"
@COLUMN@

* the wordline pulse comes from the control bench of the same run, and the SAE source is shifted until SAE
* follows the wordline as it does there; READ_END leads SAE as it does in the control and ends the read wordline
.param wl_to_sae=@WL_TO_SAE@n sae_to_wl_fall=@SAE_TO_WL_FALL@n sae_shift=@SAE_SHIFT@n read_end_lead=@READ_END_LEAD@n

vdd vdd 0 {vdd}

* write 1 into word 2 and 0 into word 3, then read word 2 at 8 ns and word 3 at 12 ns
* the decoder drives the wordlines, and SAE comes through a kit buf_2, about the 2/1 um inverter that drives it
* in the control
.param e=50p
vpre pre_src 0 pwl(0 0 1n 0 {1n+e} {vdd} 2.6n {vdd} {2.6n+e} 0 4n 0 {4n+e} {vdd} 5.6n {vdd} {5.6n+e} 0
+ 7.9n 0 {7.9n+e} {vdd} {9n+sae_shift} {vdd} {9n+sae_shift+e} 0
+ 11.9n 0 {11.9n+e} {vdd} {13n+sae_shift} {vdd} {13n+sae_shift+e} 0)
vwen wen_src 0 pwl(0 0 1n 0 {1n+e} {vdd} 2.5n {vdd} {2.5n+e} 0 4n 0 {4n+e} {vdd} 5.5n {vdd} {5.5n+e} 0)
vd d_src 0 pwl(0 {vdd} 3n {vdd} {3n+e} 0)
va0 a0_src 0 pwl(0 0 3n 0 {3n+e} {vdd} 7n {vdd} {7n+e} 0 10n 0 {10n+e} {vdd})
vwlen wlen_src 0 pwl(0 0 1.2n 0 {1.2n+e} {vdd} 2.4n {vdd} {2.4n+e} 0 4.2n 0 {4.2n+e} {vdd} 5.4n {vdd} {5.4n+e} 0
+ 8n 0 {8n+e} {vdd} {8n+wl_to_sae+sae_to_wl_fall} {vdd} {8n+wl_to_sae+sae_to_wl_fall+e} 0
+ 12n 0 {12n+e} {vdd} {12n+wl_to_sae+sae_to_wl_fall} {vdd} {12n+wl_to_sae+sae_to_wl_fall+e} 0)
vsae sae_src 0 pwl(0 0 {8n+sae_shift} 0 {8n+sae_shift+e} {vdd} {9.5n+sae_shift} {vdd} {9.5n+sae_shift+e} 0
+ {12n+sae_shift} 0 {12n+sae_shift+e} {vdd} {13.5n+sae_shift} {vdd} {13.5n+sae_shift+e} 0)
vread_end read_end_src 0 pwl(0 0 {8n+sae_shift-read_end_lead} 0 {8n+sae_shift-read_end_lead+e} {vdd}
+ {9.5n+sae_shift} {vdd} {9.5n+sae_shift+e} 0
+ {12n+sae_shift-read_end_lead} 0 {12n+sae_shift-read_end_lead+e} {vdd} {13.5n+sae_shift} {vdd} {13.5n+sae_shift+e} 0)
viso iso_src 0 pwl(0 {vdd} 6n {vdd} {6n+e} 0)
xpre pre_n pre_src vdd 0 sg13g2_buf_4
xwen wen wen_src vdd 0 sg13g2_buf_4
xd d d_src vdd 0 sg13g2_buf_1
xa0 a0 a0_src vdd 0 sg13g2_buf_1
xwlen wlen wlen_src vdd 0 sg13g2_buf_1
xsae sae sae_src vdd 0 sg13g2_buf_2
xread_end read_end read_end_src vdd 0 sg13g2_buf_1
xiso iso iso_src vdd 0 sg13g2_buf_1

xdecoder a0 vdd 0 wlen read_end wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 vdd 0 cadet_decoder
xcol wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 pre_n wen d sae 0 0 0 0 out outb vdd vdd 0 cadet_column
xout out outb iso q vdd vdd 0 cadet_output

* the other seven columns on each wordline (14 access gates and 40 um of wire) and the macro's wordline wire,
* and their sense amplifiers on SAE, on bitlines held apart by 100 mV
xwl0_load wl0 0 cparasitic c=39.5f
xwl1_load wl1 0 cparasitic c=39.5f
xwl2_load wl2 0 cparasitic c=39.5f
xwl3_load wl3 0 cparasitic c=39.5f
xwl4_load wl4 0 cparasitic c=39.5f
xwl5_load wl5 0 cparasitic c=39.5f
xwl6_load wl6 0 cparasitic c=39.5f
xwl7_load wl7 0 cparasitic c=39.5f
xsae_wire sae 0 cparasitic c=3f
vbl_other bl_other 0 {vdd}
vblb_other blb_other 0 {vdd-0.1}
xsense1 sae bl_other blb_other 0 0 0 0 out1 outb1 vdd 0 cadet_sense_amp
xsense2 sae bl_other blb_other 0 0 0 0 out2 outb2 vdd 0 cadet_sense_amp
xsense3 sae bl_other blb_other 0 0 0 0 out3 outb3 vdd 0 cadet_sense_amp
xsense4 sae bl_other blb_other 0 0 0 0 out4 outb4 vdd 0 cadet_sense_amp
xsense5 sae bl_other blb_other 0 0 0 0 out5 outb5 vdd 0 cadet_sense_amp
xsense6 sae bl_other blb_other 0 0 0 0 out6 outb6 vdd 0 cadet_sense_amp
xsense7 sae bl_other blb_other 0 0 0 0 out7 outb7 vdd 0 cadet_sense_amp

* Q as the macro benches load it
xwire_q q 0 cparasitic c=10f
xd_pin q 0 cparasitic c=1.4f

.save v(wl2) v(wl3) v(sae) v(q) v(xcol.bl) v(xcol.blb)
.tran 20p 16n uic
.end
