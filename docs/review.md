# Review table

For each finding of the design review of the plan (R1 to R10, "Design review
of the plan"), of the second review (cases 1 and 2) and of the review of the
first landing (F1 to F9, "Review of the first landing"), the test or run of
this project that shows it cannot happen, or that the part is not built yet.
"Schematic" means the leaf schematics simulated with estimated wire loads;
"extracted" means the drawn sense path (mlsa1, mlsa2, dummy_sense) extracted
from its layout inside an otherwise schematic macro. Figures of record are in
the README's table, with the run that made them.

| finding | what guards it | state |
|---|---|---|
| R1 MATCH of a word cut in segment 1 | mlsa2: the sense latch fires only when MLSO is set; the capture latch is cleared at STROBE when MLSO is low (RSA AND RSB), so MATCH = MLSO AND (ML2 > VREF); the search pattern cuts 12 to 15 words in segment 1 in most searches (`search_pattern`, `errors`) | built; figure in the README table |
| R2 dummy lead against mismatch | dummy_sense: a linear MIM lead (1.2 x 1.2 um; with its drawn wire ~45 % of a word's ML1, design notes 27) on the dummy ML1; the `margin` and `sense_margin` rows' 30 samples at ss_cold and ff_hot hold the dummy in every draw, and `margin_decisions` checks every word's latched decision; `make lead-300` runs 300 samples at both corners (docs/lead-300.md) | built |
| R3 write inputs not held | in_latch on WE, WADDR, SEARCH (closed one gate after CLK); data latches in bl_driver on WDG = NOR3(CLK, WCLK, no write), one gate from CLK; key latches on KG and KGB; the pattern changes every input 0.2 ns after the CLK rise (`search_pattern`, `function` at every corner) | built; shown by `function` |
| R4 EVAL while old-key stacks conduct | the key latches move the searchlines in the low phase, while the match lines are held in reset; EVAL waits for sl_replica, a line that falls at every search's CLK rise through a like driver, with a cell stack on its far end; the pattern has a complementary key pair back to back | built |
| R5 tail switching kicks VREF | a 1.5 pF MIM on VREF inside bias_mirror; `margin` searches with every word surviving segment 1, so all 17 amplifiers fire on VREF together, and also checks the latched MATCH of every word (`margin_decisions`); the same kick on the floating ML2 side gave the latch an offset toward match (trip 25 to 45 mV below VREF), cancelled by drawing the pair's VREF side at L = 0.52 (trip 5 to 15 mV below; `benches/mlsa2_trip.sp`, design notes 38) | built |
| R6 power-down cuts a write; early requests | PD changes only at a CLK fall (the benches drive it so); `standby` enters power-down at the fall of the last write and checks retention after wake; READY gating of WE and SEARCH is in the sequencer | sequencer not built yet |
| R7 wake 100 to 160 ns | bias_mirror's release kick; the `wake` row at every corner | built; figure in the README table |
| R8 the clock runs in standby | clk_gate stops CLK into the core under PD; `standby` keeps CLK running at 40 MHz | built |
| R9 clocked nets in the energy budget | key latches clocked only when a search is asked, data latches only when a write is asked; `energy` row (whole macro, tools/energy.py); per-block breakdown on transistors (`make energy-breakdown`, design notes 28) | built; the row is missed (pending) |
| R10 CI budget | whole-core runs measured (README, "CI time"); KLU; delay, wake and margin use the compare-only core; the sense path's own row a one-word bench (design notes 42); `make check` takes its parallel jobs from the cores and the memory | measured on 8 cores and on 2 (README); over the 30-minute aim |
| second review, case 1: margin blind to VREF kick and offset | `margin` prints delta_mv = 0 when word 0's latched MATCH or VALID is wrong, and `margin_decisions` counts every wrong MATCH bit of both searches in each sample; the search pattern has searches in which every word survives segment 1 | built |
| second review, case 2: write and search in one cycle | the port rule: a write wins, the search is not evaluated (clk_gate: CLKS needs SEARCH and no WE), VALID stays low and MATCH holds; cycle 48 of the search pattern asks both and is checked (`errors`) | built |
| F1 write-data latches take the next word's data | WDG = NOR3(CLK, WCLK, NAND2(WE, PDB)) in clk_gate: the data latches close one gate from CLK and stay closed until WCLK has fallen; `function` (the pattern changes the next word's data 0.2 ns after each CLK rise) at every corner; `write_col` drives bl_driver from the real clk_gate and in_latch (F6) | built; shown by `function` (design notes 23) |
| F2 loose transients make wrong bits and pass a failing row | `[spice] options = "reltol=1e-3 method=gear klu"` in both configurations (sense_path also trtol 1, stricter); no deck loosens it; each row's figure against reltol 1e-4 in docs/design-notes.md (records, entries 33 and 44) | built |
| F3 MATCH captured on a fixed delay | capture latch in mlsa2 set and cleared by the fired latch itself; DONE from the dummy word's own mlsa2 capture; `margin_decisions` (every word's decision, 30 samples at ss_cold and ff_hot) and `function` at every corner | built (design notes 24) |
| F4 delay only at the nominal bias | the datasheet's IBIAS range is 3.2 to 4.8 uA (+/-20 %); the benches sink it through an NMOS mirror (kit devices); `search_delay` at 3.2 uA, `wake` at both ends (its figure is the later) | built |
| F5 standby leaves out the sequencer and the CLK pin | rtl/sequencer.sv routed by the stock flow; its gate netlist on the kit's cells (spice/sequencer_gates.spice, generated) in the standby bench, CLK from a kit inverter on the measured supply, PD from the sequencer; its clock stops in sleep | built: the standby row in CI |
| F6 write_col cannot see F1 | `write_col` drives bl_driver from the real clk_gate and in_latch, as before this review's fix | built |
| F7 bias_wake loads VBP with 17 tails | `bias_wake` and `bias_servo` load VBP with the 17 charge sources behind their switches, the dummy comparator's tail and the wire; `stability` (phase margin, loop broken at MD's gate by double injection, the window held open) at every corner | built |
| F8 CI over its aim, memory-bound | KLU and gear; design notes 22 corrected; CI time in the README | measured |
| F9 leaf schematics not drawn | every leaf drawn in xschem with wires (tcam_cell, tcam_cmp_cell, mlsa1, mlsa2, dummy_sense; then bias_mirror, clk_gate, strobe_gen, sl_driver, sl_replica, bl_driver, wl_driver, in_latch); tools/sch_draft.py removed; each redrawn leaf's netlist compared device by device with the one before (same devices, sizes and connections) and bias_wake, write_col rerun with the same figures | built |
| F10 the model reads X on every MATCH in a chip's testbench | each vector tested alone (`^v === 1'bx`); a reader that Icarus 12 compiles; one process a MATCH bit (Verilator); the top `tenon_match` with the macro's pins; a parameter file for each corner; `user_bench` (tests/logic/user_tb.sv compiled alone and with one more module, in Icarus 13 and 12 and Verilator 5, five parameter files: 30 runs, 0 failed checks; design notes 45) | built |
| F11 the trip bench bleeds off the kick it measures | benches/mlsa2_trip.sp sets each ML2 through a kit transmission gate that opens 0.5 ns before the strobe (ML2 floats at the decision) and takes the trip from the levels the latches saw; 17 latches on a 5 mV ladder, or nine (`fire_odd = 0`) on 10 mV; `make mlsa2-trip` at the five corners (run build/trip_sw/run, extracted mlsa2): 17 firing, -13.5, -17.3, -10.0, -19.3 and +2.1 mV against VREF at tt, ss_cold, ff_hot, sf_cold, fs_hot; nine firing, -22.0, -20.4, -23.7, -22.3, -11.6 mV (design notes 55) | mended |
| F12 the datasheet does not let a chip team integrate | pins, the top module, the parameter files and how to select them now in the datasheet ("Using the model in a chip's testbench"); clock to MATCH and VALID, maximum clock, set-up and hold of every input, IBIAS compliance and VREF range not measured yet | in part |
| F13 energy 1.2 pJ over, 0.9 pJ of it the drawing | the compact redraw and the front-end cuts not made yet; `energy` stays in signoff/pending | open |
