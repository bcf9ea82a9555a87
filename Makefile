SHELL := /bin/bash
export PDK_ROOT ?= /opt/pdk
export PDK ?= ihp-sg13g2

BUILD := build
CELLS := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(CELLS:%=$(BUILD)/xschem/%.spice)
SEQUENCER := $(BUILD)/rtl/cadet_sequencer.vvp
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all netlists rtl vectors test check macro trim-sweep wake-crossings blocks clean

all: netlists rtl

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

# stimulus vectors and bit measures are generated files, committed
vectors:
	python3 benches/vectors/gen_vectors.py

# measurement tests
test: all
	python3 -m pytest -q tests

# everything CI runs
check: test
	@for config in $(CONFIGS); do echo "== signoff run $$config"; signoff run $$config || exit 1; done

# the main job: the macro bench at the typical corner
macro: all
	signoff sim signoff/cadet.toml macro --corner tt

# runs owed by the design review that CI does not make
trim-sweep: all
	signoff sim signoff/cadet.toml trim_sweep --corner tt --samples 3

wake-crossings: all
	signoff sim signoff/cadet.toml wake --corner sf,fs

# block benches, one corner, while designing
BLOCK ?= column
CORNER ?= tt
blocks: netlists
	signoff sim benches/blocks/blocks.toml $(BLOCK) --corner $(CORNER)

clean:
	rm -rf $(BUILD)
