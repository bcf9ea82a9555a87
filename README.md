# CADET

CADET is a 64-bit SRAM hard macro (8 words by 8 bits) for IHP SG13G2, built as the always-on scratch and retention store of a low-power microcontroller. It keeps its data through a power-down that cuts all of its periphery, and wakes to a defined ready state under a SystemVerilog power-mode sequencer. The array uses an 8T cell whose two NMOS footers, each gated by the opposite storage node, cut hold leakage. Each column has a StrongARM sense amplifier with a 4-bit signed trim of switched MIM dividers, so the offset of every column is a designed, measured and trimmed quantity.

Every device is sg13_lv, from 1.08 to 1.32 V and -40 to 105 C. Leaf cells are xschem schematics, the column and the macro are SPICE, and everything is simulated in ngspice with the kit's models. The datasheet is [doc/datasheet.rst](doc/datasheet.rst).

## Block diagram

```
              A[2:0] EN WE     D[7:0]          TRIM0..7[3:0]
                 |               |                   |
CLK --> [cadet_control: input flip-flops, pulse, PRE_N from replica wordline, WEN, SAE chain]
                 |               |                   |
      [cadet_decoder 3:8 + WL drivers]-+-> WL[7:0] --+-- [cadet_wl_clamp, always-on]
                 |                                   |
                 |   cadet_column x8: [cadet_precharge] [8 x cadet_bitcell] [cadet_write_driver] [cadet_sense_amp]
                 |                                   |
                 |                    [cadet_output: latch, isolation on VDD] -> Q[7:0]
VDD ---[cadet_header: 2 segments, VDDP discharge, decap]--- VDDP (periphery)
[cadet_sequencer, SystemVerilog]: PD RST_N -> HDR_N[1:0] CLAMP ISO PRE_HOLD READY
```

## Results

The figures come from `.ci/run` in a clean clone of commit 82690f3 on 27 December 2026 (`signoff run signoff/cadet.toml` and `signoff run signoff/cadet_column.toml`, 1520 s on 8 cores and 10,324 s of CPU, with an empty HOME). The macro runs with the drawn column extracted (capacitance only) in place of the schematic one, and the offset, trim-step, trim-code and trim-range rows run on the drawn sense amplifier, fired through the control's SAE driver, so those rows are marked extracted. The cell-margin bench runs on the schematic cell with its column's loads as capacitors. The model row compares the model with a transistor read of the macro, the sequencer rows come from Icarus, and the flow rows from the routed sequencer. Each figure is the worst over the corners and samples that its row names. Where the design keeps a margin inside a row, the status names the design's own target (design notes, Design margins).

| Row | Limit | Worst | Where | Source | Status |
|---|---|---|---|---|---|
| Bits read back, typical | at least 192 | 192 | tt | extracted column | met |
| Bits read back, every corner | at least 192 | 192 | every corner | extracted column | met |
| Read access | at most 3.0 ns | 2.63 ns | ss, 105 C (2.54 ns at -40 C) | extracted column | met, inside the 2.7 ns target |
| Bitline split at sense enable | at least 50 mV | 93.1 mV | sf | extracted column | met, above the 75 mV target |
| Average power, 100 MHz | at most 100 uW | 120.7 uW | tt | extracted column | missed, open |
| Wake-up | at most 40 ns | 32.4 ns | ss, 105 C (32.3 ns at -40 C) | extracted column | met |
| Wake-up, stretch | at most 20 ns | 32.4 ns | ss | extracted column | missed (stretch) |
| Power-down current | at most 3 uA | 0.70 uA | ff | extracted column | met |
| Offset after trim, 20 samples | within 12 mV | 5.66 mV | ff, sample 15 (3.33 mV at ss) | extracted sense amplifier | met |
| Offset after trim, stretch | within 6 mV | 5.66 mV | ff, sample 15 | extracted sense amplifier | met (stretch) |
| Offset before trim, 20 samples | reported | -13.8 to 13.0 mV | tt | extracted sense amplifier | reported |
| Trim reach beyond the offset | at least 0 mV | 10.97 mV | tt, sample 11 | extracted sense amplifier | met |
| Column area | reported | 868.7 um2 | | layout | reported |
| Access data (own row) | at least 80 bits | 80 | every corner | extracted column | met |
| Write in the power-down request cycle (own row) | at least 16 bits | 16 | ss, sf | extracted column | met |
| Quiet write cycles (own row) | 0 | 0 | every corner | extracted column | met |
| Read swing (own row) | at most 400 mV | 248 mV | tt | extracted column | met |
| Trim step (own row) | 2.5 to 4 mV | 3.82 mV | tt | extracted sense amplifier | met |
| Least fall from one trim code to the next (own row) | at least 1.25 mV | 3.21 mV | tt, codes -7 to +7 | extracted sense amplifier | met |
| Trim reach beyond the offset, 40 samples (own row) | at least 0 mV | 10.97 mV | tt, sample 11 | extracted sense amplifier | met |
| Cell write margin (own row) | at least 0 ns | 0.62 ns | ff, sample 6 | schematic | met |
| Write wordline over flip time (own row) | at least 1.5 | 2.09 | ff, sample 15 | schematic | met, above the 2.0 target (2.15 in the run of 334a40a) |
| The same at ff, 1.08 V (own row) | at least 1.5 | 2.45 | ff, 1.08 V, sample 13 | schematic | met, above the 2.0 target (2.49 in the run of 334a40a) |
| Cell read disturb (own row) | at least 0 mV | 391 mV | fs, sample 7 | schematic | met |
| Column read delay (column configuration) | at most 400 ps | 274 ps | fs | extracted column | met |
| Model read access against the transistors | at most 15 % | 2.44 % | sf | model, extracted column | met |
| Sequencer testbench failures | 0 | 0 | | RTL in Icarus | met |
| Sequencer outputs unknown after reset | 0 | 0 | | RTL in Icarus | met |
| Sequencer setup slack, 100 MHz, 5 % derate | at least 0 ns | 1.93 ns | slow Liberty | routed layout | met |
| Sequencer hold slack, 5 % derate | at least 0 ns | 0.074 ns | fast Liberty | routed layout | met |
| Sequencer detailed-route violations | 0 | 0 | | routed layout | met |

The drawn column passes the kit's DRC and LVS in its own configuration, and its planted fault (a missing via) is caught by LVS. The planted trim-sign and trim-weight faults are caught by the trim-step row (-3.78 and 4.57 mV against 2.5 to 4 mV), and the planted sequencer fault (ISO released at the wake edge) by the sequencer testbench. Only the average power row stays open, in [signoff/pending](signoff/pending). CI took 1520 s against its 30 minutes on 8 cores and 10,324 s of CPU against its 3 CPU-hours (10,800 s), with the split by bench in the design review under R8. In the same run the trim at tt on nominal devices falls by at least 3.21 mV from each code to the next and reaches 25.2 mV at the full code, and the 40 samples before trim have a standard deviation of 6.85 mV. The model's long runs (10,000 random accesses at each corner and a production trim of 1,024 columns) are in the datasheet.

## Tools

The project needs the machine's ngspice 45 (with OSDI and the Icarus bridge of d_cosim), xschem, Icarus Verilog, Magic, KLayout with its Python module (in `$PYTHON_EXE`), OpenROAD with the stock flow in `$FLOW_HOME` (the sequencer's flow), Python 3 with pytest (and matplotlib for the datasheet's plots), GNU make, the IHP SG13G2 kit under `$PDK_ROOT`, and `signoff`, the project's sign-off command. `scripts/setup.sh`, which the make targets below call first, stops with a message naming whatever of these is missing, and installs pytest and matplotlib from PyPI when they are needed and absent. Only `SIGNOFF PASS`, the last line of `signoff run`, is signed off. `SIGNOFF OPEN` means that everything that failed is on the list of open items, [signoff/pending](signoff/pending).

## Use

The main job, the macro bench at the typical corner, which writes, holds through power-down and reads its pattern and prints its figures:

    make macro

All tests, the measurement tests and then `signoff run` on every configuration:

    make check

`make blocks BLOCK=column CORNER=ss` runs one block bench (column, control, sense_amp) while designing. `make layout` draws the column into build/layout, `make layout-rules` measures LU.b and the wide-metal spacing on it, and `make crossings` runs each block's shortest bench at the crossings of process, supply, temperature and passives. `make sequencer` runs the sequencer's testbench and reset test, and `make flow` takes the sequencer through the OpenROAD flow. After a `signoff run`, `make model-random` runs 10,000 random accesses on the model at each corner's figures, `make model-trim` trims 1024 model columns, and `make datasheet-benches datasheet-power datasheet-wake datasheet` make the datasheet's measurements, tables and plots. CI runs `.ci/run`, which checks the tools, builds everything from source and calls `make check`. `make check` runs signoff with one core fewer than the machine has where it has eight or more (SIGNOFF_JOBS), since eight simulations at once slowed each by about a fifth.

## Layout of the sources

| Folder | Contents |
|---|---|
| xschem/ | leaf cells, one schematic a cell, with symbols for the control's own leaf cells; the sense amplifier, decoder and clamps are typed out by the gen_*.py scripts beside them |
| spice/ | cadet_column and cadet_macro |
| layout/ | the Magic Tcl script that draws the column, its sense amplifier as a cell of its own, and the plot script |
| scripts/ | the tool and package check, the measurement of LU.b and the wide-metal spacing rules on a GDS, and the datasheet's table and plot scripts |
| rtl/ | cadet_sequencer.sv |
| model/ | the timed real-number model cadet_macro_model, its read and random-access testbenches, and the production trim |
| benches/ | macro, access, wake, entry_write, cell-margin and column-read decks, the offset and trim-step command, the model command with its block decks, the sequencer's testbenches in sequencer/ and its flow in flow/, block benches, the crossings configuration and the datasheet's measurements in datasheet/, shared measures in meas/ and stimulus vectors with their generator in vectors/ |
| tests/ | measurement tests (pytest) and the planted faults in faults/ |
| signoff/ | the macro's configuration, the drawn column's configuration, the locked limits and the open items |
| doc/ | datasheet with its generated tables and plots, design review and design notes |
