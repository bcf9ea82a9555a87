Design review
=============

The plan was reviewed before design work by reviewers who had no part in it and were given only the requirements and the plan. They worked concrete failing cases through it by hand, and the plan was changed for each finding below. A second reading of the plan against the specification found two more cases (S1 and S2). R20 to R24 came from a reading of the landed tree with its power split by block, R25 to R28 from a reading of the revised power plan, and R29 from the model's production trim and two nominal runs of the offset command. This table keeps each finding with its severity, the fix as built, and the test or run that covers it. A run that has not been made, or that failed, is said so plainly.

Findings
--------

.. list-table::
   :header-rows: 1
   :widths: 5 9 30 28 28

   * - No.
     - Severity
     - Failing case
     - Fix as built
     - Test or run
   * - R1
     - high
     - An access accepted at the edge that samples PD high was cut: the clamps and precharge hold rose during its wordline and isolation forced Q low before its data arrived.
     - The sequencer lowers READY at m, raises CLAMP and PRE_HOLD at the falling edge after m, ISO at m+1 and the header at m+2 (rtl/cadet_sequencer.sv).
     - Read case: the macro bench accepts its last inverse read at m, and that read's eight bits count in bits_correct at every corner. Write case: the entry_write bench writes 0x3C over 0xC3 at m and reads it after wake, as the project's own row entry_write at ss and sf. The sequencer's testbench (benches/sequencer, row sequencer_bench) accepts a write and, apart, a read at m, and fails if CLAMP and PRE_HOLD rise within 5 ns of an accepted access or ISO within 10 ns, and if the model's data is lost. In the last CI run the macro bench read all 192 bits at every corner, and the entry_write row met 16 of 16 bits at ss and sf.
   * - R2
     - high
     - Latches transparent while CLK was low let a new word's data reach the old wordline, and a chain gated at its output fired the sense amplifiers in a write.
     - Rising-edge flip-flops capture every input, the pulse, WEN and SAE are self-timed from the edge, precharge resumes from a replica of the wordline fall, and the SAE chain is gated at its input by the captured read (cadet_control).
     - The access bench writes two words, then alternates a read of each word with a write of the word two ahead, inputs launched about 0.2 ns after the edge, and reads every word back at every corner as the project's own row access_data. The block bench of the control checks that SAE stays low in writes and prints the highest unselected wordline (0.05 mV at tt, 0.08 mV at ff). The sweep of the input launch time over the cycle has not been run. In the last CI run access_data read 80 of 80 bits at every corner and at ss at both temperatures.
   * - R3
     - high
     - One minimum MIM on 30 fF gave a trim step near 14 mV, and a sample trimmed at tt missed 12 mV at ff.
     - Each trim divider is a small MIM (Ca) from the integration node to a middle net over a larger MIM to VSS, switched at the middle net. Each node carries one divider for bit 0, one for bit 1 and two of bit 1's for bit 2 (R30). The input pair is 4/0.36 um.
     - The offset command prints the step per code (step_mv) for every sample at tt, the trim_step row judges the step from codes +3 and -3 at tt, and the trim_monotonic row the least fall from one code to the next over all 15 codes at tt (trim_codes bench, nominal devices). In the last CI run, on the drawn sense amplifier, step_mv was 3.45 to 3.77 mV over the 20 samples, trim_step read 3.82 mV, and the least fall was 3.21 mV with a reach of 25.2 mV at the full code.
   * - R4
     - high
     - With the wordline high for the whole high phase every read emptied its bitline, and the sense amplifier budget counted only two of its four nodes.
     - WLEN falls with the read end, and the wordline falls about 0.25 ns after SAE at tt. The sense amplifier's inputs are isolated at SAE (R15), and the budget counts all four nodes and the worst trim code.
     - The access bench prints power_uw and bitline_swing_mv at tt, and the sense amplifier block bench prints the energy of one firing. In the last CI run the access bench gave 120.7 uW at tt against 100 uW, a miss that stays open (R9), with a lowest bitline 248 mV below VDD, inside the planned 0.2 to 0.4 V. The sense amplifier block bench gave 73.6 fJ a firing at the worst code at tt on the schematic.
   * - R5
     - high
     - PD launched from a flip-flop falls 9.7 ns before edge n, and READY two edges later put the first access past 40 ns.
     - Segment 0 turns on at n, segment 1 at the falling edge after n, and CLAMP, ISO, PRE_HOLD fall with READY rising at n+1, so the first access is accepted at n+2.
     - The wake bench releases reset with PD high, waits three cycles, launches PD from a kit flip-flop and counts wake_ns from the fall of PD. Its read request is raised before PD falls and held until it is accepted (S2). In the last CI run wake_ns was 32.3 ns at ss at -40 C and 32.4 ns at 105 C, against 40 ns.
   * - R6
     - medium
     - A tt code search and a corner measurement in two ngspice processes paired a code with another sample's offset.
     - One ngspice session per corner and sample reaches tt by alterparam of the kit's process parameters, temperature and supply, and fails unless a last tt measurement repeats the search residual within 0.1 mV.
     - The offset command over 20 samples at every corner, since the command fails unless the repeat agrees. In the last CI run all 120 runs (20 samples at every corner and 20 more at tt for trim_range_wide) passed. In an earlier CI run, run ff sample 18 stopped with no crossing: two staircases that met at one level read it one way at the end of the first and the other way at the start of the second, and the search moved back and forth between them. The next staircase now keeps the old edge inside it.
   * - R7
     - medium
     - VDDP hardly fell in 200 ns of power-down, so no bench woke from an empty rail, and the output latch powered up in an unknown state.
     - An NMOS on VDD gated by HDR_N[0] empties VDDP while segment 0 is off, and the output latch is cleared while ISO is high (S1), so Q stays low until the first read.
     - The macro bench prints vddp_pd_end_mv at every corner, and the wake bench prints q_idle_mv, the highest Q from before ISO falls until the first read. In the last CI run vddp_pd_end_mv stayed below 0.2 mV at every corner, and q_idle_mv below 3 mV (2.6 mV at ff). The wake bench was run once at sf and fs outside CI (make wake-crossings, schematic): wake_ns 31.7 ns at both, q_idle_mv 1.2 and 1.1 mV, so Q stayed low from ISO release until the first read.
   * - R8
     - medium
     - Offset by bisection and the other benches came to about 25 minutes of CI on 8 cores.
     - The offset command takes one transient per offset, a staircase that fires the amplifier at each step.
     - The whole .ci/run in a clean clone of commit 82690f3 on 8 cores with an empty HOME took 1520 s, and its processes used 10,324 s of CPU (user and system time, about 2.87 CPU-hours), with signoff running seven simulations at once. The macro configuration's spec check took 1450 s. CPU time of each bench, summed from ngspice's elapsed time (the model bench from its own cpu_s figure, the offset, trim and flow commands from their run folders' times): macro 2975 s over five corners (about 9.9 minutes a run), access 1797 s over seven runs (about 4.3 minutes), wake 513 s over three, entry_write 337 s over two, cell margins 1574 s over 120 runs (about 13 s a run), offset 2286 s over 120 runs (about 19 s a run), trim_codes 68 s, trim_step 14 s, model 526 s over five corners (about 105 s a corner, inside its 3-minute line), the sequencer's testbench and reset test 0.5 s, and the sequencer's flow 75 s. The three faults of the macro configuration (trim_sign, model_step, sequencer) took 35 s of wall time together, and the drawn column's configuration with its fault about 35 s. The cell-margin bench is over its 5 s line and the offset command about at its 20 s, while the whole run is inside its 30 minutes and 3 CPU-hours. The run of commit 3d43724 with eight simulations at once took 1400 s and 10,805 s of CPU, and the run of commit dd51078, before the offset command's CPU was cut, 11,003 s (design notes, Offset command at the CPU line). A CI run before the benches were shortened took 2111 s and about 4.5 CPU-hours; what was cut is recorded in the design notes (CI time).
   * - S1
     - high
     - The output latch was cleared by PRE_HOLD, which rises half a cycle after the edge that samples PD, so a read accepted at that edge lost its data before the system sampled Q at the next edge.
     - The output latch is cleared by ISO, which rises at m+1 and stays high until n+1 (cadet_output).
     - The macro bench's last inverse read is accepted at the edge that samples PD high and is read at the next edge, less a kit flip-flop's setup time. In the last CI run that read's eight bits were among the 192 read correct at tt, ss, sf and fs.
   * - S2
     - high
     - A read requested by a flip-flop that samples READY is captured one edge late, at n+3, which puts wake-up past 40 ns.
     - The datasheet states that a request may wait for READY. The wake bench raises EN and the address before PD falls and drops them once READY is seen high, so the read is accepted at n+2.
     - The wake bench. The wake bench meets wake_up at ss at both temperatures (R5).

   * - R9
     - high
     - Average power 199.6 uW at tt against 100 uW: thirteen kit flip-flops, control and decoder 123 uW in accesses, the sense amplifiers 170 fJ a firing, and a read swing of 0.95 V.
     - The control is rebuilt from own static flip-flops, with the data flip-flops clocked only in writes through a gate enabled from the pins. The sense amplifier takes switched dividers for the trim, a smaller latch and isolated inputs, 73.6 fJ a firing at the worst code at tt in its block bench before its latch pull-downs were doubled for the offset spread, which added about 18 fJ a firing (R30). Each attempt is recorded in the design notes (Power).
     - The access bench's power_uw at tt. In the last CI run: 120.7 uW, a miss that stays open after the recorded attempts. The control's block bench prints its energy a cycle (383 fJ a write, 310 fJ a read, 28.5 fJ idle at tt) and the sense amplifier's prints its energy a firing.
   * - R10
     - high
     - Writes failed at ff because kit delay cells ended the write pulse before the cell flipped.
     - The write end runs through two stages that each pull down through one 0.15/3 um NMOS, so the pulse slows as the cell's access device does (cadet_control).
     - The cell-margin bench (margins) with 20 mismatch samples at every corner and at ff with 1.08 V, rows cell_write_margin, cell_write_ratio and cell_write_ratio_low_supply. In the last CI run: the write margin was at least 0.62 ns and the write wordline at least 2.09 times the cell's flip time over 100 runs (worst at ff, sample 15), and at least 2.45 times at ff with 1.08 V. The macro bench read 192 of 192 bits at ff.
   * - R11
     - medium
     - No bench measured the cell's margins with mismatch.
     - The cell-margin bench runs one cell of word 0 with the control, decoder and its column's periphery, written both ways and read, with the other cells and columns as kit capacitors. The trip point is that of the cell's inverter on a copy without mismatch, swept in the same run.
     - Row cell_read_disturb, 20 samples at every corner. In the last CI run: at least 391 mV over 100 runs (worst at fs, sample 7).
   * - R12
     - medium
     - With own flip-flops the whole macro found no operating point, and a start from zero left the co-simulated sequencer's outputs at their initial values.
     - Every whole-macro bench starts from a power-up ramp of VDD with uic, RST_N from a buffer that is low from time zero, and the sequencer's reset acting at the first clock edge while RST_N is low. PRE_HOLD holds the control quiet until the sequencer releases it.
     - The macro, access, wake and entry_write benches at their corners in the last CI run. The Icarus reset test (row sequencer_reset) starts every register unknown, holds RST_N low from time zero without a falling edge, and counts unknown outputs after the first edge in reset and after release. It also fails when an output is known before the first edge. It cannot see a missing reset on an output decoded from a case statement, because Icarus resolves an unknown state through the default branch (design notes, X-optimism in the reset test).
   * - R13
     - medium
     - CI took 1545 s on 8 cores, about 3 CPU-hours, before the column, model, sequencer bench, flow and faults were added.
     - Each planted fault is aimed at a row of one or two runs (trim_step at tt for the trim sign and the trim weight, sequencer_bench for the sequencer, the column's LVS). The offset bench's idle cells are kit capacitors, the capture flip-flops are gone from the whole-macro benches, and the access, macro and cell-margin benches are shorter (design notes, CI time).
     - The CPU time of each bench and fault from the last CI run, under R8.
   * - R14
     - low
     - The decoder's drivers were sized for a 7 fF wordline.
     - The wordline drivers are sized for 34 fF. The extracted column puts 2.7 fF of wire and 4.8 fF in all on a wordline per column at tt, about 38 fF for eight columns. The replica wordline carries about a third of a word's load, mostly the sense-timing device's gate, with a quarter-size driver.
     - The column configuration's column_read bench and the control's block bench.
   * - R15
     - high
     - Firing the sense amplifier pulled both bitlines down, so every read cost nearly a write's bitline energy and the cell's high node dipped.
     - PMOS pass devices between the bitlines and the input gates turn off through two skewed inverters after SAE. The offset bench's bitlines carry the column's own eight cells, precharge and write driver.
     - The access bench prints the lowest high-side bitline (bitline_high_min_mv) and the swing (bitline_swing_mv, row read_swing at tt). In the last CI run: the swing was 248 mV at tt against 400 mV, and the high-side bitline stayed above 0.95 V at every corner (1.07 V at tt) against 0.59 V in the first cut. The attempts on the swing are recorded in the design notes (Bitline swing after SAE). The cell-margin bench's read disturb includes the high node's dip.
   * - R16
     - high
     - A clock gate enabled from a captured write races its own flip-flops, and an SAE chain fed from CLK would fire in a write after a read.
     - The data flip-flops' clock gate takes EN, WE and PRE_HOLD from the pins through a latch open while CLK is low. The pins pass two small inverters before their flip-flops for hold. The SAE chain starts from the replica wordline.
     - The access bench adds a read after a read and counts write cycles in which SAE rose or Q moved (row quiet_writes, every corner). In the last CI run: 0 at every corner. Hold at ff is shown by access_data at ff, with inputs launched about 0.2 ns after the edge.
   * - R17
     - medium
     - A wake bench started from a ramp would read a word that no write set.
     - After power-up the wake bench wakes once, writes 0xFF to word 0 and 0x00 to word 1, powers down for ten cycles, takes pd_current_ua over the last three and measures the next wake.
     - The wake bench at its corners. In the last CI run: wake_ns 32.4 ns at ss at 105 C and 32.3 ns at -40 C, pd_current_ua 0.70 uA at ff with VDDP at 0.29 mV.
   * - R18
     - medium
     - The CPU lines of the revised plan did not sum to less than 3 CPU-hours.
     - One table of CPU lines in the plan, and benches held to them where the design allowed.
     - See R8 and R13. The macro, access and wake benches are at or near their lines and the model bench well inside its 3 minutes a corner (about 116 s). The cell-margin bench is over its line and the offset command at its 20 s.
   * - R19
     - medium
     - Decoder, wordline and a full-load replica wordline would take 13 to 15 uW against 6 uW.
     - The replica wordline's driver is a quarter of a wordline driver, and decoder, wordline and replica share one line of 9 uW.
     - The decoder's block-bench energy, 85 fJ a write and 80 fJ a read at tt, about 8 uW at 100 MHz; measured in the access bench as 7.8 uW with an ammeter in the decoder's supply.
   * - R20
     - high
     - Average power stayed at 123.7 uW at tt against 100 uW after three attempts, and the notes beside the row named next steps rather than a bound.
     - One line a block, each from its own loads, summing to 87.5 uW (control 25, decoder 9, sense amplifiers 20, precharge, write drivers and bitlines 22, output 10, array 1.5). The control, decoder, output stage and read end were reworked here; the sense amplifier's line waits on its own rework and drawing (R23, R24, R26, R29).
     - The access bench's power at tt and its split by block after each attempt, recorded with the attempt in the design notes (Power). In the clean CI run of commit cce1e4c the access bench took 113.8 uW at tt against 123.7 uW before, and in the last CI run 120.7 uW, after the sense amplifier's latch pull-downs were doubled for the offset spread (R30). That run's split by block was not measured, because its rerun with the block ammeters did not finish (design notes, Power, seventh attempt); the splits of the fourth to sixth attempts are recorded.
   * - R21
     - medium
     - The read wordline stayed up about 0.3 ns after SAE, and both bitlines dipped as the tails opened before the inputs were isolated, so the read swing was 466 mV at tt.
     - The read wordline ends at SAE: the control raises READ_END one inverter ahead of SAE in reads only, and a 0.3 um NMOS on each of the decoder's NOR nodes pulls the open node down against the tree until ENB rises (cadet_decoder). SAE's driver, the tail and the isolation are unchanged.
     - read_swing at tt and bitline_high_min_mv at every corner in the access bench. In the last CI run read_swing was 248 mV at tt (466 mV before the fix), and the lowest high bitline of a read was 1.07 V at tt, 0.98 V at ss and sf, 0.95 V at fs and 1.15 V at ff.
   * - R22
     - medium
     - In a write the undriven bitline of a flipping column followed the cell from 1.2 to about 0.85 V before the write driver's NMOS held it.
     - Not built. Keepers cost more than the droop: drawn in the write driver they added 1.24 fF to each bitline and cut the split at tt from 121 to 110 mV while the columns' power rose from 59.9 to 60.9 uW; beside the equaliser they still cost power. The reasons and figures are in the design notes (High bitline of a write).
     - The power split of the access bench at tt with and without the keepers (design notes, Column power, precharge and write hold); the cell-margin rows at every corner in CI.
   * - R23
     - medium
     - The trim reach covered the largest offset at tt by only 0.21 mV.
     - Built with the trim rework (R30): bit 2 is two bit-1 dividers and the latch NMOS are doubled, so the full code reaches about 25 mV at tt against a standard deviation of 6.9 mV of the offset before trim over 40 samples. The production trim reports the share of model columns outside the reach (datasheet, Model).
     - trim_range over 20 samples and trim_range_wide over 40 at tt in CI. In the last CI run the reach covered every sample by at least 10.97 mV (sample 11).
   * - R24
     - low
     - The trim MIMs sit beside the devices and take 35 % of the column's area.
     - Planned: the dividers are to be drawn over the sense amplifier and the periphery with the amplifier's redrawing.
     - column_area, DRC and LVS of the column in CI (not yet for the planned drawing).
   * - R25
     - high
     - Stronger SAE drivers and isolation at SAE itself each cost a figure that the power plan relied on.
     - SAE's driver (2/1 um after a 1/0.5 um buffer), the 3 um tail and the isolation two skewed inverters after SAE are unchanged. SAE's load fell by 2.6 % when its Metal2 branch in the column was removed; every other cut of the SAE wiring or the tail moved the amplifier's nominal offset by 1 to 8 mV and was dropped (design notes, SAE coupling sets the offset).
     - bitline_split at every corner, read_swing at tt and read_access at ss at both temperatures, from one CI run. In the last CI run: split 93.1 mV at sf, swing 248 mV at tt, read access 2.54 ns at -40 C and 2.63 ns at 105 C at ss.
   * - R26
     - high
     - The trim window is narrow: the integration node may gain at most 1 % before trim_range fails and lose at most 4.9 % before trim_step fails.
     - Built with the trim rework (R30): the dividers are redrawn with the middle nets' wiring alike and bit 2 as two bit-1 units, so each bit is near its binary weight on the extracted nodes (4.0, 7.7 and 15.0 mV on the positive sign at tt in the model bench of the last CI run).
     - trim_step and trim_range at tt and offset_after_trim at every corner in CI. In the last CI run trim_step was 3.82 mV and the worst offset after trim 5.66 mV (ff, sample 15).
   * - R27
     - high
     - The control's 25 uW line could not be reached with the levers named, and about 200 fJ a cycle sat in no named load.
     - The charge of each group of the control's nodes was measured (design notes, Charge by node group). Short-circuit current at the slow self-timed nodes is only about 1.7 uW; the rest is capacitance, the largest share SAE's 115 fF in the drawn column. The control was rebuilt from drawn leaf cells (plain and resettable flip-flops, clock gate, write-end and sense-timing stages, replica wordline), with drivers sized for their loads, from 41.1 to 38.4 uW in the fifth attempt's run (design notes, Power, fifth attempt). The 25 uW line stays out of reach: it needs SAE's load cut in the amplifier's mirrored drawing and a clocking scheme with fewer clocked devices (design notes, Power, fifth attempt). The sense amplifier's inputs are not yet held off in writes.
     - The power split by block at tt after each attempt, and the charge table by node group, in the design notes.
   * - R28
     - low
     - The output line of 8 uW named a lever that does nothing in the access bench.
     - The output latch is a NOR pair driven straight from OUT and OUTB, with ISO as a third input of DATA's NOR, so a toggling read no longer switches separate set and reset inverters and Q follows OUT two stages later (cadet_output).
     - The power split by block at tt: latches 3.49 uW and isolation 4.56 uW, 8.05 uW against the 10 uW line, in the sixth attempt's run (design notes, Power, sixth attempt).
   * - R29
     - high
     - The drawn sense amplifier carries a systematic offset that moves with corner and temperature.
     - Planned: the amplifier's two halves drawn as mirror images, wiring included. The SAE couplings that set today's offset were measured (design notes, SAE coupling sets the offset); with the Metal2 branch removed the nominal offset reads -0.71 mV at tt and +3.54 mV at ff.
     - The offset command with nominal devices at every corner (design notes, SAE load); the row of the project's own is not yet built.
   * - R30
     - high
     - Drawn bit 2 weighed about bit 1; the 17 mV reach covered two sigma.
     - Bit 2 is two bit-1 units wired alike; latch NMOS doubled; SAE fired by the control's driver.
     - trim_monotonic, trim_range_wide (40 samples).


Crossings
---------

Each block's shortest bench ran once outside CI at the crossings (make crossings, benches/crossings.toml, schematic, nominal devices): ss_cold (ss, 1.08 V, -40 C), ff_hot_low (ff, 1.08 V, 105 C, bcs passives), ss_bcs (ss, 1.08 V, -40 C, bcs passives) and ff_wcs (ff, 1.32 V, 105 C, wcs passives).

.. list-table::
   :header-rows: 1
   :widths: 14 21 21 21 23

   * - Bench
     - ss_cold
     - ff_hot_low
     - ss_bcs
     - ff_wcs
   * - column (write, split)
     - write 434 ps, split 306 mV
     - write 535 ps, split 350 mV
     - write 430 ps, split 333 mV
     - write 490 ps, split 463 mV
   * - control (write wordline, SAE to wordline fall, data wrong)
     - 1.95 ns, 405 ps, 0
     - 1.65 ns, 264 ps, 0
     - 1.95 ns, 412 ps, 0
     - 1.31 ns, 184 ps, 0
   * - sense amplifier (split, slowest decision, energy)
     - 117 mV, 397 ps, 57 fJ
     - 135 mV, 262 ps, 62 fJ
     - 127 mV, 389 ps, 56 fJ
     - 197 mV, 197 ps, 99 fJ
   * - cell margins (write ratio, read disturb)
     - 3.78, 466 mV
     - 2.72, 382 mV
     - 3.84, 464 mV
     - 2.29, 428 mV
   * - wake (wake_ns, pd_current_ua)
     - 32.1 ns, 0.006 uA
     - 31.3 ns, 0.62 uA
     - 32.0 ns, 0.006 uA
     - 30.98 ns, 0.71 uA (first run stopped)

In the first round every block worked at every crossing but one. The wake bench at ff_wcs stopped at 76.5 ns, during the write of word 1, with a time step too small, on the write-end node that drove the wordline NAND. The NAND now takes the write end two inverters later (cadet_control), and the wake bench was run again at ff_wcs alone: 30.98 ns and 0.71 uA. The other cells of the table come from the first round and were not run again after the control changed. The case stays in the crossings configuration and not as a row of the macro configuration, because a corner added there would also run every row that names no corners. The sense amplifier's slowest decision at the cold crossings (397 ps) is over the 0.3 ns budget line, as at ss.

One reviewer read the trim_range row as judged at every corner. A row with samples and no corners is judged at the typical corner only, so the row stands as written.
