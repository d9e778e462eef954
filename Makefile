# Fritfold: build everything from source.
#   make            netlists and the logic's checks
#   make decks      regenerate the headroom deck (tools/mkheadroom.py)
#   make netlists   netlist every schematic with xschem into build/cells/*.spice
#   make main       row 2's ramp at typical (the main job)
#   make sine       a 1.09 MHz sine record at typical beside an ideal quantizer
#   make test       the whole sign-off run and the pytest tests
SHELL := /bin/bash
PYTHON ?= python3
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
SCH := $(wildcard cells/*.sch)
NETLISTS := $(patsubst cells/%.sch,build/cells/%.spice,$(SCH))

.PHONY: all decks netlists logic main sine test signoff pytest clean

all: netlists logic

decks:
	$(PYTHON) tools/mkheadroom.py

netlists: $(NETLISTS)

# One xschem run at a time (ten started in one second can cut a netlist); HOME may be empty in CI.
build/cells/%.spice: cells/%.sch
	@mkdir -p build/cells $${HOME:-/tmp}/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' \
	  -o build/cells $< > build/cells/$*.log 2>&1
	@grep -q '^\.subckt $* ' $@ || { echo "xschem wrote no subcircuit for $*"; cat build/cells/$*.log; rm -f $@; exit 1; }

# the engine's Icarus image that the converter benches co-simulate (d_cosim, ivlng)
logic: build/logic/fritfold_cosim.vvp

build/logic/fritfold_cosim.vvp: rtl/fritfold_logic.sv rtl/fritfold_cosim.sv fritfold/logic_build.py
	$(PYTHON) -m fritfold.logic_build

main: netlists logic
	signoff sim signoff/fritfold.toml adc_ramp --corner tt --out build/main
	@echo "codes (input, code, ideal): build/main/spec/adc_ramp/tt/ramp_codes.txt"

# the transistor sine record near 1 MHz beside an ideal quantizer on the same instants
sine: netlists logic
	signoff sim signoff/fritfold.toml adc_sine --corner tt --out build/sine

signoff: netlists logic
	signoff run signoff/fritfold.toml

pytest:
	$(PYTHON) -m pytest -q tests

# both run even when the sign-off fails; the target fails if either did
test:
	@status=0; $(MAKE) signoff || status=1; $(MAKE) pytest || status=1; exit $$status

clean:
	rm -rf build
