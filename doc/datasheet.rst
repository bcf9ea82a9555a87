CADET datasheet
===============

CADET is a 64-bit SRAM hard macro, 8 words of 8 bits, for IHP SG13G2. It is built as the always-on scratch and retention store of a low-power microcontroller, and it keeps its data through a power-down that cuts all of its periphery. Every device is sg13_lv, and the macro runs from one supply of 1.08 to 1.32 V between -40 and 105 C.

The array uses an 8T cell. Two NMOS footers sit in the inverters' pull-down paths, each gated by the storage node opposite its inverter's output, and the cell is drawn under the kit's logic rules. The array, the wordline clamps, the output isolation and the VDDP discharge device sit on the always-on supply VDD. The rest of the macro sits on VDDP, which a two-segment PMOS header cuts during power-down. Each column has a StrongARM sense amplifier with a 4-bit sign-magnitude trim of switched MIM dividers, so the offset of every column is a designed, measured and trimmed quantity. A SystemVerilog sequencer enters and leaves power-down and raises READY.

Every figure in this datasheet names the run that made it and says whether it comes from the model, the schematic or an extracted layout. The tables of figures are generated from a run folder (see Regenerating the datasheet).

Operation
---------

The macro uses only the rising edge of CLK. The control's own static flip-flops capture A, WE and EN at the edge, and EN is captured as low while PRE_HOLD is high. The data flip-flops are clocked only in cycles that write, through a clock gate whose enable (EN and WE high, PRE_HOLD low) comes from the pins through a latch that is open while CLK is low. A captured access turns precharge off and starts a self-timed pulse that raises the addressed wordline through the decoder.

A write drives one bitline of every column low through the write driver. The write ends through two stages that each pull down through a long NMOS, so the write wordline slows as the cell's long access device does when hot.

A read lets each addressed cell discharge one bitline until the sense enable (SAE) fires the sense amplifiers. SAE comes from a replica wordline with a quarter-size driver, gated at its input by the read captured at the edge, so a write never fires the sense amplifiers. Two skewed inverters inside each sense amplifier turn off PMOS pass devices between the bitlines and its input pair just after SAE, so the amplifier regenerates with its inputs isolated. A read's wordline falls with SAE, pulled down in the decoder by READ_END, which the control raises two inverters ahead of SAE in reads only, and precharge resumes when the replica wordline has fallen. The output latch holds the read data until the next read. It is cleared while ISO is high, so Q is low from power-up until the first read.

Without an accepted access no node of the periphery switches, apart from the clock buffer.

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
TRIMc[3:0]          in     VDDP     trim of column c (c = 0 to 7): sign (bit 3) and magnitude (bits 2:0)
Q[7:0]              out    VDD      read data, low while isolated
HDR_N[1:0]          in     VDD      header segment gates from the sequencer, low is on
CLAMP               in     VDD      wordline clamp from the sequencer
ISO                 in     VDD      output isolation from the sequencer, Q low while high
PRE_HOLD            in     VDD      precharge held and accesses refused, from the sequencer
=================== ====== ======== ================================================================

The SPICE subcircuit cadet_macro names the trim pins TRIMc_3 to TRIMc_0. The sequencer (rtl/cadet_sequencer.sv) has the following ports.

=================== ====== ================================================================
Pin                 Dir    Function
=================== ====== ================================================================
CLK                 in     clock
RST_N               in     asynchronous active-low reset, released synchronously
PD                  in     power-down request, launched from a flip-flop on CLK
HDR_N[1:0]          out    header segment gates, low is on
CLAMP, ISO          out    wordline clamp and output isolation
PRE_HOLD            out    precharge hold, accesses refused
READY               out    an access is accepted at a rising edge where READY is high
=================== ====== ================================================================

Timing
------

Inputs must change after the rising edge of CLK. The benches launch them about 0.2 ns after the edge through kit cells, and every capture flip-flop holds against that at every corner. Read data is valid on Q one access time after the edge and stays there until the next read, so the system can take it at the next rising edge less its own setup time.

============================================== ================================================
Parameter                                      Value
============================================== ================================================
clock period                                   10 ns (100 MHz)
input change after the rising edge             0.2 ns in every testbench
read access, CLK at 50 % to the last Q at 50 % at most 3.0 ns at ss, 1.08 V, both temperatures
Q load                                         10 fF of wire and one kit flip-flop D pin (1.4 fF)
                                               on each Q in every testbench; read access is given
                                               at that load, and a heavier load lengthens it
Q held                                         until the next read, or until ISO rises
first access after wake                        edge n+2, where PD is sampled low at edge n
============================================== ================================================

The access time at each corner is in the table of figures by corner and in the access plot. The read path is planned as follows at ss, 1.08 V and -40 C (a budget, not a measurement).

================================================================= ==========
Step                                                              Budget
================================================================= ==========
CLK to wordline at 50 %, through flip-flop, pulse and decoder      1.0 ns
wordline to sense enable                                           0.4 ns
sense amplifier decision                                           0.3 ns
output latch, isolation gate and pin load                          0.5 ns
================================================================= ==========

Read and write
~~~~~~~~~~~~~~

::

                  edge k                              edge k+1
    CLK      _____/~~~~~~~~~~~~~~~~~~~~\_____________________/~~~~~~
    EN, A    ==X==<  read, address a  >X========================
    PRE_N    ~~~~~\_________________/~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
    WL[a]    _______/~~~~~~~~\______________________________________
    SAE      _______________/~~~~~~~~~~~~\__________________________
    BL/BLB   ~~~~~~~~~\___split___/~~~~~~~~  (restored after the replica wordline falls)
    Q        =================X  data of word a, held to the next read

                  edge k
    CLK      _____/~~~~~~~~~~~~~~~~~~~~\_____________________/~~~~~~
    EN, WE   ==X==<  write, a, D  >X==========================
    WL[a]    _______/~~~~~~~~~~~~~~~\_______________________________
    WEN      _______/~~~~~~~~~~~~~~~\_______________________________
    BL or BLB ~~~~~~~~~\__________/~~~~~~  (one side pulled low)
    SAE, Q   quiet

The write wordline is timed by long-channel stages that track the cell, so its width changes with the corner. It stays at least 1.5 times the cell's flip time at every corner and mismatch sample (the cell_write_ratio rows).

Power-down and wake
~~~~~~~~~~~~~~~~~~~

The sequencer acts at clock edges only. An access accepted at edge m, the edge that samples PD high, completes, and its read data stays on Q until ISO rises at m+1.

================================= =================================== ======================================
Edge                              Entry (PD sampled high at edge m)   Wake (PD sampled low at edge n)
================================= =================================== ======================================
m / n                             READY low                           HDR_N[0] low
falling edge after m / n          CLAMP, PRE_HOLD high                HDR_N[1] low
m+1 / n+1                         ISO high                            CLAMP, ISO, PRE_HOLD low, READY high
m+2 / n+2                         HDR_N[1:0] high (header off)        first access accepted
================================= =================================== ======================================

::

    power-down entry
                edge m          edge m+1        edge m+2
    CLK     ____/~~~~~\_________/~~~~~\_________/~~~~~\______
    PD      ~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~  (sampled high at m)
    READY   ~~~~\___________________________________________
    CLAMP   __________/~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
    PRE_HOLD__________/~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
    ISO     ____________________/~~~~~~~~~~~~~~~~~~~~~~~~~~~~
    HDR_N   ____________________________________/~~~~~~~~~~~~  (both segments off)
    VDDP    ~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~\_________  (emptied by the discharge device)

    wake
                edge n          edge n+1        edge n+2
    CLK     ____/~~~~~\_________/~~~~~\_________/~~~~~\______
    PD      ~~\______________________________________________  (launched after edge n-1)
    HDR_N0  ~~~~\____________________________________________
    HDR_N1  ~~~~~~~~~~\______________________________________
    VDDP    ____/~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
    CLAMP, ISO, PRE_HOLD ~~~~~~~~~~~\________________________
    READY   ____________________/~~~~~~~~~~~~~~~~~~~~~~~~~~~~
    access                                      accepted at n+2

Segment 0 is about one eighth of the header's width and limits the inrush into the empty VDDP. Wake-up counts from the fall of PD to the last Q bit of the first read. When PD is launched from a flip-flop just after edge n-1 it falls about 9.7 ns before edge n, so wake-up is about 9.7 ns, two cycles and one access time, about 32.7 ns at most. A read may be requested before PD falls: a system that raises EN and the address first, and holds them until READY is seen high, has its read accepted at n+2.

Power-up
--------

VDD may ramp from 0 V with RST_N held low from the start. The sequencer's reset acts at the first rising edge of CLK while RST_N is low and puts it in its off state: header off, clamps and isolation on, precharge held and READY low. The periphery's own flip-flops power up in any state and are held quiet by PRE_HOLD. From the off state the macro wakes whenever PD is low, with the sequence above, so after power-up it always reaches a defined ready state.

The array powers up in no defined state, and a word must be written before it is read. Every whole-macro testbench starts this way: VDD ramps from 0 V in 3 ns with every node at 0 V, RST_N is low from time zero, and the first two clock edges come while it is low. A testbench that reads retained data after a power-down first wakes once and writes that data.

CADET contains no feedback amplifier and no self-biased block. The sense amplifier is a clocked latch and the rest of the periphery is static logic, so no stability or start-up row applies.

Trim
----

The trim code is sign-magnitude. The offset is the amount by which BL must exceed BLB for the sense amplifier to read one, and a positive code (TRIMc[3] low) loads the side that cancels a positive offset. Each integration node carries four dividers, one for bit 0, one for bit 1 and two alike for bit 2, each a MIM from the node to a middle net and a MIM from the middle net to VSS, with an NMOS that shorts the middle net to VSS. The code is chosen for each column at tt, 1.2 V and 27 C, and then held at every corner. The offset command finds it for each mismatch sample by a staircase search in one ngspice session, and then measures the offset at the corner with the code held. It fires SAE through the control's SAE buffer and driver, loaded by the amplifier, a stand-in for the other seven columns' SAE inputs and the macro's 3 fF of wire, and sets each bitline through a kit resistor of about 10 kOhm (rppd) against the column's idle precharge and write driver, its wire and the eight cells' 1.1 fF of access-device drain, with OUT and OUTB on a cadet_output.

Figures
-------

The corners are those of the specification. The read access and wake-up rows run ss at both temperature ends.

====== ======== ======= ============= ==========================
Corner Process  VDD     Temperature   Resistors and capacitors
====== ======== ======= ============= ==========================
tt     tt       1.2 V   27 C          typical
ss     ss       1.08 V  -40 C         wcs
ff     ff       1.32 V  105 C         bcs
sf     sf       1.08 V  -40 C         typical
fs     fs       1.08 V  105 C         typical
====== ======== ======= ============= ==========================

Rows of the specification
~~~~~~~~~~~~~~~~~~~~~~~~~

Each row of the specification and of the project's own rows, with its limit and the worst figure over its corners and samples. The source column says whether the figure comes from the schematic, an extracted layout or the model. signoff's values.csv gives schematic as the netlist of every transistor row, so the table reads the drawn cells of each bench from its runs' cells.spice. Where a schematic run includes a drawn cell, the cell is named (the macro runs with the extracted column, capacitance only, and the offset, trim and cell-margin benches with the extracted sense amplifier).

.. include:: datasheet_rows.rst
   :start-after: .. rows
   :end-before: .. corners

Figures by corner
~~~~~~~~~~~~~~~~~

.. include:: datasheet_rows.rst
   :start-after: .. corners
   :end-before: .. measurements

Read access
~~~~~~~~~~~

Read access at every corner of the access bench, from CLK at 50 % to the last Q bit at 50 % over reads that toggle every bit (schematic with the extracted column). The ss corner runs at -40 C as a corner and again at both temperature ends for the read_access row.

.. image:: access_time.png
   :width: 100%

Offset and trim
~~~~~~~~~~~~~~~

Offset of the fixed-seed mismatch samples of the signoff run of commit 82690f3 (40 at tt, the draw of the trim_range_wide row, and the first 20 of them at the other corners), on the extracted sense amplifier fired through the control's SAE driver. The offset before trim is measured at tt only, and the code found there is held at every corner. The solid lines are the ±12 mV limit and the dotted lines the ±6 mV stretch.

.. image:: offset_trim.png
   :width: 100%

Power by block
~~~~~~~~~~~~~~

Average power of each block at tt over the access bench's alternating write and read cycles at 100 MHz. The split comes from a rerun of the access bench's tt deck with a 0 V ammeter in the supply of each group of blocks inside cadet_macro (make datasheet-power), and the rest is the macro's power less the blocks. The columns' share holds the precharge, the write drivers and the sense amplifiers on VDDP, and the array's is the cells on VDD.

The plot is from the run of commit 334a40a. For the run of commit cce1e4c the rerun with the ammeters did not finish (design notes, Power, seventh attempt), and for the run of commit 82690f3 it was not made. The whole-macro figure of that run is 120.7 uW.

.. image:: power_split.png
   :width: 100%

Wake-up
~~~~~~~

The wake bench's measured wake at tt, from a rerun of its tt deck with the sequencer's outputs written out (make datasheet-wake). PD falls, segment 0 and then segment 1 of the header turn on, VDDP rises, ISO falls with READY, and the first read's data reaches Q.

.. image:: wake_waveform.png
   :width: 100%

Column layout
~~~~~~~~~~~~~

One column is drawn by layout/cadet_column.tcl in Magic: eight bitcells under the kit's logic rules, the precharge, the write driver and the sense amplifier, which is a cell of its own. Its input pair and latch pairs are drawn as common-centroid or interdigitated pairs with dummies, and both trim banks are drawn alike. The array sits in n-wells on VDD and the periphery in n-wells on VDDP. The column's area is the column_area row.

.. image:: column_layout.png
   :width: 100%

Measurements
------------

Three small testbenches in benches/datasheet.toml report figures that no row judges. They run on the schematic cells (make datasheet-benches).

Footer cell hold current
~~~~~~~~~~~~~~~~~~~~~~~~

One cadet_bitcell holds a one with its wordline low and both bitlines held at VDD by a precharge cell on its own supply, and a copy of the cell with each footer's drain tied to its source stands beside it. Each cell has its own supply, precharge supply and ground. The cell's own current is taken from its supply, and the current from the bitlines flows through the off access device into the low node. The current from the bitlines leaves out the precharge's own gate current (about 11 pA at tt), which has a source of its own. The cell ground column is what reaches the cell's ground. The footers cut the cell's own leakage, and they gain most when hot, while the current from a high bitline through the long access device is the same with or without them.

Array leakage in power-down
~~~~~~~~~~~~~~~~~~~~~~~~~~~

The macro leaves the bitlines at the level of the empty VDDP in power-down. The header is off and its discharge device empties VDDP, the precharge PMOS gates sit on the dead control's outputs near 0 V, and the bitlines settle a few tens of mV above VDDP. The testbench builds one column from the leaf cells holding a checkerboard, with the header off, the wordlines clamped and the column controls from kit buffers on the empty VDDP. The array has its own supply and ground. A reference cell with both bitlines held at VDD gives the cells' own leakage, and eight times it is subtracted from the column's array current to give the leakage of the access devices from the high nodes into the low bitlines. Most of that current returns into the low nodes of the other cells through their access devices, so only a small part leaves the array for the periphery. When hot, most of the array's power-down current flows through the access devices, and the footers act only on the cells' own part. The figure for eight columns leaves out the header's off-current and the clamps, which the power_down_current row includes.

Sense amplifier noise
~~~~~~~~~~~~~~~~~~~~~

ngspice has no periodic noise analysis and its devices are silent in transient, so the input-referred noise of the clocked sense amplifier is an estimate from .noise. The method has three steps, all in one deck:

#. One firing of cadet_sense_amp with both inputs at VDD - 25 mV, on the offset bench's bitline load, gives the integration time T from SAE at half the supply until an integration node has fallen by 0.4 V, about the threshold at which the latch NMOS take over.
#. A copy of the input pair and tail at the amplifier's sizes is biased at the integration operating point: tail on, gates at VDD - 25 mV, and each integration node held at VDD - 0.2 V, halfway down its integration swing, by a testbench source through a 1 H inductor. The inductor carries the bias current and adds no noise, so only the pair and tail are seen. The .noise analysis refers the differential output noise to the input by the gain.
#. The input-referred density is integrated from six decades below the integrator's noise bandwidth 1/(2T) up to it.

The estimate leaves out the latch devices and the kickback of the inputs. It is far below the offset after trim, so it does not set the trim's residual.

Measured figures
~~~~~~~~~~~~~~~~

.. include:: datasheet_rows.rst
   :start-after: .. measurements

Model
-----

model/cadet_macro_model.sv is a timed real-number model of cadet_macro with the same pins, and the periphery rail (VDDP) and the split at SAE as real outputs. At every corner the model bench of the signoff run takes its figures from block simulations through the kit's models: the path from CLK to the wordline and to SAE (control and decoder, SAE loaded by the eight sense amplifiers), the bitline split rate and the SAE-to-Q delay (a column with its decoder, output latch and Q load), the header's rail rise and fall, and the sense amplifier's offset at code 0 with the weight of each magnitude bit on each sign, from the offsets at codes +1, +2, +4, -1, -2 and -4 (the offset command's deck and search on nominal devices, so every column takes the nominal offset and weights of its corner). A read returns the stored bit when the split at SAE, less the column's offset after trim, has the right sign, and Q changes one column access time after the edge. An access while the rail is down or clamped, a clamp that rises during a wordline, and a header that turns off or on with the clamps low make the data unknown, so a slip of the sequencer shows in the data.

The trim is described in the parameter file by these figures for each column c. Every weight is positive when the trim works in the right direction.

====================================================== ==========================================================================
Figure                                                 Meaning
====================================================== ==========================================================================
offset_mv_c                                            offset at code 0 (mV)
weight_p1_mv_c, weight_p2_mv_c, weight_p4_mv_c         fall of the offset when bit 0, 1 or 2 is set with TRIMc[3] low (mV)
weight_m1_mv_c, weight_m2_mv_c, weight_m4_mv_c         rise of the offset when bit 0, 1 or 2 is set with TRIMc[3] high (mV)
====================================================== ==========================================================================

The offset after trim is offset_mv_c less the weights of the magnitude bits that are set with TRIMc[3] low, or plus the weights of those set with TRIMc[3] high, so the model keeps the amplifier's own bit weights and the difference between its two signs. The model stops on a figure that is missing, garbled or out of range, such as a weight that is not positive. Without a parameter file it takes binary weights of a 3.25 mV step. The trim step that the model bench prints is the step from the model's own offsets at codes +3 and -3, a sixth of the sum of the weights of bits 0 and 1 on both signs. It differs from the trim_step row, which measures codes +3 and -3 on the transistors, by as much as the bits fail to add.

Two of the model's figures are known to stand apart from the whole macro. The header deck carries the header and its own decap on VDDP but not the periphery's capacitance, so the model's rail rise is short by that load. The column deck's split at SAE reads 51 mV at tt and 31 mV at ss, against 119 mV and 108 mV in the access bench. Before the read wordline ended at SAE it read 167 mV at tt against 121 mV. Neither difference has been explained, and the model's read decision still has a margin over the offset after trim at every corner.

In the same run a short transistor read of the whole macro (power-up, two writes, two reads that toggle every bit, with the drawn column extracted) is compared with the model's read of the same pattern. The model bench took about 116 s of CPU a corner.

.. list-table:: Model against the transistors, signoff run of commit 82690f3
   :header-rows: 1

   * - Corner
     - Model access (ns)
     - Transistor access (ns)
     - Error (%)
     - Offset, nominal (mV)
     - Trim step (mV)
   * - tt
     - 1.607
     - 1.613
     - 0.35
     - 3.08
     - 3.84
   * - ss
     - 2.548
     - 2.596
     - 1.84
     - 2.86
     - 2.53
   * - ff
     - 1.183
     - 1.194
     - 0.91
     - 5.40
     - 4.73
   * - sf
     - 1.953
     - 2.002
     - 2.44
     - 1.85
     - 3.04
   * - fs
     - 2.112
     - 2.126
     - 0.66
     - 5.32
     - 3.51

Two longer runs use the model on the parameter files of that signoff run (make model-random and make model-trim).

The random run drives the model and rtl/cadet_sequencer.sv with 10,000 accesses at random addresses and data (4,934 writes, 5,066 reads and 98 power-down cycles, seed 1) and checks every read against a reference memory. It read no word wrong at any of the five corners.

The production trim draws 1,024 columns from a normal spread with the mean and standard deviation of the offset command's 20 samples before trim at tt in that run (3.24 mV and 7.19 mV). Each column's code is the one of least residual over all 15 codes on the model's tt weights, with the offset command's tie rule, and it is held at every corner, where the nominal offset and the weights are the model's figures for that corner. The mismatch moves only the offset at code 0, so the trim leaves out the spread of the weights between samples. A column is not covered when its offset before trim at tt lies beyond the full code's offset in its own direction (the sign convention of the trim reach row), and the run reports the count and share of such columns.

.. list-table:: Production trim of 1,024 model columns
   :header-rows: 1

   * - Corner
     - Inside ±12 mV (%)
     - Worst after trim (mV)
     - Spread after trim, sigma (mV)
   * - tt
     - 100
     - 2.00
     - 1.09
   * - ss
     - 100
     - -7.06
     - 2.50
   * - ff
     - 100
     - 7.97
     - 2.17
   * - sf
     - 100
     - -6.29
     - 1.75
   * - fs
     - 100
     - 5.53
     - 1.18

No column lies beyond the full code's reach at tt (0 of 1,024; the full code reaches 26.8 mV on the positive sign and 25.5 mV on the negative against a spread of 7.19 mV). The chosen codes have a mean of 0.81 and a standard deviation of 1.92 codes, and no column takes a full code (±7). Every column stays inside the ±12 mV row at every corner, the worst at ff (7.97 mV), where the trim moves the offset about a quarter further than at tt (a step of 4.73 mV against 3.84 mV). The 20-sample offset row cannot show a yield of this order. It is an estimate from the model, not a transistor result.

Regenerating the datasheet
--------------------------

The tables and plots come from a run folder by command, and none of their figures is typed in. From a finished ``signoff run signoff/cadet.toml``:

* ``make datasheet-benches`` runs the three measurements of benches/datasheet.toml at tt and ff.
* ``make datasheet-power`` reruns the access bench's tt deck from the run folder with the block ammeters.
* ``make datasheet-wake`` runs the wake bench at tt and reruns its deck with the sequencer's outputs written out.
* ``make model-random`` and ``make model-trim`` run the model's long runs on the run's parameter files.
* ``make datasheet`` writes datasheet_rows.rst with scripts/datasheet_table.py and the plots with scripts/plot_datasheet.py.
