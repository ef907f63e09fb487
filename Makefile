# HOIST-stim
PYTHON ?= python3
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

layout model:
	@echo "make $@: not built yet, see signoff/pending"
	@exit 1

clean:
	rm -rf build
