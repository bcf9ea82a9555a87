* cadet_sense_amp.schematic
.subckt cadet_sense_amp A B
.ends
