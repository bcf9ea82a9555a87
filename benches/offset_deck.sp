cadet sense amplifier offset staircase
.include "@HEADER@"
.include "@NETLIST@"
.include "@STDCELLS@"
.include "@MEASURES@"

* decisions near balance need a tighter tolerance than the timing benches, or one step can read reversed
.option reltol=1e-4

.param tfirst=7n tperiod=2.5n tsample=0.95n

vdd vdd 0 {vdd}
vddp vddp 0 {vdd}

* sense enable, one firing a step
* two firings ahead of the first measured one bring the amplifier to its repeating state
vsae sae_in 0 pulse(0 {vdd} {tfirst-2*tperiod} 20p 20p 1n {tperiod})
xsae sae sae_in vdd 0 sg13g2_buf_2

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

* output latch 20 um away
xwire out 0 cparasitic c=4f
xwireb outb 0 cparasitic c=4f
xlatch q out qb vdd 0 sg13g2_nand2_1
xlatchb qb outb q vdd 0 sg13g2_nand2_1

.save v(out) v(outb)
.end
