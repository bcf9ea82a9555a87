* cadet_column: eight bitcells, precharge, write driver and trimmed sense amplifier

.subckt cadet_column WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 PRE_N WEN D SAE TRIM3 TRIM2 TRIM1 TRIM0 OUT OUTB VDD VDDP VSS

* array, always-on supply
xcell0 WL0 BL BLB VDD VSS cadet_bitcell
xcell1 WL1 BL BLB VDD VSS cadet_bitcell
xcell2 WL2 BL BLB VDD VSS cadet_bitcell
xcell3 WL3 BL BLB VDD VSS cadet_bitcell
xcell4 WL4 BL BLB VDD VSS cadet_bitcell
xcell5 WL5 BL BLB VDD VSS cadet_bitcell
xcell6 WL6 BL BLB VDD VSS cadet_bitcell
xcell7 WL7 BL BLB VDD VSS cadet_bitcell

* periphery
xprecharge PRE_N BL BLB VDDP cadet_precharge
xwrite D WEN BL BLB VDDP VSS cadet_write_driver
xsense SAE BL BLB TRIM3 TRIM2 TRIM1 TRIM0 OUT OUTB VDDP VSS cadet_sense_amp

.ends cadet_column
