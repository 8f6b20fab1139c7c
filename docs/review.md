# Review table

For each finding of the design review of the plan (R1 to R10, in "Design
review of the plan"), and of the second review (cases 1 and 2), the test or
run of this project that shows it cannot happen, or that the part is not built
yet. "Schematic" means the leaf schematics simulated with estimated wire loads;
nothing here is extracted yet.

| finding | what guards it | state |
|---|---|---|
| R1 MATCH of a word cut in segment 1 | mlsa2: the sense latch fires only when MLSO is set, and MATCH = MLSO AND (ML2 > VREF) is taken at SAMPLE; the search pattern cuts 15 of 16 words in segment 1 in most searches (`search_pattern`, `errors`) | built; figure in the README table |
| R2 dummy lead against mismatch | dummy_sense: a linear MIM lead (2 x 2 um) on the dummy ML1; the `margin` row's 30 samples hold the dummy in every draw | built; the `margin` row misses at ss_cold for another cause (design notes, 20); the 300-sample make target is not written yet |
| R3 write inputs not held | in_latch on WE, WADDR, SEARCH (closed one gate after CLK); data latches in bl_driver on WDG; key latches on KG, one gate from CLK; the pattern changes every input 0.2 ns after the CLK rise (`search_pattern`); `write_col` writes consecutive words with the same timing | built; **not yet shown**: the write-data latches close three gates behind CLK and the pattern misses at tt, ss_cold and sf_cold (design notes, 19) |
| R4 EVAL while old-key stacks conduct | the key latches move the searchlines in the low phase, while the match lines are held in reset; EVAL waits for sl_replica, a line that falls at every search's CLK rise through a like driver, with a cell stack on its far end; the pattern has a complementary key pair back to back | built |
| R5 tail switching kicks VREF | a 1.5 pF MIM on VREF inside bias_mirror; `margin` searches with every word surviving segment 1, so all 17 amplifiers fire on VREF together, and also checks the latched MATCH of every word (`margin_decisions`) | built |
| R6 power-down cuts a write; early requests | PD changes only at a CLK fall (the benches drive it so); `standby` enters power-down at the fall of the last write and checks retention after wake; READY gating of WE and SEARCH is in the sequencer | sequencer not built yet |
| R7 wake 100 to 160 ns | bias_mirror's release kick; the `wake` row at every corner | built; figure in the README table |
| R8 the clock runs in standby | clk_gate stops CLK into the core under PD; `standby` keeps CLK running at 40 MHz | built |
| R9 clocked nets in the energy budget | key latches clocked only when a search is asked, data latches only when a write is asked; `energy` row (whole macro, tools/energy.py) | built; per-block breakdown (model) not built yet |
| R10 CI budget | whole-core runs measured (README, "CI time"); delay, wake and margin use the compare-only core | measured; over the 30-minute aim |
| second review, case 1: margin blind to VREF kick and offset | `margin` prints delta_mv = 0 when word 0's latched MATCH or VALID is wrong, and `margin_decisions` counts every wrong MATCH bit of both searches in each sample; the search pattern has searches in which every word survives segment 1 | built |
| second review, case 2: write and search in one cycle | the port rule: a write wins, the search is not evaluated (clk_gate: CLKS needs SEARCH and no WE), VALID stays low and MATCH holds; cycle 48 of the search pattern asks both and is checked (`errors`) | built |
