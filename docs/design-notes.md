# Design notes: failures met, their causes and fixes

Each entry names the run that showed it (schematic, the corner given). Benches
named `dev_*` were design-time decks outside the project's benches.

## Sense path

1. **Source-side charge switch kicked VBP.** (dev_sense, tt) With M1's switch
   between VDD and M1's source, turning 17 switches on at EVAL formed 17 M1
   channels at once; their gate charge came through VBP, which rose 0.25 V,
   nearly cut M1 off, and the first segment took 10 ns to trip instead of ~1.
   Fix: the switch sits on M1's drain side (mlsa1, dummy_sense), so M1 keeps
   its Vsg; VBP now moves ~60 mV, the same for every word and the dummy.
2. **N1 tripped near 1 V.** (dev_sense, tt) The latch's high keeper
   (L = 1 um) sank more than N1 at a match-line voltage of ~0.7 V. Fix: a
   weaker keeper (L = 2 um).
3. **Guard with an odd number of stages.** (dev_sense, tt) Shortening the
   guard to three stages inverted SET: STROBE fired at EVAL. Fix: an even
   stage count (four), noted beside the chain.
4. **Dummy comparator slow.** (dev_sense, tt) With its tail switched on at
   STOP, the pair's common source charged from ~0.6 V for ~1 ns before OUTD
   moved. Fix: the dummy's tail is on for the whole race (switched by MLRST).
5. **VALID rose before MATCH.** (search_delay, tt, 1.62 V) VALID came from the
   strobe latch, two stages before the MATCH flops' outputs settled. Fix:
   VALID takes DONE, the delayed strobe that also starts the early reset.
6. **The 5T comparator remembered a false match.** (margin, tt) A single
   second-segment mismatch first lifts ML2 above VREF (sharing from a 1 V ML1)
   and then decays; the continuous comparator's output had not come back down
   when STROBE latched it, so the word read as a match. Fix: each word's
   amplifier is a latch fired at STROBE (tail switched by MLSO, reset between
   searches), so it has no memory of the race; SAMPLE clocks the MATCH flops
   once it has regenerated.

## Searchlines and inputs

7. **Key latch hold violation.** (margin, tt) The key-latch enable was five
   gates behind CLK; the next cycle's key, which arrives 0.2 ns after the CLK
   rise (design review R3), entered the latch, and the search ran on the wrong
   key. Fix: KG = NOR2(CLK, not SEARCH asked), one gate from the pin, and each
   latch closes on a local inverter of KG, as the input latches do.
8. **Key flops replaced by latches.** The first cut held the key in
   master-slave flops clocked at the CLK rise (56 devices a column). Latches
   open in the low phase before a search (32 to 36 devices a column) move the
   searchlines while the match lines are still held in reset, and save ~380
   devices of simulation cost.

## Benches and measurement

9. **`.meas` results are not vectors in `.control`.** (search_delay, margin)
   Lines computed from `.meas` results failed. Fix: measure inside `.control`,
   with thresholds as vectors substituted by `$&name`.
10. **No ternary operator in ngspice's `let`.** Fix: the later of two times is
   (a + b + |a - b|) / 2; a wrong latched decision sets delta_mv to 0 with `if`.
11. **`>` and `<` in `.control` are redirections.** (write_col) Fix: `gt`, `lt`.

## Simulation cost

12. **ngspice's netlist expansion grows with the square of the device count.**
    (scaling decks, tt) 1,000 kit MOS took 17.6 s to expand, 2,000 took 66.6 s:
    each kit MOS is a subcircuit with its own copies of 48 binned models. The
    whole core (~6,700 MOS) spends ~13 minutes in expansion alone, so only the
    search pattern and the standby bench use it; delay, wake and margin use the
    compare-only core view (~2,700 MOS) without the write path.
