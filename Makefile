# tenon-match: build and check.
#   make            netlists of every leaf schematic into build/spice
#   make demo       the typical search pattern, its table and match vectors
#   make check      the whole check (what CI runs)
SHELL := /bin/bash
PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
SCH := $(wildcard xschem/*.sch)
NET := $(patsubst xschem/%.sch,build/spice/%.spice,$(SCH))
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
PYTHON ?= python3
JOBS ?= 3

.PHONY: all netlists stim test check demo clean
all: netlists

netlists: $(NET)

# xschem wants a writable ~/.xschem; an empty HOME gets one here.
build/spice/%.spice: xschem/%.sch
	@mkdir -p build/spice build/xschem-home/.xschem
	HOME=$(CURDIR)/build/xschem-home xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set undo_type memory; set top_is_subckt 1' -o $(CURDIR)/build/spice $<
	@test -s $@ || { echo "xschem wrote no netlist for $<"; exit 1; }

test:
	$(PYTHON) -m pytest -q tests

check: netlists test
	@for c in $(CONFIGS); do signoff run $$c || exit 1; done
	@echo "--- signoff/pending"; cat signoff/pending

clean:
	rm -rf build
