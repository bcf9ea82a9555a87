Design notes
============

Each note records a design failure met while building CADET, with its cause and the fix that was made.

Design margins
--------------

Power is taken out of the design and never out of these margins. Each is the design's own target, held inside the row that it protects, and a change that costs one of them is undone and another lever found. In the clean CI run of commit 82690f3 one of them was below where it stood: the write wordline at ff came to 2.09 times the cell's flip time against 2.15 (still above its 2.0 target; Write wordline and offset after the power work). After the trim rework the worst offset after trim was 5.66 mV at ff against 8.75 mV, the trim step 3.82 mV against 3.80 mV and the trim reach 10.97 mV beyond the largest sample against 0.21 mV.

.. list-table::
   :header-rows: 1
   :widths: 24 20 20 36

   * - Row
     - Limit
     - Target
     - Why the margin is kept
   * - read_access at ss, 1.08 V, -40 and 105 C
     - at most 3.0 ns
     - at most 2.7 ns
     - ss at both temperatures is the slowest read, and the sense amplifier's decision there moves most with its tail and isolation
   * - bitline_split at every corner
     - at least 50 mV
     - at least 75 mV
     - the sense amplifier decides within its 0.3 ns line on this split, and sf, where the cell is slow and the timing chain is not, is the weakest corner
   * - cell_write_ratio, at ff and at ff with 1.08 V
     - at least 1.5
     - at least 2.0
     - the write wordline is timed by long NMOS stages that track the cell's access device, and no logic delay tracks it at ff
   * - cell_write_margin, cell_read_disturb
     - at least 0 ns, at least 0 mV
     - as they stood before the power work (0.62 ns, 386 mV)
     - the cell was sized once and its rows are run on the schematic cell with the column's loads
   * - access_data, quiet_writes, entry_write
     - 80 bits, 0, 16 bits
     - exactly the limit
     - counts with no margin to spend
   * - offset_after_trim, trim_step, trim_range
     - within 12 mV, 2.5 to 4 mV, at least 0 mV
     - as they stood before the power work (8.75 mV, 3.80 mV, 0.21 mV)
     - the trim window is narrow, and any change on SAE, the tail or the integration nodes moves the amplifier's offset (Sense amplifier)
   * - model_agreement
     - at most 15 %
     - as it stood before the power work (5.6 %)
     - the model's long runs stand in for what CI cannot simulate

Bitcell
-------

Full-swing reads
   With 0.15/0.13 um access devices the cell read current was about 45 uA, and a bitline emptied within 0.3 ns of the wordline, so every read swung fully. The access devices were lengthened to 1.5 um, which cuts the current to about 10 uA.

Slow write when hot
   With an access device of 0.15/2 um and a pull-up of 0.15/0.5 um, a write at ff, 1.32 V, 105 C took 1.35 ns and QB stalled near the trip point. The long NMOS loses more mobility when hot than the shorter PMOS, so the worst write corner of this cell is hot rather than sf. The pull-up was made 1 um long and the access device 1.5 um, which gives 0.49 ns at ff. A longer pull-up was slower again, because its gate loads the storage nodes.

Hold leakage of long devices
   In this kit a long NMOS leaks more when off than a short one (about 1.1 nA at 0.13 um against about 11 nA at 0.6 to 1 um, ff, 105 C, W = 0.15 um), so the long access device sets the hold current of the cell. The cell's hold current at ff is 9.9 nA, about 0.63 uA for the array.

Column
------

Precharge wider than the bitline needs
   The precharge pull-ups and equaliser were 0.3/0.13 um, so PRE_N carried 2.52 fF a column on the extracted column at tt, or 23.2 fF with the eight columns and the macro's 3 fF of wire. All three are now 0.15/0.13 um, and a column carries 2.16 fF (20.3 fF in all). In the access bench at ss, -40 C a written bitline is within 1 mV of its partner 1.0 ns after PRE_N falls and within 0.1 mV after 1.5 ns, of the 7.3 ns that the precharge lasts, and every read there returns its bits (extracted column). At tt the column's read delay fell from 214 to 201 ps, because that bench raises the wordline 0.15 ns after PRE_N and the weaker precharge fights the start of the read less. In the access bench at tt the split at SAE rose from 121.0 to 122.3 mV and the read swing from 466.1 to 471.8 mV (extracted column).

High bitline of a write
   The write driver's NMOS pass device holds the undriven bitline only at VDDP less its threshold. Where the cell flips, its low node pulls that bitline from 1.2 to 0.82 V at tt before the precharge restores it (access bench, extracted column). In that bench four or all eight columns flip in each write. A bitline carries 16.7 fF (extracted column, tt), so recharging 0.38 V costs 7.6 fJ a flipping column, or 1.7 uW of the columns' 59.9 uW over the bench's eight measured writes. Cross-coupled keepers (a 0.15/0.13 um PMOS from VDDP on each bitline, gated by the other bitline) held the undriven bitline at 1.12 V or above, but each keeper puts its gate on one bitline and its drain on the other, so every bitline carries one more gate and one more junction besides their wiring.

   Drawn in the write driver, the keepers' gate connections cross the column on Metal2 and Metal4 and added 1.24 fF of wire to each bitline. The split at SAE fell from 121.0 to 110.1 mV at tt and the columns' share of the power rose from 59.9 to 60.9 uW. Drawn beside the equaliser in the precharge cell, where both bitlines already reach the middle of the column, they added 0.64 fF of wire. The split read 109.2 mV, the column's read delay rose from 201 to 225 ps, and the columns took 60.4 uW. In both drawings the hold cost more than the droop it removed, and the split it takes is the margin of the sf corner (88.5 mV against 75 mV), so the write driver keeps its NMOS pass devices alone. A PMOS pass device on the high side would put only a junction on the bitline, but it needs WEN inverted in every column. That inverter, its wire to both edges of the column and the two pass gates would switch about 3 fF a column on every write. That is an estimated 4 fJ against the 4.8 fJ of droop that an average column carries in the access bench, too small a gain for four more devices a column, so it was not drawn.

Sense amplifier
---------------

Latch offset dominated
   With the input gates near VDD the input pair runs at a high overdrive and gives little gain ahead of the latch, so the latch devices' mismatch reached the input almost one to one (15 and 9 mV rms at 0.13 um). The latch NMOS were made 3/0.4 um and the PMOS 1.5/0.4 um. The raw offset was still about 10 mV rms, against about 5 mV planned, so the trim step was raised to about 3.6 mV a code to cover it. The energy rebuild took the latch back to 1/0.3 and 0.6/0.3 um (Power, third attempt), and the latch NMOS are now 2/0.3 um (Offset spread against the reach).

Both outputs high at ff
   A 14 um tail collapsed both integration nodes within 60 ps at ff, 105 C, both latch nodes fell to about 0.6 V and OUT and OUTB rose together. The tail was cut to 6 um and the output inverters were made NMOS-heavy, so their trip point sits below the losing side's dip.

No fixed load
   The planned fixed MIM load was left out. The trim banks and the devices already put 26 to 28 fF on each integration node, and the fixed load cost energy and step.

Bitline kickback
   The input pair's channel charge came from the bitlines when the tail fired, and in the column bench at tt the high bitline fell from 1.25 to 0.62 V within 0.1 ns of SAE. PMOS pass devices between the bitlines and the input gates now isolate the pair, and the high bitline stays above 1.06 V at tt.

Isolation at SAE itself
   With the pass devices gated by SAE directly, the gates floated before the channel formed and followed the tail node (about 1.13 V before firing) down through the gate-source capacitance. The pair ran near threshold and decided in 330 to 420 ps at tt and up to 950 ps at ss, so the pass devices now turn off through two inverters after SAE.

Isolation timed by the latch
   Turning the pass devices off from a NAND of LAT and LATB came too late: the bitlines had already fallen about 0.45 V at tt.

Coupling capacitors on the gates
   A cap_cmim from a delayed SAE to each input gate, meant to restore the overdrive after isolation, raised the energy to 92 to 118 fJ and gave a wrong decision, so it was dropped.

Unskewed isolation delay
   Plain delay inverters turned the pass devices off about 60 ps after SAE, once the channel had formed, and the high bitline still fell 0.28 V at tt. Skewed inverters (a strong pull-down, then a strong pull-up) cut this to 0.19 V, at 16 ps more decision time at tt and 35 ps more at ss.

Trim step with one divider per weight
   With one divider per weight, bottom plates of 4, 1.5 and 0.25 Ca gave 6.6 mV a code on the smaller integration nodes. Bottom plates of 9, 4 and 1.5 Ca gave 3.6 to 3.8 mV on the schematic. On the drawn amplifier, fired from a kit buffer, the mean step from code 0 to the full code was 2.6 to 2.9 mV and the step from codes +3 and -3 about 3.8 mV at tt. On the macro's SAE drive that drawing was not binary (Trim weights on the drawn nodes).

Energy window
   The block bench first integrated the supply current across the trim-code change, which read 16 fJ high on one firing. The windows now leave the change out.

SAE load
   SAE took 14.72 fF a column at tt, found as the charge that a 0.3 ns ramp on SAE puts into the extracted column, divided by VDD. The devices take 8.17 fF of it and the wiring 6.56 fF, more than the wiring's 5.16 fF of extracted capacitance because IN, INB and INT move against SAE as it rises. With the eight columns that is 117.8 fF before the macro's 3 fF of wire, and in the access bench at tt SAE rose from 10 to 90 % in 0.50 ns.

   The Metal2 branch that took SAE down to the reset devices was removed. The tail's gate poly now runs on to the resets' gates through a gap in the tap of the pull-up well, and a column takes 14.34 fF (114.7 fF for eight). With the control's SAE driver unchanged, SAE rises about 2 % faster, which reaches SAE's half-supply point a few picoseconds sooner and costs split at every corner. A driver scaled with the load (1.95/0.975 um in place of 2/1 um, tried in a copy of the control) keeps the edge.

   .. list-table::
      :header-rows: 1

      * - Figure
        - Before
        - Branch removed
        - Branch removed, driver 1.95/0.975 um
      * - SAE load a column, tt
        - 14.72 fF
        - 14.34 fF
        - 14.34 fF
      * - SAE rise, 10 to 90 %, tt
        - 0.502 ns
        - 0.491 ns
        - 0.501 ns
      * - bitline split, tt
        - 122.3 mV
        - 119.3 mV
        - 121.2 mV
      * - read swing, tt
        - 471.8 mV
        - 477.6 mV
        - 472.0 mV
      * - bitline split, sf
        - 88.3 mV
        - 86.4 mV
        - 87.8 mV
      * - read access, ss at -40 and 105 C
        - 2.51 and 2.60 ns
        - 2.50 and 2.59 ns
        -
      * - nominal offset, tt
        - -0.21 mV
        - -0.71 mV
        -
      * - trim step, tt
        - 3.82 mV
        - 3.84 mV
        -
      * - trim reach over the largest sample, tt
        - 0.25 mV (sample 1, 20.40 mV)
        - 0.62 mV (sample 1, 20.05 mV)
        -

   Every figure is from the extracted column: the access bench for split, swing and read access, the offset command with 20 samples and with nominal devices, and the trim-step bench.

   On nominal devices with the code held from tt, the offset at ff, ss, sf and fs reads +3.54, -2.86, -2.40 and +1.98 mV, against +4.64, -2.55, -2.12 and +2.68 mV before, so the worst corner moved closer to zero.

SAE coupling sets the offset
   The other cuts of the SAE wiring moved the extracted amplifier's nominal offset by more than the 0.25 mV of reach that the trim has to spare at tt. With 0.1 fF added to the extracted amplifier, the nominal offset at tt moved by +8.9 mV from SAE to LAT, -8.3 mV from SAE to IN and +2.4 mV from SAE to INT, against -2.4 mV from LATB to VSS and -1.3 mV from INTB to VSS. In the drawn column SAE couples 0.33 fF more to IN than to INB, because its strap runs beside the IN gate line for longer than beside INB's stub. It couples 0.16 fF more to INT, where its Metal3 crosses INT's lines, and 0.08 fF more to LAT along the reset gate line, which lies left of the resets. These terms nearly cancel, so the reset gate line keeps its length though poly now feeds it. The cure is an SAE route mirrored about the column's axis together with balanced latch wiring (LAT carries 0.2 fF more than LATB), so that no term is left to cancel, and it was not drawn.

   .. list-table::
      :header-rows: 1

      * - Change
        - SAE a column
        - Nominal offset, tt
      * - none
        - 14.72 fF
        - -0.21 mV
      * - SAE strap 0.16 um wide and 0.4 um from the IN gate line
        - 13.64 fF
        - -3.80 mV
      * - Metal2 branch and reset gate line removed, resets fed by the tail's poly
        - 13.69 fF
        - -8.47 mV
      * - both, with 0.15 um latch resets
        - 12.25 fF
        - about -8.0 mV (mean of codes +3 and -3)
      * - 0.15 um latch resets alone
        - 14.39 fF
        - +0.84 mV
      * - Metal2 branch removed, 0.15 um latch resets
        - 14.01 fF
        - +0.45 mV
      * - Metal2 branch removed (the design)
        - 14.34 fF
        - -0.71 mV

   The 0.15 um latch resets also reorder the extracted devices, so the offset command draws new mismatch. On that draw sample 17 read -29.1 mV before trim and the trim reach fell 10.4 mV short of it, which says little about the resets themselves.

Integration node resets
   The reset devices on INT and INTB stay 0.5 um. At ss and -40 C, after the 1.5 ns between the offset bench's firings, 0.3 um devices left INT and INTB 4.3 and 1.8 mV below VDDP, 2.4 mV apart, against 0.7 mV apart with 0.5 um and 1.0 mV with 0.4 um (extracted column, 60 mV input). A decision that depends on the one before misleads the code search (Memory between firings at ss).

Smaller tail
   A 2.5 um tail took SAE to 13.85 fF a column, but the nominal offset at tt moved to -1.17 mV and the trim step fell to 3.70 mV. Its drawing reorders the devices, and on the new draw the trim reach fell 0.36 mV short of sample 17 at tt. A 2.0 um tail took 13.13 fF, with a nominal offset of -2.35 mV and a step of 3.73 mV. The tail stays 3 um in two fingers.

Trim weights on the drawn nodes
   On the macro's SAE drive bit 2 of the drawn trim moved the offset about as far as bit 1, so codes 3 and 4 swapped and the full code reached about 15 mV (Trim sweep and wide draw, under Offset bench). The middle nets of bits 0 and 1 each carried about 1.3 fF of wire to their integration node, in parallel with a Ca of about 2 fF, because the INT and INTB lines ran on Metal4 under every MID plate on Metal5 down to bit 2's unit, where they ended. Bit 2's middle net saw 0.5 fF. Moving the lines to Metal3 and then to the banks' outer edge did not cut that coupling below 0.9 fF, because most of it comes from each unit's own INT island and the line beside the plate (next note), so the drawing now makes it alike for every unit. The banks are four rows, each an INT and an INTB unit: bit 0 (Ca 1.14 by 1.15 um, Cb 2.4 um), bit 1 (Ca 1.28 um, Cb 1.7 um), and two rows of the bit 1 unit for bit 2, whose switches share EN2 and ENB2, so bit 2 is twice bit 1 whatever the wiring adds. The lines run past the bottom of the last unit, and the extracted middle nets carry 0.92 fF (bit 0), 1.01 fF (bit 1 and the first bit 2 unit) and 0.87 fF (the last unit) to their node. The model bench of the clean CI run of commit 82690f3 read bit weights of 4.00, 7.72 and 15.04 mV on the positive sign and 3.99, 7.31 and 14.24 mV on the negative at tt (nominal devices, extracted sense amplifier, macro's SAE drive).

INT lines under the banks
   With the INT and INTB lines on Metal3 under the banks, INT carried 9.24 fF of wire to VSS against 7.50 fF with Metal4 lines at the banks' outer edge, and its middle nets 0.80 to 0.84 fF against 0.91 to 1.01 fF (extracted sense amplifier). The lower layer sits nearer the switches' Metal1 and Metal2 and the substrate, so the lines are on Metal4 at x = +/-3.44 um, clear of the MID plates, with the VSS via of each Cb plate moved in to x = -/+2.88 um to keep 0.21 um from them.

Offset spread against the reach
   On the macro's SAE drive the offset before trim had a standard deviation of 8.6 mV over 24 fixed seeds at tt (the offset deck with the control's driver into a 100 fF kit capacitor, extracted sense amplifier), so the reach of about 17 mV covered about two standard deviations. With mismatch drawn on one device group at a time, the input pair and the latch NMOS gave 4.7 and 4.8 mV each and every other group less than 1 mV. Scaling widths in the extracted netlist on the same seeds, twice the latch NMOS gave 6.8 mV, twice the input pair 7.2 mV and both 5.5 mV. Drawn with the rebuilt trim, both doubled gave 3.8 mV over 48 seeds, because the larger integration nodes give more gain ahead of the latch, but a firing took 148 fJ against 113 fJ at tt. The drawing keeps the input pair at 4/0.36 um and doubles the latch NMOS to 2/0.3 um in two 1 um fingers, which gave 5.5 mV over 48 seeds and 131 fJ a firing, and from SAE at half supply to OUT at half supply with a 20 mV input 375 ps at tt and 543 ps at ss against 384 and 599 ps (the same deck). The 18 fJ a firing are about 7 uW of the power row at 50 MHz of reads. With the rebuilt trim and the latch NMOS at 1 um, the decisions were not monotonic at a 1.25 ns sample in 3 of 25 runs (input pair as drawn) and 10 of 25 (input pair doubled).

Offset bench
------------

Column load in the offset bench
   The offset bench carries the column's own bitline load: the eight cells with their wordlines low, the precharge off, an idle write driver and the wire. The eight bitcells (64 transistors) took about 60 % of each transient, and a run took 57 s in CI. An AC run of eight cells with their wordlines low gives 1.1 fF on each bitline at tt, so a kit capacitor of that value now stands in for them. With the cells moved to the end of the deck, so that the amplifier draws the same mismatch, sample 1 at tt read 20.4397 mV before trim and -0.2132 mV after, against 20.4380 and -0.2042 mV with the capacitors, and the run took 27 s against 67 s. Removing the cells changes the mismatch draw of every sample, so the offset figures since then are a new draw. A 2 ns staircase period lost monotonic decisions at ss (no crossing on sample 8), and again at tt on two of twenty samples with the capacitors, so the period stays 2.5 ns.

Guess at code 7
   The search guessed the offset at code 7 from a 3.7 mV step, while the mean step out to code 7 is about 2.95 mV at tt. The fine staircase then missed by up to 5 mV and took two more transients. With a 2.95 mV guess a tt run takes six or seven transients instead of eight to eleven.

Source resistor mismatch
   The rppd source resistors of the offset bench drew their own mismatch and moved the offset by about 1.4 mV through kickback. They are placed with mm_ok=0, because they stand for the bench and not for the macro.

Search stuck between two staircases
   On the drawn sense amplifier, run ff sample 18 stopped with no crossing at code 6. The offset sat at the level where one staircase ended and the next began, the decision there read one way at the end of the first staircase and the other way at the start of the second, and each move jumped a whole staircase back. The next staircase now keeps the old edge inside it, a quarter of its width in.

Memory between firings at ss
   At ss the integration nodes did not reset fully within a 1 ns gap, so each decision depended on the one before and the code search oscillated. The staircase steps are 2.5 ns apart, the first firings are not measured (two at first, one since Offset command at the CPU line), and the integration node reset devices are 0.8 um.

Measures in a second transient
   A ``.meas param=`` measure fails in the second transient of one session, and ``v(out,outb)`` is not a vector there, so the command measures each output apart and subtracts in Python. ngspice's ``reset`` reads ``.temp`` again, so the temperature is set with ``option temp`` after it.

SAE from the control's driver
   The offset deck fired SAE from a kit buffer with a 20 ps edge on the measured amplifier alone, while the macro fires it from the control's SAE buffer and driver into eight columns and 3 fF of wire. The deck now takes READ_END from a kit buffer (sg13g2_buf_2, in place of the sense-timing stage), and the control's buffer and driver (cadet_ctl_inv, 1/0.5 um and 2/1 um) drive SAE with the macro's 3 fF and a stand-in for the other seven columns (next note). OUT and OUTB drive a cadet_output with ISO low in place of the kit NAND latch. Every new element is placed after the measured amplifier, because ngspice draws mismatch in netlist order. With the kit buffer put back on SAE and the new elements removed, samples 1 and 2 at tt read 20.0546 and -1.1828 mV before trim, exactly the old deck's figures, so old and new runs of a sample are the same amplifier. On nominal devices at tt (extracted sense amplifier, offset and trim_step benches with ``--samples 0``) the offset at code 0 moved from -0.70 to +3.78 mV, the step from codes +3 and -3 from 3.84 to 3.05 mV and the mean step out to code 7 from 2.69 to 2.27 mV.

Stand-in for the other seven columns
   Seven drawn amplifiers on SAE made a transient about ten times longer, so the CI deck loads SAE with the gates of seven amplifiers' SAE devices (two 1.5/0.13 um tail fingers, the 0.5 and 0.3 um resets, and the 0.15/0.6 um inverter to ISO) as kit devices with m=7 or m=14 and no mismatch, and with a kit capacitor for their wire. The drawn column's extracted netlist puts 4.86 fF of wire on SAE, all of it inside the sense amplifier's cell, so seven columns carry 34 fF. Against seven drawn amplifiers, each on its own balanced bitlines with the measured column's loads, that stand-in put the offsets at codes 0, +/-3 and +/-7 up to 0.69 mV (tt), 0.47 mV (ss) and 0.80 mV (ff) away (first run of the same command), and the step per code 3 % high, because the drawn amplifiers' inner nodes (IN, INT, TAIL) first follow SAE and then fall against it as they fire, so SAE rises faster at first and slower at the top. With 42 fF the largest difference was 0.41 mV at tt and 0.60 mV at ff, and with 50 fF it is 0.42 mV or less at all three corners, so the stand-in's capacitor is 50 fF. Coupling 17.8 fF of the wire to the output of a real inverter to ISO, which falls as SAE rises, overshot (1.05 mV at code +7, tt). The seven columns as 56 repeated devices and as five devices with m put SAE's 10 to 90 % crossings within 1 ps of each other at tt, ss and ff, and two devices seven times as wide took 2.8 s a transient against 4.2 s for the 56 (tt, 10 fC). The comparison is ``make offset-columns`` (nominal devices, two staircases half a step apart at each code, extracted sense amplifiers), and took 2,367 s of CPU for the three corners. The stand-in's SAE reaches half supply 20 to 90 ps late, while its rise is within 0.02 ns:

   .. list-table::
      :header-rows: 1

      * - Figure
        - tt, stand-in
        - tt, drawn
        - ss, stand-in
        - ss, drawn
        - ff, stand-in
        - ff, drawn
      * - SAE 50 % time after the source edge (ns)
        - 0.306
        - 0.258
        - 0.461
        - 0.372
        - 0.224
        - 0.204
      * - SAE rise, 10 to 90 % (ns)
        - 0.449
        - 0.444
        - 0.641
        - 0.622
        - 0.325
        - 0.329
      * - offset at code 0 (mV)
        - 3.69
        - 3.50
        - 3.26
        - 2.85
        - 6.10
        - 5.90
      * - offset at code +3 (mV)
        - -5.81
        - -5.85
        - -3.30
        - -3.71
        - -6.05
        - -6.05
      * - offset at code -3 (mV)
        - 12.46
        - 12.25
        - 9.30
        - 8.95
        - 17.25
        - 16.85
      * - offset at code +7 (mV)
        - -12.14
        - -12.10
        - -7.83
        - -8.24
        - -13.85
        - -13.85
      * - offset at code -7 (mV)
        - 18.40
        - 18.07
        - 13.56
        - 13.20
        - 24.65
        - 24.25

Time step through the slow SAE edge
   With the control's driver, SAE rises in about 0.4 ns at tt, and at ngspice's charge tolerance of 10 fC (chgtol) the truncation-error check no longer limits the time step through the decision, because the amplifier's charges are a few fC. The nominal offset then depended on the time step by up to 1.5 mV, where the old deck's 20 ps edge held it within 0.2 mV. An ideal 0.4 ns ramp on SAE in place of the driver read 2.40 and 3.41 mV at code 0 with 10 fC and 0.1 fC, so the edge itself is the cause. The deck sets chgtol to 1 fC, which comes within 0.15 mV of the converged figures and costs about 1.9 times a transient at 10 fC. The command keeps 10 fC for the coarse and guided staircases, which only aim the fine one. Offsets in mV on nominal devices at tt, extracted sense amplifier, stand-in of 34 fF:

   .. list-table::
      :header-rows: 1

      * - Deck and charge tolerance
        - Code 0
        - Code -7
        - Code +3
        - CPU, 9 transients
      * - new, 10 fC
        - 2.87
        - 17.13
        - -6.60
        - 28 s
      * - new, 1 fC
        - 3.42
        - 18.51
        - -6.23
        - 54 s
      * - new, 0.1 fC
        - 3.55
        - 18.70
        - -6.17
        - 77 s
      * - new, 0.01 fC
        - 3.54
        - 18.66
        - -6.20
        - 100 s
      * - old, 10 fC
        - -0.65
        - 18.13
        - -12.63
        - 26 s
      * - old, 0.01 fC
        - -0.65
        - 18.33
        - -12.78
        - 80 s

   A relative tolerance of 1e-5, trtol=1 or a 10 ps largest step moved the figures the same way, to within 0.2 mV of the converged ones, at a similar cost. On the rebuilt amplifier 1 fC reads 3.05, -23.08 and 14.17 mV at codes 0, +7 and -3 against 3.36, -22.85 and 14.40 mV at 0.1 fC (nominal devices at tt), so it is within 0.32 mV there. Breakpoints every 10 or 20 ps through each decision at 10 fC cost as much and read 0.27 mV from 1 fC.

Sample time with the slow SAE
   With the 1 ns READ_END pulse, SAE is high from about 0.3 to 1.33 ns after the source edge at tt, 0.44 to 1.50 ns at ss and 0.21 to 1.28 ns at ff. At the old sample time of 0.95 ns every decision within 1 mV of balance at ss read below 1 mV, and the staircase put the nominal offset at ss at 3.68 mV against 2.64 mV from the decisions that the outputs finally settled to. A wider pulse leaves less time for the reset: with 1.1, 1.2 and 1.3 ns at ss, LAT and LATB started the next firing 1.9, 6.3 and 11 mV apart depending on the decision before (0.5 mV with 1 ns), and a test 0.3 mV from balance followed the previous firing's +/-5 mV input (Memory between firings at ss). At ff the outputs begin to reset about 0.1 ns after SAE falls, and read 1.32, 1.22 and 0.70 V at 1.35, 1.40 and 1.45 ns. The pulse stays 1 ns and the period 2.5 ns, the outputs are sampled at 1.35 ns, and the bitlines step at 1.5 ns, after the sample. These figures come from the deck with the 34 fF stand-in at 10 fC, on the extracted sense amplifier and nominal devices.

   At ss the decisions nearest balance still have not resolved at the sample. Over the fine staircases of the runs below, the decision nearest balance read at least 0.5 VDD in 95 of 140 staircases at tt, in every one at ff (four), and below 0.1 VDD in 7 of 140 at tt, three of three at ss (as low as 0.002 VDD), two of three at sf and two of five at fs. Their signs still gave monotonic staircases in every run, but their share moves the interpolated crossing by up to half a step (0.2 mV). Resolving them needs a longer period or a faster reset than the 2.5 ns period and the 1 ns pulse allow.

A late decision disturbs the next firing
   A step that lands within a few microvolts of balance resolves only as SAE falls, and the firing after it can read reversed. In the first sweep at 10 fC, code -7 read +0.37 V at 17.176 mV and -1.20 V at 17.576 mV, so the staircase was not monotonic. Staircases of 0.1 mV steps stopped the same way at tt and ff in the stand-in comparison, even at 1 fC. The bench keeps its 0.4 mV fine step, and the comparison halves its quantization with a second fine staircase half a step over the first.

Trim sweep and wide draw
   The trim-code bench (trim_codes) sweeps all 15 codes and prints the least fall from one code to the next (row trim_monotonic, at least 1.25 mV at tt) and the full code's reach, half the span from -7 to +7. A code of one bit is guessed from the design step and any other from its bits' moves, so each code takes one fine staircase and bit 2 a guided one first (18 transients, 92 s). On nominal devices at tt (extracted sense amplifier):

   .. list-table::
      :header-rows: 1

      * - Code
        - -7
        - -6
        - -5
        - -4
        - -3
        - -2
        - -1
        - 0
        - 1
        - 2
        - 3
        - 4
        - 5
        - 6
        - 7
      * - Offset (mV)
        - 18.39
        - 15.55
        - 12.57
        - 9.85
        - 12.56
        - 9.49
        - 6.46
        - 3.78
        - 0.34
        - -2.68
        - -5.74
        - -2.82
        - -6.05
        - -8.89
        - -12.01

   The least fall is -2.92 mV, from code +3 to +4, the step from +3 and -3 is 3.05 mV and the reach 15.20 mV. Bit 2 moves the offset about as far as bit 1, so codes 3 and 4 and codes -3 and -4 swap, which the step from +/-3 alone never saw. The row trim_range_wide takes the trim margin over 40 fixed-seed samples at tt. signoff runs the 40 samples once for both trim-range rows, so the first 20 are those of the locked rows (a trial with rows of 2 and 3 samples made three runs). In the 40-sample run (offset bench, tt, extracted sense amplifier) the raw offset spans -10.80 to 30.00 mV, and the margin is below 0 at samples 1 (-5.21 mV), 6 (-0.56 mV), 22 (-1.71 mV) and 26 (-14.08 mV). Sample 26 is left at 14.08 mV after trim at the full code, above the 12 mV row, and the locked trim_range row now misses at samples 1 and 6. Both planted trim faults are still caught by the trim-step row on the new deck: the swapped sign reads -3.10 mV and the narrow weight-2 plate 4.71 mV.

Staircases of eight fine steps
   A fine staircase that follows a guess or a guided staircase now takes 8 steps (2.8 mV) in place of 14, and one that follows the 5 mV coarse staircase keeps 14, so each still covers the bracket before it. The measures are control-language meas commands written for each staircase's length, in place of the deck's 14 fixed .meas lines. With the design step at the rebuilt trim's 3.6 mV a run at ss took 6 transients and 25 s of CPU against 8 transients and 31 s (two samples, two at once). The sweep of every code moved from the trim-step bench to trim_codes, so the two planted trim faults rerun only the step from codes +3 and -3 (13.6 s at tt). The whole CI then took 10,923 s of CPU, past its 3 CPU-hours, with the offset command at about 27 s a run over 120 runs. The runs at the corners other than tt now skip the full code, because the trim range rows are judged at tt alone, and estimate the code from the design step. The search measures the neighbour of its estimated code only where the residual exceeds 0.3 of the mean step, the first staircase at a corner takes 14 fine steps because the held code moves by up to about 4 mV from tt, the return check at tt repeats the four steps about the crossing, and the firings start 1.5 ns sooner. On two samples each at ff and fs the command took 103 s of CPU against 138 s, with the same codes and offsets after trim within 0.3 mV.

CPU of the offset command
   The macro's driver, the output stage and the stand-in made a transient about 1.4 times longer at 10 fC, and the 1 fC charge tolerance costs about 1.9 times more. At tt the command takes the offset at the held code from its own search and skips the return to tt, and a design step near the mean step to code 7 (2.25 mV on that amplifier, 3.6 mV on the rebuilt trim) puts code 7 in its first fine staircase. Single runs, CPU seconds of the whole command:

   .. list-table::
      :header-rows: 1

      * - Run
        - Before
        - Now
      * - offset, tt, nominal devices
        - 14.7
        - 28.0
      * - offset, ss, nominal devices
        - 15.5
        - 39.1
      * - offset, ff, nominal devices
        - 21.3
        - 40.4
      * - offset, 40 samples at tt, mean
        -
        - 22.5
      * - offset, 3 samples each at ss, ff, sf, fs, mean
        -
        - 36.6
      * - trim step
        - 9.3
        - 92
      * - trim step, fault_trim_sign and fault_model_step
        -
        - 135 and 111

   The command was then over its CPU of before. Scaled by the last CI run's ratio of 27 s a run in CI to about 15 s a single run, the offset bench with the 20 added runs of trim_range_wide and the three sweeps (trim_step and its two faults) would have added about 1.3 CPU-hours to CI, past its 3 CPU-hours. What was cut is in Staircases of eight fine steps.

Offset command at the CPU line
   The CI run of commit dd51078 took 11,003 s of CPU against its 10,800 s, with the offset command at about 25 s a run over 120 runs. Three cuts of the simulator's own effort did not serve. A 0.2 ns largest time step in the offset deck, in place of the 50 ps that its print step sets, saved about 9 % of one run at tt and moved the residual by 0.09 mV. In the whole-macro benches XSPICE lowers trtol to 1; lifting it to 7 or 3 (option xtrtol) stopped the access and macro benches at tt with a time step too small, and a 1 ns largest step stopped the macro bench at 2.5 ns the same way. A 0.3 or 1 ns largest step in the cell-margin bench cut its time points by a third and saved no CPU, and moved the write margin by 30 ps. What was kept is in the offset command. Each staircase now starts one unmeasured firing ahead of its first measured one instead of two, which moved the offsets of 8 samples at tt by at most 0.09 mV. The runs at the corners other than tt find code 0 only to the guided 1 mV step, since the offset before trim and the trim range are judged at tt, and then measure the estimated code and its neighbour with fine staircases as before. The first staircase at a corner is centred on the residual moved by that corner's mean move over the 20 samples (ss +0.8, ff +1.8, sf -0.6 and fs +2.7 mV), since centred on the residual it needed 0.6 and 1.1 more staircases a run at ff and fs. On the offset rows' 120 runs (signoff sim, eight at once) the first two cuts took 2,786 s of CPU against 3,120 s, with every code held as before except one near tie at tt (sample 14, -1.90 mV at code 3 against 1.86 mV at code 2) and the offsets after trim within 0.33 mV of the earlier ones. In that trial and in one with the corner search alone, ss sample 13 stopped: a fine step landed at balance, its decision was still unresolved at the 1.35 ns sample at ss, the next firing read reversed, and the staircase was not monotonic (A late decision disturbs the next firing). Such a staircase now runs once more half a step higher, and a second miss still fails. The CI run of commit 3d43724 then took 10,805 s of CPU, the offset command 2,454 s against 2,953 s, while the whole-macro benches, whose decks had not changed, took about 370 s more than in the run before. An access deck at tt took 249 s of CPU alone against 299 s among eight simulations at once, so signoff now runs seven at once on a machine of eight cores, and the CI run of commit 82690f3 took 10,324 s of CPU in 1,520 s with the same figures (design review, R8).

Control
-------

Hold race from gated clocks
   The capture flip-flops were first clocked through kit clock gates (sg13g2_lgcp_1), which added 0.12 ns of clock delay at tt. The address flip-flops then raced inputs that change 0.2 to 0.3 ns after CLK, and a read of word 3 selected word 2. Every flip-flop is now on one sg13g2_buf_8 clock.

Read ended late
   Ending a read only through the reset of the access flip-flop put the wordline fall 0.55 ns after SAE at tt. WLEN is now gated by the reset term ahead of the flip-flop, so the wordline falls about 0.45 ns after SAE at tt.

Slow fall of the gated clocks
   The gated clocks fell through a 0.6 um NMOS and a 0.6 um NAND pull-up, about 0.25 ns at sf, so the masters of the data flip-flops opened while their slaves still passed. In CI a cell-margin run at sf (sample 7) stopped there with a time step too small, as all eight masters flipped, and the access bench at ss stopped with the same message at 177.5 ns, a point that was not examined. Tighter tolerances passed both runs, but the fall itself was the fault. Both edges now have 1.2 um devices, and both runs pass.

Slow write-end node on the wordline NAND
   The last write-end stage's slow node (WRITE4) drove the wordline enable NAND directly. At ff, 1.32 V, 105 C with wcs passives the wake bench stopped there with a time step too small, during the write of word 1, while the node fell at about 1.3 V/ns through both the NAND and the next inverter. The NAND now takes the end from two inverters later (WRITE6). That alone took about 1.5 fF of gate off the node and shortened the write wordline at ff from 2.21 to 1.82 times the cell's flip time, so the stage's inverter was widened to 1.2/0.45 um to carry the same load, which gives back 2.15.

Operating point of a second decoder
   A second decoder on a ramped rail in the control bench made the operating point fail at ss, whether its rail was at 0 V or powered. That case was moved to a run of its own.

Footed stages on the slow timing nodes
   The sense-timing and write-end stages were first drawn with a footer in the pull-down of the inverter after each slow node, cut by RWL_LOW or WRITE0 as the stage starts, so that the slowly falling node could draw no short-circuit current. The write-end outputs then floated through the write and were coupled down to -0.19 V, and the access bench at tt stopped with a time step too small at 37.0 ns, in its first write. In the control block bench the footers saved nothing measurable (sense stage and SAE driver 48.4 fJ a cycle against 47.1 fJ). The short-circuit share of these stages is a few fJ a cycle (next note), so they are plain inverters again, drawn as leaf cells with the old sizes. A 4 um write-end device, tried with the footers to make up for their earlier trip, lengthened the write wordline from 1.36 to 1.69 ns at tt and was returned to 3 um.

Charge by node group
   The control's charge was split by node group with each group's elements on a VDDP of their own behind a 0 V ammeter, in a rerun of an access run folder (``scripts/control_charge.py``), averaged over the alternating writes and reads of the access bench at tt. Flat is the control of commit 7808565, before is the control drawn from its leaf cells (commit 23c7755), and after is the present control, with plain flip-flops and drivers sized for their loads (Plain and resettable flip-flops, Drivers sized for their loads). All three are on the schematic control with the extracted column. The loads column is an estimate for the leaf-cell control: C V\ :sup:`2` of every node the group drives, each rising once per event, from the widths in the netlist at 1.69 and 1.44 fF/um of NMOS and PMOS gate and 0.90 and 0.73 fF/um of drain (the kit's tt models, 0.13 um), and for SAE the charge its driver draws while SAE rises.

   ==========================  ========  =======  =======  ==========
   Group (fJ a cycle)          Flat      Before   After    Loads
   ==========================  ========  =======  =======  ==========
   clock and clock gates       61.7      58.7     46.3     55
   thirteen flip-flops         87.8      95.5     88.4     58
   WLEN                        20.9      21.0     19.3     14
   replica wordline            23.3      23.3     23.2     23
   write end                   19.3      19.3     19.3     16
   sense timing                12.3      13.0     13.0     9
   SAE driver                  99.9      100.6    100.3    89
   PRE_N                       58.6      58.5     49.7     57
   WEN                         26.8      26.7     24.0     29
   total                       410.6     416.5    383.5    350
   ==========================  ========  =======  =======  ==========

   Short-circuit current is not where the charge goes. The slow self-timed nodes cost about 3 fJ a cycle in the write end, 3 in the sense-timing stage and 11 in the SAE buffer and driver as READ_END rises, about 1.7 uW together. In the leaf-cell control most of the difference from the loads was in the flip-flops, whose masters follow the pins through minimum transmission gates, and the rest is capacitance. SAE draws about 140 fC a read (170 fJ, about 118 fF), because each drawn column puts two 1.5 um tails, 1.6 um of reset devices and about 5 fF of wire on it, against the 38 fF of the block bench. The external loads (PRE_N, WEN, SAE, DQ, AQ, WLEN and READ_END) take about 205 fJ a cycle, and the clock tree with the flip-flops' own nodes about 100 fJ, half of the clock's share in the gated-clock drivers' own gates and drains. RWL's load is mostly the gate of the sense-timing device (0.75/1.5 um, about 18 fJ a read, less in writes, where its channel is cut).

Reset in every flip-flop
   The thirteen flip-flops were first one drawing, so the reset that only the access flip-flop needs (a NAND in the master and a NOR at the output, tied off in the other twelve) was in all of them. The output NOR's widths and the slave gate were set per instance, but the master NAND and the NOR's extra drain still cost about 8 fJ a cycle against plain flip-flops, more than the smaller gated-clock drivers (1 um NAND and a 1.6/1 um inverter, from 1.2 um and 2.0 to 2.4/1.2 um) saved. The flip-flops are now two drawings (next note).

Plain and resettable flip-flops
   The twelve flip-flops without reset use a plain drawing (cadet_dff), and the access flip-flop keeps its reset in a drawing of its own (cadet_dffr). In the plain flip-flop the master's NAND is a 0.3/0.15 um inverter and the output NOR an inverter, whose single PMOS needs half the width of the two in series: 0.5/0.3 um on the address outputs, 0.3/0.2 um on the data outputs and 0.25/0.15 um on WEQ. The access flip-flop's output went from 0.8/0.3 to 0.5/0.2 um with a 0.15 um slave gate, for the 1.3 fF of the WLEN NAND and about 1 fF of the precharge NAND. Every flip-flop keeps its clocked keepers and minimum clocked devices, about 1 fF on each clock phase, and all of them take CK and CKB from their clock gate, with no local clock inverters. Unclocked ratioed keepers would halve those gates but were not tried, because the master is written through a minimum transmission gate from a 0.15 um inverter. The data flip-flops are clocked only in writes and the address flip-flops only in accesses. Their masters follow the pins while the gated clock is low, which in the access bench costs no extra transitions: each data pin changes once a cycle, and a master held shut through the reads would take the same step at the next write. The power-up start is unchanged. Only the access flip-flop is reset, by PRE_HOLD through the reset NOR, and the other flip-flops come up in any state behind the gated clocks, which PRE_HOLD holds off.

Drivers sized for their loads
   The gated-clock NAND went from 1 to 0.6 um and its buffer from 1.6/1 um to 0.8/0.5 um for the five flip-flops on the access clock and 1/0.6 um for the eight on the write clock (the clock gate now takes its output sizes as wg, wpb and wnb). The PRE_N driver went from 2/1 to 1/0.5 um with a 0.3/0.15 um buffer, for the column's 20 to 23 fF, and the WEN driver from 1.6/0.8 to 1/0.5 um with a 0.3/0.15 um buffer, for 22 fF. The WLEN inverter went from 1.6/0.6 to 1.2/0.6 um, and the WLEN NAND keeps 0.6/0.6 um (next note). In the control block bench at tt the control takes 363.8 fJ a write, 295.3 fJ a read and 29.0 fJ in an idle cycle, against 410.5, 319.7 and 32.2 fJ before. CLK to the wordline is 697 ps against 676 ps, most of it from the smaller gated-clock drivers, the read wordline falls 245 ps after SAE against 253 ps, the write wordline is 1.35 ns wide against 1.36 ns, and PRE_N rises 221 ps ahead of the wordline against 231 ps.

Read swing set by the WLEN fall
   The bitline swing of a read moved with the time from SAE to the wordline's fall, by 1.5 to 2 mV for each picosecond of that time in the control block bench, because the tails and the wordline both pull the bitlines down in that window (Bitline swing after SAE). A first sizing with a 0.3/0.45 um WLEN NAND and a 0.8/0.3 um WLEN inverter slowed the fall, and the swing at tt rose from 465 to 491 mV (access bench, rerun of the tt deck). With the NAND's PMOS and the inverter's NMOS back at 0.6 um the fall came out faster than before, and the swing read 419 mV, but the 0.45 um NAND pull-down and a 0.5/0.2 um access flip-flop output made CLK to the wordline 52 ps slower in the control block bench (728 against 676 ps at tt). The NAND is 0.6/0.6 um again, the WLEN inverter 1.2/0.6 um and the access flip-flop 0.8/0.2 um with a 0.3 um slave gate, which gives a swing of 450 mV at tt against 465 mV and 697 ps from CLK to the wordline. The fall of WLEN is a lever on the read swing row, which is open, and by the widths' gate and drain capacitance a wider NAND PMOS and inverter NMOS would shorten it further for about 1 fJ a cycle each.

Decoder
-------

Read wordline ended at SAE
   A read wordline ended through the control's end signal, WLEN, the enable inverter and the tree, and fell about 0.25 ns after SAE at tt, so the low bitline kept falling (swing 466 mV against the 400 mV row). Each NOR node now has a 0.3 um NMOS gated by READ_END, which the control raises two inverters ahead of SAE in reads only. It pulls the open node down against the tree for the few stages until ENB rises, and the wordline falls with SAE. With the drawn sizes the access bench at tt reads a swing of 260 mV (255 to 278 mV from -40 to 105 C) with the lowest high bitline at 1.07 V, and READ_END stayed below 6 mV in all eight write cycles, so a write keeps its wordline. The eight gates load READ_END with about 4 fF.

Slow nor node into the first driver
   The NOR node rises through four PMOS in series, and the first driver (1/0.3 um) tripped high on it, so the wordline rose late. A first driver of equal widths trips low and lets the wordline rise earlier for less energy. With it, a tree of 1, 0.6, 0.5 and 0.4 um instead of 1.5, 1, 0.8 and 0.6 um and a smaller enable inverter (first row of the table below), the split at SAE in the access bench at tt rose from the datasheet's 121 mV to 162 mV.

Driver and tree sizes
   With the read ended by READ_END, the sizes were trimmed on the access bench at tt with an ammeter in each group of the decoder (address inverters, enable, tree, first drivers, wordline drivers). The wordline drivers took 6.6 uW, of which the 39.5 fF wordline needs about 5.7 uW, the first drivers 0.9 uW, the tree 1.25 uW and the enable 0.7 uW. Each variant is listed below with the decoder's share, the split at SAE and the swing, all at tt.

   .. list-table::
      :header-rows: 1

      * - Root, enable, first driver, wordline driver (um)
        - Decoder
        - Split
        - Swing
        - Whole bench
      * - 1, 0.6/0.3, 0.4/0.4, 1.6/1
        - 9.75 uW
        - 162 mV
        - 261 mV
        - 119.0 uW
      * - 0.8, 0.6/0.3, 0.4/0.4, 1.4/0.7
        - 9.40 uW
        - 148 mV
        - 263 mV
        - 118.6 uW
      * - 1, 0.4/0.3, 0.3/0.4, 1.6/0.6
        - 9.50 uW
        - 178 mV
        - 329 mV
        - 119.1 uW
      * - 0.6, 0.4/0.25, 0.3/0.3, 1.3/0.6
        - 9.06 uW
        - 137 mV
        - 272 mV
        - 118.3 uW
      * - 0.6, 0.4/0.25, 0.3/0.35, 1.2/0.6
        - 9.004 uW
        - 131 mV
        - 266 mV
        - 118.1 uW
      * - 0.6, 0.45/0.2, 0.3/0.3, 1.2/0.6
        - 8.95 uW
        - 124 mV
        - 255 mV
        - 118.0 uW
      * - 0.6, 0.45/0.3, 0.3/0.3, 1.2/0.6
        - 8.9996 uW
        - 130 mV
        - 260 mV
        - 118.2 uW

   A narrow wordline NMOS lets the wordline rise with less fight and so raises the split, but it slows the fall and widens the swing (third row). The last row is the drawn one. Its split is above the 121 mV that the access bench read at tt before these changes, and the tree is 0.6, 0.6, 0.5 and 0.4 um from the root to the leaves.

   With the drawn sizes the access bench reads these figures, and the cell-margin bench at ff keeps a write wordline of 2.23 times the cell's flip time (three samples). The macro bench at tt reads all 192 bits.

   .. list-table::
      :header-rows: 1

      * - Corner
        - Split at SAE
        - Swing
        - Lowest high bitline
        - Read access
      * - tt, 27 C
        - 130 mV
        - 260 mV
        - 1.07 V
        - 1.57 ns
      * - ss, -40 C
        - 127 mV
        - 220 mV
        - 0.97 V
        - 2.50 ns
      * - ss, 105 C
        - 117 mV
        - 231 mV
        - 0.97 V
        - 2.60 ns
      * - sf
        - 105 mV
        - 224 mV
        - 0.97 V
        - 1.91 ns
      * - ff
        - 115 mV
        - 355 mV
        - 1.14 V
        - 1.16 ns
      * - fs
        - 132 mV
        - 264 mV
        - 0.95 V
        - 2.10 ns

Slow enable edge at sf
   With a 0.2 um NMOS in the enable inverter (second last row above) the access bench at sf, -40 C stopped at 176.9 ns with a time step too small at the bench's clock buffer, 1.9 ns after the edge of a write. With the enable inverter's NMOS at 0.25 or 0.3 um the same deck ran through, so ENB's slow fall into the root and the eight pull-downs was taken as the cause, as with the slow nodes in Time steps that collapsed at one point. The NMOS stays at 0.3 um, which costs about 0.05 uW at tt.

Slow enable rise at ss, 105 C
   With the control's drivers sized for their loads and the decoder's enable inverter at 0.45/0.3 um, the access bench at ss, 105 C stopped at 77.99 ns with a time step too small at the bench's clock buffer, 2.99 ns after the edge of a write, as WRITE6 fell and WLEN with it. Each change had run through that corner on its own. The same deck ran through with the trapezoidal method, with a 50 ps largest step, and with the enable PMOS at 0.6 um. The PMOS is 0.6 um again, as in the first cut of the resized decoder, so ENB rises into the root and the eight pull-downs as fast as it did before. The access bench at ss then read 2.52 ns at -40 C and 2.62 ns at 105 C with all 80 bits.

Output stage
------------

Set and reset inverters
   The output latch was a NAND pair set and reset through inverters on OUT and OUTB, so a toggling read switched SET_N or RESET_N, a NAND stack and both data nodes, and Q followed OUT four stages later. The latch is now a NOR pair driven by OUT and OUTB directly, with ISO as a third input of DATA's NOR so that the latch is cleared while isolated. Q follows OUT two stages later, and the isolation NOR was cut from 2/0.6 to 1.6/0.5 um. In the access bench at tt the latches took 3.49 uW against 6.46 uW and the isolation 4.56 uW against 4.75 uW, 8.05 uW for the stage against its 10 uW line.

Power
-----

Control and sense amplifiers over budget
   The whole access bench draws 199.6 uW at tt against the 100 uW row (203 uW in its first run). The thirteen kit flip-flops take about 31 fJ each per clock, about 40 uW at 100 MHz before any access, and the control with its decoder took about 123 uW in accesses. The sense amplifiers take about 170 fJ a firing at the worst code, about 68 uW for eight of them at 50 MHz of reads, against 40 uW planned. Kit flip-flops cannot meet the plan's 18 uW for clock, flip-flops, pulse and SAE chain, so the control needs its own flip-flops on a lighter clock, and the sense amplifier needs smaller integration nodes. The row stays open with its figure.

Sense amplifier energy, first attempt
   A variant with one weighted trim unit per bit (three per node instead of seven), a 2.9/0.27 um input pair, 5.2/0.27 um latch NMOS and smaller output inverters took 117 fJ a firing at the worst code at tt, against 169 fJ, and decided in 326 ps at ss with 75 mV. Its offset after trim at ff reached -9.2 mV on sample 2, and two of twenty tt samples stopped the offset command, so it was not taken into the macro. In this StrongARM the integration nodes fall to about 0.15 V before the latch nodes separate, so the latch NMOS mismatch counts about 1.6 times at the input, and energy times offset variance stays roughly constant for a given trim. The sense amplifier's share of the power row needs a change of topology or of the trim's reach, not of sizes.

Control power, first attempt
   A control built from the project's own transistors was tried: thirteen static transmission-gate master-slave flip-flops with minimum clocked devices, a reset only on the access flip-flop, two small clock inverter pairs in place of the kit's buf_8, a replica wordline scaled to a quarter, and long-channel inverters in the delay chains. In the control block bench at tt the control and decoder took 52 uW in accesses (123 uW with kit flip-flops) and 6 uW idle (43 uW), and the whole access bench took 129.5 uW at tt against 199.6 uW. It was not taken into the macro, for three reasons met in the whole-macro runs. The macro's operating point failed at sf and ss, and no nodeset, node shunt or source stepping cured it at every corner. Started from 0 V instead (uic), the macro ran, but the co-simulated sequencer then never left its reset-less state in the wake bench, so the header stayed on and the power-down current read 6.9 uA at ff. And at ss, -40 C the access bench read 36 of 64 bits and the macro bench 108 of 192, a failure not yet diagnosed; the new flip-flops' hold margin against inputs that change 0.2 ns after the edge is the first suspect. The decoder alone takes 11.5 uW and the loads that the control drives about 15 uW, so the decoder is the next place to look as well.

Hold at ss with own flip-flops
   In the rebuilt control, words 1 to 6 of the back-to-back writes kept their power-up state at ss (56 of 80 bits in the access bench), because a pin that rose 0.2 ns after the edge passed the master's PMOS before the gated clock had risen. The data, address and WE pins now pass two small inverters ahead of their flip-flops, and the gated-clock drivers were widened. This was the cause of the first attempt's read errors at ss, -40 C.

Floating node in the write-end stack
   Two 0.15/1.5 um devices in series in each write-end stage left a floating node between them, and the tt access bench stopped with a time step too small. One 0.15/3 um device per stage replaced them, and the stage still slows as the cell's access device does.

Slow reset of the access flip-flop
   The read and write end signals came from slow timing nodes, so the access flip-flop's reset rose over about 0.3 ns, and ngspice stopped about 1.84 ns after a write edge. Both ends now pass two more inverters before the reset.

Wordline fall after SAE
   Ending a read through the flip-flop reset and a NOR left the wordline falling well after SAE. WLEN is now a NAND of the access flip-flop and the buffered ends, which takes one stage out of both its rise and fall. The wordline still falls about 0.25 ns after SAE at tt, through the decoder's stages, and a NAND of WLEN into each wordline driver gained nothing.

Bitline swing after SAE
   In the access bench at tt the low bitline of a read fell to about 0.75 V (swing 458 to 466 mV against the 400 mV row) and the high one to 1.05 V. SAE rises over about 0.4 ns on its 8 tails, so the tails open from about 0.35 V on while the isolation devices turn off only when SAE passes about 0.8 V, and both bitlines fall about 0.2 V in that window. The wordline, which falls about 0.25 ns after SAE, adds the rest. Returning the precharge two stages after SAE (an AOI on PRE_OFF) gave 458 mV, because PRE_N fell only as the low bitline reached its minimum. A driver three times stronger for SAE gave 529 mV and cut the split at tt from 119 to 86 mV, because the tails then opened fully within the isolation delay. Both were dropped. The swing is set inside the sense amplifier by the isolation delay against its tail, so the next attempt belongs to the amplifier and its drawing. Isolating before the tail opens made the decision slow (Isolation at SAE itself), so that attempt needs a smaller input pair or a tail that opens more slowly, checked against the offset rows.

Measures inside the power-up ramp
   The first PRE_N and wordline crossings of the control's block bench fell inside the power-up ramp, so it read the precharge lead as -19 ns. Its edge measures now start after the ramp.

Ratioed master keeper
   In that attempt's first flip-flop an always-on ratioed keeper in the master latch was fed through a two-PMOS NOR that could not overpower it. The enable sat at 0.75 V, no wordline fired and about 130 uW flowed. The master keeper was made clocked, and only the slave keeper ratioed against the flip-flop's own forward inverter.

Power, second attempt
   The rebuilt control (own static flip-flops with clocked keepers, clock gates that take EN, WE and PRE_HOLD from the pins through latches open while CLK is low, a write end through long NMOS stages, a quarter-size replica wordline) took the access bench to 126.6 uW at tt with the first-cut sense amplifier and column, but it lost writes at ss (hold, above). With the hold fix it took 128.7 uW. On the same bench the control with its drivers took 39.1 uW, the decoder 7.8 uW, the sense amplifiers 55.1 uW, the bitline restore 13.0 uW, the output latches 6.4 uW, the write drivers 1.1 uW and the rest on VDD 6.2 uW, measured with 0 V ammeters in each block's VDDP in a copy of the tt deck.

Power, third attempt
   The sense amplifier was rebuilt for energy (one divider per trim weight, a 4/0.36 um input pair, a 1/0.3 um latch, isolation of the inputs at SAE), which cut a firing from 154 to 73.6 fJ at the worst code at tt in its block bench, and the drawn column replaced the schematic one. The access bench then took 123.8 uW at tt against 100 uW. The control is still about twice its 18 uW line, because its clock gates, delay inverters on the pins and the PRE_N, SAE and WEN drivers switch every access, and the sense amplifiers' share is about 30 uW at 50 MHz of reads. The next steps are the control's drivers (A0 at the root of the decoder tree, smaller gated-clock drivers now that the pins are delayed, a narrower sense-timing device). After three recorded attempts the row stays open with its best figure.

Power, fourth attempt
   The control was rebuilt from leaf cells of its own (Charge by node group, under Control), with smaller gated-clock drivers, a sense-timing output of 0.8/0.2 um for the decoder's read-end load, and the footed stages dropped. The access bench took 124.4 uW at tt against 123.7 uW before, with the control at 41.65 uW (41.1 before), the decoder 10.57, the precharge, write drivers and sense amplifiers 59.98, the output latches 6.47, the output isolation 4.75 and the array 1.49, from the block ammeters in a copy of the tt deck, on the schematic control with the extracted column. The control's 25 uW line is out of reach by sizing and by removing short-circuit current, which is about 1.7 uW of the 41.65. Its external loads alone take about 20 uW, 8.5 uW of it SAE, so the line needs a lighter SAE load in the column and a clock tree and flip-flops that switch well under the 150 fJ a cycle they take now.

Power, fifth attempt
   The plain flip-flops and the drivers sized for their loads (Plain and resettable flip-flops, Drivers sized for their loads, under Control) took the access bench to 120.2 uW at tt against 124.4 uW, with the control at 38.35 uW (41.65 before), the decoder 10.56, the precharge, write drivers and sense amplifiers 59.07, the output latches 6.45, the output isolation 4.75 and the array 1.50, from the block ammeters in a copy of the tt deck, on the schematic control with the extracted column. The control's charge fell from 416.5 to 383.5 fJ a cycle (Charge by node group). At tt the read swing is 450 mV against 465 mV and the split 117.7 mV against 117.1 mV. Read access at ss is 2.550 ns at -40 C and 2.641 ns at 105 C, and the split at sf is 84.2 mV at -40 C and 75.7 mV at 105 C, where the same deck with the leaf-cell control reads 76.5 mV. The write wordline at ff is 2.13 times the cell's flip time (2.15 before) and 2.53 times at ff, 1.08 V (2.49), with a write margin of 0.61 and 0.91 ns (margins bench, three samples). The split is 96.4 mV at ff and 128.6 mV at fs (105 C, the lower end of each), every corner read all 80 bits with no quiet-write fault, and the entry write kept 16 bits at ss and sf. A first sizing reached 373.8 fJ a cycle (37.38 uW), but its slower WLEN fall raised the swing to 491 mV (Read swing set by the WLEN fall), and restoring the WLEN NAND and the access flip-flop's output cost 9.7 fJ a cycle.

   The 25 uW line (250 fJ a cycle) stays out of reach. If the smaller SAE load in the column takes 30 to 40 fJ off the SAE driver, the control comes to about 345 to 355 fJ a cycle, 34.5 to 35.5 uW. The estimates below are from the group charges and the loads' widths. SAE would keep about 65 fJ, which leaves 185 fJ for the rest. The loads that the cycle must switch outside the control take about 75 fJ of that: PRE_N about 29 fJ (20.3 fF once the column's precharge is halved), WEN about 16 fJ (22 fF in every write), the eight DQ wires about 20 fJ (every data bit toggles in the access bench's writes) and WLEN, AQ and READ_END into the decoder about 10 fJ. The replica wordline, write end and sense-timing stage take 55.5 fJ, set by the gates of their long tracking devices (the 0.75/1.5 um sense-timing device and the two 0.15/3 um write-end devices), which must keep tracking the cell's access device. That leaves about 55 fJ for the clock, the thirteen flip-flops and the driver chains, which take about 153 fJ now (283.2 fJ without SAE, less the loads and the tracking stages). The flip-flops' clocked gates alone take about 26 fJ (about 1 fF a phase each, five flip-flops every cycle and eight more in writes), and the gated-clock drivers' own gates and drains about 20 fJ. The line therefore needs a different clocking scheme (flip-flops with fewer clocked devices on one phase, or latches for the data), which changes the hold and power-up behaviour the notes above rest on, and tracking stages with smaller gates, rather than more sizing.

Power, sixth attempt
   Made beside the fourth and fifth attempts, on the flat control of commit 7808565: with the read wordline ended at SAE, the decoder resized and the output latch driven from OUT and OUTB (Decoder and Output stage), the access bench took 118.2 uW at tt against 123.7 uW. The power rerun of that run split it as control 41.2 uW, decoder 8.9996 uW (at its 9 uW line with nothing to spare), precharge, write drivers and sense amplifiers 58.9 uW, output latches 3.50 uW, array 1.50 uW and isolation 4.56 uW. The first cut of this attempt (first row of the table in Driver and tree sizes) took 119.0 uW: control 41.3, decoder 9.75, columns 58.9, output latches 3.50, array 1.49 and isolation 4.56 uW. Across the decoder variants of that table only the decoder and the columns moved, the columns from 58.9 to 59.4 uW with the widest swing. The row stays open, and the control is the block furthest above its line.

Power, seventh attempt
   The control of the fifth attempt, the decoder, output stage and read end of the sixth, and the column's 0.15 um precharge and SAE branch change, merged, with the decoder's enable PMOS at 0.6 um (Slow enable rise at ss, 105 C), took the access bench to 113.8 uW at tt in the clean CI run of commit cce1e4c, against 123.7 uW before the fourth attempt. The read swing at tt came to 254 mV and the split at sf to 93.1 mV. The rerun of that run's tt deck with an ammeter in each block's supply (make datasheet-power) had not finished after 50 minutes of CPU, against 4.2 minutes for the deck itself, so this run's split by block was not measured, and the datasheet's power plot still shows the run of commit 334a40a. Earlier reruns of the merged design with the ammeters crawled the same way through the first cycle after power-up, and one with a 50 ps largest step was too slow to finish as well. The split of each part before the merge is in the fourth to sixth attempts. The row stays open. The control's line needs SAE's load cut in the sense amplifier's mirrored drawing and a lighter clocking scheme (fifth attempt), and the sense amplifiers' line the amplifier's own rework.

Power after the trim rework
   With the sense amplifier's latch pull-downs doubled and its trim banks redrawn (Offset spread against the reach, Trim weights on the drawn nodes), the access bench took 120.66 uW at tt in the clean CI run of commit 82690f3, against 113.8 uW in that of commit cce1e4c. The amplifier's firing rose by about 18 fJ, about 7 uW at the access bench's 50 MHz of reads. The split by block was not rerun.

Write wordline and offset after the power work
   In the clean CI run of commit cce1e4c the worst write wordline at ff was 2.09 times the cell's flip time (sample 15: a 1.204 ns wordline over a 0.577 ns flip), against 2.15 on sample 20 in the run of commit 334a40a, where sample 20 now reads 2.17. The worst moved to another sample as the wordline's edges changed with the smaller wordline drivers and the control's drivers, and the three-sample margin runs made during the work (2.13 to 2.23) did not reach sample 15. It stays above the 2.0 target and has not been won back. The worst offset after trim rose from 8.75 mV (ff, sample 14) to 8.97 mV (ff, sample 19) after SAE's Metal2 branch was removed from the column, which moved the amplifier's nominal offset at every corner (Sense amplifier, SAE load), while the trim reach at tt rose from 0.21 to 0.61 mV. Both are to be won back with the sense amplifier's mirrored drawing, which removes the SAE couplings that set the offset's corner shift.

Write pulse shorter than the cell's write at ff
   The kit flip-flop control ended a write about 0.44 ns after the wordline rose at ff, 1.32 V, 105 C, while the cell needs 0.49 ns there, and the macro bench read back 97 of 192 bits at ff. Logic delay speeds up at ff while the cell's long access device slows when hot, so no chain of logic cells tracks it. The rebuilt control ends a write through two stages that each pull down through one 0.15/3 um NMOS, so the pulse slows as the access device does. Its write wordline is 1.44 ns wide at tt (2.1 times a 0.68 ns flip) and 1.30 ns at ff (1.8 times 0.71 ns), and the macro bench reads all 192 bits at ff.

Operating point of the whole macro
   With the own-transistor control the whole macro's operating point failed at sf and then at ss (dynamic and true gmin stepping, source stepping, then the transient fallback), with singular-matrix warnings on the trim units' middle nets, on internal nodes of off stacks and on PSP's internal nodes. Nodesets on the flip-flops and the pulse loop did not cure it, and a shunt of 1 Tohm from every node to ground (option rshunt=1e12) cured one corner and not the next. With the kit flip-flop control the operating point converges at every corner. The benches no longer look for one: VDD ramps from 0 V with every node at 0 V, which is how the macro starts in use, and the own flip-flops are held quiet by PRE_HOLD until the sequencer releases it.

Co-simulation from a zero start
   Started with uic, the d_cosim sequencer in the wake bench of the first cut kept all its outputs but one at their initial 0, so the header was on through the off cycles. RST_N then came from a launch flip-flop, which ramped up in whatever state it took. RST_N now comes from a kit buffer and is low from time zero, and the sequencer's reset branch acts at the first rising edge of CLK while RST_N is low. Every whole-macro bench now starts from a power-up ramp with uic, and the wake bench at tt read 0.013 uA in power-down with the header off.

Column power, precharge and write hold
   Before these changes the access bench at tt took 123.7 uW, split as the control 41.1 uW, the decoder 10.6 uW, the columns 59.9 uW, the output latches 6.5 uW, the array 1.5 uW and the isolation 4.7 uW. With the 0.15 um precharge and keepers in the write driver it took 124.2 uW (40.5, 10.5, 60.9, 6.5, 1.5 and 4.8 uW), and with keepers beside the equaliser 124.0 uW (40.8, 10.5, 60.4, 6.5, 1.5 and 4.7 uW). The 0.15 um precharge alone takes 123.0 uW (40.5, 10.6, 59.7, 6.5, 1.5 and 4.7 uW), and that is the design. Every figure comes from the access bench at tt and 27 C on the extracted column with the power rerun that puts an ammeter in each block's supply.

SAE load and power
   With SAE's Metal2 branch removed from the column (Sense amplifier, SAE load) the access bench at tt took 122.8 uW, split as the control 40.4 uW, the decoder 10.6 uW, the columns 59.6 uW, the output latches 6.5 uW, the array 1.5 uW and the isolation 4.7 uW, against 123.0 uW (40.5, 10.6, 59.7, 6.5, 1.5 and 4.7 uW) before, with the control's SAE driver unchanged. With that driver scaled to 1.95/0.975 um in a copy of the control the bench took 122.7 uW (40.3, 10.6, 59.7, 6.5, 1.5 and 4.8 uW). The figures come from the same bench and rerun as above.

Model and sequencer
-------------------

SAE load in the model's control deck
   The control block bench's 38 fF estimate on SAE put SAE 0.16 ns early against the whole macro at tt (0.88 against 1.04 ns), and the model's access came out 15.5 % short of the transistor read. The model's control deck now loads SAE with the eight sense amplifiers, and clock to SAE reads 1.028 ns against 1.037 ns in the macro.

Schematic column in a command bench
   Without cadet_column in the model bench's cell list the netlist carried no drawn column, and the bench fell back to the schematic column, which lost its wire loads when the column was drawn. The split rate then read 676 mV/ns against 476 mV/ns. The model bench lists cadet_column, and includes the schematic column only when the netlist has none.

Wordline and SAE spacing in the column deck
   A kit buffer rose the wordline far faster than the decoder does, so the decoder now drives the model's column deck. Its delay then put SAE only 0.12 ns after the wordline, for a 10 mV split. The deck moves the SAE source by the measured miss and runs again until the spacing matches the control deck's within 20 ps, which takes one or two runs.

Read end in the model's column deck
   The column deck's READ_END source follows its SAE source by the control's lead, and the first run placed SAE as far after the WLEN source as the control places it after the wordline. READ_END then rose about 0.3 ns before the decoder raised the wordline, no wordline reached VDD/2 and the model bench stopped at tt. The control deck now measures WLEN to the wordline, and the first run adds it to the SAE source's shift. The model's read access then agrees with the transistor read within 1.7 % at tt.

Linear trim in the model
   The model took one step a column from the offsets at codes +3 and -3, so its full code reached seven steps, 26.8 mV at tt. The drawn amplifier's bit 2 is worth little more than its bit 1, and on nominal devices at tt the single-bit codes +1, +2 and +4 moved the offset by 4.03, 8.05 and 8.70 mV and codes -1, -2 and -4 by 3.60, 7.58 and 8.14 mV, so the full code reaches 20.8 and 19.3 mV. The model therefore counted columns as trimmed that the amplifier cannot reach, and code +4 even moves the offset less than code +3. The model bench now measures the offset at code 0 and at the six single-bit codes, and the model sums the weights of the bits set on the code's sign (model bench at tt, drawn sense amplifier, signoff sim on commit de96eb1).

Staircase guess for bit 2
   Each single-bit code is measured on one fine staircase around a guess from the weights already found, with bit 2 guessed at twice bit 1, the weight that its divider is sized for. On the drawn amplifier that guess misses by about 7 mV, and the search takes two more transients, ten a corner against eight when every guess lands. The model bench took 81.1 s of CPU at tt and 87.5 s at ff, against 77.3 and 79.1 s with the step from codes +3 and -3 (signoff sim of the model bench on commits de96eb1 and e06b678, drawn sense amplifier). The guess stays binary, so that it lands in one transient once the bits are at their binary weights.

Print step in the block decks
   A 5 ps print step in ``.tran`` also caps the time step, and the control deck took 31 s. With 0.1 ns it takes 8.5 s.

Forked tasks in Icarus
   Forking a task per column from an automatic task shared its arguments, so only column 7 came up, and Icarus refuses automatic declarations inside a fork. Each column of the model now has its own generate block, woken by an event.

String case in Icarus
   A case statement on a string stopped vvp with "%cmp/u operand width mismatch". The model matches its parameter names with if and ==.

Header at time zero in the model
   The model's ``always @(HDR_N)`` missed the value set at time zero, so the rail never rose. The model evaluates the header once its figures are loaded.

Power grid on a small core
   A 53 um core stopped the sequencer's flow at the power grid (PDN-0185), because the platform's TopMetal1 stripes need a wider core. The core is 76.8 by 75.6 um in a 113.4 um die, at about 14 % utilisation.

Slack at each corner
   The flow's final timing report gives only the worst slack over both corners. The flow script takes the slack of each path group at each corner inside the final report's session, once the routed SPEF is read, with the derate of the SDC applied.

Zero-width pulses in Icarus
   An OR of two registers that change in opposite directions on one edge shows no pulse in Icarus, so the testbench's glitch check catches only a change away from an output's own edge, or two changes in one time step. Freedom from glitches rests on each gated output (CLAMP, PRE_HOLD, HDR_N[1]) combining registers clocked on opposite edges, which only a gate-level run could show.

X-optimism in the reset test
   With READY's reset removed from a copy of the sequencer, the reset test still passed, because at the first edge the unknown state fell to the default branch of the case, which gave READY 0. The test also fails when an output is already known before the first edge, which shows that it starts from unknown state, but a missing reset on an output decoded from a case can still hide. Every output register of the sequencer keeps an explicit reset value for this reason.

Datasheet measurements
----------------------

Noise measures in a control block
   ngspice 45 rejects ``.meas noise`` (unrecognized analysis type), and the results of dot measures are not vectors in the control language. The noise deck measures the integration time with the control language's meas and runs noise from ``.control`` with the band that it computes.

Noise band cut short by the sweep grid
   A decade sweep stops at the last grid point below its stop frequency. From 1 kHz to 2.5 GHz at 20 points a decade it stopped at 2.24 GHz and read a resistor's known noise 5 % low. The sweep now starts exactly six decades below the band edge.

Circulating access current counted as the cells'
   With the bitlines near 0 V in power-down, the high nodes' access current flows through the bitlines into other cells' low nodes and reaches the array ground. Taking that ground current as the cells' own leakage gave an access share of 7.5 % at ff. A reference cell with its bitlines at VDD now gives the cells' own leakage, and the access share reads 88.5 %.

Precharge gate current counted as bitline current
   The hold-current bench took the current from the bitlines as all that the precharge supply gave, 60.7 pA at tt. The cell's supply and that figure summed to 82.7 pA, while 71.5 pA reached the cell's ground, and a rerun with 0 V sources on the precharge gate and the wordline found 10.6 pA leaving through the precharge gate and 0.55 pA through the access gates. The precharge gate now has a source of its own, its current is taken out of the bitline figure (50.1 pA at tt), and a test with a known gate current covers it.

No measures with a raw file
   ngspice in batch mode with ``-r`` runs no ``.measure``, so the wake rerun for the datasheet's plot prints no wake_ns. The datasheet takes wake_ns from the run that the rerun copied.

Layout
------

Minimum MIM below MIM.f
   A cap_cmim of 1.14 by 1.14 um is 1.2996 um2, which the kit's MIM.f (1.30 um2) flags, and Magic's cap_cmim generator refuses sides below 2 um. The MIMs are drawn by the layout script, and the smallest is 1.14 by 1.15 um, inside LVS's 1 % tolerance.

TopMetal1 sets the trim unit
   Each MIM top plate needs TopMetal1 at least 1.64 um wide and 1.64 um from other nets, and TopVia1 must stay 1.17 um from Vmim, so the two MIMs of a unit cannot sit side by side in half a column. Each unit stacks its lower MIM, the middle-net landing and Ca vertically, and bit 0's 3.42 um lower MIM takes a row of its own in each bank.

Wide-metal check missed plates
   The rule script first used KLayout's shielded separation check, and two wide MIM plates 0.24 um apart gave no pair, because each plate's own edges shielded the other. The check is now unshielded, with a test of two wide lines facing each other.

Empty layout from another kit's rc file
   With PDK set to another kit, Magic loaded its minimum technology, reported every layer unknown and wrote an empty GDS with exit status 0. The script exits 1 unless the technology is ihp-sg13g2, the Makefile names the kit's magicrc, and it sets PDK itself rather than taking it from the environment.

Via pad on the input track
   A VSS via stack in the sense amplifier's top band put a Metal2 pad on the IN strap and shorted IN to VSS, which Magic's DRC showed only as a notch. The rail now reaches the VSS strap through a Metal3 jog.

Mirror set after the first shape
   In the loop that draws the isolation devices the mirror sign was set after the first shape, so the INB device lost its gate and BLB was shorted to INB through the diffusion. LVS reported a missing PMOS, and the sign is now set first.

Unequal input wiring
   The cross-quad input pair joins IN at the top and bottom lines and INB at the middle line, so IN had 3.9 fF of wire against 2.0 fF on INB. Open stubs and equal strap lengths now give 4.3 and 4.0 fF.

Benches and measures
--------------------

Plot labels after the first plot
   The plot command names each plot's run from the checkout's state when it draws that plot, and it writes the access plot into doc/ before the wake and power plots. Drawn into doc/, the later plots were therefore labelled with local changes that were only the first plot. The plots of the clean CI run of commit cce1e4c were drawn into a folder outside the checkout and copied into doc/. The command itself is unchanged.

Wake bench stopped at ff with wcs passives
   At the crossing of ff, 1.32 V and 105 C with wcs capacitors and resistors, the wake bench stopped at 76.5 ns, during the write of word 1 after the first wake, with a time step too small. The stop lay on the slow write-end node where it drove the wordline NAND (Slow write-end node on the wordline NAND). With the NAND fed two inverters later the same crossing woke in 30.98 ns with 0.71 uA in power-down (make crossings, wake at ff_wcs, schematic).

Planted trim fault that moved nothing
   The first trim-sign fault swapped the steering in the sense amplifier's schematic only. The macro configuration simulates the drawn sense amplifier, so the trim-step row did not move and the fault was not caught. A designer who swaps the steering in the schematic carries it into the drawing, so the planted fault now swaps it in both, where LVS still matches and the trim-step row reads -3.78 mV.

Trip point taken during a write
   The cell-margin bench first took each inverter's trip point as the value of one storage node when the other crossed VDD/2 during a write. The node pulled by the bitline is already near 0 V by then (-84 mV at tt), because the far node rises slowly through its long pull-up, so the estimate was meaningless. The trip point is now found on a copy of the cell's inverter, drawn without mismatch and swept slowly in the same run, so only the cell's own read excursions carry mismatch. A dc sweep in the same deck was tried first, but its measures cannot enter the transient's.

Write time of a one
   Counting the write from the node that rises made a write of one look 0.3 ns slower than a write of zero, because that node rises through the long pull-up after the cell has already flipped. The flip is now the moment the two storage nodes cross.

Long nested measures
   A single .meas param line that nested max() or min() over 64 measures made ngspice report an undefined parameter. The worst case is now taken per read first (eight terms), then over the reads.

Sparse solver fill-in at ss, -40 C
   At ss and -40 C a whole-macro iteration took about 270 ms against 18 ms at tt, and the macro, access and wake benches ran past their time-outs. Almost all of it was the factor step of ngspice's default sparse solver, whose pivoting fills the matrix when the off devices' conductances are that small. With KLU (option klu) the same 5 ns took 10 s instead of 218 s, and the solver is now KLU for every bench.

Offset decisions near balance
   At ngspice's default reltol of 1e-3 one step of the 0.4 mV fine staircase could read reversed near balance, and four of a hundred offset runs stopped (not monotonic, no crossing, or timestep too small at ff and sf). The offset deck sets reltol=1e-4 for its own transients.

Differential find
   ``.meas find v(a,b)`` on hierarchical nodes fails with "no such vector". The split is now measured as two finds and their difference.

Double clock edges in the co-simulated sequencer
   An adc_bridge with a band between in_low and in_high passes an unknown state on each edge, and Verilog counts both 0 to x and x to 1 as rising edges. The sequencer then stepped twice per clock. Both thresholds are now set to VDD/2.

d_cosim output delay
   d_cosim delays its outputs by 1 ns unless told otherwise, which put the sequencer's outputs 1 ns after the clock. The model sets delay=0.2n, about a kit flip-flop's clock-to-output, and kit buffers drive the macro pins.

Time steps that collapsed at one point
   Three runs stopped with a time step too small, the step cut down to about 1e-22 s at one point: a cell-margin run at sf (sample 7, 10.41 ns), the access bench at ss (177.5 ns) and, after the write-end change, the macro bench at ff (106.4 ns). In the two that were examined a slow node was passing a gate's threshold (the gated clocks in the margin run, the write-end node in the macro run). Any small change of tolerance moved the stop or removed it, which points at Newton's convergence test and not at the circuit. An abstol of 10 pA (ngspice's default is 1 pA) passed all three, and every configuration now sets it. No row reads a current below about 10 nA. After the control's drivers were sized for their loads, two more runs stopped the same way at the end of a write, as the write-end node passed the threshold of its buffer: the access bench at ss, 105 C (77.99 ns) and the model's transistor read at tt (26.76 ns). Fifty Newton iterations a time point instead of ten stopped both at the same instants, and an abstol of 100 pA passed both, so the macro's configurations now set 100 pA. The drawn column's configuration keeps 10 pA. After the latch pull-downs were doubled (Offset spread against the reach) the macro, wake and entry-write benches at ss stopped the same way at 4.633 ns, during power-up, as the address flip-flops settled, and the model's transistor read at sf at 2.850 ns, at the end of the supply ramp, on the bench's clock buffer. abstol of 1 nA, gmin of 10 pS, 100 Newton iterations, maxord=2 and the sparse solver all stopped at the same instants. A voltage tolerance of 10 uV (vntol, 1 uV by default) passed the three ss runs, and the macro configurations now set it. The model read at sf still stopped, and passed with a 0.1 ns print step, which caps the time step, with a supply ramp 0.1 ns longer, or with a rounded ramp end. The model read now uses the 0.1 ns step.

CI time
   The CI run before these changes took about 4.5 CPU-hours against 3. ngspice spends over 90 % of a whole-macro run evaluating about 2,300 PSP devices, at about 3.8 Newton iterations a time point and 200 time points a clock cycle, so only fewer devices or fewer cycles shorten a bench. Looser tolerances did not pay on the access bench at tt: reltol=2e-3 saved 11 % and moved the access time by 0.7 %, abstol=1e-10 with vntol=1e-5 stopped with a time step too small, and a 1 ns maximum step, trtol=10 and device bypass saved nothing. ngspice sets trtol to 1 for the whole circuit when XSPICE devices (the d_source stimulus, its bridges, d_cosim) are present, so trtol has no effect on the whole-macro benches. The eight capture flip-flops took 19 % of the access bench's time. Q now carries the D-pin capacitance of a kit flip-flop and is read 0.2 ns before the next edge, the kit flip-flop's setup time at the slow corner with a fast data edge. The access bench interleaves its first writes with the reads (25 cycles instead of 31), the macro bench leaves reset for its first access two cycles sooner, and the cell-margin bench releases PRE_HOLD before its first edge (50 ns instead of 65 ns). The whole .ci/run then took 1133 s on 8 cores and about 2.4 CPU-hours (design review, R8).

Simulation time
   At reltol=1e-4 the access bench needed about 3,800 Newton iterations for 20 ns, about 2,600 PSP devices at about 20 ms an iteration, so the macro bench would have run for most of an hour. At ngspice's default reltol of 1e-3 with gear integration the same 20 ns took 790 iterations. The access pins are also launched from kit buffers instead of flip-flops, which removes about 360 devices; RST_N and PD still come from flip-flops.
