# tenon-match

tenon-match is a 16-word x 16-bit ternary CAM hard macro on SKY130 (sky130A, 1.8 V
devices) for the flow-classification table of an optical-link controller. It searches
by **current race with selective precharge and charge sharing**: match lines start
discharged; a gated current source charges the 6-bit first segment (ML1) of every
word until an all-X dummy word, which carries a linear lead capacitor, trips its
sensor and stops every source; only words whose ML1 crossed their threshold (MLSO set)
share their charge through a pass transistor into the 10-bit second segment (ML2). At
the sense strobe a PMOS-input latch, its tail switched by MLSO, decides ML2 against
VREF, and a capture latch behind it takes the decision the moment the latch completes.
Every decision is taken at the strobe.

```
            KEY/KMASK  WE/WADDR/WD/WX  SEARCH  CLK  PD        IBIAS  VREF
                |           |            |      |    |          |      |
   +------------v-----------v------------v------v----v----------v------v-------+
   | sl_driver x16   bl_driver x16   in_latch x6   clk_gate     bias_mirror    |
   | (key latches,   (data latches,  (WE, SEARCH,  (CLKS, WCLK, (VBP, release  |
   |  SL/SLB)         bitlines)       WADDR)        WDG, KG/KGB) servo, VREF   |
   |      |  SL/SLB        | BL x4                      |         decap)       |
   |  +---v----------------v----------------------+   sl_replica --> EVAL      |
   |  | word 0..15: wl_driver, 16 x tcam_cell     |      |                     |
   |  |   ML1 (bits 15..10) --mlsa1--> MLSO       |   strobe_gen: dummy        |
   |  |   ML2 (bits 9..0)   --mlsa2--> MATCH[w]   |   comparator + guard ->    |
   |  | dummy word: 16 all-X cells, dummy_sense   |-->STROBE; DQ -> DONE ->    |
   |  |   (lead) --> STOP; its own mlsa2 --> DQ   |   early reset, VALID       |
   |  +-------------------------------------------+                            |
   +----------------------------------------------------------------------------+
                 MATCH[15:0]                                   VALID
```

## Results

Limits are the specification's ("tenon-match: specification", binding rows), locked in
`signoff/tenon_match.limits.toml` and `signoff/sense_path.limits.toml`. Source:
**extracted** means the macro with the sense path of every word and of the dummy word
(mlsa1, mlsa2, dummy_sense) extracted from its drawn layout and every other leaf a
schematic with estimated wire loads; **schematic** means all leaves as schematics.

**Which design these figures describe.** Every row comes from the CI run of 2026-12-24 (evening) on a clean
clone of commit 85efb7e with an empty HOME (`.ci/run`, `make check`; VREF 0.2 V, the second-segment latch's
pair of design notes 38, the keeper split and the front-end and timing cuts of design notes 46 and 51): `SIGNOFF PASS sense_path` and `SIGNOFF OPEN tenon_match` (energy the one open row).
Source: extracted sense path (mlsa1, mlsa2, dummy_sense), every other leaf a schematic, unless the row
says otherwise.

| row (specification) | limit | figure | corners | state |
|---|---|---|---|---|
| 1 function_typical: write then the 32-search pattern, whole macro | 0 wrong bits | 0 | tt | met |
| 1 function: the same pattern at every corner | 0 wrong bits | 0 at tt, ss_cold, ff_hot, sf_cold, fs_hot | all five | met |
| 2 search_delay, searchline edge to outputs valid, 1.62 V, IBIAS 3.2 uA (low end) | <= 8 ns | tt 5.67, ss_cold 7.20, ff_hot 4.60, sf_cold 6.36, fs_hot 5.64 | all five | met |
| 3 energy a search, the pattern at 40 MHz, whole macro | <= 4 pJ | 4.94 (5.20 before the keeper split and the cuts) | tt | **missed** (pending; five recorded attempts, design notes 28, 29, 37, 46, 51; summed up in 61) |
| stretch: energy | <= 2 pJ | 4.94 | tt | missed (gates nothing) |
| 4 standby current, PD, bias gated off, 1.98 V, 85 C, with the sequencer's routed gates and CLK from a kit inverter | <= 10 uA | 8.14 | ff_hot | met |
| 4 standby_retention | 0 wrong bits | 0 | ff_hot | met |
| 5 wake, release to first correct search, worse of IBIAS 3.2 and 4.8 uA | <= 150 ns | tt 15.86, ss_cold 17.35, ff_hot 15.15, sf_cold 16.84, fs_hot 15.91 | all five | met |
| 6 margin at the strobe, 30 mismatch samples, the macro's compare-only core (all 17 amplifiers on VREF) | >= 60 mV | ss_cold 546 to 670, ff_hot 537 to 649 | ss_cold, ff_hot | met |
| margin_decisions (the project's own row): all 16 words' latched MATCH in both margin searches | 0 wrong bits | 0 in every sample | ss_cold, ff_hot | met |
| sense_margin (signoff/sense_path.toml: DRC, LVS, extraction pass), one word raced against the dummy (benches/sense_path.sp) | >= 60 mV | ss_cold 502 to 667, ff_hot 436 to 608; sense_decisions (word 0's MATCH and VALID) 0 in every sample | ss_cold, ff_hot | met |
| stability: the bias servo's phase margin | >= 45 deg | tt 68.8, ss_cold 71.5, ff_hot 66.7, sf_cold 72.7, fs_hot 63.0 | all five | met (schematic: bias_mirror is not drawn) |
| 7 model_delay against transistors (model against the compare-only core, same search) | <= 15 % | tt 1.22, ss_cold 3.14, ff_hot 1.10, sf_cold 2.06, fs_hot 0.94 (energy within 3.1, 0.7, 4.0, 1.2, 4.2 %) | all five | met |
| logic_bench: self-checking sequencer bench around the model | 0 failed checks | 0 (244 searches, 113 writes, 154 early requests checked) | no corner (Icarus) | met |
| logic_reset: X or Z outputs after reset | 0 | 0 | no corner | met |
| user_bench (the project's own row): a chip's testbench of the top `tenon_match` (tests/logic/user_tb.sv), compiled alone and with one more module, in Icarus 13.0 and 12.0 and Verilator 5.046, each corner's parameter file | 0 failed checks | 0 in 30 runs of 205 checks (model) | no corner (five parameter files) | met |
| flow_setup, flow_hold: the routed sequencer, slow and fast corners, 5 % derate | >= 0 ns | setup +4.87, hold +0.26 | slow, fast | met |
| flow_route: detailed-route violations | 0 | 0 | | met |

The 300-sample record (`make lead-300`, outside CI; runs build/signoff/lead300/ss_cold and ff_hot of
2026-12-24 on 19ad578, the design of this table, extracted sense path): every sample right at both corners,
margin 492.8 to 697.1 mV at ss_cold and 461.2 to 664.0 mV at ff_hot, 0 wrong latched bits (docs/lead-300.md,
design notes 61).

Planted faults, each caught by `signoff run` in that CI run: `guard_set_from_first_tap` (strobe_gen's guard
set from the delay line's first tap: word 0's single mismatch reads as a match, and search_delay, which
counts a delay only on right outputs, fails with its 25 ns lower bound; design notes 40), `guard_stage_long_pullup` (a guard pull-up drawn at L = 5: search_delay
fails at ss_cold, and the model's fitted STOP-to-STROBE time moves), `wake_count_one_short` (READY at the
release: the logic bench fails) and, in `signoff/sense_path.toml`, `mlsa2_pair_strip_not_mirrored` (a
strip of mlsa2's pair drawn unmirrored: LVS fails).

Every unmet row and every part not built yet is in `signoff/pending`, with its figure
and reason.

The sign-off is the `signoff` command: `make check` runs it on every configuration in
`signoff/` (`tenon_match.toml`, kind models, every row of the specification; and
`sense_path.toml`, kind analog, the drawn sense path: DRC, LVS, extraction and its row).
**Only a last line of `SIGNOFF PASS` is signed off**; `SIGNOFF OPEN` means every failure
is listed in `signoff/pending`, which CI prints.

## Set-up and test

The machine needs the sky130A kit under `$PDK_ROOT` (with sky130_fd_sc_hd), the stock OpenROAD flow under
`$FLOW_HOME` with OpenROAD and Yosys, Icarus Verilog 13 on the PATH and the distribution's Icarus 12
(`/usr/bin/iverilog`), Verilator 5, Tcl 8.6 with tcllib, xschem, Magic, netgen, KLayout, ngspice, Python 3 with
numpy, matplotlib and pytest, and the `signoff` command (a tool the project
needs; it is not part of this repository).

    bash .ci/run        # installs what it uses, then runs the test command below
    make check          # the test command: netlists, layouts, generated files, pytest, signoff run

`make` builds the leaf netlists into `build/spice` and the drawn cells into
`build/layout`; `make demo` runs the typical search pattern on transistors (about 20
minutes) and prints the table, the 32 keys and the expected match vectors. Longer
records, outside CI, whose results are kept: `make model-streams` (the model's long streams,
docs/model-streams.md), `make plots` (the datasheet's waveforms and histogram), `make setup-sweep` (KEY
set-up, datasheet), `make input-sweep` (set-up and hold of SEARCH, WE, WADDR, WD, WX), `make clock-sweep` (the
shortest CLK period), `make out-times` (CLK to MATCH and VALID), `make pd-outputs` (the outputs in power-down, the
order of PD, IBIAS and VREF, the IBIAS pin's voltage), `make vref-range`, `make mlsa2-trip` (the second-segment
latch's trip), `make seq-sim`, `make seq-flow`, `make seq-gates` (the sequencer), `make energy-breakdown` (energy per block
group, tt), `make lead-300` (the dummy's lead against 300 mismatch samples,
docs/lead-300.md), `make crossings` (each block's shortest bench at the corners the
ranges allow beyond the locked five, docs/crossings.md).

## Layout of the repository

| folder | what |
|---|---|
| `xschem/` | leaf schematics, one block a file, each device with the reason for its size |
| `layout/` | Magic Tcl of the drawn cells (mlsa1, mlsa2, dummy_sense) and the PNG renderer |
| `spice/` | the levels above the leaves: word, dummy word, array, core, and the compare-only views; generated by `tools/mkcore.py` |
| `benches/` | ngspice decks, one per row and block, and their generated stimuli (`tools/pattern.py`, `tools/benchstim.py`) |
| `rtl/` | the sleep-and-wake sequencer (synthesisable SystemVerilog) |
| `model/` | the real-number model of tcam_core, its top `tenon_match`, and a parameter file for each corner, generated by `make model-params` |
| `flow/` | the sequencer's stock OpenROAD flow: config, constraints, the Tcl flow script, its make targets |
| `tools/` | Tcl: `model_params.tcl` (the per-corner parameter files), `user_bench.tcl` (the chip testbench's runs), `clock_sweep.tcl` and `input_sweep.tcl` (the datasheet's clock and input-timing sweeps). Python, not yet ported to Tcl (the specification's language): the measurement scripts (energy, match check, wake, loop gain, lead summary) and the generators: product code, tested in `tests/` |
| `tests/` | pytest tests; `tests/tcl/` tcltest tests of the Tcl scripts; `tests/logic/` SystemVerilog benches; `tests/cases/` inputs they write; `tests/faults/` planted faults |
| `signoff/` | the two configurations, their locked limits, `pending` |
| `docs/` | datasheet, design notes (each failure, its cause and fix), layout plots |
| `doc/` | `design_review.rst`: each finding of the design reviews, its case, severity, fix and the test or run that covers it |

## Architecture notes

- Leaves as the plan lists them, with these changes: `tcam_cmp_cell` (the two compare
  stacks with the data gates as ports) serves the all-X dummy word and the compare-only
  views, in place of a separate dummy cell; `in_latch` is the one input latch leaf (WE,
  SEARCH, WADDR); the dummy word carries a second-segment sense of its own, the words'
  `mlsa2` with MLSO = STOP, whose capture (DQ) times the end of the search.
- MATCH is captured on completion (design review F3): each word's capture latch is set by
  its fired latch's OB (ML2 above VREF), cleared by its OA, or cleared at STROBE when the
  word was cut in the first segment (MLSO low). DONE, four stages after the dummy's
  capture, ends STROBE and starts the early reset; VALID rises two stages after DQ.
- The key and mask are held in latches that open in the low phase before a search (KG and
  KGB from clk_gate, KG one gate from CLK) rather than in flops: the searchlines move while
  the match lines are still reset. KEY and KMASK set-up is 0.5 ns before the CLK rise
  with SEARCH already high, hold 0.2 ns after it. The write data, address and enable
  latches close one gate from CLK and the data latches stay closed until WCLK has fallen
  (design review F1).
- A write and a search asked in the same cycle: the write is done, the search is not
  evaluated, VALID stays low and MATCH holds the previous vector.
- The bias mirror's release kick is a servo (design notes 8); its loop's phase margin is
  the locked row `stability`, measured with the loop broken at the diode's gate.
- tenon_match's top is the sequencer around tcam_core (architecture, section 2): SLEEP in, READY out, PD
  driven. It adds one pin the architecture did not list, RST_N (asynchronous, active low), so that the
  sequencer starts known (the reset test counts every X or Z output after reset). N_WAKE = 1 cycle: the
  first request is taken 37.5 ns after the release, against a worst measured wake of 17.35 ns (the wake row above).
- A chip integrates the model through the top module `tenon_match` (`model/tenon_match_top.sv`: the
  sequencer around `tcam_core_model`, with the macro's pins VDD, VSS, IBIAS, VREF, CLK, RST_N, SLEEP, WE,
  SEARCH, WADDR, WD, WX, KEY, KMASK, MATCH, VALID, READY), the corner chosen by a parameter file
  (`model/params_CORNER.txt`, one for each of the five corners; datasheet, "Using the model in a chip's
  testbench"). It runs in Icarus 13 and 12 and in Verilator 5 (design notes 45).
- The real-number model (`model/tenon_match.sv`, `tcam_core_model`) is fitted at each corner by the
  `model` bench from block benches of the leaves (`benches/model/`, `benches/bias_wake.sp`) and compared
  with the compare-only core on the same search; its long streams are `make model-streams`.
- VREF is 0.2 V (the architecture's ~0.1 V left too little room below it for the second-segment latch's
  offset toward match at ff_hot; design notes, 34 and 35). That offset (the tail's kick on a floating ML2
  against a decoupled VREF) is reduced by drawing the pair's VREF side at L = 0.52 against 0.5 (design notes,
  38). With ML2 floating at the strobe, as in the macro, the latch trips 10 to 19 mV below VREF at four corners
  and 2 mV above it at fs_hot with all 17 latches firing, and 12 to 24 mV below it with nine firing
  (benches/mlsa2_trip.sp, `make mlsa2-trip`, run build/trip_sw/run, extracted mlsa2; design notes, 55).
- The compare-only view (`spice/tcam_core_cmp.spice`, `spice/tcam_array_cmp.spice`) has
  the whole search path and a fixed table tied to the rails, without the write path;
  search_delay, wake and margin use it, because every kit MOS costs ~0.7 MB and a share
  of each run (design notes 22). The one-word view (`spice/tcam_array_one.spice`) keeps
  word 0 and the dummy word in that search path and stands the other 15 words in as the
  gate load they put on the searchlines and the sense column; `signoff/sense_path.toml`
  judges the drawn sense path on it (benches/sense_path.sp; design notes 42).

## CI time

The CI run of the results table (85efb7e, 2026-12-24, clean clone, empty HOME) took **60 minutes** on this
machine (spec rows of `signoff/tenon_match.toml` 3006 s at `-j 4`). The split below is of an earlier run.
On this 8-core, 24 GB machine `.ci/run` took **59 minutes** (the CI run of 2026-12-24 on a clean clone of
b5d3c80, empty HOME, nothing else running): `signoff/sense_path.toml` ~5 minutes (its 60 samples 262 s),
`signoff/tenon_match.toml` ~53 minutes (the spec rows 2894 s at `-j 4`, the three planted faults 313 s),
set-up, netlists, layouts and pytest ~2 minutes. That is over the 30-minute aim: `make check` runs four
simulations at once (`JOBS`, from the cores and the memory: a whole-core run holds ~5 GB), so the five
whole-core search patterns alone take two rounds of ~18 to 21 minutes. Summed over that run's folders the
simulations take ~217 core-minutes: the five whole-core search patterns 92, the margin bench's 60 runs of
the compare-only core 39, the model 19, wake 17, the sense path's 60 runs of its one-word bench 17,
standby 9, search_delay 5 and the faults' search_delay runs 18.

On 2 cores (the same commit in another clean clone, empty HOME, `taskset -c 0,1` on this machine, so
`JOBS` = 2; run of 2026-12-24, nothing else running): **114 minutes**, rc 0, the same verdicts:
`signoff/sense_path.toml` ~9 minutes (its 60 samples 486 s), `signoff/tenon_match.toml` ~106 (the spec
rows 5946 s, the faults 373 s). That is under CI's 120-minute limit but **not** well under it. Its
run folders sum to ~230 core-minutes: the whole-core search patterns 102 (20 minutes a run here), margin
37, the model 23, the faults' search_delay runs 20, wake 17, sense_path 16, standby 9, search_delay 5. Before this
landing the same work was estimated at ~120 minutes on 2 cores from the 8-core run's folders.

What this landing cut (design notes 40 to 42): the sense path's row moved from the macro's compare-only core
(60 runs of ~39 s, the same runs the macro's margin row makes) to a one-word bench (~15 s a run); the
margin bench's idle first cycle went (486 to 374 time points); the first-tap fault is caught by search_delay
(5 runs of ~1 minute) instead of wake (5 of ~3). Tried and not kept: a 50 ps step bound in the model's block
benches (3x faster, but the fits moved by up to 4 %; design notes 43). What is left is the whole-core runs
(7,004 kit MOS, 0.37 s a time point; of a run, loading, expansion and parsing take 2 to 4 % and the
transient 97 %, design notes 22) and the 60 compare-only runs that margin and margin_decisions need (every
word's latched decision with all 17 amplifiers firing on VREF). KLU made the whole core 2.26x faster and
gear costs ~1.5x of that. Cuts not yet made, each to be measured: fewer devices in the whole core (the 16
bitline drivers are 800 of its 7,004 kit MOS, the 16 searchline drivers 512, which are also a fifth of the
compare-only core); fewer of the wake bench's eight searches after the release (keeping the post's 150 ns
rule for a run that never wakes); the model's dummy block bench, which
carries all 16 words' sense paths as its load at a 10 ps step bound (~6 core-minutes).
