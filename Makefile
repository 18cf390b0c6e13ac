XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CELLS := comparator ladder release mdac ota cmfb bias
NETLISTS := $(patsubst %,build/netlist/%.spice,$(CELLS))
CONFIG := signoff/megra.toml
RECORDED := benches/recorded.toml
CORNER ?= typ_1p20V_27C

DRAWN := ota cmfb bias
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
GDS := $(patsubst %,build/gds/%.gds,$(DRAWN))
MERGED := $(patsubst %,build/merged/%.spice,$(DRAWN))

.PHONY: all netlists rtl layout layout-png test ramp signoff comparator-cm mdac-sample stretched trip overrange-trip crossings mismatch mismatch-all mismatch-caps mismatch-mos mismatch-table ci-time plots results results-rst clean

all: netlists rtl layout

netlists: $(NETLISTS)

# xschem exits 1 with no netlist where HOME has no .xschem folder
build/netlist/%.spice: cells/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	cd cells && xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' -o $(abspath $(@D)) -N $*.spice $*.sch
	@grep -q '^\*\*\.subckt $* ' $@ || { echo "$@: no subcircuit line" >&2; rm -f $@; exit 1; }

# the drawn OTA core, one Magic run for its three cells; Magic leaves EXTBlock out
# of the rppd resistors, so it is added to the GDS afterwards. The kit's deck checks
# the latch-up rules LU.a and LU.b for a whole active only, so layout/latchup.py
# measures every part of each; a GDS that misses them is removed. The benches simulate
# signoff's extraction with each device's fingers merged into one instance.
layout: $(GDS) $(MERGED)

$(GDS) &: layout/ota_core.tcl layout/extblock.py layout/latchup.py $(patsubst %,build/netlist/%.spice,$(DRAWN))
	@mkdir -p build/gds && rm -f $(GDS)
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/ota_core.tcl < /dev/null > build/gds/magic.log 2>&1 || { tail -20 build/gds/magic.log; exit 1; }
	@for cell in $(DRAWN); do test -s build/gds/$$cell.gds || { echo "build/gds/$$cell.gds not written" >&2; tail -20 build/gds/magic.log; exit 1; }; done
	python3 layout/extblock.py $(GDS)
	python3 layout/latchup.py $(GDS) > build/gds/latchup.txt || { cat build/gds/latchup.txt; rm -f $(GDS); exit 1; }
	@cat build/gds/latchup.txt

$(MERGED) &: $(GDS) tools/merge_fingers.py layout/extract.toml
	signoff extract layout/extract.toml $(DRAWN)
	@mkdir -p build/merged
	for cell in $(DRAWN); do python3 tools/merge_fingers.py build/extracted/$$cell.spice > build/merged/$$cell.spice || exit 1; done

layout-png: doc/ota_core.png

doc/ota_core.png: $(GDS) layout/plot.py
	python3 layout/plot.py $@ $(GDS)

rtl: build/rtl/megra_logic.vvp

build/rtl/megra_logic.vvp: rtl/megra_logic.sv
	@mkdir -p $(@D)
	iverilog -g2012 -o $@ $<

test: all
	python3 -c "import pytest, numpy, matplotlib, PIL" 2>/dev/null || python3 -m pip install -q pytest numpy matplotlib pillow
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

stretched: all
	for corner in slow_1p08V_85C slow_1p08V_m40C; do \
	  signoff sim $(RECORDED) residue_stretched --corner $$corner --out build/signoff/stretched_$$corner || exit 1; done

# input bisected onto the +0.3 V comparator's trip point after -0.6 V conversions
trip: all
	signoff sim $(RECORDED) trip --corner slow_1p08V_m40C --out build/signoff/trip_slow_1p08V_m40C
	signoff sim $(RECORDED) trip --corner slow_1p08V_85C --out build/signoff/trip_slow_1p08V_85C

# the same bisection with every level moved by +60 mV and then by -60 mV
overrange-trip: all
	signoff sim $(RECORDED) overrange_trip --corner slow_1p08V_m40C --out build/signoff/overrange_trip_slow_1p08V_m40C
	signoff sim $(RECORDED) overrange_trip --corner slow_1p08V_85C --out build/signoff/overrange_trip_slow_1p08V_85C

# each block's shortest bench and the whole stage's residue bench at the crossings,
# one run a job (make -j4 crossings), each in its own folder
CROSSINGS := fast_1p08V_85C slow_1p08V_85C_bcs fast_1p32V_m40C_wcs
CROSSING_BENCHES := ota_ac noise startup cm_settle comparator mdac_sample residue
CROSSING_RUNS := $(foreach bench,$(CROSSING_BENCHES),$(foreach corner,$(CROSSINGS),build/crossings/$(bench).$(corner).log))
crossings: $(CROSSING_RUNS)
	@grep -h '^row ' $^

build/crossings/%.log: $(NETLISTS) $(MERGED) build/rtl/megra_logic.vvp
	@mkdir -p $(@D)
	signoff sim benches/crossings.toml $(word 1,$(subst ., ,$*)) --corner $(word 2,$(subst ., ,$*)) \
	  --out build/crossings/$* > $@.part 2>&1 || { cat $@.part; exit 1; }
	mv $@.part $@

# 30 mismatch samples of the residue bench on the extracted OTA core: every device,
# capacitors alone, MOS alone. The kit draws a device's mismatch only where its mm_ok
# is 1, so each partial run gets netlists with mm_ok=0 on the other kinds (resistors
# in both). The bench's own load keeps its mismatch in every run.
MISMATCH_CORNER ?= typ_1p20V_27C
MISMATCH_SAMPLES ?= 30
MISMATCH_JOBS ?= 4
mismatch: mismatch-all mismatch-caps mismatch-mos

mismatch-all: all
	signoff sim benches/mismatch.toml residue --corner $(MISMATCH_CORNER) --samples $(MISMATCH_SAMPLES) -j $(MISMATCH_JOBS) --out build/mismatch/all

MISMATCH_OFF_caps := sg13_lv_[np]mos|rppd
MISMATCH_OFF_mos := cap_cmim|rppd
mismatch-caps mismatch-mos: mismatch-%: all
	@mkdir -p build/mismatch-$*/merged
	for cell in $(CELLS); do sed -E 's/^(X\S+ .* ($(MISMATCH_OFF_$*)) .*)$$/\1 mm_ok=0/' build/netlist/$$cell.spice > build/mismatch-$*/$$cell.spice; done
	for cell in $(DRAWN); do sed -E 's/^(X\S+ .* ($(MISMATCH_OFF_$*)) .*)$$/\1 mm_ok=0/' build/merged/$$cell.spice > build/mismatch-$*/merged/$$cell.spice; done
	signoff sim benches/mismatch.toml residue -D devices=mismatch-$* -D merged=mismatch-$*/merged --corner $(MISMATCH_CORNER) --samples $(MISMATCH_SAMPLES) -j $(MISMATCH_JOBS) --out build/mismatch/$*

# sample table of the full run and the sigma of every run made, for doc/recorded.rst
mismatch-table:
	python3 tools/mismatch_table.py build/mismatch/all $(wildcard build/mismatch/caps build/mismatch/mos)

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

# the same table for the datasheet
results-rst:
	python3 tools/results_table.py --rst $(RUN)/spec/values.csv signoff/megra.limits.toml

clean:
	rm -rf build

# targets of the model, the pipeline, the logic flow and the datasheet plots
include $(wildcard mk/*.mk)
