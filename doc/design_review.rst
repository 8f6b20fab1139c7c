Design review: findings and what covers them
==============================================

One row for each finding of the design review of the plan (R1 to R10), of the
second review (its two cases), of the review of the first landing (F1 to F9),
of the review of the third landing (F10 to F13) and of the case found after the
sixth landing (SEARCH set-up): the failing case, its severity, the fix or the
reason for none, and the test or run of this project that covers it. Rows
(``errors``, ``margin`` ...) are the checks of ``signoff/tenon_match.toml`` and
``signoff/sense_path.toml``, run by CI.
"Extracted" means the drawn sense path (mlsa1, mlsa2, dummy_sense) extracted
from its layout inside an otherwise schematic macro. Figures of record are in
the README's table, each with the run that made it; design notes are cited by
entry number.

Severity: **high**, a wrong search or write result or a missed limit;
**medium**, a figure that cannot be trusted or a bench blind to a fault;
**low**, cost or documentation.

.. list-table::
   :header-rows: 1
   :widths: 8 26 7 30 29

   * - finding
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - MATCH of a word cut in segment 1 undefined: its latch resolves its own offset
     - high
     - mlsa2's sense latch fires only with MLSO set; the capture latch is cleared at STROBE when MLSO is
       low, so MATCH = MLSO and (ML2 > VREF)
     - ``search_pattern`` and ``errors`` at every corner (12 to 15 words cut in segment 1 in most searches)
   * - R2
     - the dummy's lead too small against mismatch at ff_hot: a full match reads 0
     - high
     - a linear MIM lead on the dummy's ML1 (design notes 27)
     - ``margin``, ``margin_decisions`` and ``sense_margin``: 30 samples at ss_cold and ff_hot;
       ``make lead-300`` (300 samples a corner, the datasheet's record)
   * - R3
     - write inputs not held through the high phase: a word keeps old data
     - high
     - WE, WADDR and SEARCH in in_latch, closed one gate after CLK; data latches in bl_driver on WDG
     - the pattern changes every input 0.2 ns after the CLK rise: ``function`` at every corner
   * - R4
     - EVAL while the old key's stacks still conduct
     - high
     - the searchlines move in the low phase with the match lines in reset; EVAL waits for sl_replica,
       which falls through a like driver onto a cell stack at every search
     - ``function`` at every corner (a complementary key pair back to back in the pattern)
   * - R5
     - the 17 tails' switching kicks the shared VREF
     - high
     - a 1.5 pF MIM on VREF in bias_mirror; the latch's offset toward match from the kick on ML2
       cancelled by the VREF side's L = 0.52 (design notes 38)
     - ``margin`` with every word surviving segment 1 and ``margin_decisions``; ``mlsa2_trip``
   * - R6
     - power-down cuts a write; requests before the bias settles
     - high
     - PD changes only at a CLK fall; READY gates WE and SEARCH in the sequencer
     - ``standby`` (power-down at the fall of the last write, retention after wake);
       ``sequencer_sim``; ``user_bench``
   * - R7
     - wake takes 100 to 160 ns against 40
     - high
     - bias_mirror's release kick; N_WAKE = 1 from the measured settling
     - ``wake`` at every corner; ``bias_wake``
   * - R8
     - the clock runs in standby: 12 to 25 uA
     - high
     - clk_gate stops CLK into the core under PD
     - ``standby`` with CLK running at 40 MHz from a kit inverter
   * - R9
     - clocked nets left out of the energy budget
     - high
     - key latches clocked only in search cycles; every clocked net budgeted
     - ``energy`` (whole macro, search pattern); ``make energy-breakdown`` by the budget's groups. The row
       is missed: it stays in ``signoff/pending`` with its figure and attempts
   * - R10
     - the CI budget did not add up
     - low
     - KLU; delay, wake and margin on the compare-only core; the sense path's row on a one-word bench
       (design notes 42)
     - CI's time in the README, with its run
   * - second review, case 1
     - the margin bench blind to the VREF kick and the latch's offset
     - medium
     - the bench prints a margin of 0 when word 0's latched MATCH or VALID is wrong, and counts every
       word's wrong MATCH bits
     - ``margin_decisions``; searches in which every word survives segment 1
   * - second review, case 2
     - a write and a search asked in one cycle
     - medium
     - the port rule: the write wins, the search is not evaluated, VALID stays low, MATCH holds
     - cycle 48 of the search pattern (``errors``); ``user_bench``
   * - F1
     - the write-data latches take the next word's data (11 wrong cells at tt)
     - high
     - WDG = NOR3(CLK, WCLK, NAND2(WE, PDB)): the data latches close one gate from CLK (design notes 23)
     - ``function`` at every corner; ``write_col`` driven by the real clk_gate and in_latch
   * - F2
     - loose transients make wrong bits and pass a failing delay
     - high
     - reltol 1e-3 with gear and KLU in every deck, never loosened; sense_path at trtol 1
     - each row's figure against reltol 1e-4 (design notes 33 and 44)
   * - F3
     - MATCH captured on a fixed delay that misses at ss_cold
     - high
     - capture by completion: a set-reset latch set by the fired latch; DONE from the dummy's own capture
       (design notes 24)
     - ``margin_decisions`` (30 samples at ss_cold and ff_hot); ``function`` at every corner
   * - F4
     - the search delay holds only at the nominal bias
     - high
     - the datasheet's IBIAS range (3.2 to 4.8 uA) is what the benches cover, through a kit mirror
     - ``search_delay`` at 3.2 uA; ``wake`` at both ends
   * - F5
     - standby leaves out the sequencer and the CLK pin
     - high
     - the sequencer's routed gate netlist in the bench; CLK from a kit inverter on the measured supply
     - ``standby``
   * - F6
     - write_col cannot see F1
     - medium
     - driven from the real clk_gate and in_latch
     - ``write_col``
   * - F7
     - bias_wake loads VBP with tails the design no longer has
     - medium
     - VBP loaded as designed: 17 charge sources, the dummy comparator's tail, the wire
     - ``bias_wake``; ``stability`` (``bias_servo``) at every corner
   * - F8
     - CI over its aim, memory-bound
     - low
     - KLU and gear; design notes 22 corrected
     - CI's time in the README, with its run
   * - F9
     - leaf schematics written by a script, unreadable
     - low
     - every leaf drawn in xschem with wires; the script removed; each redrawn netlist compared device by
       device
     - ``make all`` netlists the drawn leaves; ``write_col``, ``bias_wake`` rerun
   * - F10
     - the model reads X on every MATCH in a chip's testbench; Icarus 12 and Verilator fail
     - high
     - each vector tested alone; a reader that Icarus 12 compiles; one process a MATCH bit; the top
       ``tenon_match`` with the macro's pins; a parameter file for each corner (design notes 45)
     - ``user_bench``: tests/logic/user_tb.sv alone and with one more module, Icarus 13 and 12,
       Verilator 5, five parameter files (30 runs, 0 failed checks)
   * - F11
     - the trip bench bleeds off the kick it measures (ML2 held through 20 kOhm)
     - medium
     - each ML2 set through a kit transmission gate that opens 0.5 ns before the strobe, so it floats at
       the decision; the trip taken from the levels the latches saw (design notes 55)
     - ``make mlsa2-trip`` at the five corners (run build/trip_sw/run, extracted mlsa2): with 17 latches
       firing -13.5, -17.3, -10.0, -19.3, +2.1 mV against VREF at tt, ss_cold, ff_hot, sf_cold, fs_hot;
       with nine, -22.0, -20.4, -23.7, -22.3, -11.6 mV
   * - F12
     - the datasheet does not let a chip team integrate the macro
     - medium
     - the top module, pins and a parameter file for each corner; clock to MATCH and VALID at five corners,
       the shortest clock, set-up and hold of SEARCH and the write inputs, IBIAS's pin voltage and order with
       PD, the VREF range, the outputs in power-down, each from a run in the datasheet (design notes 55 to
       60)
     - ``user_bench``; ``make out-times``, ``clock-sweep``, ``input-sweep``, ``pd-outputs``,
       ``vref-range`` (outside CI, their runs named in the datasheet)
   * - F13
     - energy 1.2 pJ over, 0.9 pJ of it the drawing
     - high
     - the keeper split drawn (design notes 46) and six front-end and timing cuts (51): 5.20 -> 4.94 pJ;
       mlsa2 in two rows and mlsa1's nets drawn tighter measured and not kept (47, 53); the row is still
       missed (61)
     - ``energy`` (in ``signoff/pending`` with its figure and attempts); ``make energy-breakdown`` by the
       budget's nine groups (design notes 50)
   * - SEARCH set-up
     - SEARCH 0.5 ns before CLK, new key: MATCH wrong, VALID high (ss_cold, sf_cold, ff_hot)
     - high
     - datasheet only: SEARCH before the key, whose latches it opens (design notes 62)
     - no bench; ``input-sweep`` could not see it
