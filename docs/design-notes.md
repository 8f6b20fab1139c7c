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

7. **Sense-latch reset lost a ratio fight.** (search_delay and wake at sf_cold)
   In reset, the precharge PMOS had to overpower the latch's
   low keeper (NMOS, on while MLSO was set). At -40 C and 1.62 V the pfet's
   threshold leaves it ~0.45 V of overdrive against the NMOS's ~1 V: SB sat at
   0.45 V, STOP stayed set, and no search completed at sf_cold. Fix: the low keeper is in
   series with an NMOS gated by RUN, so in reset nothing fights the precharge.

## Bias and wake (bias_mirror; bias_wake bench, schematic)

8. **A one-shot release kick was too slow.** After the kick the diode alone
   settles VBP with C_VBP/gm (9 to 12 ns), and the undershoot needed ~5 of those:
   44 to 48 ns at every corner against 40. Fix: a timed window (19 to 34 ns) in
   which the diode's own current is compared with IBIAS and drives a 32-unit
   boost bank onto VBP (a servo); the diode takes VBP over at the window's end.
   VBP settles in 11 to 16 ns. This servo is a feedback loop: its stability row
   is still to be written (signoff/pending).
9. **I1 was 3.3 x IBIAS, not 4.** Each word's charge switch drops 23 mV at
   16 uA and the diode had none. Fix: four copies of that switch in series in
   the diode's source (the same drop at a quarter of the current).
10. **An open-loop copy of the diode landed 15% low to 7% high**, its NMOS sink
   in the knee at sf_cold. Fix: the diode itself is the servo's comparator.
11. **The servo rang at fs_hot** while it sensed VBP behind the BST-VBP switch.
   Fix: it senses BST, which leaves that switch outside the loop.
12. **Switch charge at the window's end** (W >= 2 um switches) moved I1 by 3 to
   8%. Fix: minimum CMOS switches sized to cancel each other.
13. **Standby leakage of the PD logic** was ~165 nA at ff_hot; high-threshold
   minimum PMOS brought it to 8 nA.

## Searchlines and inputs

14. **Key latch hold violation.** (margin, tt) The key-latch enable was five
   gates behind CLK; the next cycle's key, which arrives 0.2 ns after the CLK
   rise (design review R3), entered the latch, and the search ran on the wrong
   key. Fix: KG = NOR2(CLK, not SEARCH asked), one gate from the pin, and each
   latch closes on a local inverter of KG, as the input latches do.
15. **Key flops replaced by latches.** The first cut held the key in
   master-slave flops clocked at the CLK rise (56 devices a column). Latches
   open in the low phase before a search (32 to 36 devices a column) move the
   searchlines while the match lines are still held in reset, and save ~380
   devices of simulation cost.

## Benches and measurement

16. **`.meas` results are not vectors in `.control`.** (search_delay, margin)
   Lines computed from `.meas` results failed. Fix: measure inside `.control`,
   with thresholds as vectors substituted by `$&name`.
17. **No ternary operator in ngspice's `let`.** Fix: the later of two times is
   (a + b + |a - b|) / 2; a wrong latched decision sets delta_mv to 0 with `if`.
18. **`>` and `<` in `.control` are redirections.** (write_col) Fix: `gt`, `lt`.

19. **Write-data latches: a hold race, found and not yet mended.** (search_pattern
   in the CI run of 2026-12-22: 28 wrong bits at tt, 32 at ss_cold, 63 at
   sf_cold, 0 at ff_hot) The errors are missed and false matches scattered over
   words, none at the fast corner: the signature of a hold race. The bitline
   drivers' data latches close on WDG = NAND3(CLKB, WE, PDB) and an inverter
   that drives ~100 fF, three gates behind CLK plus the latches' own inverter,
   while the next word's data arrive 0.2 ns after the CLK rise (design review
   R3); the key latches had the same race (entry 14). The standby bench, at
   ff_hot, wrote and read back the same table without an error. Cause inferred
   from the pattern of errors and the gate count; not yet confirmed by a
   simulation of the latch nodes. Fix to make: WDG = NOR2(CLK, NAND2(WE, PDB)),
   one gate from the pin, as KG. Tried together with the change of entry 20 in a
   second CI run (2026-12-23 00:40): the pattern got worse (102 wrong bits at tt,
   66 at ff_hot, several searches reading all 16 words as matches); both changes
   were reverted, and the cause of that is not found yet. Still to mend.

20. **MATCH flops sample the sense latch with no set-up margin at ss_cold.** (margin,
   ss_cold, 30 samples, CI run of 2026-12-22) In most samples one to three words
   that match read 0, although word 0's ML2 stood at ~800 mV against VREF's 100 mV
   at the strobe; only misses, never false matches. SAMPLE comes four long-channel
   stages after STROBE, while the fired latch, its buffer and the NOR take about as
   long: the flop sees DM still at its reset value when mismatch slows a word's
   path (inferred from the misses; not yet seen in a waveform). The nominal run at ss_cold passed. Tried: SAMPLE six long-channel stages after STROBE instead of four,
   and a 3 um latch tail; reverted with entry 19's change (see there). Still to mend.

## Energy (search_pattern, tt, schematic)

21. **6.2 pJ a search against 4 pJ.** (run of 22:56, before the fix of 7) The
    energy of a search cycle split by time from its CLK rise: 0 to 1 ns 0.4 pJ
    (clocks and latches), 1 to 2 ns ~1.0 pJ (EVAL, RUN, CHGB and the first
    segment's charge), 2 to 6 ns 1.5 to 2.5 pJ (sharing, strobe, latches,
    early reset), at the CLK fall 0.5 to 1.9 pJ (the key latches open and the
    searchlines move to the next key), and 0.42 pJ in the rest of the low phase,
    against 0.12 pJ after a write cycle: ~14 uA more flows for ~11 ns after a
    search, which is not found yet. Not yet attempted: the row stays pending.

## Simulation cost

22. **ngspice's netlist expansion grows with the square of the device count.**
    (scaling decks, tt) 1,000 kit MOS took 17.6 s to expand, 2,000 took 66.6 s:
    each kit MOS is a subcircuit with its own copies of 48 binned models. The
    whole core (~6,700 MOS) spends ~13 minutes in expansion alone, so only the
    search pattern and the standby bench use it; delay, wake and margin use the
    compare-only core view (~2,700 MOS) without the write path.
