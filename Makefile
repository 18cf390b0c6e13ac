XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CELLS := comparator ladder mdac ota cmfb bias
NETLISTS := $(patsubst %,build/netlist/%.spice,$(CELLS))

.PHONY: netlists
netlists: $(NETLISTS)

build/netlist/%.spice: cells/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	cd cells && xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' -o $(abspath $(@D)) -N $*.spice $*.sch
	@grep -q '^\*\*\.subckt $* ' $@ || { echo "$@: no subcircuit line" >&2; rm -f $@; exit 1; }
