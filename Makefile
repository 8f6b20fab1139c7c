# tenon-match: build and check.
#   make            netlists of every leaf schematic into build/spice, and the drawn cells (make layout)
#   make demo       the typical search pattern, its table and match vectors
#   make check      the whole check (what CI runs)
#   make energy-breakdown, make lead-300, make crossings, make plots, make setup-sweep, make input-sweep,
#   make clock-sweep, make out-times, make mlsa2-trip, make vref-range, make pd-outputs, make model-streams,
#   make model-params: longer records outside CI (below)
#   make user-bench  a chip's own testbench of the top tenon_match in Icarus 13, Icarus 12 and Verilator 5
SHELL := /bin/bash
PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
SCH := $(wildcard xschem/*.sch)
NET := $(patsubst xschem/%.sch,build/spice/%.spice,$(SCH))
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
PYTHON ?= python3
# parallel simulations: one a core, no more than the memory holds (~5.5 GB a whole-core run), at most 4
JOBS ?= $(shell n=$$(nproc); m=$$(awk '/MemTotal/ {print int($$2 / 5500000)}' /proc/meminfo); \
          j=$$(( n < m ? n : m )); j=$$(( j < 4 ? j : 4 )); echo $$(( j < 1 ? 1 : j )))

.PHONY: all netlists generated test check demo clean
all: netlists layout

netlists: $(NET)

# xschem wants a writable ~/.xschem; an empty HOME gets one here.
build/spice/%.spice: xschem/%.sch
	@mkdir -p build/spice build/xschem-home/.xschem
	HOME=$(CURDIR)/build/xschem-home xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set undo_type memory; set top_is_subckt 1' -o $(CURDIR)/build/spice $<
	@test -s $@ || { echo "xschem wrote no netlist for $<"; exit 1; }

# The drawn sense path: each layout/CELL.tcl writes build/layout/CELL.mag and CELL.gds (Magic, a second
# each; dummy_sense.tcl draws through mlsa1.tcl; all three use layout/draw.tcl's procedures). Magic exits
# 0 even when a script fails, so the old output is removed first and the new one must be there.
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUTS := mlsa1 mlsa2 dummy_sense
.PHONY: layout
layout: $(patsubst %,build/layout/%.gds,$(LAYOUTS))

build/layout/%.gds: layout/%.tcl layout/draw.tcl
	@mkdir -p build/layout
	rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) $< </dev/null > build/layout/$*.log 2>&1
	@test -s $@ || { cat build/layout/$*.log; echo "$< wrote no $@"; exit 1; }
	@grep "DRC errors" build/layout/$*.log

build/layout/dummy_sense.gds: layout/mlsa1.tcl

# The generated SPICE levels (the sequencer's gate netlist too, from the stock flow, ~80 s), stimuli and
# expected vectors must equal what their generators write.
generated:
	$(PYTHON) tools/mkcore.py
	$(PYTHON) tools/pattern.py
	$(PYTHON) tools/benchstim.py
	$(MAKE) --no-print-directory seq-gates
	git diff --exit-code -- spice 'benches/*.stim' 'benches/*.expect' || { echo "generated files differ from their generators' output"; exit 1; }

test:
	$(PYTHON) -m pytest -q tests
	tclsh tests/tcl/all.tcl

# -j $(JOBS): a whole-core ngspice run holds ~5 GB (the kit's models are copied per device)
check: all generated test
	@for c in $(CONFIGS); do signoff run $$c -j $(JOBS) || exit 1; done
	@echo "--- signoff/pending"; cat signoff/pending

# The typical search pattern on transistors (~20 minutes), its table and its match vectors.
demo: netlists
	signoff sim signoff/tenon_match.toml search_pattern --corner tt
	$(PYTHON) tools/pattern.py --show

# Energy per search of each group of the energy budget (architecture, section 4: sl_driver, clk_gate,
# strobe_gen with its control nets, sl_replica, in_latch and the write path, the 16 words' mlsa1, their
# mlsa2, the dummy word, bias), measured on transistors: the whole core at tt (~15 minutes,
# ~5 GB; not part of check). benches/energy_breakdown.sp runs the search pattern on a copy of the core
# whose block groups each have their own supply port (tools/mkcore.py --split, into build/energy/).
# The bench needs a [[bench]] entry, which signoff/ must not carry (CI runs every configuration there):
# this target writes a copy of the project's configuration with the entry added into build/energy/,
# where CI does not look. The copy keeps the file name, so it is still the configuration tenon_match with
# its locked limits and [spice] options. signoff sim exits non-zero if the simulation or the script fails.
# The tables and figures are kept in build/energy/breakdown.txt (and the run's post.log).
ENERGY_OUT ?= build/signoff/energy_bd
.PHONY: energy-breakdown
energy-breakdown: netlists
	$(PYTHON) tools/mkcore.py --split build/energy
	{ cat signoff/tenon_match.toml; printf '%s\n' '' '# added by make energy-breakdown' '[[bench]]' \
	  'name = "energy_breakdown"' 'deck = "benches/energy_breakdown.sp"' \
	  'post = "python3 tools/energy_breakdown.py"' 'minutes = 90'; } > build/energy/tenon_match.toml
	signoff sim build/energy/tenon_match.toml energy_breakdown --corner tt -j 1 --out $(ENERGY_OUT)
	{ echo "# make energy-breakdown: tt, run in $(ENERGY_OUT) (leaf netlists as signoff chose them: schematic until drawn)"; \
	  cat $(ENERGY_OUT)/spec/energy_breakdown/tt/post.log; } > build/energy/breakdown.txt
	cat build/energy/breakdown.txt

# The dummy word's lead against mismatch (design review R2): the margin bench, with every amplifier on
# VREF and every word's latched decision checked, at 300 fixed-seed mismatch samples at ss_cold and ff_hot
# (~600 runs of the compare-only core, ~2.2 GB and ~50 core-seconds each). Each corner is its own run
# (make lead-300-ss_cold, lead-300-ff_hot), so that one can run beside another job; lead-300-doc then
# joins their values (the second file's header dropped) into $(LEAD_OUT)/values.csv and writes
# docs/lead-300.md (generated, with the run's date): signoff's tables and the summary; a failing sample
# stays in it.
LEAD_OUT ?= build/signoff/lead300
LEAD_CORNERS := ss_cold ff_hot
.PHONY: lead-300 lead-300-doc $(LEAD_CORNERS:%=lead-300-%)
lead-300: $(LEAD_CORNERS:%=lead-300-%)
	$(MAKE) --no-print-directory lead-300-doc

$(LEAD_CORNERS:%=lead-300-%): lead-300-%: all
	signoff sim signoff/tenon_match.toml margin --corner $* --samples 300 -j $(JOBS) \
	  --out $(LEAD_OUT)/$* || true
	test -s $(LEAD_OUT)/$*/spec/table.md

lead-300-doc:
	for c in $(LEAD_CORNERS); do test -s $(LEAD_OUT)/$$c/spec/values.csv || { echo "lead-300: no values of $$c"; exit 1; }; done
	{ head -n 1 $(LEAD_OUT)/$(firstword $(LEAD_CORNERS))/spec/values.csv; \
	  for c in $(LEAD_CORNERS); do tail -n +2 $(LEAD_OUT)/$$c/spec/values.csv; done; } > $(LEAD_OUT)/values.csv
	{ echo "# The dummy's lead against 300 mismatch samples"; echo; \
	  echo "Generated by \`make lead-300\` on $$(date -u +%Y-%m-%d) (schematic, or the extracted sense path where"; \
	  echo "signoff/tenon_match.toml gives it a layout): signoff's table of the margin bench at 300 samples, one"; \
	  echo "table a corner."; echo; \
	  for c in $(LEAD_CORNERS); do echo "$$c:"; echo; cat $(LEAD_OUT)/$$c/spec/table.md; echo; done; \
	  echo "Samples under the limit, by row and corner:"; echo; \
	  $(PYTHON) tools/lead_summary.py $(LEAD_OUT)/values.csv; } > docs/lead-300.md
	cat docs/lead-300.md

# The datasheet's plots (docs/*.png) from real runs, outside CI: the margin bench and the wake bench at the
# nominal sample (no mismatch) at ss_cold and ff_hot, and the margin histogram of the 300-sample record
# (make lead-300 first). PNGs are written small (90 dpi).
PLOTS_OUT ?= build/signoff/plots
.PHONY: plots
plots: all
	signoff sim signoff/tenon_match.toml margin wake --corner ss_cold,ff_hot --samples 0 -j $(JOBS) \
	  --out $(PLOTS_OUT)
	$(PYTHON) tools/plots.py waves $(PLOTS_OUT)/spec/margin/ss_cold $(PLOTS_OUT)/spec/margin/ff_hot \
	  docs/ml_waves.png
	$(PYTHON) tools/plots.py wake $(PLOTS_OUT)/spec/wake/ss_cold docs/wake.png
	$(PYTHON) tools/plots.py hist $(LEAD_OUT)/values.csv docs/margin_hist.png

# KEY and KMASK set-up to the CLK rise, characterised on the search_delay bench at 1.62 V, every corner (outside
# CI, ~25 runs of the compare-only core): a copy of the deck, stimulus and configuration per set-up time in
# build/setup/ (tools/setup_sweep.py). A set-up that fails shows as a measure that found nothing.
SETUPS ?= 0.3 0.2 0.1 0 -0.1
.PHONY: setup-sweep
setup-sweep: all
	$(PYTHON) tools/setup_sweep.py write build/setup $(SETUPS) > build/setup.benches
	signoff sim build/setup/tenon_match.toml $$(cat build/setup.benches) --corner tt,ss_cold,ff_hot,sf_cold,fs_hot \
	  --at vdd=1.62 -j $(JOBS) --out build/setup/run || true

# CLK to MATCH and CLK to VALID (the search_delay bench's clk_match_ns and clk_valid_ns, no row), outside CI: the
# five corners at 1.62 V (as the delay row), and tt, ff_hot and fs_hot at their own supply.
OUTT_OUT ?= build/outtimes
.PHONY: out-times
out-times: all
	signoff sim signoff/tenon_match.toml search_delay --corner tt,ss_cold,ff_hot,sf_cold,fs_hot --at vdd=1.62 \
	  -j $(JOBS) --out $(OUTT_OUT)/v1p62
	signoff sim signoff/tenon_match.toml search_delay --corner tt --at vdd=1.8 -j $(JOBS) --out $(OUTT_OUT)/tt_v1p8
	signoff sim signoff/tenon_match.toml search_delay --corner ff_hot,fs_hot --at vdd=1.98 -j $(JOBS) \
	  --out $(OUTT_OUT)/fast_v1p98

# Where the second-segment latch trips against VREF (benches/mlsa2_trip.sp, no row), outside CI: the five
# corners, with all seventeen latches firing (fire_odd = 1) and with nine (fire_odd = 0).
TRIP_OUT ?= build/trip_sw/run
.PHONY: mlsa2-trip
mlsa2-trip: all
	signoff sim signoff/tenon_match.toml mlsa2_trip --corner tt,ss_cold,ff_hot,sf_cold,fs_hot --at fire_odd=1,0 \
	  -j $(JOBS) --out $(TRIP_OUT)

# The VREF range (datasheet): the margin bench with VREF at other levels (vref_v), at ss_cold and ff_hot, a few
# mismatch samples each, outside CI; a level at which a latched decision goes wrong shows in margin.errors.
VREF_LEVELS ?= 0.12,0.15,0.25,0.3
VREF_SAMPLES ?= 3
VREF_OUT ?= build/vref/run
.PHONY: vref-range
vref-range: all
	signoff sim signoff/tenon_match.toml margin --corner ss_cold,ff_hot --at vref_v=$(VREF_LEVELS) \
	  --samples $(VREF_SAMPLES) -j $(JOBS) --out $(VREF_OUT) || true
	test -s $(VREF_OUT)/spec/table.md

# The outputs in power-down and the order of PD, the bias current and VREF around it (benches/pd_out.sp,
# compare-only core, no row), outside CI. The bench needs a [[bench]] entry, which signoff/ must not carry:
# a copy of the configuration with the entry added is written into build/pd/ (as energy-breakdown does).
# Runs: the five corners as the bench stands (PD from the CLK fall of a search); IBIAS at both ends of its
# range; the bias back 50 ns after the release (t_bias_on); PD from the fall of cycle 1 with the bias cut
# 10.5 ns before it (early = 1); VREF at 0 and at 1.8 V in power-down.
PD_OUT ?= build/pd/run
PD_CONF := build/pd/tenon_match.toml
.PHONY: pd-outputs
pd-outputs: all
	@mkdir -p build/pd
	{ cat signoff/tenon_match.toml; printf '%s\n' '' '# added by make pd-outputs' '[[bench]]' 'name = "pd_out"' \
	  'deck = "benches/pd_out.sp"' 'post = "python3 tools/match_post.py pd_out"' 'minutes = 30'; } > $(PD_CONF)
	signoff sim $(PD_CONF) pd_out --corner tt,ss_cold,ff_hot,sf_cold,fs_hot -j $(JOBS) --out $(PD_OUT)/nominal || true
	signoff sim $(PD_CONF) pd_out --corner ss_cold,sf_cold,ff_hot,fs_hot --at ibias=3.2e-6,4.8e-6 -j $(JOBS) --out $(PD_OUT)/ibias || true
	signoff sim $(PD_CONF) pd_out --corner ss_cold,ff_hot --at t_bias_on=207.5e-9 -j $(JOBS) --out $(PD_OUT)/bias_late || true
	signoff sim $(PD_CONF) pd_out --corner ss_cold,ff_hot --at early=1 -j $(JOBS) --out $(PD_OUT)/bias_early || true
	signoff sim $(PD_CONF) pd_out --corner ss_cold,ff_hot --at vref_pd=0,1.8 -j $(JOBS) --out $(PD_OUT)/vref_pd || true
	for d in nominal ibias bias_late bias_early vref_pd; do test -s $(PD_OUT)/$$d/spec/table.md || exit 1; done

# The shortest CLK period (50 % high) at which searches are still right (outside CI): the search_delay bench
# with every cycle moved to each period, at 1.62 V (tools/clock_sweep.tcl writes the copies and the
# configuration into build/clock/); each run's post counts the search cycles with all 16 MATCH bits and
# VALID right (right_cases of cases). Writes are not in this bench: the compare-only core has no write path.
CLOCK_PERIODS ?= 25 20 16 14 12 10
CLOCK_CORNERS ?= tt,ss_cold,ff_hot,sf_cold,fs_hot
CLOCK_OUT ?= build/clock/run
.PHONY: clock-sweep
clock-sweep: all
	tclsh tools/clock_sweep.tcl write build/clock $(CLOCK_PERIODS) > build/clock.benches
	signoff sim build/clock/tenon_match.toml $$(cat build/clock.benches) --corner $(CLOCK_CORNERS) --at vdd=1.62 \
	  -j $(JOBS) --out $(CLOCK_OUT) || true
	test -s $(CLOCK_OUT)/spec/table.md

# Set-up and hold of SEARCH (search_delay bench) and of WE, WADDR, WD and WX (write_col bench) to the CLK rise,
# at 1.62 V, outside CI: tools/input_sweep.tcl writes, for each D, copies with the inputs changed D ns after
# their CLK rise (hold D, set-up 25 - D; the benches' own is 0.2) and a configuration into build/inputs/.
# A search copy's post counts right search cycles (right_cases of cases); a write copy prints write_errors
# and hold_errors. D = 25 is left out: it moves the whole pattern one cycle later, which the benches cannot
# tell from a set-up of 0.
INPUT_DS ?= 0.2 0.1 0 -0.1 23 24 24.5 24.8 24.9
INPUT_CORNERS ?= tt,ss_cold,ff_hot,sf_cold,fs_hot
INPUT_OUT ?= build/inputs/run
.PHONY: input-sweep
input-sweep: all
	tclsh tools/input_sweep.tcl write build/inputs $(INPUT_DS) > build/inputs.benches
	signoff sim build/inputs/tenon_match.toml $$(cat build/inputs.benches) --corner $(INPUT_CORNERS) --at vdd=1.62 \
	  -j $(JOBS) --out $(INPUT_OUT) || true
	test -s $(INPUT_OUT)/spec/table.md

# The crossings of the ranges, once, outside CI (specification, "The check"): each block's shortest bench at
# corners the locked five do not hold. A copy of the configuration with these corners added is written to
# build/crossings/ (CI does not look there); figures go to build/crossings/out/spec/table.md.
CROSS_OUT ?= build/crossings/out
CROSS_BENCHES := write_col search_delay wake bias_wake bias_servo
.PHONY: crossings
crossings: all
	@mkdir -p build/crossings
	{ cat signoff/tenon_match.toml; cat tools/crossings.toml; } > build/crossings/tenon_match.toml
	signoff sim build/crossings/tenon_match.toml $(CROSS_BENCHES) --samples 0 -j $(JOBS) --out $(CROSS_OUT) \
	  --corner x_ss_cold_hv,x_ff_hot_lv,x_ss_hot,x_ff_cold,x_ss_rc_low,x_ff_rc_high || true
	test -s $(CROSS_OUT)/spec/table.md && cat $(CROSS_OUT)/spec/table.md

# The sequencer's targets: seq-sim, seq-flow, seq-gates (flow/sequencer.mk).
include flow/sequencer.mk

# The real-number model's long streams (datasheet curves): the model bench at tt, ss_cold and ff_hot, then
# 10,000 searches on random tables and on a table with a common first segment, on the model at each corner.
# Writes docs/model-streams.md and docs/model_energy.png (generated; the parameter files are model-params').
MODEL_OUT ?= build/signoff/model_streams
.PHONY: model-streams
model-streams: all
	signoff sim signoff/tenon_match.toml model --corner tt,ss_cold,ff_hot -j 1 --out $(MODEL_OUT)
	$(PYTHON) tools/model_streams.py --run "$(MODEL_OUT) of $$(date -u +%Y-%m-%d)" \
	  --params tt=$(MODEL_OUT)/spec/model/tt/params.txt \
	  --params ss_cold=$(MODEL_OUT)/spec/model/ss_cold/params.txt \
	  --params ff_hot=$(MODEL_OUT)/spec/model/ff_hot/params.txt

clean:
	rm -rf build

# The model's parameter file at every corner (model/params_CORNER.txt, generated): the model bench at the
# five corners, copied by a Tcl script.
PARAMS_OUT ?= build/signoff/model_params
.PHONY: model-params
model-params: all
	signoff sim signoff/tenon_match.toml model --corner tt,ss_cold,ff_hot,sf_cold,fs_hot -j 4 --out $(PARAMS_OUT)
	tclsh tools/model_params.tcl $(PARAMS_OUT) "$(PARAMS_OUT) of $$(date -u +%Y-%m-%d)" tt ss_cold ff_hot sf_cold fs_hot

# A chip's own testbench of tenon_match in Icarus 13 and 12 and Verilator 5 (also a bench of the check).
.PHONY: user-bench
user-bench:
	tclsh tools/user_bench.tcl
