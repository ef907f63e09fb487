# HOIST-stim
PYTHON ?= python3
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)
CORNER ?= tt
VDDA ?= 3.3
VDDD ?= 1.8
TEMP ?= 27
CODE ?= 7
BENCH_DIR = build/bench/$(CORNER)_$(VDDA)V_$(TEMP)C_code$(CODE)

.PHONY: all tables size rtl bench crossings test signoff layout model clean

all: size rtl

tables:
	$(PYTHON) tools/tables.py

size: tables
	$(PYTHON) tools/size.py

rtl: build/hoist_seq.vvp

build/hoist_seq.vvp: rtl/hoist_seq.sv
	mkdir -p build
	iverilog -g2012 -o $@ $<

bench: rtl
	$(PYTHON) tools/run_deck.py benches/stim.sp --process $(CORNER) --vdda $(VDDA) --vddd $(VDDD) \
		--temp $(TEMP) --param code=$(CODE) --out $(BENCH_DIR) --post stim

crossings: rtl
	$(PYTHON) tools/crossings.py

test:
	$(PYTHON) -m pytest -q tests
	bash tests/logic/run_logic.sh

signoff: rtl
	signoff run signoff/hoist_stim.toml

layout: build/layout/hoist_core.gds doc/hoist_core.png
	signoff run signoff/hoist_core.toml

# Magic's device generators draw the core from the sizes of this run
build/layout/hoist_core.gds: layout/hoist_core.tcl spice/hoist_sizes.spice
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc layout/hoist_core.tcl

doc/hoist_core.png: build/layout/hoist_core.gds layout/plot_core.py
	$(KLAYOUT_PYTHON) layout/plot_core.py $< $@

model:
	@echo "make $@: not built yet, see signoff/pending"
	@exit 1

clean:
	rm -rf build
