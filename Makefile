SHELL := /bin/bash
PYTHON ?= python3
PYTHON_EXE ?= python3
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
SCH := $(wildcard cells/*.sch)
NETLISTS := $(patsubst cells/%.sch,build/cells/%.spice,$(SCH))

.PHONY: all decks netlists logic layout pex main sine quarter test signoff pytest plots datasheet clean

all: netlists logic

decks:
	$(PYTHON) tools/mkheadroom.py

netlists: $(NETLISTS)

# one xschem run at a time, because ten started in one second can cut a netlist; HOME may be
# empty in CI
build/cells/%.spice: cells/%.sch
	@mkdir -p build/cells $${HOME:-/tmp}/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' \
	  -o build/cells $< > build/cells/$*.log 2>&1
	@grep -q '^\.subckt $* ' $@ || { echo "xschem wrote no subcircuit for $*"; cat build/cells/$*.log; rm -f $@; exit 1; }

# engine image for the converter benches
logic: build/logic/fritfold_cosim.vvp

build/logic/fritfold_cosim.vvp: rtl/fritfold_logic.sv rtl/fritfold_cosim.sv fritfold/logic_build.py
	$(PYTHON) -m fritfold.logic_build

# Magic's Tcl errors leave its exit status at 0, so the GDS files are the check
layout: layout/stage1.tcl
	@mkdir -p build
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc layout/stage1.tcl > build/layout.log 2>&1
	@for c in fold_stage1 trim_dac1; do test -s build/layout/$$c.gds || { echo "Magic wrote no $$c.gds (build/layout.log)"; exit 1; }; done

# signoff's extraction of the drawn cells, then one instance a group of parallel fingers, which
# runs the converter benches about twice as fast
pex: netlists layout
	signoff extract signoff/fritfold_stage1.toml fold_stage1 trim_dac1
	@mkdir -p build/pex
	for c in fold_stage1 trim_dac1; do $(PYTHON) -m fritfold.pex_merge build/extracted/$$c.spice build/pex/$$c.spice || exit 1; done

main: netlists logic layout pex
	signoff sim signoff/fritfold.toml adc_ramp --corner tt --out build/main
	@echo "codes (input, code, ideal): build/main/spec/adc_ramp/tt/ramp_codes.txt"

# sine record against an ideal quantizer
sine: netlists logic layout pex
	signoff sim signoff/fritfold.toml adc_sine --corner tt --out build/sine

# row 1's ramp at quarter-LSB steps, at ss
quarter: netlists logic layout pex
	signoff sim signoff/fritfold.toml adc_ramp_quarter --corner ss --out build/quarter

# stage 1's configuration runs first: side by side with the converter's it slowed the
# calibrations that start together (44 minutes in CI, against 37.5 minutes in turn)
signoff: netlists logic layout pex
	@status=0; signoff run signoff/fritfold_stage1.toml || status=1; \
	  signoff run signoff/fritfold.toml || status=1; exit $$status

# from the whole run in build/signoff, named by RUN (commit, date, machine), and `make sine` in
# build/sine, named by SINE_RUN; plots first, as the datasheet lists them
plots: layout
	@test -n "$(RUN)" || { echo 'make plots RUN="commit, date, machine"'; exit 1; }
	$(PYTHON) tools/plots.py "$(RUN)"
	$(PYTHON_EXE) layout/png.py

datasheet: plots
	$(PYTHON) tools/datasheet.py "$(RUN)" --sine-run "$(or $(SINE_RUN),$(RUN))"

pytest:
	$(PYTHON) -m pytest -q tests

# both run even when the sign-off fails; the target fails if either did
test:
	@status=0; $(MAKE) signoff || status=1; $(MAKE) pytest || status=1; exit $$status

clean:
	rm -rf build
