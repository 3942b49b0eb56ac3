# POTQ build and checks
CELLS := cdu zcopy ota bias agc rtrim bfilt
CORNER ?= tt
BENCH ?= osc
VENV := build/venv
PYTHON := $(VENV)/bin/python
# bench post commands run as python3 from PATH and need numpy and scipy
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)
export PDK_ROOT ?= /opt/pdk
export PDK := ihp-sg13g2

NETLISTS := $(patsubst %,build/netlist/%.spice,$(CELLS))
TYPED := $(patsubst xschem/cells/%.cells,xschem/%.sch,$(wildcard xschem/cells/*.cells))

.PHONY: all setup netlists schematics layout rules sim test signoff mc phase trim crossings clean
all: netlists

# apt packages, the venv and a check of the tools (.ci/setup)
setup: $(VENV)/ready

$(VENV)/ready: .ci/setup
	bash .ci/setup

netlists: $(NETLISTS)

schematics: $(TYPED)

# Leaf cells are typed out from their device lists. A checkout gives the .cells and the
# .sch files no useful order in time, so a fresh build folder re-types every cell.
xschem/%.sch xschem/%.sym &: xschem/cells/%.cells xschem/typeset.py build/typeset.stamp | $(VENV)/ready
	$(PYTHON) xschem/typeset.py $< xschem/

build/typeset.stamp:
	@mkdir -p $(@D)
	@touch $@

.PRECIOUS: xschem/%.sch xschem/%.sym

# xschem needs a ~/.xschem folder, and parallel runs must keep undo in memory
build/netlist/%.spice: xschem/%.sch xschem/%.sym xschem/xschemrc | $(VENV)/ready
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile xschem/xschemrc \
	  --tcl 'set top_is_subckt 1; set undo_type memory' \
	  -o $(@D) --netlist_filename $(@F) $< > $@.log 2>&1
	@grep -q '^\.subckt $*' $@ || { echo "netlist of $* has no .subckt line"; cat $@.log; exit 1; }
	@! grep -q -i 'error' $@.log || { cat $@.log; exit 1; }

# Core layout from the leaf netlists; Magic leaves EXTBlock off its rppd resistors, so it is added after
layout: netlists
	@mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc \
	  layout/potq_core.tcl > build/layout/magic.log 2>&1
	@test -s build/layout/potq_core.gds || { grep -i error build/layout/magic.log; exit 1; }
	$(PYTHON) layout/extblock.py build/layout/potq_core.gds

# own checks of LU.b and the wide-metal spacing on the core's GDS
rules: layout
	$(PYTHON) -m potq.layout_rules build/layout/potq_core.gds potq_core

sim: netlists layout
	signoff sim signoff/potq.toml $(BENCH) --corner $(CORNER)

# pytest's status 5 (nothing collected) fails like any other
test: netlists
	$(PYTHON) -m pytest -q tests

signoff: netlists layout
	signoff run signoff/potq.toml
	signoff run signoff/core.toml

# Long runs outside CI; their results are recorded in doc/long_runs.md
MC_SAMPLES ?= 100
TRIM_CORNERS := slow cold fast
CROSSINGS := ss_hot_low_rc ss_cold_low_rc ff_hot_low_vdd ff_cold_high_rc ff_hot_high_vdd
CROSSING_BENCHES := bias cdu osc

# signoff sim fails on a missed row, and the summary must still be printed
mc: netlists layout
	signoff sim signoff/potq.toml osc --corner tt --samples $(MC_SAMPLES); \
	status=$$?; $(PYTHON) -m potq.montecarlo build/signoff/potq.sim.osc/spec/osc tt || status=1; exit $$status

# 48 fixed-seed samples at fast, judged by the phase_fast_samples row of long/phase.toml
phase: netlists layout
	signoff sim long/phase.toml osc --corner fast; \
	status=$$?; $(PYTHON) -m potq.montecarlo build/signoff/phase.sim.osc/spec/osc fast || status=1; exit $$status

trim: netlists layout
	status=0; for corner in $(TRIM_CORNERS); do for code in 0 31; do \
	  signoff sim signoff/potq.toml osc --corner $$corner --samples 0 --at code=$$code || status=1; \
	done; done; exit $$status

crossings: netlists layout
	status=0; for corner in $(CROSSINGS); do for bench in $(CROSSING_BENCHES); do \
	  signoff sim long/crossings.toml $$bench --corner $$corner --samples 0 || status=1; \
	done; done; exit $$status

clean:
	rm -rf build/netlist build/signoff build/typeset.stamp spec
