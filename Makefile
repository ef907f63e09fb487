# HOIST-stim
PYTHON ?= python3
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)
CORNER ?= tt
VDDA ?= 3.3
VDDD ?= 1.8
TEMP ?= 27
CODE ?= 7
BENCH_DIR = build/bench/$(CORNER)_$(VDDA)V_$(TEMP)C_code$(CODE)

.PHONY: all tables size rtl gds extract bench crossings test signoff layout flow model records plots clean

# every drawn block, and the ones that the whole-circuit rows simulate extracted
BLOCKS = $(patsubst layout/%.tcl,%,$(wildcard layout/hoist_*.tcl))
GDS = $(BLOCKS:%=build/layout/%.gds)

all: size rtl

tables:
	$(PYTHON) tools/tables.py

size: tables
	$(PYTHON) tools/size.py

rtl: build/hoist_seq.vvp

build/hoist_seq.vvp: rtl/hoist_seq.sv
	mkdir -p build
	iverilog -g2012 -o $@ $<

# the drawn blocks as signoff extracts them for the whole-circuit rows (capacitance)
extract: gds
	signoff extract signoff/hoist_stim.toml $(BLOCKS)

bench: rtl extract
	$(PYTHON) tools/run_deck.py benches/stim.sp --process $(CORNER) --vdda $(VDDA) --vddd $(VDDD) \
		--temp $(TEMP) --param code=$(CODE) --extracted build/extracted --out $(BENCH_DIR) --post stim

crossings: rtl
	$(PYTHON) tools/crossings.py

test:
	$(PYTHON) -m pytest -q tests
	bash tests/logic/run_logic.sh

signoff: rtl
	signoff run signoff/hoist_stim.toml

gds: $(GDS)

layout: gds doc/blocks.png
	for block in $(BLOCKS); do signoff run signoff/$$block.toml || exit 1; done

# Magic's device generators draw each block from the sizes of this run
# Magic goes on past a Tcl error, so the old layout is removed first and a missing one fails.
build/layout/%.gds: layout/%.tcl spice/%.spice spice/hoist_sizes.spice
	rm -f $@
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc layout/$*.tcl
	test -s $@

# in the order of the block table
PICTURE = $(patsubst %,build/layout/%.gds,hoist_core hoist_mirror hoist_guard hoist_outsw hoist_ls)

doc/blocks.png: $(GDS) layout/plot_blocks.py
	$(KLAYOUT_PYTHON) layout/plot_blocks.py $(PICTURE) --out $@

flow:
	bash flow/run.sh

# Block runs at every corner fit the model, on the extracted core, and its STIM entries are
# compared with the transistors. The parameters stay in build/model for the records.
MODEL_RUNS = build/model/signoff/spec/model

model: rtl gds
	signoff sim signoff/hoist_stim.toml model --out build/model/signoff -j 3
	$(PYTHON) model/hoist_model.py $(MODEL_RUNS)

# Needs matplotlib. Draws doc/datasheet from a whole sign-off run and a model bench run, simulating nothing
PLOT_SIGNOFF ?= build/signoff/hoist_stim
PLOT_MODEL ?= $(MODEL_RUNS)
PLOT_RUN ?= the last sign-off run

plots:
	$(PYTHON) tools/plot_datasheet.py $(PLOT_SIGNOFF) $(PLOT_MODEL) --run "$(PLOT_RUN)"

# Records too long for CI, written to doc/records from the parameters of make model
records:
	$(PYTHON) model/records.py $(MODEL_RUNS)

clean:
	rm -rf build
