Design notes
============

Each note records a design failure met while building CADET, with its cause and the fix that was made.

Bitcell
-------

Full-swing reads
   With 0.15/0.13 um access devices the cell read current was about 45 uA, and a bitline emptied within 0.3 ns of the wordline, so every read swung fully. The access devices were lengthened to 1.5 um, which cuts the current to about 10 uA.

Slow write when hot
   With an access device of 0.15/2 um and a pull-up of 0.15/0.5 um, a write at ff, 1.32 V, 105 C took 1.35 ns and QB stalled near the trip point. The long NMOS loses more mobility when hot than the shorter PMOS, so the worst write corner of this cell is hot rather than sf. The pull-up was made 1 um long and the access device 1.5 um, which gives 0.49 ns at ff. A longer pull-up was slower again, because its gate loads the storage nodes.

Hold leakage of long devices
   In this kit a long NMOS leaks more when off than a short one (about 1.1 nA at 0.13 um against about 11 nA at 0.6 to 1 um, ff, 105 C, W = 0.15 um), so the long access device sets the hold current of the cell. The cell's hold current at ff is 9.9 nA, about 0.63 uA for the array.

Benches and measures
--------------------

Long nested measures
   A single .meas param line that nested max() or min() over 64 measures made ngspice report an undefined parameter. The worst case is now taken per read first (eight terms), then over the reads.

Differential find
   ``.meas find v(a,b)`` on hierarchical nodes fails with "no such vector". The split is now measured as two finds and their difference.

Double clock edges in the co-simulated sequencer
   An adc_bridge with a band between in_low and in_high passes an unknown state on each edge, and Verilog counts both 0 to x and x to 1 as rising edges. The sequencer then stepped twice per clock. Both thresholds are now set to VDD/2.

d_cosim output delay
   d_cosim delays its outputs by 1 ns unless told otherwise, which put the sequencer's outputs 1 ns after the clock. The model sets delay=0.2n, about a kit flip-flop's clock-to-output, and kit buffers drive the macro pins.

Simulation time
   At reltol=1e-4 the access bench needed about 3,800 Newton iterations for 20 ns, about 2,600 PSP devices at about 20 ms an iteration, so the macro bench would have run for most of an hour. At ngspice's default reltol of 1e-3 with gear integration the same 20 ns took 790 iterations. The access pins are also launched from kit buffers instead of flip-flops, which removes about 360 devices; RST_N and PD still come from flip-flops.
