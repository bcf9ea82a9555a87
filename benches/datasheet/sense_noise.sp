cadet sense amplifier input-referred noise, an estimate from .noise at the integration operating point
.param latch_threshold=0.4 t_fire=2n
.include ../meas/datasheet_noise.inc

vdd vdd 0 {vdd}
vddp vddp 0 {vdd}

* one firing with balanced inputs on the offset bench's load, for the integration time
vsae sae_in 0 pulse(0 {vdd} {t_fire} 20p 20p 1n 5n)
xsae sae sae_in vdd 0 sg13g2_buf_2

xcells_bl bl 0 cparasitic c=1.1f
xcells_blb blb 0 cparasitic c=1.1f
xprecharge vddp bl blb vddp cadet_precharge
xwrite 0 0 bl blb vddp 0 cadet_write_driver
xwire_bl bl 0 cparasitic c=4.5f
xwire_blb blb 0 cparasitic c=4.5f
vbl bl_drive 0 {vdd-0.025}
vblb blb_drive 0 {vdd-0.025}
xrbl bl_drive bl 0 rppd w=0.5u l=19u mm_ok=0
xrblb blb_drive blb 0 rppd w=0.5u l=19u mm_ok=0

vtrim3 trim3 0 0
vtrim2 trim2 0 0
vtrim1 trim1 0 0
vtrim0 trim0 0 0
xsense sae bl blb trim3 trim2 trim1 trim0 out outb vddp 0 cadet_sense_amp
xwire out 0 cparasitic c=4f
xwireb outb 0 cparasitic c=4f
xlatch q out qb vdd 0 sg13g2_nand2_1
xlatchb qb outb q vdd 0 sg13g2_nand2_1

.tran 2p {t_fire+2n}

* integration snapshot: the input pair and tail at the sizes of cadet_sense_amp, tail on, gates at the common
* mode, and each integration node held halfway down its integration swing
* the hold is a bench source through a 1 H inductor, which carries the bias current and adds no noise, so that
* only the pair and tail are seen; keep the sizes equal to the schematic's by hand
vcm inb 0 {vdd-0.025}
vin in inb dc 0 ac 1
vint_bias int_bias 0 {vdd-latch_threshold/2}
lint int_bias int 1
lintb int_bias intb 1
xpair_in int in tail 0 sg13_lv_nmos w=4u l=0.36u ng=2
xpair_inb intb inb tail 0 sg13_lv_nmos w=4u l=0.36u ng=2
xpair_tail tail vdd 0 0 sg13_lv_nmos w=3u l=0.13u ng=1

.end
