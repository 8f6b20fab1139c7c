# tenon-match

tenon-match is a 16-word x 16-bit ternary CAM hard macro on SKY130 (sky130A, 1.8 V
devices) for the flow-classification table of an optical-link controller. It searches
by **current race with selective precharge and charge sharing**: match lines start
discharged; a gated current source charges the 6-bit first segment (ML1) of every
word until an all-X dummy word, which carries a linear lead capacitor, trips its
sensor and stops every source; only words whose ML1 crossed their threshold first
(MLSO set) share their charge through a pass transistor into the 10-bit second
segment (ML2), and a PMOS-input latch, fired at the sense strobe with its tail
switched by MLSO, decides ML2 against VREF. Every decision is taken at the strobe.

```
            KEY/KMASK  WE/WADDR/WD/WX  SEARCH  CLK  PD        IBIAS  VREF
                |           |            |      |    |          |      |
   +------------v-----------v------------v------v----v----------v------v-------+
   | sl_driver x16   bl_driver x16   in_latch x6   clk_gate     bias_mirror    |
   | (key latches,   (data latches,  (WE, SEARCH,  (CLKS, WCLK, (VBP, PD kick, |
   |  SL/SLB)         bitlines)       WADDR)        KG, WDG)     VREF decap)   |
   |      |  SL/SLB        | BL x4                      |                      |
   |  +---v----------------v----------------------+   sl_replica --> EVAL      |
   |  | word 0..15: wl_driver, 16 x tcam_cell     |      |                     |
   |  |   ML1 (bits 15..10) --mlsa1--> MLSO       |   strobe_gen: dummy's own  |
   |  |   ML2 (bits 9..0)   --mlsa2--> MATCH[w]   |   decision + guard ->      |
   |  | dummy word: 16 all-X cells, dummy_sense   |-->STROBE, SAMPLE, VALID,   |
   |  |   (lead cap) --> STOP (ends every M1)     |   RUN/MLRST/CHGB           |
   |  +-------------------------------------------+                            |
   +----------------------------------------------------------------------------+
                 MATCH[15:0]                                   VALID
```

## Results

Limits are the specification's ("tenon-match: specification", binding rows). Every
figure is from the **schematic**: leaf schematics with junction areas and estimated
wire loads; nothing is drawn or extracted yet. They come from the CI run of
2026-12-22 23:49 (`.ci/run` on a clean clone with an empty HOME, `signoff run`
whole); the design files of this commit are the ones that run simulated.

| row (specification) | limit | figure | corners | state |
|---|---|---|---|---|
| 1 function (function_typical, function) | 0 wrong bits | tt 28, ss_cold 32, sf_cold 63, ff_hot 0, fs_hot 0 | all five | **missed**: write-data latch hold race (docs/design-notes.md, 19) |
| 2 search delay, searchline edge to outputs valid, 1.62 V | <= 8 ns | tt 5.75, ss_cold 7.20, ff_hot 4.90, sf_cold 6.26, fs_hot 6.05 | all five | met (not yet extracted) |
| 3 energy a search, 40 MHz pattern | <= 4 pJ | 6.14 (tt); ff_hot 8.94, fs_hot 8.37 | tt | **missed** |
| stretch: energy | <= 2 pJ | 6.14 | tt | missed (gates nothing) |
| 4 standby current, PD, bias gated off | <= 10 uA | 8.10 | ff_hot | met |
| 4 standby retention | 0 wrong bits | 0 | ff_hot | met |
| 5 wake, release to first correct search | <= 150 ns | tt 15.7, ss_cold 17.4, ff_hot 15.1, sf_cold 16.5, fs_hot 15.7 | all five | met |
| 6 margin at the strobe, 30 mismatch samples | >= 60 mV | ff_hot 715 to 908; ss_cold 728 to 816 where decided right, 0 printed in 8 of 30 samples (a wrong latched MATCH) | ss_cold, ff_hot | **missed** at ss_cold (docs/design-notes.md, 20) |
| margin_decisions (the project's own row) | 0 wrong bits | ff_hot 0; ss_cold 1 to 5 in 23 of 30 samples | ss_cold, ff_hot | **missed** at ss_cold |
| 7 model delay against transistors | <= 15 % | no model yet | | not built |
| logic bench, reset, flow slack and routing | | no sequencer yet | | not built |

Every unmet row and every part not built yet is in `signoff/pending`, with its figure.

The sign-off is the `signoff` command: `make check` runs it on every configuration
in `signoff/`. **Only a last line of `SIGNOFF PASS` is signed off**; `SIGNOFF OPEN`
means every failure is listed in `signoff/pending`, which CI prints.

## Set-up and test

The machine needs the sky130A kit under `$PDK_ROOT`, xschem, ngspice, Python 3 with
numpy and pytest, and the `signoff` command (a tool the project needs; it is not
part of this repository).

    bash .ci/run        # installs what it uses, then runs the test command below
    make check          # the test command: netlists, generated files, pytest, signoff run

`make` builds the leaf netlists into `build/spice`; `make demo` runs the typical
search pattern on transistors (about 20 minutes) and prints the table, the 32 keys and
the expected match vectors.

## Layout of the repository

| folder | what |
|---|---|
| `xschem/` | leaf schematics, one block a file, each device with the reason for its size (first drafted by `tools/sch_draft.py`) |
| `spice/` | the levels above the leaves: word, dummy word, array, core, and the compare-only views; generated by `tools/mkcore.py` |
| `benches/` | ngspice decks, one per row, and their generated stimuli (`tools/pattern.py`, `tools/benchstim.py`) |
| `tools/` | the measurement scripts (energy, match check, wake) and the generators: product code, tested in `tests/` |
| `tests/` | pytest tests; `tests/cases/` inputs they write; `tests/faults/` planted faults |
| `signoff/` | `tenon_match.toml` (the project's configuration), the locked limits, `pending` |
| `docs/` | design notes (each failure, its cause and fix), the review table |

## Architecture notes

- Leaves as the plan lists them, with these changes: `tcam_cmp_cell` (the two
  compare stacks with the data gates as ports) serves the all-X dummy word and the
  compare-only views, in place of a separate dummy cell; `in_latch` is the one input
  latch leaf (WE, SEARCH, WADDR).
- The key and mask are held in latches that open in the low phase before a search
  (KG, one gate from CLK) rather than in flops: the searchlines move while the match
  lines are still reset, and the core is ~380 devices smaller. KEY and KMASK set-up
  is 0.5 ns before the CLK rise, hold 0.2 ns after it.
- The second-segment amplifier is a latch fired at STROBE, its tail switched by MLSO
  (a continuous comparator kept a false match from the rise-and-fall of a single
  mismatch: docs/design-notes.md, 6). The dummy word keeps a continuous comparator,
  whose decision plus a guard times STROBE.
- A write and a search asked in the same cycle: the write is done, the search is not
  evaluated, VALID stays low and MATCH holds the previous vector.
- The compare-only view (`spice/tcam_core_cmp.spice`, `spice/tcam_array_cmp.spice`)
  has the whole search path and a fixed table tied to the rails, without the write
  path; search_delay, wake and margin use it, because ngspice's netlist expansion of
  the kit's devices grows with the square of the device count (docs/design-notes.md, 22).

## CI time

`.ci/run` took 51 minutes on this 8-core machine (2026-12-22 23:49 to 00:40): the
spec check 46 minutes at `-j 4`, the planted fault 2 minutes. That is over the
30-minute aim. The whole-core benches (search pattern at five corners, standby) take
20 to 25 minutes each, 14 of them in ngspice's expansion of the kit's devices, and
hold ~5 GB each, so no more than four run at once; the margin row's 60 samples of the
compare-only core take ~3 minutes each. A later clean-clone `.ci/run` on the final design
files and pending list (commit 0ae0645, 2026-12-23 01:06) ended `SIGNOFF OPEN` in 55 minutes, with
the same search-pattern figures.
