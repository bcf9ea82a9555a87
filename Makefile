SHELL := /bin/bash
export PDK_ROOT ?= /opt/pdk
export PDK := ihp-sg13g2
PYTHON_EXE ?= python3

BUILD := build
CELLS := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(CELLS:%=$(BUILD)/xschem/%.spice)
SEQUENCER := $(BUILD)/rtl/cadet_sequencer.vvp
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all netlists rtl layout layout-rules layout-plot vectors test check macro trim-sweep wake-crossings crossings blocks clean

all: netlists rtl layout

# xschem writes each leaf cell as a real .subckt
netlists: $(NETLISTS)

$(BUILD)/xschem/%.spice: xschem/%.sch xschem/xschemrc
	@mkdir -p $(@D) $(HOME)/.xschem
	cd xschem && xschem -n -s -q -x --tcl 'set undo_type memory; set top_is_subckt 1' --rcfile xschemrc -o $(abspath $(@D)) $(notdir $<)
	@grep -q '^\.subckt $* ' $@ || { echo "xschem wrote no .subckt $* into $@"; rm -f $@; exit 1; }

# sequencer for d_cosim
rtl: $(SEQUENCER)

$(SEQUENCER): rtl/cadet_sequencer.sv
	@mkdir -p $(@D)
	iverilog -g2012 -o $@ $<

# the drawn column, and its schematic for LVS: the leaf netlists and the column
LAYOUT := $(BUILD)/layout
layout: $(LAYOUT)/cadet_column.gds $(LAYOUT)/cadet_column.spice

$(LAYOUT)/cadet_column.gds: layout/cadet_column.tcl layout/draw.tcl
	@mkdir -p $(@D)
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/cadet_column.tcl < /dev/null

$(LAYOUT)/cadet_column.spice: spice/cadet_column.spice $(addprefix $(BUILD)/xschem/,cadet_bitcell.spice cadet_precharge.spice cadet_write_driver.spice cadet_sense_amp.spice)
	@mkdir -p $(@D)
	{ echo "* written by make layout: the leaf netlists, then spice/cadet_column.spice"; \
	  cat $(filter $(BUILD)/%,$^) $<; } > $@

# own measurement of LU.b and the wide-metal spacing rules on the drawn column
layout-rules: layout
	$(PYTHON_EXE) scripts/check_rules.py $(LAYOUT)/cadet_column.gds

layout-plot: layout
	klayout -zz -r layout/plot_column.py -rd gds=$(LAYOUT)/cadet_column.gds -rd png=doc/column_layout.png

# stimulus vectors and bit measures are generated files, committed
vectors:
	python3 benches/vectors/gen_vectors.py

# measurement tests
test: all
	python3 -m pytest -q tests

# everything CI runs
check: test layout-rules
	@for config in $(CONFIGS); do echo "== signoff run $$config"; signoff run $$config || exit 1; done

# the main job: the macro bench at the typical corner
macro: all
	signoff sim signoff/cadet.toml macro --corner tt

# runs owed by the design review that CI does not make
trim-sweep: all
	signoff sim signoff/cadet.toml trim_sweep --corner tt --samples 3

wake-crossings: all
	signoff sim signoff/cadet.toml wake --corner sf,fs

# each block's shortest bench at the crossings of process, supply, temperature and passives
crossings: all
	signoff sim benches/crossings.toml column control sense_amp margins wake --corner ss_cold,ff_hot_low,ss_bcs,ff_wcs --out $(BUILD)/signoff/crossings

# block benches, one corner, while designing
BLOCK ?= column
CORNER ?= tt
blocks: netlists
	signoff sim benches/blocks/blocks.toml $(BLOCK) --corner $(CORNER)

clean:
	rm -rf $(BUILD)
