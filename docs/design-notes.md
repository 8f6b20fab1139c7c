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
   (`bias_servo`: the loop broken at MD's gate in .ac by double injection, the
   window held open) reads 63 to 73 degrees over the five corners (runs bw2_*,
   2026-12-23, schematic).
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

19. **Write-data latches: a hold race** (mended: entry 23). (search_pattern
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
   were reverted (see entry 23).

20. **MATCH flops sample the sense latch with no set-up margin at ss_cold** (mended: entry 24). (margin,
   ss_cold, 30 samples, CI run of 2026-12-22) In most samples one to three words
   that match read 0, although word 0's ML2 stood at ~800 mV against VREF's 100 mV
   at the strobe; only misses, never false matches. SAMPLE comes four long-channel
   stages after STROBE, while the fired latch, its buffer and the NOR take about as
   long: the flop sees DM still at its reset value when mismatch slows a word's
   path (inferred from the misses; not yet seen in a waveform). The nominal run at ss_cold passed. Tried: SAMPLE six long-channel stages after STROBE instead of four,
   and a 3 um latch tail; reverted with entry 19's change (see there); mended by capture on completion (entry 24).

## Energy (search_pattern, tt, schematic)

21. **6.2 pJ a search against 4 pJ.** (run of 22:56, before the fix of 7) The
    energy of a search cycle split by time from its CLK rise: 0 to 1 ns 0.4 pJ
    (clocks and latches), 1 to 2 ns ~1.0 pJ (EVAL, RUN, CHGB and the first
    segment's charge), 2 to 6 ns 1.5 to 2.5 pJ (sharing, strobe, latches,
    early reset), at the CLK fall 0.5 to 1.9 pJ (the key latches open and the
    searchlines move to the next key), and 0.42 pJ in the rest of the low phase,
    against 0.12 pJ after a write cycle: ~14 uA more flows for ~11 ns after a
    search. Not found as such: after entries 24 to 29 the low phase after a search draws 0.065 pJ above
    the bias (compare-only core, tt), as an idle cycle does. Attempts: entries 28 and 29.

## Simulation cost

22. **Where a whole-core run's time goes** (corrected). An earlier scaling test read netlist expansion as
    growing with the square of the device count; measured on the whole core at tt (7,004 kit MOS, 1.27 us of
    the search pattern; kit and tool notes, "Simulation cost"), load, expansion and parse take 2 to 4 % of a
    run and the transient 97 %, and memory, ~0.7 MB a kit MOS, is what limits parallel runs. KLU (`.options
    klu` through the configuration's `[spice] options`) made the whole core 2.26x faster; gear costs ~1.5x
    of that; a whole-core search pattern now takes 18 to 20 minutes (runs sp_tt, sp_ss_cold, sp_sf_cold of
    2026-12-23). The compare-only core still serves delay, wake and margin, because every kit MOS costs
    memory and time, not because of expansion.

## Second landing (2026-12-23): function, capture, bias, energy

Runs named here are `signoff sim ... --out build/signoff/NAME` of 2026-12-23 on the schematic unless said
otherwise; each row's figures of record are the CI run's (README).

23. **Write-data latches: the hold race mended** (design review F1, entry 19). The data latches in bl_driver
    now close on WDG = NOR3(CLK, WCLK, NAND2(WE, PDB)) (clk_gate): CLK closes them one gate from the pin,
    and WCLK keeps them closed until the wordline has fallen. The search pattern read 0 wrong bits at tt,
    ss_cold and sf_cold (runs sp_tt, sp_ss_cold, sp_sf_cold) where it read 28, 32 and 63. The attempt of
    entry 19 (NOR2 of CLK alone) reopened the latches at the CLK fall while WCLK was still high, and that run
    used the trapezoidal method at reltol 2e-3, whose own errors (design review F2) were mixed into its
    count; it was not re-run. The write_col bench now takes WCLK, WDG and CLKB from the real clk_gate and
    WE through in_latch (design review F6), with the other 15 columns' bitline drivers on those nets: with
    the first landing's clk_gate it writes 2, 2 and 3 words wrong at tt, ss_cold and sf_cold (0 at ff_hot
    and fs_hot), with today's none at any of the five corners (runs wc_*, 2026-12-23, schematic).
24. **MATCH captured by completion** (design review F3, entry 20). The MATCH flops clocked by SAMPLE, a
    fixed delay after STROBE, are gone. mlsa2 ends in a capture latch set by the fired latch's OB (ML2 above
    VREF) and cleared by its OA, or at STROBE by RSA AND RSB (a word: STROBE with MLSO low, design review R1),
    so MATCH moves when the latch has decided, however slowly. The dummy word carries the same mlsa2 (MLSO =
    STOP; cleared between searches by MLRST AND EVALB); its capture DQ, four stages later, is DONE, which ends
    STROBE (before any MLSO clears) and starts the early reset; VALID follows two stages after DQ. The margin
    bench read 705 to 898 mV over 30 samples at ss_cold and ff_hot with 0 wrong latched bits (run mg_1),
    where 8 of 30 ss_cold samples had failed.
25. **Gear and KLU in every simulation** (design review F2). The configuration's `[spice] options` set
    reltol 1e-3 (the kit's), method=gear and KLU; the decks' own `.options reltol=2e-3` are gone.
    search_delay at ss_cold, which the trapezoidal method had passed at 7.20 ns while MATCH0 never rose, now
    decides correctly (6.81 ns in the first run with the capture latch, sd_ss_1).
26. **I1 was 28 % high.** bias_mirror's diode still had four copies of the charge switch in its source (entry
    9) after the switch had moved to M1's drain side (entry 1): I1 read 19.0 to 23.3 uA against 16 once
    bias_wake loaded VBP as the core does (design review F7). Fix: the diode's, the servo PMOS's and the
    boost bank's sources go straight to VDD; I1 reads 14.9 to 16.0 uA over the five corners (runs bw2_*).
27. **The dummy's lead was twice a word's ML1.** From the ML1 slopes (compare-only core, tt), a word's ML1 is
    ~8 fF, not the 20 fF of the plan, so the 2 x 2 um MIM (~9 fF) made the dummy +110 %: the race ran twice
    as long as needed and every matched ML1 overshot to ~1.3 V. Fix: a 1.2 x 1.2 um MIM; with the drawn wire
    to it the dummy ML1 carries ~45 % more than a word's (design review R2 asks ~35 to 40 % from the 4-sigma
    spread); the 300-sample record (`make lead-300`) is the test.
28. **Energy, attempt 1** (5.27 pJ at tt, run sp_tt, against 4 pJ). Shorter race and cheaper control nets:
    the lead of entry 27; the charge switch 2 -> 1 um (half the CHGB load); CHGB driven by the NAND of RUNW and
    STOPB itself, one stage after STOPB instead of three; the dummy comparator 4 units of tail with L = 0.5
    devices (STROBE 0.3 to 0.6 ns earlier); VALID two stages after DQ; Npass, the fire NAND and the SB
    precharge at minimum width (less MLSO, STROBE and RUN load); the input pair W = 1, L = 1 (the same area,
    half the drain and source; undone later, entry 32). Result 4.47 pJ (sp2_tt). Per-block breakdown (`make energy-breakdown`, tt,
    2026-12-23): sense path 2.15 pJ, timing and clocks 1.33, searchlines 0.76, bias 0.18; a search in which
    all 16 words survive segment 1 costs 5.49 pJ, one in which 1 to 4 do 3.70.
29. **Energy, attempt 2.** One KGB driver in clk_gate for all 32 key and mask latches in place of 16 local
    inverters; the SL output stage 0.64/1.26 (the 0.5 ns key set-up still holds at ss_cold); the sense
    latch's low keeper at L = 0.15 (it closes sooner, less crowbar); the dummy comparator's tail switched off
    once the strobe latch has set. Result 4.31 pJ at tt on the schematic (sp6_tt): still over 4 pJ. Tried
    and not kept, each measured on the compare-only core at tt: a low-threshold N1 (nfet_01v8_lvt, W 0.42 and
    0.84): +0.1 pJ, the longer N1/keeper fight costs more than the lower trip saves; a weaker high keeper
    (L = 4): +0.2 pJ with the minimum precharge (slow SB precharge, crowbar in the MLSO inverter); a smaller
    second-segment latch (tail 1.5 um, cross PMOS 0.64): -0.09 pJ on an all-survive search but 0.2 ns slower
    at ss_cold; jamb key latches (entry 30). The fixed cost of a search with few survivors is ~2.6 pJ
    (compare-only core), of which the race itself (17 charge sources for ~1.2 ns) is ~0.6 pJ and the key
    latches' clocks (KG, KGB) ~0.35 pJ. The row stays pending.
30. **Jamb key latches failed at sf_cold.** Replacing each key latch's clocked feedback gate by a weak keeper
    inverter (L = 1) would halve the clocked gates, but at sf_cold (search_delay) the minimum transmission
    gate could lift the latch node only to 0.62 V against the keeper NMOS in triode: the key never entered
    and the searchline never moved. A keeper weak enough (L >= 4) puts ~30 fF of gate on kb, which costs more
    than the clock saves. Reverted to the clocked feedback gate.
31. **Dummy fingers on the pair's drains slowed the drawn latch.** In the first drawing of mlsa2 each dummy
    finger of the input pair was tied to the pair drain beside it; extracted, pa and pb carried ~5.6 fF and the
    second-segment latch took 2.8 ns to decide at ss_cold against 1.2 ns on the schematic (search_delay
    8.84 ns, over the 8 ns row). Fix: the pair redrawn with its dummies off pa and pb (layout/mlsa2.tcl).
32. **A long-channel input pair was too slow once drawn.** The pair at W = 1, L = 1 (entry 28) saved
    ~0.35 pJ on a search in which every word survives segment 1 (~0.18 pJ on the pattern), but it passes
    only ~12 uA at ss_cold: extracted, the second-segment latch took 1.7 ns from STROBE to its decision and
    search_delay read 7.77 ns at ss_cold (run sdx_ss, against 6.63 ns on the schematic). Back to W = 2,
    L = 0.5 (the same area, four times W/L), drawn common-centroid with dummy poly and no dummy device on the
    pair's drains. The STROBE driver went up to 1.68/3.36 (its extracted load rose 0.6 ns at ss_cold).
33. **Each row once against reltol 1e-4** (design review F2). Copies of both configurations with
    `reltol=1e-4` in place of 1e-3 (gear and KLU as before), one corner a row, against the CI run of
    2026-12-23 (1e-3, extracted sense path):

    | row (bench) | corner | reltol 1e-3 (CI) | reltol 1e-4 | decisions |
    |---|---|---|---|---|
    | function_typical (search_pattern) | tt | 0 wrong bits | 0 wrong bits | same |
    | energy (search_pattern) | tt | 5.2182 pJ | 5.2179 pJ (-0.01 %) | |
    | search_delay | ss_cold, 1.62 V | 6.6655 ns | 6.6728 ns (+0.11 %) | same |
    | standby, standby_retention | ff_hot | 7.340 uA, 0 | 7.346 uA (+0.08 %), 0 | same |
    | wake | tt | 15.86 ns | 15.876 ns (+0.1 %) | same |
    | margin, margin_decisions | ss_cold samples 1, 2 | 596.16, 552.17 mV; 0 | 594.35, 554.67 mV (-0.30, +0.45 %); 0 | same |
    | sense_margin, sense_decisions | ss_cold samples 1, 2 | 596.16, 552.17 mV; 0 | 594.35, 554.67 mV; 0 | same |
    | stability (bias_servo) | tt | 68.806 deg | 68.806 deg | |

    Every row's decisions are the same and every figure within 0.5 %. One block bench was not: write_col's
    write margin at tt read 0.2135 ns at 1e-3 and 0.2087 ns at 1e-4 (2.3 %) with its step bound at 50 ps.
    Cause: the margin is judged to a few picoseconds and the step was the bound, not the tolerance. Fix: the
    step bounded to 10 ps (benches/write_col.sp): 0.20776 ns at 1e-3 and 0.20774 ns at 1e-4, 0 wrong
    cells in both (runs build/rel4/wc o3, o4 of 2026-12-23; 4.5 minutes a run).
34. **The 300-sample record fails at ff_hot** (`make lead-300`, 2026-12-23, extracted sense path; the record
    is docs/lead-300.md). ss_cold: 300 of 300 samples right, margin 523 to 711 mV. ff_hot: in 10 of 300
    samples one word's mismatch is latched as a match (a 0 read as 1; eight different words, in both
    searches); in sample 87 it is word 0, whose ML2 read 28 mV at the strobe, 72 mV below VREF, so the margin
    is printed as 0. Every wrong bit reads toward match, and the model's mlsa2 block bench (tt, nominal)
    decides "match" with ML2 20 mV below VREF: the second-segment latch has a systematic offset toward match
    that the 30-sample rows do not see (their samples are the first 30, all right). A likely cause: the margin bench's
    nominal run at ff_hot (`make plots`, docs/ml_waves.png) shows the mismatching ML2 lifted from ~20 to
    ~80 mV within 0.3 ns after the strobe; the tail's rise at STROBE kicks ML2 (~13 fF) up through the pair's gate capacitance
    while VREF, decoupled by 1.5 pF, stays put. Not mended in this landing; it stays in `signoff/pending`
    (margin-300). Ways to mend, to be measured: the kick matched on the VREF side (a per-word VREF branch
    of ML2's capacitance behind a resistor), a later strobe at ff_hot, or VREF above 0.1 V.
35. **VREF raised from 0.1 to 0.2 V** (mends 34 at 30 samples). Once the remaining leaves were redrawn, their
    devices came in another order, so signoff's fixed seeds drew other mismatch values for the same sample
    numbers; the CI run of 2026-12-23 on commit ec25976 then met in the locked 30 samples what the 300-sample
    record had shown: sense_decisions (and margin_decisions) read 1 wrong bit at ff_hot sample 29, word 1's
    mismatch latched as a match (its ML2 at ~20 mV, VREF 0.1 V). Cause: the offset toward match of entry 34,
    against 80 mV of room below VREF. Fix: VREF at 0.2 V, which leaves ~180 mV below it for a mismatch's
    decayed ML2 (~20 to 30 mV at the strobe) and ~300 mV above it for a match (ML2 >= ~500 mV at ff_hot and
    ss_cold in the margin record). The margin bench at ff_hot, 30 samples (runs build/vref o_0p1, o_0p15,
    o_0p2 of 2026-12-23): 1 wrong bit at 0.1 V (sample 29), 0 at 0.15 V and at 0.2 V. The architecture gives
    VREF "~0.1 V"; the datasheet now gives 0.2 V. The offset itself is not mended (entry 34); the 300-sample
    record is to be run again at 0.2 V.


## Third landing (2026-12-23, evening)

36. **A macro that never woke gave the wake row no figure.** (CI run of 2026-12-23 on commit beba434) The
    planted fault guard_set_from_first_tap makes STROBE fire at EVAL, so no search after the release is
    right; tools/wake_post.py then exited with no figure ("the macro never woke"), which signoff counts as
    a run that could not be measured, not as a failing row, and the fault was not caught. Cause: the post
    treated a measured outcome (no correct trailing run of searches inside the bench) as an unreadable
    input. Fix: such a run prints wake_ns as the time from the release to the run's end, a lower bound of
    its wake, with wake_woke = 0; the run lasts 212.5 ns after the release, longer than the row's 150 ns,
    so the bound can only fail the row, and the post still exits with no figure if a run that never woke
    ends within 150 ns of its release (tests/test_wake_post.py: the bound, the choice of the run that
    never woke in both orders, the short run).
37. **Energy, attempt 3, and where the figure stands** (5.20 pJ at tt with the sense path extracted, against
    4 pJ). Where it goes: the pattern's 32 search cycles of the search_pattern run at tt (run
    build/signoff/spec1 of 2026-12-23, extracted sense path, VREF 0.2 V), each cycle's energy fitted
    against the number of words that survive segment 1 (`tools/pattern.py --show`), read 3.70 pJ fixed
    plus 0.186 pJ for each survivor; the pattern averages 8.06 survivors (its single mismatches in
    segment 2 need words that share segment 1), so 1.50 pJ of the 5.20 are survivors' and 3.70 the
    search's own. A survivor pays for its first-segment output (MLSO) rising, the charge shared into ML2,
    and the second-segment latch firing and resetting (its tail, pair, latch and capture nodes, ~30 fF
    switched on the schematic, more once drawn). Attempt 3 cut the largest gate on a survivor's
    switching nodes: mlsa1's high keeper (L = 2, W = 0.42: ~7 fF of gate on MLSO, and on the dummy's
    STOP) split into a short device whose gate is MLSO and a long always-on device (L = 1.85, gate at
    VSS) between it and VDD, which keeps the keeper as weak and moves its gate area off MLSO. On the
    compare-only core at tt with every leaf a schematic (benches/model/search.sp through a copy of the
    configuration with a bench entry; runs build/e3/run_base and run_split of 2026-12-23), the four
    search cycles read 3.345, 6.290, 4.766, 4.061 pJ before and 3.245, 6.049, 4.499, 4.010 pJ after:
    -0.16 pJ a search on average (-3.6 %), STOP 37 ps sooner, the searches' delays 0 to 45 ps shorter.
    From the survivor fit, that is ~-0.2 pJ on the pattern, which would leave ~5.0 pJ. It is not in
    this landing: mlsa1 and dummy_sense are drawn cells, and the change means both redrawn (the long
    device's gate to VSS across the keeper's row), extracted, and the 300-sample record run again, for
    a row that stays missed. What the row would need is ~1.2 pJ less a search: the whole of the
    survivors' share, or a third of the search's own 3.70 pJ (the race of 17 charge sources, 32 key and
    mask latches clocked every search, ~0.35 pJ of it KG and KGB, the searchlines of the keys that
    change, the control nets to 17 sense paths, the bias); a second-segment sense with a fraction of
    mlsa2's switched capacitance would be a new sense path, not a cut of this one. The row stays
    pending with its figure.
38. **The second-segment latch's offset toward match, mended by a weaker VREF side** (design notes, 34 and
    35). The model bench's mlsa2 block bench at ff_hot (VREF 0.2 V; run build/signoff/spec1 of 2026-12-23)
    read MATCH high with ML2 held 50 mV below VREF: its measure of that decision found no fall and the
    model_delay row had no value at ff_hot. A bench of its own, benches/mlsa2_trip.sp (nine latches firing
    on one VREF, ML2 held through 20 kOhm at VREF - 60 ... + 20 mV), reads where the latch trips, to the
    ladder's 10 mV: with both input devices at L = 0.5 it trips 35, 25, 45, 25 and 35 mV below VREF at
    tt, ss_cold, ff_hot, sf_cold and fs_hot (runs build/signoff/trip_old of 2026-12-23, the extracted
    latch). Causes: the tail's rise at STROBE kicks the ML2 gate, a node of ~15 fF, up through the pair's
    gate capacitance while VREF's gate sits on 1.5 pF, and the drawn latch's two sides do not load alike.
    Fix: MPB (the VREF side) at L = 0.52 against MPA's 0.5, a few per cent weaker (schematic and layout;
    the pair's centroids still coincide). It then trips 15, 15, 15, 15 and 5 mV below VREF (runs
    build/signoff/trip_lb); the model bench decides at 50 mV below VREF at ff_hot and tt again (model_delay
    1.02 and 1.34 %, run build/signoff/model_lb); search_delay at 1.62 V reads 7.26 ns at ss_cold and
    6.43 at sf_cold (from 7.20 and 6.37; run build/signoff/sd_lb). The skew was chosen from nominal runs
    with the ladder's resolution; the pair's own mismatch (3 sigma ~30 mV) stays on top of it and is what
    the margin samples and the 300-sample record judge.
39. **The 300-sample record passes** (mends 34). `make lead-300` on the design of entries 35 and 38 (VREF
    0.2 V, MPB at L = 0.52; runs build/signoff/lead300/ss_cold and ff_hot of 2026-12-23, extracted sense
    path): 300 of 300 samples right at both corners, margin 506 to 693 mV at ss_cold and 492 to 721 mV at
    ff_hot, 0 wrong latched bits (docs/lead-300.md), where the first record had 10 of 300 wrong at ff_hot.


## Fourth landing (2026-12-24): CI time

40. **search_delay measured a delay on wrong outputs.** (planted fault guard_set_from_first_tap, search_delay
    bench, tt, 1.62 V) The deck took its delay from MATCH0's and VALID's crossings only: a search whose MATCH0
    never moved left a measure empty and the row with no value, and a search that crossed to the wrong level
    would have passed (the trapezoidal method once passed 7.20 ns at ss_cold with MATCH0 never rising, entry
    25). Cause: "outputs valid" was read as "outputs moved". Fix: the deck reads word 0's MATCH and VALID at
    the end of each measured cycle (full match, single mismatch, cut in segment 1); if one is wrong, the
    outputs were not valid within their 25 ns cycle, and it prints delay_ns = 25, a lower bound that fails
    the 8 ns row. On the design: 5.7078 ns at tt, as before (run build/sd_check/base of 2026-12-24); with the
    fault applied to a copy: MATCH0 reads a match in the single-mismatch cycle and delay_ns = 25 (run
    build/sd_fault in that copy). The fault is now aimed at search_delay (5 runs of ~1 minute) instead of
    wake (5 of ~3 minutes), for CI's time; `make setup-sweep`'s failing set-up times now print 25 too.
41. **The margin bench's first cycle was idle.** The margin bench searched in its cycles 1 and 2 after an
    idle cycle 0; the run starts from the operating point with the key already on the transparent input
    latches, so the idle cycle checked nothing. It now searches from the first CLK rise (cycles 0 and 1, the
    run 70 ns instead of 95): 374 time points against 486 at ss_cold, ML2 difference 630.25 against
    630.71 mV (runs build/mg_check/noidle and base of 2026-12-24, nominal); 30 samples each at ss_cold and
    ff_hot read 492.49 to 674.41 mV with 0 wrong latched bits (run build/mg30), as the CI run of
    2026-12-23 did with the idle cycle (492 to 675). The 300-sample record (entry 39) was made with the
    idle cycle.
42. **The sense path signed off on a bench of its own.** signoff/sense_path.toml judged its row on the
    macro's margin bench: the same 60 runs of the compare-only core (2,852 kit MOS, ~39 s a run) that
    tenon_match.toml's margin row makes, ~40 core-minutes twice. Its row asks for one word's sense path
    raced against the dummy sensor, and that is now its bench (benches/sense_path.sp): word 0 and the dummy
    word with the macro's own search front (input latches, clk_gate, the 16 searchline drivers,
    sl_replica), strobe_gen and bias_mirror, and the other 15 words as the gate load they put on the
    searchlines and the sense column: one kit device a net and kind, its fingers the 15 words' gates
    (spice/tcam_array_one.spice from tools/mkcore.py; tests/test_mkcore.py holds the table of gates against
    the leaves' netlists). ~15 s a run. The macro's margin bench keeps what this one leaves out: the 15
    other amplifiers firing on VREF with word 0's, and all 16 words' latched decisions (margin and
    margin_decisions, on the same extracted cells). Nominal, with the truncation check of entry 44, the
    one-word bench reads 610.8, 534.4 and 582.5 mV at ss_cold, ff_hot and tt against 630.3, 590.4 and 632.3
    on the compare-only core (runs build/sp_one_t1 and build/mg_check/noidle, noidle2 of 2026-12-24): less
    by 20 to 56 mV, the bench the more pessimistic of the two; the core's figures are at ngspice's own
    truncation check, good to ~2 % (entry 44), and the cause of the rest was not isolated (the lumped loads
    carry the other words' gate area but none of their switching). 30 samples each, with the check of entry
    44: ss_cold 529.7 to 683.2 mV, ff_hot 461.6 to 603.4 mV, 0 wrong
    latched bits (`signoff run signoff/sense_path.toml`, SIGNOFF PASS, 2026-12-24, 3.8 minutes at -j 4).
    The project's own row sense_decisions now counts word 0's MATCH and VALID; the 16 words' count is
    margin_decisions.
43. **Tried and not kept: a longer step bound in the model's block benches.** The four block benches of the
    model bench bound the step at 10 ps (its ~19 core-minutes are mostly those benches' ~12,000 time points).
    At 50 ps they ran 3x faster, but the fitted parameters moved by up to 4.3 % (ml1_slope, ml1_vth,
    key_sl) and model_delay by 0.6 % at tt (runs build/m10 of 2026-12-24, and build/m50 in a copy): the bound
    is doing work, as it did in write_col (entry 33), and stays at 10 ps.
44. **Both margin benches against reltol 1e-4, ten samples each** (entry 33 did two samples of the margin
    bench). Copies of the configurations with reltol 1e-4 (runs build/rel4b/mg5, sp5 of 2026-12-24, and
    build/rel4c/mg5 in the clean clone of 129024b for the margin bench with its idle cycle), samples 1 to 5
    at ss_cold and ff_hot, against the 1e-3 runs (build/mg30, the CI run of 129024b, build/signoff/sense_path):

    | bench | 1e-3 against 1e-4, per sample | the row's figure (worst sample) | decisions |
    |---|---|---|---|
    | margin, no idle cycle | -2.04 to +0.21 % (ss_cold sample 2: 542.89 against 554.19 mV) | ff_hot sample 2: 492.49 against 494.15 mV (-0.34 %) | same |
    | margin, with the idle cycle (129024b) | -1.83 to +0.49 % (ss_cold sample 2: 544.11 against 554.26) | ff_hot sample 2: 492.45 against 494.13 (-0.34 %) | same |
    | sense_path, ngspice's truncation check (trtol 7) | -3.32 to -0.55 % (ff_hot sample 2: 475.89 against 492.26) | | same |
    | sense_path, trtol 1 | -0.13 to +0.13 % | ff_hot sample 2: 491.83 against 492.26 (-0.09 %) | same |

    Where the error comes from (ss_cold sample 2 of the margin bench): at 22.5 ns, the end of the race,
    word 0's ML1 reads 1.306 V at 1e-3 against 1.334 V at 1e-4 and the strobe comes ~50 ps later; ML1
    charges at ~3 V/ns there, so the 1e-3 run lags by ~10 ps, and the charge shared into ML2 is 2 % less.
    The one-word bench, with a fifth of the devices, takes longer steps there and read 0.5 to 3.3 % low. Fix
    for it: trtol 1 in its configuration (the truncation-error check 7 times stricter, a tightening; ~1.9x
    the time points, ~15 s a run against ~10), within 0.13 %. The macro's margin bench stays at ngspice's
    trtol: its row's figure is within 0.34 % and no decision changed in twenty samples, and the stricter
    check would double its 60 runs of the compare-only core; a sample's own figure there is good to ~2 %.


## Fifth landing (2026-12-24): the model in a chip's testbench

45. **The model read X on every MATCH in a chip's testbench, and did not compile in Icarus 12.** (design
    review of the third landing, F10) Causes, each reproduced here on the model as it stood: (a) the write
    and key checks tested `$isunknown` over a concatenation (`{addr, wd, wx}`), which Icarus 13 can read as
    unknown for known values depending on how the compile lays out memory, so a write was taken as unknown;
    (b) Icarus 12 rejected the parameter reader (`continue`, an array literal of strings, `$fgets` into a
    string); (c) under Verilator 5 `--timing` the per-bit `MATCH[w] <= #(tw[w]) ...` inside the loop moved
    only MATCH[15] (the index read after the delay). Fix: each vector tested alone (`^v === 1'bx`); the
    reader without those constructs (a 256-character line buffer, a line longer fails); one process a MATCH
    bit, woken by an event with its value and delay; the parameter file also settable by the parameter
    `PARAMS` (untyped: Icarus 13 cannot bind a `string` parameter in an expression). A top module
    `tenon_match` with the macro's pins (model/tenon_match_top.sv) and a parameter file for each of the five
    corners (`make model-params`, run build/signoff/model_params of 2026-12-24; tt's fit there is the
    committed params_tt.txt to the digit). Shown by tests/logic/user_tb.sv, written from the datasheet: 0
    failed checks of 205 in each of 30 runs (Icarus 13.0 and 12.0 and Verilator 5.046, compiled alone and
    with one more module, five parameter files; `tclsh tools/user_bench.tcl`, run of 2026-12-24, model), and
    the `user_bench` row. The sequencer bench still reads 0 failures and 0 reset unknowns
    (tools/sequencer_sim.py), and model_delay reads as before: 1.336 % at tt and 3.114 % at ss_cold (run
    build/signoff/model_chk of 2026-12-24, before the per-bit MATCH processes), 1.336 % at tt and 1.022 % at
    ff_hot (run build/signoff/model_chk2 of 2026-12-24, with them).


## Sixth landing (2026-12-24): energy by group, and the cuts

Runs named build/h/... and build/cuts/... were made in working copies of the project on the commits that
carry each change; the three sense cells extracted, every other leaf a schematic.

46. **Energy, attempt 4: the keeper split, drawn** (mends the part of entry 37 that was not in its landing).
    mlsa1's and dummy_sense's high keeper (W 0.42, L 2, gate MLSO or STOP) is now a short device on MLSO or
    STOP (L 0.15) in series with an always-on one (L 1.85, gate at VSS) to VDD: as weak, with its gate
    area off the latch's output. Drawn on one strip, SB | MKS | kp | MKL | VDD | MPRE | SB, MKL's gate on
    li to VSS; both cells 0.28 um wider. On the compare-only core at tt (benches/model/search.sp through a
    copy of the configuration; runs build/h/run_base and run_ks of 2026-12-24), the four search cycles read
    3.697, 7.568, 6.067, 4.496 pJ before and 3.663, 7.365, 5.867, 4.426 after: -0.127 pJ a search cycle on
    average (-2.3 %), STOP 44 ps sooner, the searches 0 to 40 ps shorter; search_delay at ss_cold, 1.62 V,
    7.26 -> 7.20 ns (runs build/h/sd_base_ss, sd_ks_ss). sense_path: SIGNOFF PASS, ss_cold 533.9 to 677.2
    mV, ff_hot 461.8 to 593.9 mV, 0 wrong latched bits (30 samples each). On the whole macro at tt, the
    search pattern: 5.0757 pJ against 5.20 (run build/signoff/sp_ks of 2026-12-24).
47. **Tried and not kept: mlsa2 in two rows** (design review of the third landing, F13, named the one
    21.5 um row). Three foldings, each DRC and LVS clean: the pair under a mirrored second row holding
    NAND, tail, latch and capture; and the capture in a second row over the latch with OA and OB going
    straight up. The first shortened fire (3.50 -> 2.72 fF extracted) and lengthened pa (2.54 -> 3.04)
    and cs: +0.017 pJ a search cycle (run build/h/run_new3). The second took 0.4 to 0.5 fF off OA and OB:
    -0.02 pJ on the searches in which words survive (run build/h/run_foldD), and it moved the latch's trip
    from 15 to 45 mV below VREF at tt (run build/h/trip_foldD_tt, ML2 held through 20 kOhm), because OA's
    one-row track ran under pb's and coupled them 0.34 fF, which the VREF side's L = 0.52 had been set
    against (entry 38). Cause of the small gain: mlsa2's drawn wiring costs 0.82 pJ on a search in which
    every word survives (the same core with mlsa2 as its schematic, run build/h/run_ks_m2sch), but it is
    spread over eight nets of 2 to 3.5 fF, mostly contacts, li and metal1 columns beside the rails; the
    long metal2 runs are a small part of each, and pa's span is the A B B A pair's own (its drains 4.2 um
    apart in any folding). Every two-row variant also raised the first search cycle by 0.07 to 0.1 pJ;
    the cause was not found. Kept the one row; a cut needs each net drawn tighter, or a two-dimensional
    common-centroid pair, and a trip retrim.
48. **Two mirrored rows' rail ties clashed.** (mlsa2, first two-row cut) Mirrored about a shared 3.4 um
    edge, the two rows' VDD ties broke li.3 and mcon.2 where taps or a dummy stripe met a tail contact.
    Fix: mirrored about 3.5, a shared rail of 0.76 um. Also: Magic draws via2 as a 0.28 contact (via2.1a
    and twice via2.4), not its 0.2 cut, and pads that meet only at a corner closer than 0.14 in both
    directions are a met2.2 error.
49. **The words' capture clear already has one STROBE device of each type.** (architecture, section 4,
    lever for mlsa2) RSA = STROBE drives MQP2 and MQN2; a word puts 4 minimum gates on STROBE, not the
    plan's 6. Sharing the fire NAND's STROBE NMOS with the clear would make it 3, but the dummy word's copy
    of mlsa2 clears on MLRST and EVALB through the same devices: it would need a cell of its own, for ~15
    fJ a search. Not done. Also tried and not kept: mlsa2's fire track moved off the VSS rail to run under
    the pair (fire 3.50 -> 3.58 fF, pa +0.18 fF extracted).
50. **The energy budget by group, measured.** (design review of the third landing, F13; architecture,
    section 4) `make energy-breakdown` now splits the supply into the budget's nine groups
    (tools/mkcore.py --split: sl_driver, clk_gate, strobe_gen with the control nets it drives,
    sl_replica, in_latch and the write path, the words' mlsa1, their mlsa2, the dummy word with its
    mlsa2, bias). Whole macro, tt, the search pattern, before the cuts of entries 46 and 51 (run
    build/signoff/energy_bd of 2026-12-24): 5.20 pJ = searchlines and key latches 0.63, clk_gate 0.39,
    strobe_gen 0.99, sl_replica 0.15, in_latch and write path 0.05, mlsa1 1.53, mlsa2 0.97, dummy 0.33,
    bias 0.18; the groups sum to the supply's figure to 0.00 %. Only mlsa1 and mlsa2 move with the
    survivors (1.51 pJ with 1 to 4, 3.95 with 16); the other groups read 2.67 to 2.74 pJ. A first run
    stopped at once: the clk_gate group's source was named vclk, and ngspice's names are case-blind, so it
    collided with the stimulus's Vclk ("device already exists"). Fix: vcg.
51. **Energy, attempt 5: front-end and timing cuts, each measured.** (compare-only core, tt; runs
    build/cuts/*) Judged on the mean of search cycles 2 to 4: cycle 1 starts from the operating point's
    state and read 0.45 pJ apart between two runs of the same circuit, cycles 2 to 4 0.002 pJ. Kept, in
    order: sl_replica at half scale (-0.024 pJ), sl_driver's NAND3 pull-ups at 0.42 (-0.040), the key
    latches' clock opening edges at half width (-0.038), strobe_gen's untimed edges narrower (-0.018),
    CHGB's rise on STOP through 3 um (-0.040), MLRST's fall through 1.5 um (-0.019, the race 18 ps
    shorter): 6.044 -> 5.864 pJ, -3.0 %, the delay 0.03 to 0.07 ns shorter at every corner at 1.62 V
    (ss_cold 7.26 -> 7.22 ns). Not kept: CHGB's pull-up at 4 um (+0.005), MLRST's pull-down at 2 um
    (+0.026), STROBE's pull-down at 1.0 (-0.007, within repeatability), the K_f inverter at minimum
    (-0.008, the searchline edge 26 ps later), CHGB's pull-down stack at 1.5 (+0.032), sl_driver's NAND3
    stacks at 0.64 (+0.002). Rows on the cut design (before the keeper split): search_delay at 1.62 V at
    all five corners (word 0's searches right at every corner with the half replica), the set-up sweep
    (0.1 ns passes everywhere, 0 ns fails at ss_cold, as before), margin and sense_path at ss_cold and
    ff_hot with 30 samples (worst 536.5 and 436.2 mV at ff_hot, 0 wrong bits; runs build/cuts/mg30,
    sp30: sense_path's worst ~25 mV lower than before the cuts while the margin bench's rose, cause not
    found), wake (at most 17.4 ns), bias_servo (63 degrees at worst). Not done: RUN and MLRST merged (a
    change inside mlsa1), STROBE's load (its gates are in mlsa2, entry 49), a shorter race beyond MLRST's
    fall (set by dummy_sense), KG and KGB's own load (the cheaper key-latch schemes ruled out on paper,
    not simulated).
52. **A split-supply compare-only core was not repeatable.** Putting the compare-only core's groups on 0 V
    sources to attribute each cut stopped with "timestep too small" at 46.5 ns with the half replica
    (run build/cuts/A_g; the single-supply bench ran), and moved cycle 1's energy by 0.45 pJ on the
    unchanged design (run build/cuts/base_g). Cause not isolated; cycle 1 depends on the operating
    point's latch states. Fix: the cuts were judged on the single-supply bench's cycles 2 to 4; the split
    copy was not kept.

53. **Tried and not kept: mlsa1's every-word nets drawn tighter.** (architecture, section 4, "16 words'
    mlsa1: compact drawing") md (M1's drain) and ML1 carried 1.25 and 1.36 fF of extracted wiring: md's
    3.4 um metal1 bar under the VDD rail, ML1's 3 um bar across M1 to N1's gate and back to the reset.
    The M1 and switch strip mirrored (md | M1 | VDD | M1 | md | M1 | VDD | M1 | md | MSW | ML1) puts ML1's
    end over the reset's drain and ML1 on one metal1 column; md's bar then moves to the strip's middle,
    off the rail. Extracted: md 1.25 -> 1.00 fF, ML1 1.36 -> 0.93, CHGB 0.27 -> 0.40 (its pad moved clear
    of ML1's column), the dummy's DML1 1.97 -> 1.87. Compare-only core at tt (runs build/r2/run_ks2,
    run_a, run_b of 2026-12-24): 5.330 -> 5.343 pJ a search cycle (+0.012), STOP 15 ps sooner; with md's
    bar left under the rail, 5.399. Cause: the wiring removed is worth ~4 fJ a search. md swings 0.73 V
    (1.81 to 1.08 V, the switch dropping ~1 V onto a mismatching word's ML1), not the ~1.6 V assumed, and
    ML1's wiring is paid only by the words that survive segment 1, as a mismatching word holds ML1 at
    0.03 V; CHGB's added 0.13 fF swings fully. All of mlsa1's every-word wiring is worth ~0.12 pJ a
    search; a redraw that keeps the devices does not reach it. Kept the drawing of entry 46.
54. **The search bench resolves ~0.1 pJ a cycle, not its printed digits.** (benches/model/search.sp,
    compare-only core, tt) Through signoff the bench repeats itself to the last digit (run build/r2/run_ks2
    repeats build/h/run_ks), but the same deck run directly by ngspice with more vectors saved read cycle 1
    at 3.710 against 3.835 pJ and the delays up to 0.1 ns apart (4.632 against 4.728 ns; runs
    build/r2/diag and diag2 of 2026-12-24), and the first cycle moved 0.45 pJ between two bench variants of
    one circuit (entry 52). Cause not found (the direct runs' options were not compared line by line with
    signoff's). So a cut of a few tens of fJ (entry 51's smallest, entry 53) is not shown by one nominal
    run; the keeper split (-0.127 pJ, entry 46) and the cuts judged on cycles 2 to 4 (which repeat to 0.002
    pJ) stand above it, and the whole macro's pattern is the row's judge.

## Sixth landing (2026-12-24): the datasheet from runs

55. **The trip bench drained the kick it measured** (design review of the third landing, F11; corrects the
    trip figures of entry 38, whose design stands). benches/mlsa2_trip.sp held each ML2 through 20 kOhm:
    with ~25 fF on ML1 and ML2 that is a ~0.5 ns path to the ladder's level, so part of the tail's kick on
    ML2 drained during the decision and the latch read as tripping nearer VREF than it does in the macro,
    where ML2 floats at the strobe. Fix: each ML2 set through a kit transmission gate (nfet and pfet, W 0.42,
    L 0.15) that opens 0.5 ns before the strobe; the switches' charge leaves ML2 5 to 9 mV below the ladder's
    level, so the bench reads ML2 and VREF 50 ps before the strobe and takes the trip from the levels the
    latches saw; seventeen latches on a 5 mV ladder, of which every other one can be left cut in segment 1
    (`fire_odd = 0`: nine firing on 10 mV). `make mlsa2-trip` (run build/trip_sw/run of 2026-12-24, extracted
    mlsa2, the pair of entry 38): with 17 firing the latch trips 13.5, 17.3, 10.0 and 19.3 mV below VREF at
    tt, ss_cold, ff_hot and sf_cold and 2.1 mV above it at fs_hot (+/- 2.5 mV); with nine firing 22.0, 20.4,
    23.7, 22.3 and 11.6 mV below (+/- 5 mV), where entry 38 read 15, 15, 15, 15 and 5 with nine held
    through 20 kOhm. So the offset toward match is not cancelled but reduced, and it depends on how many
    words survive segment 1 (fewer survivors, lower trip; fewer than nine not run). No decision changes: a
    single second-segment mismatch leaves ML2 at ~20 to 30 mV at the strobe against a trip near 175 mV, and
    the margin rows and the 300-sample record judge each word's latched decision with the pair's mismatch
    on top. The design before entry 38 (both pair devices at L 0.5) was not rerun on this bench.
56. **A search asked before the bias is back reads wrong, at ff_hot with VALID high.** (pd_out bench, 1.62 to
    1.98 V, runs build/pd/run/bias_late of 2026-12-24, extracted sense path) With the bench's bias current
    back 50 ns after PD's release, the two searches before it had been back 12.5 ns were wrong: at ss_cold
    VALID stayed low and MATCH held the old vector, but at ff_hot the first read 0x0400 for 0x0402 with VALID
    high. Cause, not traced in the waveforms: the release kick and the servo start from PD's fall, and
    without IBIAS the diode's VBP, and with it the race's charge current, are undefined. The sequencer
    cannot see IBIAS, so it is a rule of use, not a mend: the datasheet asks IBIAS back no later than PD's
    fall (the wake counts from the later of the two). Cutting IBIAS 10.5 ns before PD rises, in a cycle
    without a request, is harmless (runs build/pd/run/bias_early: every later search right).
57. **VALID holds through power-down on transistors; the model drops it.** (pd_out bench, all five corners,
    runs build/pd/run/nominal) With PD rising at the CLK fall of a search, as the sequencer may, CLK is
    stopped inside and VALID stays high through power-down, MATCH holding the vector; with a cycle without a
    request between, VALID falls at that cycle's rise and stays low. The model (model/tenon_match.sv) clears
    VALID at every rise of its CLK pin, in power-down too, so in the top tenon_match a chip sees VALID fall in
    sleep where the macro keeps it. Not mended here: READY is low in sleep and the datasheet says to read
    neither MATCH nor VALID then; the model is to follow the transistors.
58. **The shortest clock is set by VALID, not by MATCH.** (search_delay with every cycle moved to another
    period, `make clock-sweep`, 1.62 V, runs build/clock/run and run2 of 2026-12-24) At a 12 ns period
    (6 ns high) at ss_cold, and at 10 ns at tt, every MATCH vector was right but VALID was low at every
    cycle's end; likely the CLK fall resets the timing chain before the dummy's capture drives VALID (not
    traced in the waveforms; CLK to
    VALID 7.2 ns at ss_cold, 5.6 at tt). At 14 ns (7 ns high) VALID rose 7.23 ns after CLK, just after the
    fall, and every search was right; at 13 ns one of the four. sf_cold was right at 13 and 14 ns. So the
    high phase must about cover CLK to VALID; the datasheet gives 14 ns at 1.62 V (searches only).
59. **A late SEARCH reads every word as matching, with VALID high, at ff_hot.** (`make input-sweep`, search_delay
    with SEARCH moved, 1.62 V, runs build/inputs/run of 2026-12-24, extracted sense path) With SEARCH
    rising 0.2 or 0.1 ns before the CLK rise of the first search (after a cycle without one), ss_cold searched
    right, but at ff_hot that search read all 16 MATCH bits high with VALID high, where none matches; at 0 ns
    both corners failed (ss_cold with VALID low). Every later search of the run was right. Cause, not traced
    in the waveforms: likely the key latches, which open in the low phase only when a search is asked, had
    not passed the key to the searchlines, so no word's stack pulled its match line. The benches present
    SEARCH 24.8 ns before the rise. At 0.5 ns ff_hot and sf_cold searched right (run build/inputs3/run),
    which the datasheet then gave; that search could not show whether a new key was taken (entry 62). Hold:
    SEARCH falling 0.1 ns before the rise still searched.
60. **Write inputs need about 2 ns of set-up at the slow corners.** (`make input-sweep`, write_col with every
    change of WE, WADDR, WD and WX moved, 1.62 V, runs build/inputs/run and build/inputs2/run of 2026-12-24,
    schematic) Inputs changed 0.5 ns before the CLK rise left word 4 unwritten at ss_cold and sf_cold
    (the second write of a run of writes) and word 0 at ff_hot; at 1 ns only the write that follows a cycle
    without one (WE rising late) failed, at ss_cold and sf_cold; at 2 ns every write was right at ss_cold,
    sf_cold and ff_hot. Hold: changed 0.1 ns after the rise, right at both corners; at 0 ns ff_hot wrote a word not
    addressed. Cause, not traced: the address and WE pass an input latch and clk_gate before WCLK, and the
    data a latch in bl_driver, each closed one gate from CLK; every bench so far presented them 24.8 ns
    before the rise, so the set-up was never seen. The datasheet gives 2 ns; a shorter set-up needs the
    write front end looked at (a front-end block; not changed here).

## Sixth landing (2026-12-24): the energy row after the cuts

61. **Energy after attempts 4 and 5: 4.94 pJ, still missed.** The whole macro on the search pattern at tt,
    with the keeper split (entry 46) and the six front-end and timing cuts (entry 51), sense path
    extracted, VREF 0.2 V: 4.9363 pJ a search, 0 wrong bits (run build/signoff/sp_cuts of 2026-12-24),
    from 5.20 before this landing and 5.0757 with the keeper split alone (run build/signoff/sp_ks). The
    row needs ~0.94 pJ more. What is left (entry 50's groups, measured before these cuts): the three sense
    cells 2.83 pJ, of which the drawn wiring that could be reached with the devices kept is worth ~0.1 pJ
    in mlsa1 (entry 53) and is spread over eight nets in mlsa2 (entry 47); strobe_gen and its control
    nets 0.99, the searchlines and key latches 0.63, clk_gate 0.39, the bias 0.18 (fixed by IBIAS). The
    plan's budget (architecture, section 4) assumed 0.33 pJ from the compact drawing and 0.85 pJ from the
    front end and timing; measured, the drawing gave 0.13 (the keeper split) and the front end 0.18 on
    the compare-only core. The row stays in signoff/pending with its figure and attempts; a new second
    segment sense with a fraction of mlsa2's switched capacitance, or a key path clocked with less, would
    be a new block, not a cut of these. Model parameter files regenerated on this design (`make
    model-params`, runs build/signoff/model_params and model_params_tt of 2026-12-24: model_delay 0.94 to
    3.14 % at the five corners). The 300-sample record on this design (`make lead-300`, runs
    build/signoff/lead300/ss_cold and ff_hot of 2026-12-24): every sample right, margin 492.8 to 697.1 mV
    at ss_cold and 461.2 to 664.0 at ff_hot, 0 wrong latched bits (from 506 and 492 mV at the worst before).

## Seventh landing (2026-12-25): the SEARCH set-up

62. **A 0.5 ns SEARCH set-up fails when the search brings a new key** (corrects entry 59). Case, run
    outside this project's benches and not rerun here: tcam_core on transistors (sense path extracted),
    IBIAS 3.2 uA sunk by a kit NMOS mirror, VREF 0.2 V through 2 kOhm, data pins through 1 kOhm with 200 ps
    ramps, CLK from a kit clock buffer, each output into a kit inverter and 10 fF; a table with X bits;
    after an idle cycle, each search's KEY/KMASK 3 ns before the CLK rise and SEARCH 0.5 ns before it.
    ss_cold and sf_cold read FFFF with VALID high in all four searches (the searchlines never moved, so
    every bit compared as masked); ff_hot read 0080 in three of four (the latches took the key bits that
    fell, none that rose). At ss_cold a 1 ns set-up still failed three of four; 1.5 ns was right at
    ss_cold and ff_hot; at 0.5 ns a search whose key was unchanged from the search before was right,
    but the next search's new key was not taken and the previous vector was read again.
    Cause: sl_driver's key and mask latches are open only while KG = NOR(CLK, not SEARCH) is high, so a
    late SEARCH leaves too short a window for a new key. Not the halved KG edge of entry 51: with clk_gate's
    KG pull-ups at 3 um and KGB's pull-down at 1 um again, ss_cold still failed. Why `make input-sweep`
    passed: it moved SEARCH before the first search only, which expects 0x0000, and searchlines still
    holding the operating point's key read 0x0000 too; every other bench raises SEARCH 24.8 ns before the
    rise. No limit sets the macro's input timing, so the circuit is kept; the datasheet now asks SEARCH
    before the key, whose latches it opens, and quotes the benches' 24.8 ns, not a set-up figure.
