cadet sense amplifier offset staircase
.include "@HEADER@"
.include "@NETLIST@"
.include "@STDCELLS@"

* decisions near balance need a tighter tolerance than the timing benches, or one step can read reversed, and the
* macro's slow SAE edge needs a charge tolerance below ngspice's 10 fC, or the time step grows through the decision
.option reltol=1e-4 chgtol=1e-15

.param tfirst=3n tperiod=2.5n tsample=1.35n

vdd vdd 0 {vdd}
vddp vddp 0 {vdd}

* read end, one firing a step
* one firing ahead of the first measured one, at its level, brings the amplifier to its repeating state
* a kit buffer stands in for the control's sense-timing stage, and the control's SAE buffer and driver follow the
* amplifier below
vsae read_end_in 0 pulse(0 {vdd} {tfirst-tperiod} 20p 20p 1n {tperiod})
xsae read_end read_end_in vdd 0 sg13g2_buf_2

* column on the bitlines, as in cadet_column, with precharge off and write driver idle
* the eight cells with their wordlines low load each bitline as 1.1 fF of access-device drain (AC run at tt, 1.2 V),
* and a kit capacitor stands in for them since their 64 transistors took about 60 % of each transient
xcells_bl bl 0 cparasitic c=1.1f
xcells_blb blb 0 cparasitic c=1.1f
xprecharge vddp bl blb vddp cadet_precharge
xwrite 0 0 bl blb vddp 0 cadet_write_driver
xwire_bl bl 0 cparasitic c=4.5f
xwire_blb blb 0 cparasitic c=4.5f

* bitline staircase, replaced before every transient
* about 10 kohm lies between the precharge devices and a cell's read path, so kickback before isolation falls on the
* column's own capacitance; the resistors draw no mismatch because they belong to the bench
vbl bl_drive 0 pwl(0 {vdd-0.025} 1n {vdd-0.025})
vblb blb_drive 0 pwl(0 {vdd-0.025} 1n {vdd-0.025})
xrbl bl_drive bl 0 rppd w=0.5u l=19u mm_ok=0
xrblb blb_drive blb 0 rppd w=0.5u l=19u mm_ok=0

* trim code
vtrim3 trim3 0 0
vtrim2 trim2 0 0
vtrim1 trim1 0 0
vtrim0 trim0 0 0

xsa sae bl blb trim3 trim2 trim1 trim0 out outb vddp 0 cadet_sense_amp

* everything from here on follows the amplifier, because ngspice draws mismatch in netlist order and the amplifier
* then keeps its own draw

* SAE buffer and driver of the control, and the macro's wire
xsae_buffer read_end sae_b vddp 0 cadet_ctl_inv wp=1u wn=0.5u
xsae_driver sae_b sae vddp 0 cadet_ctl_inv wp=2u wn=1u
xwire_sae sae 0 cparasitic c=3f

* the other seven columns on SAE
* a stand-in: the gates of each amplifier's SAE devices (two tail fingers, four resets, the inverter to ISO), seven of
* each without mismatch, and 50 fF of wire, which is seven columns' 34 fF calibrated against seven drawn amplifiers
* (make offset-columns compares the two)
xcolumns_tail 0 sae 0 0 sg13_lv_nmos w=1.5u l=0.13u m=14 mm_ok=0
xcolumns_reset_int vddp sae vddp vddp sg13_lv_pmos w=0.5u l=0.13u m=14 mm_ok=0
xcolumns_reset_lat vddp sae vddp vddp sg13_lv_pmos w=0.3u l=0.13u m=14 mm_ok=0
xcolumns_iso_p vddp sae vddp vddp sg13_lv_pmos w=0.15u l=0.13u m=7 mm_ok=0
xcolumns_iso_n 0 sae 0 0 sg13_lv_nmos w=0.6u l=0.13u m=7 mm_ok=0
xcolumns_wire sae 0 cparasitic c=50f

* output stage, isolation off
xout out outb 0 q vddp vdd 0 cadet_output

.save v(out) v(outb)
.end
