# tenon-match datasheet (first cut)

16 words x 16 bits ternary CAM hard macro, SKY130 (sky130A 1.8 V devices), supply
1.62 to 1.98 V, -40 to 85 C. Figures are from the schematic (estimated wire loads);
the README's results table names the run of each. Nothing here is extracted yet.

## Ports (tcam_core; SPICE names in `spice/tcam_core.spice`)

| port | dir | function |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V |
| CLK | in | 40 MHz nominal; the high phase evaluates or writes, the low phase resets |
| SEARCH | in | asked in the low phase before the CLK rise, latched at the rise: this cycle searches |
| KEY15..0, KMASK15..0 | in | key and mask; KMASK = 1 ignores the bit (SL = SLB = 0) |
| WE, WADDR3..0 | in | write enable and word address, latched at the CLK rise |
| WD15..0, WX15..0 | in | write data; WX = 1 stores X, else WD |
| MATCH15..0 | out | MATCH[w] = 1 when word w matches; latched at the strobe, held until the next search's strobe |
| VALID | out | high once MATCH of this search is latched, low from the next CLK rise |
| IBIAS | analog in | bias current sunk from the macro's PMOS diode to VSS, 4 uA nominal (2 to 5 uA) |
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
| wake | PD = 0 at a CLK fall, bias current back | the bias servo settles VBP in ~11 to 17 ns; searches are correct from the first cycle after release (wake bench) |

Encoding per cell: stored 1 = (A, B) = (1, 0), 0 = (0, 1), X = (0, 0). Bits 15..10
form the first segment, 9..0 the second.

## Timing (schematic)

| parameter | value | note |
|---|---|---|
| KEY, KMASK set-up to CLK rise | 0.5 ns | the key latches are open in the low phase; search_delay presents the key this late |
| SEARCH, WE, WADDR, WD, WX set-up | not characterised yet | the benches present them 24.8 ns before the rise (0.2 ns after the previous one) |
| hold of every input after CLK rise | 0.2 ns | every bench changes its inputs 0.2 ns after the rise |
| search delay, searchline edge to MATCH and VALID | see README | at 1.62 V, every corner |

## Not yet in this datasheet

The per-block energy breakdown (model), the extracted figures, the sequencer's
SLEEP/READY interface and the 300-sample lead record.
