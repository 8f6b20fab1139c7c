# The crossings of the ranges

`make crossings` (tools/crossings.toml appended to a copy of the configuration in build/crossings/), run once on
2026-12-23 on the design of commit e24c1a6: each block's shortest bench at six corners that the supply
(1.62 to 1.98 V), temperature (-40 to 85 C) and process ranges allow beyond the five locked ones. Source:
the macro with the sense path (mlsa1, mlsa2, dummy_sense) extracted from its layout and every other leaf a
schematic, as in the locked rows. No block stopped working or missed a row at any crossing, so no case was
added as a row of its own.

| corner | process | supply | temp | res/cap |
|---|---|---|---|---|
| x_ss_cold_hv | ss | 1.98 V | -40 C | high |
| x_ff_hot_lv | ff | 1.62 V | 85 C | low |
| x_ss_hot | ss | 1.62 V | 85 C | high |
| x_ff_cold | ff | 1.98 V | -40 C | low |
| x_ss_rc_low | ss | 1.62 V | -40 C | low (slow transistors, fast passives) |
| x_ff_rc_high | ff | 1.98 V | 85 C | high (fast transistors, slow passives) |

| block (bench) | figure | x_ss_cold_hv | x_ff_hot_lv | x_ss_hot | x_ff_cold | x_ss_rc_low | x_ff_rc_high | limit |
|---|---|---|---|---|---|---|---|---|
| search path (search_delay, 1.62 V by its row, IBIAS 3.2 uA) | delay_ns | 6.67 | 4.50 | 6.26 | 4.79 | 6.53 | 4.59 | <= 8 |
| bias and power-down (wake, both IBIAS ends) | wake_ns | 15.98 | 15.70 | 17.47 | 14.98 | 17.12 | 15.27 | <= 150 |
| write path (write_col) | wrong writes, disturbed words | 0, 0 | 0, 0 | 0, 0 | 0, 0 | 0, 0 | 0, 0 | 0 |
| write path (write_col) | write margin, ns (WL rise to the slowest node crossing) | 0.20 | 0.22 | 0.35 | 0.14 | 0.30 | 0.17 | |
| bias servo (bias_servo) | phase margin, degrees | 66.9 to 70.1 over the six | | | | | | >= 45 |
| bias (bias_wake) | VBP settling after release, ns | 10.7 | 10.2 | 11.9 | 7.4 | 11.2 | 10.1 | |
| bias (bias_wake) | I1, uA | 15.8 | 15.2 | 15.7 | 15.2 | 15.3 | 15.7 | |

The search_delay row holds its supply at 1.62 V (`at`), so x_ss_cold_hv ran at 1.62 V for that bench.
The figures are from build/crossings/out (spec/table.md, spec/values.csv and each run's log).
