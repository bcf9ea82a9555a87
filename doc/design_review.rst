Design review
=============

The plan was reviewed before design work by reviewers who had no part in it and were given only the requirements and the plan. They worked concrete failing cases through it by hand, and the plan was changed for each finding below. A second reading of the plan against the specification found two more cases (S1 and S2). This table keeps each finding with its severity, the fix as built, and the test or run that covers it. A run that has not been made, or that failed, is said so plainly.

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
     - Read case: the macro bench accepts its last inverse read at m, and that read's eight bits count in bits_correct at every corner. Write case: the entry_write bench writes 0x3C over 0xC3 at m and reads it after wake, as the project's own row entry_write at ss and sf. The sequencer bench's assertion that CLAMP and PRE_HOLD never rise during an accepted access is open, because that bench is not built yet. In the last CI run the macro bench read all 192 bits at tt, ss, sf and fs and 97 at ff, where writes fail for another cause (Design notes, write pulse). The entry_write row met 16 of 16 bits at ss and sf.
   * - R2
     - high
     - Latches transparent while CLK was low let a new word's data reach the old wordline, and a chain gated at its output fired the sense amplifiers in a write.
     - Rising-edge flip-flops capture every input, the pulse, WEN and SAE are self-timed from the edge, precharge resumes from a replica of the wordline fall, and the SAE chain is gated at its input by the captured read (cadet_control).
     - The access bench writes words 0 to 7 back to back with alternating data, inputs launched about 0.2 ns after the edge, and reads them back at every corner as the project's own row access_data. The block bench of the control checks that SAE stays low in writes and no unselected wordline exceeds 0.3 V at tt, ss and ff. The sweep of the input launch time over the cycle has not been run. In the last CI run access_data read 64 of 64 bits at tt, ss (both temperatures), sf and fs, and 27 at ff, where writes fail as above.
   * - R3
     - high
     - One minimum MIM on 30 fF gave a trim step near 14 mV, and a sample trimmed at tt missed 12 mV at ff.
     - Each trim unit is a divider of a minimum MIM over four times its size, switched at the middle net, so a unit moves about 0.2 Ca. The input pair is 5.5/0.27 um.
     - The offset command prints the step per code (step_mv) for every sample. In the last CI run the step per code was 3.5 to 3.6 mV a code at tt over the 20 samples. All 15 codes were swept at tt for samples 1 to 3 outside CI (make trim-sweep, schematic): the offset fell monotonically from code -7 to +7 in every sample, by 3.3 to 4.0 mV a code.
   * - R4
     - high
     - With the wordline high for the whole high phase every read emptied its bitline, and the sense amplifier budget counted only two of its four nodes.
     - The wordline falls about 0.2 ns after SAE at tt, taken from the SAE chain, and the budget counts all four nodes and the worst trim code.
     - The access bench prints power_uw and bitline_swing_mv at tt, and the sense amplifier block bench prints the energy of one firing. In the last CI run the access bench gave 199.6 uW at tt against 100 uW, a miss that stays open, with a bitline swing of 949 mV at the wordline fall against the planned 0.2 to 0.4 V, because the wordline falls about 0.45 ns after SAE. The sense amplifier block bench gave 162 fJ a firing at code 0 and 170 fJ at the worst code at tt, about 68 uW for eight amplifiers against the 40 uW of the budget.
   * - R5
     - high
     - PD launched from a flip-flop falls 9.7 ns before edge n, and READY two edges later put the first access past 40 ns.
     - Segment 0 turns on at n, segment 1 at the falling edge after n, and CLAMP, ISO, PRE_HOLD fall with READY rising at n+1, so the first access is accepted at n+2.
     - The wake bench releases reset with PD high, waits three cycles, launches PD from a kit flip-flop and counts wake_ns from the fall of PD. Its read request is raised before PD falls and held until it is accepted (S2). In the last CI run wake_ns was 32.2 ns at ss at both -40 and 105 C, against 40 ns.
   * - R6
     - medium
     - A tt code search and a corner measurement in two ngspice processes paired a code with another sample's offset.
     - One ngspice session per corner and sample reaches tt by alterparam of the kit's process parameters, temperature and supply, and fails unless a last tt measurement repeats the search residual within 0.1 mV.
     - The offset command over 20 samples at every corner. In the last CI run every one of the 100 offset runs (20 samples at five corners) repeated its tt search residual within 0.1 mV, since the command fails otherwise.
   * - R7
     - medium
     - VDDP hardly fell in 200 ns of power-down, so no bench woke from an empty rail, and the output latch powered up in an unknown state.
     - An NMOS on VDD gated by HDR_N[0] empties VDDP while segment 0 is off, and the output latch is cleared while ISO is high (S1), so Q stays low until the first read.
     - The macro bench prints vddp_pd_end_mv at every corner, and the wake bench prints q_idle_mv, the highest Q from before ISO falls until the first read. In the last CI run vddp_pd_end_mv stayed below 0.3 mV at every corner, and q_idle_mv below 2 mV. The wake bench was run once at sf and fs outside CI (make wake-crossings, schematic): wake_ns 31.7 ns at both, q_idle_mv 1.2 and 1.1 mV, so Q stayed low from ISO release until the first read.
   * - R8
     - medium
     - Offset by bisection and the other benches came to about 25 minutes of CI on 8 cores.
     - The offset command takes one transient per offset, a staircase that fires the amplifier at each step.
     - The whole .ci/run in a clean clone on 8 cores took 1545 s, of which signoff run about 1540 s. The longest runs, from ngspice's elapsed time with eight runs at once: macro 914 to 1023 s a corner (five corners), access 408 to 558 s (seven runs), entry_write 215 to 224 s (two), wake 90 to 107 s (three), and 100 offset runs, each about 20 s of CPU when timed alone while designing. The macro bench is over its 10 minute budget and the access bench over its 3 minutes, so the critical path is the macro bench. No planted fault is built yet, so none was timed.
   * - S1
     - high
     - The output latch was cleared by PRE_HOLD, which rises half a cycle after the edge that samples PD, so a read accepted at that edge lost its data before the system sampled Q at the next edge.
     - The output latch is cleared by ISO, which rises at m+1 and stays high until n+1 (cadet_output).
     - The macro bench's last inverse read is accepted at the edge that samples PD high and is captured at the next edge. In the last CI run that read's eight bits were among the 192 read correct at tt, ss, sf and fs.
   * - S2
     - high
     - A read requested by a flip-flop that samples READY is captured one edge late, at n+3, which puts wake-up past 40 ns.
     - The datasheet states that a request may wait for READY. The wake bench raises EN and the address before PD falls and drops them once READY is seen high, so the read is accepted at n+2.
     - The wake bench. The wake bench meets wake_up at ss at both temperatures (R5).

One reviewer read the trim_range row as judged at every corner. A row with samples and no corners is judged at the typical corner only, so the row stands as written.
