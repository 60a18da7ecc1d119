SHELL := bash
CELLS := $(basename $(notdir $(wildcard cells/*.sch)))
NETLISTS := $(CELLS:%=build/cells/%.spice)
CORNER ?= tt
CONFIG := signoff/ronspire.toml

.PHONY: all cells clean test plots
all: cells

TEST_TARGETS :=
PLOTS :=
-include mk/*.mk

cells: $(NETLISTS)

# give each xschem run its own undo store, so parallel runs do not collide
build/cells/%.spice: cells/%.sch $(wildcard cells/devices/*.sym) cells/xschemrc
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem --rcfile cells/xschemrc -n -s -q -x --tcl 'set lvs_netlist 1; set undo_type memory' -o $(@D) -N $(@F) $< > $@.log 2>&1 || { cat $@.log; rm -f $@; exit 1; }
	@grep -q '^\.subckt $*\b' $@ || { echo "$@: no subcircuit $*"; rm -f $@; exit 1; }
	@! grep -E '^N' $@ | grep -vE ' l=[0-9.]+[a-z]* nfin=[0-9]+' || { echo "$@: a device without l and nfin"; rm -f $@; exit 1; }

bench-%: cells
	signoff sim $(CONFIG) $* --corner $(CORNER)

test: cells $(TEST_TARGETS)
	python3 -m pytest -q tests

plots: $(PLOTS)

clean:
	rm -rf build
