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

The figures come from `.ci/run` in a clean clone on 25 December 2026 (`signoff run signoff/cadet.toml`, 1545 s on 8 cores), on the schematics with estimated wire loads. No layout is drawn yet, so none is extracted. Each figure is the worst over the corners that its row names.

| Row | Limit | Worst | Where | Source | Status |
|---|---|---|---|---|---|
| Bits read back, typical | at least 192 | 192 | tt | schematic | met |
| Bits read back, every corner | at least 192 | 97 | ff (192 at tt, ss, sf, fs) | schematic | missed, open |
| Read access | at most 3.0 ns | 2.43 ns | ss, -40 C (2.42 ns at 105 C) | schematic | met |
| Bitline split at sense enable | at least 50 mV | 154 mV | ss, 105 C; no value at ff | schematic | open at ff |
| Average power, 100 MHz | at most 100 uW | 199.6 uW | tt | schematic | missed, open |
| Wake-up | at most 40 ns | 32.2 ns | ss, -40 C | schematic | met |
| Wake-up, stretch | at most 20 ns | 32.2 ns | ss, -40 C | schematic | missed (stretch) |
| Power-down current | at most 3 uA | 0.87 uA | ff | schematic | met |
| Offset after trim, 20 samples | within 12 mV | -10.2 mV | ff, sample 2 | schematic | met |
| Offset after trim, stretch | within 6 mV | -10.2 mV | ff, sample 2 | schematic | missed (stretch) |
| Offset before trim, 20 samples | reported | -18.8 to 23.7 mV | tt | schematic | reported |
| Trim reach beyond the offset | at least 0 mV | 1.85 mV | tt, sample 15 | schematic | met |
| Access data (own row) | at least 64 bits | 27 | ff (64 elsewhere) | schematic | open at ff |
| Write in the power-down request cycle (own row) | at least 16 bits | 16 | ss, sf | schematic | met |

The trim step is 3.5 to 3.6 mV a code at tt over the 20 samples. The model, the sequencer's bench and reset test, its flow and the drawn column are not built yet, and stand in [signoff/pending](signoff/pending) with every miss above.

## Tools

The project needs the machine's ngspice 45 (with OSDI and the Icarus bridge of d_cosim), xschem, Icarus Verilog, Python 3 with pytest, GNU make, the IHP SG13G2 kit under `$PDK_ROOT`, and `signoff`, the project's sign-off command. Only `SIGNOFF PASS`, the last line of `signoff run`, is signed off. `SIGNOFF OPEN` means that everything that failed is on the list of open items, [signoff/pending](signoff/pending).

## Use

The main job, the macro bench at the typical corner, which writes, holds through power-down and reads its pattern and prints its figures:

    make macro

All tests, the measurement tests and then `signoff run` on every configuration:

    make check

`make blocks BLOCK=column CORNER=ss` runs one block bench (column, control, sense_amp) while designing. CI runs `.ci/run`, which checks the tools, builds everything from source and calls `make check`.

## Layout of the sources

| Folder | Contents |
|---|---|
| xschem/ | leaf cells, one schematic a cell; the sense amplifier, control, decoder and clamps are typed out by the gen_*.py scripts beside them |
| spice/ | cadet_column and cadet_macro |
| rtl/ | cadet_sequencer.sv |
| benches/ | macro, access, wake and entry_write decks, the offset command, block benches, shared measures in meas/ and stimulus vectors with their generator in vectors/ |
| tests/ | measurement tests (pytest) |
| signoff/ | the sign-off configuration, the locked limits and the open items |
| doc/ | datasheet, design review and design notes |
