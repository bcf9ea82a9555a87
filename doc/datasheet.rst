CADET datasheet
===============

CADET is a 64-bit SRAM hard macro, 8 words of 8 bits, for IHP SG13G2. Every device is sg13_lv, and the macro runs from one supply of 1.08 to 1.32 V between -40 and 105 C. The array, the wordline clamps, the output isolation and the VDDP discharge device sit on the always-on supply VDD. The rest of the periphery sits on VDDP, which a two-segment PMOS header cuts during power-down, so the array keeps its data while the periphery draws nothing. Each column has a StrongARM sense amplifier with a 4-bit sign-magnitude capacitive trim, so its offset is a designed and measured quantity.

Operation
---------

The macro uses only the rising edge of CLK. The control's own static flip-flops capture A, WE and EN, and EN is captured as low while PRE_HOLD is high. The data flip-flops are clocked only in cycles that write, through a clock gate whose enable (EN and WE high, PRE_HOLD low) comes from the pins through a latch open while CLK is low. A captured access turns precharge off and starts a self-timed pulse that raises the addressed wordline through the decoder.

A write drives one bitline of every column low through the write driver. The write ends through two stages that each pull down through a long NMOS, so the write wordline slows as the cell's long access device does, and in the last CI run it stayed at least 2.15 times the cell's flip time at every corner and mismatch sample (cell-margin bench, schematic cell and control). A read lets each cell discharge one bitline until the sense enable fires the sense amplifiers. SAE comes from a replica wordline with a quarter-size driver and a cell-like timing stage, gated by the read captured at the edge, so a write never fires them. Two skewed inverters inside each sense amplifier turn off PMOS pass devices between the bitlines and its input pair just after SAE, so the amplifier draws only the first part of its input pair's charge from the bitlines. Both bitlines still fall about 0.2 V while SAE rises, and the lowest bitline of a read is about 0.46 V below VDD at tt (access bench). The wordline falls about 0.25 ns after SAE at tt (control block bench, schematic), and precharge resumes when the replica wordline has fallen. The output latch holds the data until the next read, and is cleared while ISO is high, so Q is low from power-up until the first read.

Pins
----

=================== ====== ======== ================================================================
Pin                 Dir    Supply   Function
=================== ====== ======== ================================================================
VDD, VSS            supply          always-on supply and ground
CLK                 in     VDDP     clock, 100 MHz
EN, WE              in     VDDP     access enable, write (1) or read (0)
A[2:0]              in     VDDP     word address
D[7:0]              in     VDDP     write data
TRIMc[3:0]          in     VDDP     trim of column c: sign (bit 3) and magnitude (bits 2:0)
Q[7:0]              out    VDD      read data, low while isolated
HDR_N[1:0]          in     VDD      header segment gates from the sequencer, low is on
CLAMP, ISO          in     VDD      wordline clamp and output isolation from the sequencer
PRE_HOLD            in     VDD      precharge held and accesses refused, from the sequencer
=================== ====== ======== ================================================================

The SPICE subcircuit cadet_macro names the trim pins TRIMc_3 to TRIMc_0.

Power-up
--------

VDD may ramp from 0 V with RST_N held low. Reset puts the sequencer in its off state at the first rising edge of CLK, which turns the header off, sets the clamps and isolation and holds precharge, so the periphery's own flip-flops are held quiet whatever state they powered up in. The array powers up in no defined state, and a word must be written before it is read. Every whole-macro testbench starts this way: VDD ramps from 0 V in 3 ns with every node at 0 V, RST_N is low from time zero, and the first two clock edges come while it is low.

CADET contains no feedback amplifier and no self-biased block. The sense amplifier is a clocked latch and the rest of the periphery is static logic, so no stability or start-up row applies.

Power-mode sequencer
--------------------

The sequencer (rtl/cadet_sequencer.sv) runs on CLK. Reset leaves it off: header off, clamps and isolation on, precharge held, READY low. From there the macro wakes whenever PD is low.

================================= =================================== ======================================
Edge                              Entry (PD sampled high at edge m)   Wake (PD sampled low at edge n)
================================= =================================== ======================================
m / n                             READY low                           HDR_N[0] low
falling edge after m / n          CLAMP, PRE_HOLD high                HDR_N[1] low
m+1 / n+1                         ISO high                            CLAMP, ISO, PRE_HOLD low, READY high
m+2 / n+2                         HDR_N[1:0] high (header off)        first access accepted
================================= =================================== ======================================

An access is accepted at a rising edge where READY is high. A request may wait for READY: a system that raises EN and the address before it lowers PD, and holds them until READY is seen high, has its access accepted at n+2, about 9.7 + 20 + access time after PD falls when PD is launched just after edge n-1. The access accepted at edge m completes, and its read data stays on Q until ISO rises at m+1.

Trim
----

The trim code is sign-magnitude. Offset is the amount by which BL must exceed BLB for the sense amplifier to read one, and a positive code (TRIM3 low) loads the side that cancels a positive offset. The code is chosen for each column at tt, 1.2 V and 27 C, and then held at every corner.

Layout
------

One column is drawn by layout/cadet_column.tcl in Magic: eight bitcells under the kit's logic rules, the precharge, the write driver and the sense amplifier, which is a cell of its own. Measured on the drawn layout (make layout, and cadet_column.area_um2 in the last CI run), the column is 7.68 um wide and 114.1 um tall (876.4 um2), and the bitcell pitch is 7.4 by 3.05 um (22.6 um2). The sense amplifier takes 626.9 um2 of it, most of that in its trim MIMs. Its input pair and latch pairs are drawn as common-centroid or interdigitated pairs with dummies, and both trim banks are drawn alike. The array sits in n-wells on VDD, and the periphery in n-wells on VDDP.

.. image:: column_layout.png
   :width: 100%
