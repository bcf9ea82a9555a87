SHELL := /bin/bash
export PDK_ROOT ?= /opt/pdk
export PDK := ihp-sg13g2
export PYTHON_EXE ?= /opt/eda/bin/python3

BUILD := build
# the control's own leaf cells are netlisted inside cadet_control.spice, with their instance parameters
CONTROL_LEAVES := $(wildcard xschem/cadet_ctl_*.sch xschem/cadet_dff*.sch)
CELLS := $(basename $(notdir $(filter-out $(CONTROL_LEAVES),$(wildcard xschem/*.sch))))
NETLISTS := $(CELLS:%=$(BUILD)/xschem/%.spice)
SEQUENCER := $(BUILD)/rtl/cadet_sequencer.vvp
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: setup setup-test all netlists rtl layout layout-rules layout-plot vectors test check macro trim-sweep offset-columns wake-crossings crossings blocks sequencer flow model-random model-trim datasheet datasheet-benches datasheet-power datasheet-wake clean

all: netlists rtl layout

# tools on the machine, and the Python packages that the tests import
setup:
	@bash scripts/setup.sh

setup-test:
	@bash scripts/setup.sh pytest

# xschem writes each leaf cell as a real .subckt
netlists: $(NETLISTS)

$(BUILD)/xschem/%.spice: xschem/%.sch xschem/xschemrc
	@mkdir -p $(@D) $(HOME)/.xschem
	cd xschem && xschem -n -s -q -x --tcl 'set undo_type memory; set top_is_subckt 1' --rcfile xschemrc -o $(abspath $(@D)) $(notdir $<)
	@grep -q '^\.subckt $* ' $@ || { echo "xschem wrote no .subckt $* into $@"; rm -f $@; exit 1; }

$(BUILD)/xschem/cadet_control.spice: $(CONTROL_LEAVES) $(CONTROL_LEAVES:.sch=.sym)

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
test: setup-test all
	python3 -m pytest -q tests

# everything CI runs; on eight cores or more one core is left free, since eight runs at once slowed each by about a
# fifth (the access bench at tt took 299 s of CPU in CI against 249 s alone) and CI pays that in CPU
SIGNOFF_JOBS ?= $(shell n=$$(nproc); if [ $$n -ge 8 ]; then echo $$((n - 1)); else echo $$n; fi)
check: test layout-rules
	@for config in $(CONFIGS); do echo "== signoff run -j $(SIGNOFF_JOBS) $$config"; signoff run -j $(SIGNOFF_JOBS) $$config || exit 1; done

# the main job: the macro bench at the typical corner
macro: setup all
	signoff sim signoff/cadet.toml macro --corner tt

# runs owed by the design review that CI does not make
trim-sweep: all
	signoff sim signoff/cadet.toml trim_sweep --corner tt --samples 3

offset-columns: all
	signoff sim signoff/cadet.toml offset_columns --corner tt,ss,ff --samples 0 -j 2 --out $(BUILD)/signoff/offset_columns

wake-crossings: all
	signoff sim signoff/cadet.toml wake --corner sf,fs

# the model's long runs on the parameter files of a finished signoff run (the plan's budgets where there is none):
# random accesses against a reference memory at every corner, and a production trim of 1024 columns
MODEL_RUN ?= $(BUILD)/signoff/cadet/spec
MODEL_CORNERS := tt ss ff sf fs
model-random: rtl
	@mkdir -p $(BUILD)/model
	iverilog -g2012 -o $(BUILD)/model/random.vvp model/cadet_macro_model.sv rtl/cadet_sequencer.sv model/cadet_model_random_tb.sv
	@for corner in $(MODEL_CORNERS); do \
	    params=$(MODEL_RUN)/model/$$corner/model_parameters.txt; \
	    if [ -f $$params ]; then plusarg=+params=$$params; else plusarg=; echo "no $$params: the plan's budgets"; fi; \
	    echo "== $$corner"; \
	    vvp -n $(BUILD)/model/random.vvp +accesses=10000 +seed=1 $$plusarg | tee $(BUILD)/model/random_$$corner.log; \
	    grep -q '^failures 0$$' $(BUILD)/model/random_$$corner.log || exit 1; \
	done

model-trim:
	python3 model/production_trim.py --values $(MODEL_RUN)/values.csv --columns 1024 --params $(foreach corner,$(MODEL_CORNERS),$(corner)=$(MODEL_RUN)/model/$(corner)/model_parameters.txt)

# the sequencer's testbench and reset test, and its OpenROAD flow
sequencer: rtl
	signoff sim signoff/cadet.toml sequencer --corner tt

flow:
	signoff sim signoff/cadet.toml flow --corner tt

# datasheet tables and plots from a finished signoff run, and the measurements that only the datasheet reports
DATASHEET_RUN ?= $(BUILD)/signoff/cadet/spec
DATASHEET := $(BUILD)/datasheet

datasheet-benches: netlists
	signoff sim benches/datasheet.toml hold array_leakage sense_noise --corner tt,ff -j 2 --out $(DATASHEET)/benches

datasheet-power:
	python3 scripts/plot_datasheet.py rerun-power $(DATASHEET_RUN)/access/tt --work $(DATASHEET)/power

datasheet-wake: all
	signoff sim signoff/cadet.toml wake --corner tt --at temp=27 -j 1 --out $(DATASHEET)/wake_run
	python3 scripts/plot_datasheet.py rerun-wake $(DATASHEET)/wake_run/spec/wake/tt_temp_27.0 --work $(DATASHEET)/wake

datasheet: setup
	@bash scripts/setup.sh matplotlib
	python3 scripts/datasheet_table.py $(DATASHEET_RUN) --measurements $(DATASHEET)/benches/spec
	python3 scripts/plot_datasheet.py plot $(DATASHEET_RUN) --power $(DATASHEET)/power/run.log --wake $(DATASHEET)/wake/wake.raw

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
