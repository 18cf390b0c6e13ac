XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CELLS := comparator ladder release mdac ota cmfb bias
NETLISTS := $(patsubst %,build/netlist/%.spice,$(CELLS))
CONFIG := signoff/megra.toml
RECORDED := benches/recorded.toml
CORNER ?= typ_1p20V_27C

.PHONY: all netlists rtl test ramp signoff comparator-cm mdac-sample ci-time plots results clean

all: netlists rtl

netlists: $(NETLISTS)

# xschem exits 1 with no netlist where HOME has no .xschem folder
build/netlist/%.spice: cells/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	cd cells && xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' -o $(abspath $(@D)) -N $*.spice $*.sch
	@grep -q '^\*\*\.subckt $* ' $@ || { echo "$@: no subcircuit line" >&2; rm -f $@; exit 1; }

rtl: build/rtl/megra_logic.vvp

build/rtl/megra_logic.vvp: rtl/megra_logic.sv
	@mkdir -p $(@D)
	iverilog -g2012 -o $@ $<

test: all
	python3 -c "import pytest" 2>/dev/null || python3 -m pip install -q pytest
	python3 -m pytest -q tests

# main job: the stage's ramp at one corner
ramp: all
	signoff sim $(CONFIG) ramp --corner $(CORNER)

signoff: all
	signoff run $(CONFIG)

# recorded runs outside CI
comparator-cm: all
	signoff sim $(RECORDED) comparator --corner slow_1p08V_m40C

mdac-sample: all
	for corner in typ_1p20V_27C slow_1p08V_85C slow_1p08V_m40C fast_1p32V_m40C; do \
	  signoff sim $(RECORDED) mdac_sample --corner $$corner || exit 1; done

# CPU time of every bench run of the last sign-off, and the CI time it projects
ci-time:
	python3 tools/cpu_times.py build/signoff/megra

# datasheet plot and results table from the last sign-off run
RUN ?= build/signoff/megra
plots:
	python3 -c "import matplotlib" 2>/dev/null || python3 -m pip install -q matplotlib
	python3 tools/plot_ramp.py $(RUN)/spec/ramp/$(CORNER)/conversions.txt doc/ramp.png

results:
	python3 tools/results_table.py $(RUN)/spec/values.csv signoff/megra.limits.toml

clean:
	rm -rf build
