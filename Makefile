# POTQ build and checks
CELLS := cdu zcopy ota bias agc rtrim
CORNER ?= tt
BENCH ?= osc
PYTHON ?= python3
export PDK_ROOT ?= /opt/pdk
export PDK := ihp-sg13g2

NETLISTS := $(patsubst %,build/netlist/%.spice,$(CELLS))
TYPED := $(patsubst xschem/cells/%.cells,xschem/%.sch,$(wildcard xschem/cells/*.cells))

.PHONY: all netlists schematics sim test signoff clean
all: netlists

netlists: $(NETLISTS)

schematics: $(TYPED)

# Leaf cells are typed out from their device lists. A checkout gives the .cells and the
# .sch files no useful order in time, so a fresh build folder re-types every cell.
xschem/%.sch xschem/%.sym &: xschem/cells/%.cells xschem/typeset.py build/typeset.stamp
	$(PYTHON) xschem/typeset.py $< xschem/

build/typeset.stamp:
	@mkdir -p $(@D)
	@touch $@

.PRECIOUS: xschem/%.sch xschem/%.sym

# xschem needs a ~/.xschem folder, and parallel runs must keep undo in memory
build/netlist/%.spice: xschem/%.sch xschem/%.sym xschem/xschemrc
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile xschem/xschemrc \
	  --tcl 'set top_is_subckt 1; set undo_type memory' \
	  -o $(@D) --netlist_filename $(@F) $< > $@.log 2>&1
	@grep -q '^\.subckt $*' $@ || { echo "netlist of $* has no .subckt line"; cat $@.log; exit 1; }
	@! grep -q -i 'error' $@.log || { cat $@.log; exit 1; }

sim: netlists
	signoff sim signoff/potq.toml $(BENCH) --corner $(CORNER)

test:
	$(PYTHON) -m pytest -q tests

signoff: netlists
	signoff run signoff/potq.toml

clean:
	rm -rf build spec
