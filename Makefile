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
JOBS ?= 4

.PHONY: all netlists generated test check demo clean
all: netlists

netlists: $(NET)

# xschem wants a writable ~/.xschem; an empty HOME gets one here.
build/spice/%.spice: xschem/%.sch
	@mkdir -p build/spice build/xschem-home/.xschem
	HOME=$(CURDIR)/build/xschem-home xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set undo_type memory; set top_is_subckt 1' -o $(CURDIR)/build/spice $<
	@test -s $@ || { echo "xschem wrote no netlist for $<"; exit 1; }

# The generated SPICE levels, stimuli and expected vectors must equal what their generators write.
generated:
	$(PYTHON) tools/mkcore.py
	$(PYTHON) tools/pattern.py
	$(PYTHON) tools/benchstim.py
	git diff --exit-code -- spice 'benches/*.stim' 'benches/*.expect' || { echo "generated files differ from their generators' output"; exit 1; }

test:
	$(PYTHON) -m pytest -q tests

# -j 4: a whole-core ngspice run holds ~5 GB (the kit's models are copied per device)
check: netlists generated test
	@for c in $(CONFIGS); do signoff run $$c -j $(JOBS) || exit 1; done
	@echo "--- signoff/pending"; cat signoff/pending

# The typical search pattern on transistors (~20 minutes), its table and its match vectors.
demo: netlists
	signoff sim signoff/tenon_match.toml search_pattern --corner tt
	$(PYTHON) tools/pattern.py --show

clean:
	rm -rf build
