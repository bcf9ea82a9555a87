CADET datasheet
===============

CADET is a 64-bit SRAM hard macro, 8 words of 8 bits, for IHP SG13G2. Every device is sg13_lv, and the macro runs from one supply of 1.08 to 1.32 V between -40 and 105 C. The array, the wordline clamps, the output isolation and the VDDP discharge device sit on the always-on supply VDD. The rest of the periphery sits on VDDP, which a two-segment PMOS header cuts during power-down, so the array keeps its data while the periphery draws nothing. Each column has a StrongARM sense amplifier with a 4-bit sign-magnitude capacitive trim, so its offset is a designed and measured quantity.

Operation
---------

The macro uses only the rising edge of CLK. Rising-edge flip-flops capture A, D, WE and EN, and EN is captured as low while PRE_HOLD is high. A captured access turns precharge off and starts a self-timed pulse that raises the addressed wordline. A write drives one bitline of every column low through the write driver for a fixed pulse. A read lets each cell discharge one bitline until the sense enable, which an inverter chain delays from the pulse, fires the sense amplifiers. The chain is gated at its input by the read captured at the edge, so a write never fires them. The wordline falls shortly after the sense enable, and precharge resumes when a replica of the wordline has fallen. The output latch holds the data until the next read, and is cleared while ISO is high, so Q is low from power-up until the first read.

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
