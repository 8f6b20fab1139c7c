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
| SEARCH | in | asked in the low phase before the CLK rise, latched at the rise: this cycle searches |
| KEY15..0, KMASK15..0 | in | key and mask; KMASK = 1 ignores the bit (SL = SLB = 0) |
| WE, WADDR3..0 | in | write enable and word address, latched at the CLK rise |
| WD15..0, WX15..0 | in | write data; WX = 1 stores X, else WD |
| MATCH15..0 | out | MATCH[w] = 1 when word w matches; each bit changes when its word's second-segment latch, fired at the strobe, has decided (a word cut in the first segment reads 0 from the strobe on), and holds until the next search's strobe |
| VALID | out | high once the dummy word's own latch, fired at the same strobe, has decided and two stages more: after every MATCH bit of this search; low from the next CLK rise |
| IBIAS | analog in | bias current sunk from the macro's PMOS diode, 4 uA nominal, 3.2 to 4.8 uA (+/-20 %); the search delay is specified at 3.2 uA, the wake-up at both ends |
| VREF | analog in | second-segment reference, 0.1 V; decoupled by 1.5 pF inside |
| PD | in | power-down; changes only at a CLK fall |

## Functions

| function | how it is asked | what the macro does |
|---|---|---|
| write | WE = 1 (SEARCH = 0) | word WADDR takes WD/WX during the high phase |
| search | SEARCH = 1, WE = 0 | MATCH[w] = AND over unmasked bits of (stored digit is X or equals KEY); VALID rises |
| write and search in one cycle | WE = 1, SEARCH = 1 | the write is done; the search is not evaluated: VALID stays low, MATCH holds |
| idle | WE = 0, SEARCH = 0 | nothing moves but the input latches; MATCH holds, VALID falls at the CLK rise |
| power-down | PD = 1 at a CLK fall (bias current gated off by the chip) | CLK stopped inside, match lines and searchlines clamped to VSS, wordlines low, VBP at VDD, IBIAS cut; the table is kept |
| wake | PD = 0 at a CLK fall, bias current back | the bias servo settles VBP in ~5 to 13 ns (bias_wake, schematic); searches are correct from the first cycle after release (wake bench) |

Encoding per cell: stored 1 = (A, B) = (1, 0), 0 = (0, 1), X = (0, 0). Bits 15..10
form the first segment, 9..0 the second.

## Timing

| parameter | value | how it was characterised |
|---|---|---|
| KEY, KMASK set-up to the CLK rise | 0.5 ns specified; 0.1 ns passes at every corner at 1.62 V, 0 ns fails at ss_cold | `make setup-sweep` (run of 2026-12-23, extracted sense path): the search_delay bench with the key presented 0.3, 0.2, 0.1, 0 and -0.1 ns before each CLK rise (50 % to 50 %, 100 ps edges through 200 ohm) at the five corners; word 0's MATCH and VALID checked in three searches. -0.1 ns fails at every corner |
| SEARCH, WE, WADDR, WD, WX set-up | 0.2 ns after the previous rise, 24.8 ns before this one, as presented | every bench presents them so; not swept |
| hold of every input after the CLK rise | 0.2 ns, as presented | every bench changes its inputs 0.2 ns after the rise and passes at every corner; not swept |
| search delay, searchline edge to MATCH and VALID | see the README's table | at 1.62 V, every corner, IBIAS 3.2 uA |

The set-up sweep's delays (ns, 1.62 V; the delay row's figure is measured from the moving searchline, so a
later key shortens it):

| set-up | tt | ss_cold | ff_hot | sf_cold | fs_hot |
|---|---|---|---|---|---|
| 0.3 ns | 5.22 | 6.52 | 4.32 | 5.60 | 5.33 |
| 0.2 ns | 5.10 | 6.37 | 4.23 | 5.51 | 5.22 |
| 0.1 ns | 5.04 | 6.25 | 4.14 | 5.44 | 5.13 |
| 0 ns | 4.90 | fails | 4.04 | 5.31 | 5.02 |
| -0.1 ns | fails | fails | fails | fails | fails |

## Energy by block (transistors)

`make energy-breakdown` (tt, schematic, before the second round of cuts; design notes
28): sense path 2.15 pJ a search, timing and clocks 1.33, searchlines 0.76, bias 0.18
(total 4.43). A search in which all 16 words survive the first segment costs 5.49 pJ,
one in which 1 to 4 do 3.70: about 0.13 pJ for each surviving word.

## The dummy's lead against mismatch

`make lead-300` runs the margin bench at 300 mismatch samples at ss_cold and ff_hot and
writes docs/lead-300.md; see there for the record and its date (not run yet where the
file is absent).

## Not yet in this datasheet

The real-number model's curves (energy against surviving words, long streams), the
sequencer's SLEEP/READY interface, and the wake waveform and margin histogram plots.
