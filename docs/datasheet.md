# tenon-match datasheet

16 words x 16 bits ternary CAM hard macro, SKY130 (sky130A 1.8 V devices), supply
1.62 to 1.98 V, -40 to 85 C. Figures come from the macro on transistors: leaf
schematics with estimated wire loads, and the sense path of every word and of the
dummy word (mlsa1, mlsa2, dummy_sense) extracted from its drawn layout. The README's
results table names the run of each figure and its source.

## Ports (tcam_core; SPICE names in `spice/tcam_core.spice`)

| port | dir | function |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V |
| CLK | in | 40 MHz nominal; the high phase evaluates or writes, the low phase resets |
| SEARCH | in | asked in the low phase before the CLK rise and before the key, whose latches it opens (Timing); latched at the rise: this cycle searches |
| KEY15..0, KMASK15..0 | in | key and mask; KMASK = 1 ignores the bit (SL = SLB = 0) |
| WE, WADDR3..0 | in | write enable and word address, latched at the CLK rise |
| WD15..0, WX15..0 | in | write data; WX = 1 stores X, else WD |
| MATCH15..0 | out | MATCH[w] = 1 when word w matches; each bit changes when its word's second-segment latch, fired at the strobe, has decided (a word cut in the first segment reads 0 from the strobe on), and holds until the next search's strobe |
| VALID | out | high once the dummy word's own latch, fired at the same strobe, has decided and two stages more: after every MATCH bit of this search; low from the next CLK rise that reaches the core (in power-down CLK is stopped inside and VALID keeps its level) |
| IBIAS | analog in | bias current sunk from the macro's PMOS diode, 4 uA nominal, 3.2 to 4.8 uA (+/-20 %); the search delay is specified at 3.2 uA, the wake-up at both ends. The pin sits at the diode's gate, 0.30 V (sf_cold, 4.8 uA) to 0.96 V (ff_hot, 3.2 uA) over the corners and the range measured: the chip's sink must hold its current down to 0.3 V (below, "Power-down and the analog pins") |
| VREF | analog in | second-segment reference, 0.2 V (design notes, 35); decoupled by 1.5 pF inside; each word's latch trips from ~24 mV below it to ~2 mV above it, by corner and by how many words survive segment 1 (below) |
| PD | in | power-down; changes only at a CLK fall; IBIAS may be cut before PD rises and must be back by PD's fall (below) |

## Functions

| function | how it is asked | what the macro does |
|---|---|---|
| write | WE = 1 (SEARCH = 0) | word WADDR takes WD/WX during the high phase |
| search | SEARCH = 1, WE = 0 | MATCH[w] = AND over unmasked bits of (stored digit is X or equals KEY); VALID rises |
| masked search | SEARCH = 1 with KMASK[b] = 1 for the bits to ignore | both searchlines of a masked bit stay low, so no cell of that bit can pull its match line: the bit matches in every word (the pattern's masked searches, function rows) |
| write and search in one cycle | WE = 1, SEARCH = 1 | the write is done; the search is not evaluated: VALID stays low, MATCH holds |
| idle | WE = 0, SEARCH = 0 | nothing moves but the input latches; MATCH holds, VALID falls at the CLK rise |
| power-down | PD = 1 at a CLK fall (bias current gated off by the chip) | CLK stopped inside, match lines and searchlines clamped to VSS, wordlines low, VBP at VDD, IBIAS cut; the table is kept. MATCH holds the last search's vector and VALID its level: high through power-down when PD rose at the fall of a search cycle, low when a cycle without a search came between (pd_out bench, below); through the sequencer READY is low, and neither is to be read |
| wake | PD = 0 at a CLK fall, bias current back | the bias servo settles VBP in ~5 to 13 ns (bias_wake, schematic); at 40 MHz searches are correct from the first cycle after release (wake bench; wake row 15.15 to 17.35 ns from the release to that search's strobe, CI run of 2026-12-24 on 85efb7e). That first CLK rise comes half a cycle, 12.5 ns, after the release, and the fitted bias wake at ss_cold is 12.4 ns (model/params_ss_cold.txt, `wake_ns`), just under it: the claim holds at 40 MHz only, not with a shorter low phase. Through the sequencer the first request is taken 1.5 cycles after the release (READY, N_WAKE = 1) |

Encoding per cell: stored 1 = (A, B) = (1, 0), 0 = (0, 1), X = (0, 0). Bits 15..10
form the first segment, 9..0 the second.

## Timing

| parameter | value | how it was characterised |
|---|---|---|
| KEY, KMASK set-up to the CLK rise | 0.5 ns specified, with SEARCH already high; 0.1 ns passes at every corner at 1.62 V, 0 ns fails at ss_cold | `make setup-sweep` (run build/setup/run of 2026-12-24, extracted sense path, VREF 0.2 V, the pair of design notes 38, the front-end and timing cuts): the search_delay bench (SEARCH high from 24.8 ns before the first search's rise on) with the key presented 0.3, 0.2, 0.1, 0 and -0.1 ns before each CLK rise (50 % to 50 %, 100 ps edges through 200 ohm) at the five corners; word 0's MATCH and VALID checked at the end of three searches (a wrong one prints the bench's 25 ns lower bound, "fails" below). -0.1 ns fails at every corner |
| KEY, KMASK hold after the CLK rise | 0.2 ns, as presented | every bench changes the key 0.2 ns after the rise or later and passes at every corner; not swept |
| SEARCH set-up and hold to the CLK rise | SEARCH opens the key and mask latches, so it must be high before KEY and KMASK take the search's key. The benches raise it 0.2 ns after the previous CLK rise (24.8 ns). With a new key, a 0.5 ns set-up fails at ss_cold, sf_cold and ff_hot (MATCH wrong with VALID high). Hold 0 ns (0.1, 0 and -0.1 ns pass at ss_cold and ff_hot) | `make input-sweep` (runs build/inputs/run and build/inputs3/run of 2026-12-24, extracted sense path, 1.62 V, ss_cold and ff_hot, set-up 0.2 and 0.5 ns also at sf_cold): the search_delay bench with SEARCH rising D ns after the CLK rise before the first search (set-up 25 - D) and falling D ns after the last search's rise (hold D); every MATCH bit and VALID of its four searches checked. The sweep moved SEARCH before one search only, which expects no match (0x0000); searchlines still holding the operating point's key read the same, so it did not test the set-up with a new key. The failing case with a new key: design review, row "SEARCH set-up", and design notes 62 |
| WE, WADDR, WD, WX set-up and hold to the CLK rise | set-up 2 ns: passes at ss_cold, sf_cold and ff_hot; 1 ns fails at ss_cold and sf_cold (the write after a cycle without one, WE's set-up), 0.5 ns at ss_cold, sf_cold and ff_hot; hold 0.1 ns: passes at ss_cold and ff_hot, 0 ns fails at ff_hot (a word not addressed was written), -0.1 ns at both | `make input-sweep` (runs build/inputs/run and build/inputs2/run of 2026-12-24, 1.62 V, ss_cold and ff_hot, set-up 0.5 to 2 ns also at sf_cold; schematic: the write path has no drawn cell): the write_col bench (one column, its write periphery driven by the core's own clk_gate and in_latch; nine writes, the 16 words' final contents checked) with every change of WE, WADDR, WD and WX moved to D ns after its CLK rise |
| CLK to MATCH, CLK to VALID | see below | `make out-times` (runs build/outtimes/v1p62, tt_v1p8 and fast_v1p98 of 2026-12-24, extracted sense path, IBIAS 3.2 uA): the search_delay bench's clk_match_ns and clk_valid_ns, from the CLK pin's rise (50 %) to MATCH0's move (its rise in a full match, its fall in a single mismatch) and to VALID's rise, the later of its searches |
| shortest CLK period (50 % high) | 14 ns (71 MHz) at 1.62 V: at ss_cold 14 ns right (4 of 4 searches), 13 ns 1 of 4, 12 ns 0 of 4 (every MATCH vector right but VALID low: design notes 58); sf_cold right at 13 and 14; tt right at 12, 0 of 4 at 10. Searches only (the compare-only core has no write path; the write inputs' 2 ns set-up and the write's 0.17 to 0.28 ns after the wordline fit in a 7 ns phase, not run) | `make clock-sweep` (runs build/clock/run of 2026-12-24: 10 to 20 ns at ss_cold and tt; build/clock/run2: 13 and 14 ns at ss_cold and sf_cold; extracted sense path, 1.62 V, IBIAS 3.2 uA): the search_delay bench with every cycle moved to the period (CLK's rise and the inputs 0.2 ns after it kept, CLK's fall at half the period, the key 0.5 ns before the next rise); every MATCH bit and VALID of its four searches checked |
| search delay, searchline edge to MATCH and VALID | see the README's table | at 1.62 V, every corner, IBIAS 3.2 uA |

The SEARCH and write-input set-up and hold and the shortest CLK period above were swept on the design
before the keeper split and the front-end and timing cuts (design notes 46 and 51; runs in a working copy of
that design); the cuts made the searches 0.03 to 0.1 ns shorter. On this design the period was rerun at
13 and 14 ns at ss_cold and sf_cold (`make clock-sweep CLOCK_PERIODS="14 13" CLOCK_CORNERS=ss_cold,sf_cold`,
run build/clock/run of 2026-12-24, extracted sense path): the same counts, ss_cold 4 of 4 at 14 ns and 1 of
4 at 13, sf_cold 4 of 4 at both. The set-up and hold sweeps are not yet rerun on it.

CLK to MATCH and CLK to VALID (ns; IBIAS 3.2 uA, each output into a kit inverter and 10 fF; `make out-times`, runs
build/outtimes/v1p62, tt_v1p8 and fast_v1p98 of 2026-12-24 on the design with the keeper split and the
front-end and timing cuts, design notes 46 and 51, extracted sense path):

| supply | | tt | ss_cold | ff_hot | sf_cold | fs_hot |
|---|---|---|---|---|---|---|
| 1.62 V | CLK to MATCH | 5.04 | 6.50 | 4.02 | 5.67 | 5.07 |
| 1.62 V | CLK to VALID | 5.50 | 7.13 | 4.37 | 6.23 | 5.46 |
| the corner's own (1.8 V tt, 1.98 V ff_hot and fs_hot) | CLK to MATCH | 4.10 | (1.62 V) | 3.16 | (1.62 V) | 3.93 |
| the corner's own | CLK to VALID | 4.45 | (1.62 V) | 3.38 | (1.62 V) | 4.15 |

VALID comes 0.2 to 0.65 ns after MATCH (VALID follows every MATCH bit by design): a chip may take MATCH at VALID's rise. Writes have no output; a
write is done within the high phase (write_col: wordline pulse with the high phase, the slowest cell flips
0.17 to 0.28 ns after the wordline's rise at sf_cold, ff_hot and ss_cold, 1.62 V; run build/inputs2/run).

The set-up sweep's delays (ns, 1.62 V, VREF 0.2 V, run build/setup/run of 2026-12-24 on the design with the
front-end and timing cuts, extracted sense path; the delay row's figure is
measured from the moving searchline, so a later key shortens it):

| set-up | tt | ss_cold | ff_hot | sf_cold | fs_hot |
|---|---|---|---|---|---|
| 0.3 ns | 5.44 | 6.97 | 4.42 | 6.22 | 5.47 |
| 0.2 ns | 5.34 | 6.95 | 4.34 | 6.15 | 5.36 |
| 0.1 ns | 5.23 | 6.80 | 4.24 | 6.05 | 5.26 |
| 0 ns | 5.13 | fails | 4.13 | 5.94 | 5.17 |
| -0.1 ns | fails | fails | fails | fails | fails |

## Power-down and the analog pins (benches/pd_out.sp, `make pd-outputs`, extracted sense path)

The pd_out bench (compare-only core, CLK running at 40 MHz throughout, IBIAS 4 uA unless said) searches
(word 0 full match, MATCH = 0x2499), powers down, releases PD at a CLK fall and searches in every cycle from
the next CLK rise, 12.5 ns after the release; every MATCH bit and VALID of every search is checked (runs
build/pd/run/nominal, ibias, ibias2, bias_late, bias_early and vref_pd of 2026-12-24; sf_cold at 4.8 uA only in ibias2, fs_hot and sf_cold at 3.2 uA not run):

| case | corners | what the outputs did | searches after the release |
|---|---|---|---|
| PD from the CLK fall of the search (as the sequencer may), bias and PD together | all five | MATCH held 0x2499 and VALID stayed high through power-down (CLK is stopped inside) | all right from the first, 12.5 ns after the release |
| PD one cycle after the search (a cycle without a request between), the bias cut 10.5 ns before PD rose | ss_cold, ff_hot | MATCH held 0x2499; VALID fell at the idle cycle's CLK rise and stayed low | all right from the first |
| the bias back 50 ns after PD's release | ss_cold, ff_hot | as the first case | the two searches before the bias had been back 12.5 ns were wrong: at ss_cold with VALID low, at ff_hot the first with VALID high and one MATCH bit wrong; right from the third |
| VREF at 0 V, or at 1.8 V, from PD's rise to its fall, back to 0.2 V with the release | ss_cold, ff_hot | as the first case | all right from the first |

So: in power-down MATCH keeps the last search's vector and VALID its level; a chip reads neither while
READY is low. IBIAS may be cut before PD rises (no request meanwhile) and must be back no later than PD's
fall: the wake counts from the later of the two, and a search asked before it may read wrong with VALID
high. VREF may sit anywhere from 0 to 1.8 V in power-down if it is back at 0.2 V at the release (the 2 kOhm
of the bench's source into the 1.5 pF inside settle in ~3 ns). Standby current with VREF away from 0.2 V
was not measured (the standby bench is the whole core).

The IBIAS pin (the PMOS diode's gate) while the bias flows, in V:

| IBIAS | tt | ss_cold | ff_hot | sf_cold | fs_hot |
|---|---|---|---|---|---|
| 3.2 uA | | 0.383 | 0.959 | | |
| 4.0 uA | 0.645 | 0.357 | 0.928 | 0.322 | 0.947 |
| 4.8 uA | | 0.334 | 0.901 | 0.299 | |

The chip's current sink must therefore keep its current with its output as low as 0.30 V (its compliance);
the bench's sink, two kit NMOS at L = 1, W = 2, does. Every search in these runs was right.

## VREF range (margin bench, `make vref-range`, extracted sense path)

The margin bench (compare-only core, all 17 amplifiers firing on VREF, every word's latched decision in a full
match and in a single second-segment mismatch of word 0) with VREF at other levels, three mismatch samples
each at ss_cold and ff_hot (run build/vref/run of 2026-12-24; 0.2 V is the margin row's, 30 samples):

| VREF | ss_cold: ML2 full match / single mismatch at the strobe (mV) | ff_hot | wrong latched bits |
|---|---|---|---|
| 0.12 V | 547 to 621 / 7 to 11 | 517 to 597 / 19 to 33 | 0 (of 96 a corner: 16 words, 2 searches, 3 samples) |
| 0.15 V | 548 to 621 / 5 to 8 | 516 to 594 / 18 to 27 | 0 |
| 0.2 V (margin row, CI run of 2026-12-24, 30 samples) | margin 543 to 674 | margin 492 to 647 | 0 |
| 0.25 V | 561 to 627 / 2 to 4 | 517 to 597 / 14 to 20 | 0 |
| 0.3 V | 549 to 630 / 0.2 to 1.2 | 516 to 597 / 13 to 16 | 0 |

The rows hold from 0.12 to 0.3 V in these few samples. The room that matters is below VREF: a single
mismatch leaves ML2 at up to ~33 mV against a trip 10 to 24 mV below VREF (the trip bench, below), plus the
pair's mismatch (3 sigma ~30 mV); at 0.1 V one of 30 samples at ff_hot latched a mismatch as a match
(design notes, 35). Specified: 0.2 V; held in these runs from 0.15 to 0.3 V with ~100 mV or more to spare on
both sides; 0.12 V passed three samples only. Above, a full match leaves ML2 at 516 mV or more, so VREF up
to ~0.3 V keeps more than 200 mV to it.

## Second-segment latch trip (benches/mlsa2_trip.sp, extracted mlsa2, nominal)

Seventeen latches, each on its word's match lines, fire on one VREF (0.2 V through 2 kOhm on the 1.5 pF
MIM). Each ML2 is set to VREF - 60 ... + 20 mV in 5 mV steps through a kit transmission gate that opens
0.5 ns before the strobe, so ML2 floats at the decision as in the macro; the trip is the midpoint between the
highest ML2 read as a mismatch and the lowest read as a match, both as the latches saw them 50 ps before the
strobe, less VREF (`make mlsa2-trip`, run build/trip_sw/run of 2026-12-24, extracted mlsa2; design notes 55).
With every latch firing (all 16 words and the dummy surviving segment 1, as in the margin bench) the ladder
resolves 5 mV; with nine firing (every other latch cut in segment 1, `fire_odd = 0`) it resolves 10 mV:

| latches firing | tt | ss_cold | ff_hot | sf_cold | fs_hot |
|---|---|---|---|---|---|
| 17 (+/- 2.5 mV) | -13.5 mV | -17.3 | -10.0 | -19.3 | +2.1 |
| 9 (+/- 5 mV) | -22.0 mV | -20.4 | -23.7 | -22.3 | -11.6 |

The trip moves with the number of latches that fire together, likely because each tail's rise also kicks
VREF through the pair's VREF-side gate, so that the more survivors, the higher VREF sits during the decision
and the nearer the trip comes to it (VREF during the decision was not measured apart). A search with fewer survivors than nine was not run; the trend puts its trip further below
VREF. The figures before design notes 55 (5 to 15 mV below VREF, both L 0.5: 25 to 45 below) came from ML2
held through 20 kOhm, which drained part of the kick during the decision (design review of the third
landing, F11); the design before design notes 38 (both pair devices at L 0.5) was not rerun on this bench.

A word's single second-segment mismatch leaves ML2 at ~20 to 30 mV at the strobe and a match at 500 mV or
more (margin bench), against a trip at ~175 to 200 mV; the pair's own mismatch (3 sigma ~30 mV) adds to the
trip in each word and is what the margin samples judge.

## Energy by block (transistors)

`make energy-breakdown` (whole macro, tt, the search pattern, sense path extracted, the other leaves
schematics; run build/signoff/energy_bd of 2026-12-24, on the design before the front-end and timing cuts
of the same day), pJ a search, by the groups of the energy budget (architecture, section 4), each on its own
supply; the groups sum to the supply's 5.20 pJ:

| group | mean of 32 searches | 13 searches with 16 survivors | 19 with 1 to 4 |
|---|---|---|---|
| searchlines and key/mask latches (sl_driver) | 0.626 | 0.627 | 0.625 |
| clk_gate (KG, KGB, clocks) | 0.386 | 0.397 | 0.379 |
| strobe_gen and its control nets | 0.987 | 0.996 | 0.981 |
| sl_replica | 0.145 | 0.145 | 0.145 |
| in_latch and the write path | 0.045 | 0.062 | 0.033 |
| the 16 words' mlsa1 | 1.533 | 2.117 | 1.133 |
| the 16 words' mlsa2 | 0.969 | 1.837 | 0.376 |
| the dummy word (dummy_sense, its mlsa2) | 0.330 | 0.329 | 0.331 |
| bias | 0.179 | 0.179 | 0.179 |
| total | 5.200 | 6.688 | 4.182 |

The words' mlsa1 and mlsa2 move with the number of words that survive the first segment (1.51 pJ with 1
to 4 survivors, 3.95 with 16); the other groups read 2.67 and 2.74 pJ.

## The sleep-and-wake sequencer (tenon_match's top: rtl/sequencer.sv around tcam_core)

| pin | dir | function |
|---|---|---|
| CLK | in | 40 MHz; the sequencer's own clock, stopped inside in sleep (the kit's clock-gate cell) |
| RST_N | in | asynchronous reset, active low: PD = 0, READY = 0; READY rises at the first CLK fall after RST_N rises |
| SLEEP | in | high asks for power-down; taken asynchronously when it falls (it restarts the stopped clock), then sampled at a CLK rise |
| WE, SEARCH | in | the requests; passed to tcam_core only while READY is high, ignored otherwise (design review R6). SEARCH reaches tcam_core through the sequencer's gate and needs tcam_core's set-up (Timing) |
| READY | out | high when a write or search may be asked |
| PD | out | to tcam_core: rises at the CLK fall after a rise that saw SLEEP high (a write or search taken at that rise completes in its high phase first); falls at the CLK fall after a rise that saw SLEEP low |

READY rises N_WAKE = 1 cycle after the release, at a CLK fall: the first request is taken 37.5 ns after
the release, its strobe ~45 ns after, against the wake row's 150 ns and the worst measured wake of 17.35 ns
(ss_cold; the wake row in the CI run of 2026-12-24 on a clean clone of 85efb7e, the run of the README's
table). Routed by the kit's stock OpenROAD flow on sky130_fd_sc_hd (24 cells, a
50 x 50 um core): setup slack +4.87 ns, hold slack +0.26 ns over the slow and fast corners with a 5 %
derate, 0 route violations (`make seq-flow`, 2026-12-23). The self-checking bench around the model (SLEEP
during a write, requests before READY, back-to-back sleep and wake, reset in sleep) and the Icarus reset
test: 0 failures, 0 unknown outputs (`make seq-sim`). Standby at ff_hot with the sequencer's routed gates
on the kit's cells and CLK from a kit inverter on the measured supply: 8.14 uA (the standby row in the same
CI run of 2026-12-24, the README's figure; the routed gate netlist carries no wire parasitics and the kit's
cell netlists no junction areas).

## The real-number model (model/tenon_match.sv)

`tcam_core_model` has tcam_core's ports plus `e_search_pj` (supply energy of the last search),
`t_search_ns` (its delay) and `bias_ok` (the fitted wake time since PD fell has passed; a search before
it reads X). Its equations (ML1 charged at I1/C1 until STOP, the first-segment threshold, sharing by
C1/(C1 + C2), a second-segment mismatch's decay, the decision against VREF at the strobe, energy from a
fixed part, a part per surviving word and a part per moved searchline) are in its header. The `model`
bench fits it at each corner from block benches of the leaves (sense path extracted) and compares it
with the compare-only core on the search_delay search: see the README's table for `model_delay` at every
corner. Long streams on the model (`make model-streams`, docs/model-streams.md): 10,000 searches on
random tables cost 3.57 +/- 0.20 pJ at tt with 97.5 % of words cut in segment 1; on a table whose first
six bits are the same in every word (no word cut) 6.15 +/- 0.13 pJ; each word that survives segment 1
adds ~0.17 pJ at tt ((6.15 - 3.57) / 15.6 more survivors). These are model figures (run
build/signoff/model_streams of 2026-12-23, VREF 0.2 V, the pair of design notes 38); the energy row is
judged on transistors, where the pattern's cycles fit 3.70 pJ + 0.186 pJ a survivor (design notes, 37).

![energy per search against the words surviving segment 1 (model)](model_energy.png)

### Using the model in a chip's testbench

Compile `model/tenon_match.sv` (tcam_core_model), `rtl/sequencer.sv` and `model/tenon_match_top.sv`; the
top is the module `tenon_match`, with the macro's pins:

| pin | dir | in the model |
|---|---|---|
| VDD, VSS | in | tie to 1 and 0; anything else powers the core down, and MATCH and VALID read x |
| IBIAS, VREF | in | 1 when the bias current flows and VREF is in range; 0 (or x, z) is taken as power-down of the core: the bias settles again (the corner's `wake_ns`) once both are 1 |
| CLK | in | 40 MHz nominal; inputs are taken at its rise |
| RST_N | in | asynchronous reset of the sequencer, active low; READY rises one CLK fall after it rises |
| SLEEP | in | power-down request; PD rises at the CLK fall after the CLK rise that sees it, READY falls with it; SLEEP low releases PD at the next CLK fall and READY rises one cycle later |
| WE, SEARCH | in | write and search requests, taken only while READY is high (a request before READY is ignored). SEARCH reaches tcam_core through the sequencer's gate and needs tcam_core's set-up (Timing) |
| WADDR[3:0], WD[15:0], WX[15:0] | in | the word written, its data and its X bits |
| KEY[15:0], KMASK[15:0] | in | the search key and its mask (KMASK 1: bit not compared) |
| MATCH[15:0], VALID | out | the match vector, VALID high from the search's decision to the next CLK rise |
| READY | out | high when a write or search is taken |

The corner is chosen by the file of fitted parameters: the parameter `PARAMS_FILE` of `tenon_match`
(`PARAMS` of `tcam_core_model`), or `+model_params=FILE` on the simulator's command line, which takes
precedence; one of the two must name a file. One file a corner ships: `model/params_tt.txt` (run
build/signoff/model_params_tt of 2026-12-24) and `model/params_ss_cold.txt`, `params_ff_hot.txt`,
`params_sf_cold.txt`, `params_fs_hot.txt` (run build/signoff/model_params of 2026-12-24), all on the design
with the keeper split and the front-end and timing cuts (design notes 46 and 51), generated by the model
bench's fit and `make model-params`. A missing parameter, an unknown one or a line that is not
`name value` stops the simulation.

`tests/logic/user_tb.sv` is such a testbench (a table with X bits written, searches with and without
masks, a write and a search in one cycle, sleep with the table kept, a request before READY, 60 random
searches). The `user_bench` bench runs it compiled alone and with one more module, in Icarus 13.0, the
distribution's Icarus 12.0 and Verilator 5.046 (`--binary --timing`), at each of the five parameter
files: 30 runs, 0 failed checks of 205 each (`tclsh tools/user_bench.tcl`, run of 2026-12-24, model).

## Waveforms (margin and wake benches, nominal sample, extracted sense path; `make plots`, run build/signoff/plots of 2026-12-23, VREF 0.2 V, the pair of design notes 38; the margin bench then searched after an idle first cycle, design notes 41)

![ML1 and ML2 of word 0 around the strobe, full match and single second-segment mismatch](ml_waves.png)

![wake from power-down at ss_cold, IBIAS 3.2 uA](wake.png)

## Margin against 300 mismatch samples (`make lead-300`, docs/lead-300.md)

The margin bench at 300 samples at ss_cold and ff_hot (runs build/signoff/lead300/ss_cold and ff_hot of
2026-12-24, extracted sense path, VREF 0.2 V, the pair of design notes 38, the keeper split and the
front-end and timing cuts of design notes 46 and 51), the dummy's lead and every word's decision under
mismatch (design review R2): every sample right at both corners, margin 492.8 to 697.1 mV at ss_cold and
461.2 to 664.0 mV at ff_hot, 0 wrong latched bits. The record before those changes (2026-12-23, with the
bench's idle first cycle of then, design notes 41) read 506 to 693 and 492 to 721 mV. The histogram below
is of that earlier record (`make plots` not rerun). The first record (VREF 0.1 V, both
pair devices at L 0.5) had 10 of 300 samples at ff_hot latch a mismatch as a match (design notes, 34).

![margin at the strobe, 300 samples each at ss_cold and ff_hot](margin_hist.png)
