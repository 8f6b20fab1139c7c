#!/usr/bin/env python3
"""Energy per search of each block group of the macro, from the energy_breakdown bench.

    energy_breakdown.py DATA EXPECT   prints the tables and the figures (name = number, pJ)
    energy_breakdown.py               as the bench's post: $SIGNOFF_DIR/energy_breakdown.dat and
                                      benches/search_pattern.expect

The bench runs the search_pattern bench's stimulus on a copy of the whole core whose block groups each
have their own supply port (tools/mkcore.py --split), each fed from the one supply vdd through its own
0 V source. The groups are the energy budget's (architecture, section 4); a net's switching is paid by the
group that drives it:
    sl        vsl    sl_driver x16: key and mask latches, the searchlines and the cells' compare gates on them
    clk_gate  vcg    clk_gate: the clocks, KG and KGB to the 32 key and mask latches
    strobe    vstb   strobe_gen with its control nets to the 17 sense paths (RUN, MLRST, CHGB, STROBE)
    replica   vrep   sl_replica: the replica searchline and EVAL
    write     vwr    in_latch x6 and the write path: bl_driver x16, wl_driver x16, the cells' storage supply
    mlsa1     vml1   the 16 words' mlsa1: their charge sources, match lines ML1 and MLSO
    mlsa2     vml2   the 16 words' mlsa2: sharing into ML2, the second-segment latches and MATCH capture
    dummy     vdum   the dummy word: dummy_sense and its mlsa2 (its cells have no supply pin)
    bias      vbias  bias_mirror, with the current it sinks into IBIAS

Measured as tools/energy.py measures the supply, with its readers, windows and trapezoid: for each
`search` row of the .expect file, E_g = integral over the cycle of v(vdd) * (-i(v_g)) dt (ngspice's
source current is negative while the source delivers), and the same over the parts of the cycle
counted from its start (the CLK rise): 0-1 ns, 1-3, 3-6, 6-12.5, 12.5-14 (the CLK fall), 14 ns to the
cycle's end. Printed: the mean over the search cycles of each group and part, the sum of the groups,
and tools/energy.py's pj_per_search from v(vdd) and i(vdd) of the same file. The two must agree
within 1 % (the 0 V sources carry all of vdd's current; a group left out shows here). Also printed:
the same means over the search cycles in which many words (8 or more of 16) survive segment 1 and
those in which few do, the counts from tools/pattern.py's table and keys.

Columns read (names in any case): time, v(vdd), i(vdd) (or vdd#branch) and i(V) (or V#branch) for
each group's source V. Fails (exit 1, a message on stderr, no figure printed) as tools/energy.py
fails, and on: a group's column missing; a cycle not longer than 14 ns; a search row of the .expect
file that is no search of tools/pattern.py's pattern; the groups' sum and the supply's figure more
than 1 % apart.
"""
import argparse
import os
import sys
from pathlib import Path

import numpy as np

import energy
import pattern
from energy import InputError

GROUPS = (("sl", "vsl"), ("clk_gate", "vcg"), ("strobe", "vstb"), ("replica", "vrep"), ("write", "vwr"),
          ("mlsa1", "vml1"), ("mlsa2", "vml2"), ("dummy", "vdum"), ("bias", "vbias"))
# parts of a cycle from its CLK rise, in ns; None: the cycle's end
PARTS_NS = ((0, 1), (1, 3), (3, 6), (6, 12.5), (12.5, 14), (14, None))
AGREE = 0.01          # groups' sum against the supply's figure, relative
MANY = 8              # words surviving segment 1 that make a cycle a 'many' one
DATA_NAME = "energy_breakdown.dat"
EXPECT = Path("benches/search_pattern.expect")


def part_label(lo, hi):
    return f"{lo:g}-{hi:g}" if hi is not None else f"{lo:g}-end"


def part_name(lo, hi):
    """Part of a figure's name: 0to1, 6to12p5, 14toend."""
    return part_label(lo, hi).replace("-", "to").replace(".", "p")


def group_energies(data, expect):
    """[(cycle, {group: [joules of each part of PARTS_NS]})] for the search cycles."""
    rows = energy.search_rows(expect)
    cols = energy.read_wrdata(data)
    t = cols["time"]
    v = energy.column(cols, "v(vdd)", path=data)
    power = {g: v * -energy.column(cols, f"i({src})", f"{src}#branch", path=data) for g, src in GROUPS}
    out = []
    for cycle, _, a, b, _ in rows:
        energy.check_window(t, a, b, data)
        if not b - a > PARTS_NS[-1][0] * 1e-9:
            raise InputError(f"{expect}: cycle {cycle} lasts {(b - a) * 1e9:g} ns, not more than "
                             f"{PARTS_NS[-1][0]:g} ns")
        edges = [a + lo * 1e-9 for lo, _ in PARTS_NS] + [b]
        out.append((cycle, {g: [energy.window_energy(t, p, x, y) for x, y in zip(edges[:-1], edges[1:])]
                            for g, p in power.items()}))
    return out


def mean_pj(cycles):
    """{group: [mean pJ of each part]} over [(cycle, {group: [J]})]."""
    return {g: [float(np.mean([e[g][k] for _, e in cycles])) * 1e12 for k in range(len(PARTS_NS))]
            for g, _ in GROUPS}


def survivors_by_cycle():
    """{cycle: words surviving segment 1} for the search cycles of tools/pattern.py's pattern."""
    table, out = [None] * pattern.NBITS, {}
    for k, c in enumerate(pattern.cycles()):
        if c["kind"] == "search":
            out[k] = pattern.survivors(table, c["key"], c["kmask"])
        if c["kind"] in ("write", "blocked"):
            table[c["addr"]] = c["word"]
    return out


def split_by_survivors(cycles, survivors):
    """(many, few): the cycles with MANY or more words surviving segment 1, and the others."""
    missing = [k for k, _ in cycles if k not in survivors]
    if missing:
        raise InputError(f"cycle(s) {' '.join(map(str, missing))} of the .expect file are no searches of "
                         "tools/pattern.py's pattern")
    return ([c for c in cycles if survivors[c[0]] >= MANY], [c for c in cycles if survivors[c[0]] < MANY])


def table_lines(means, title):
    head = f"{'group':8s}" + "".join(f"{part_label(lo, hi):>9s}" for lo, hi in PARTS_NS) + f"{'cycle':>9s}"
    lines = [title, head]
    for g, _ in GROUPS:
        lines.append(f"{g:8s}" + "".join(f"{x:9.3f}" for x in means[g]) + f"{sum(means[g]):9.3f}")
    tot = [sum(means[g][k] for g, _ in GROUPS) for k in range(len(PARTS_NS))]
    lines.append(f"{'total':8s}" + "".join(f"{x:9.3f}" for x in tot) + f"{sum(tot):9.3f}")
    return lines


def report(data, expect, survivors):
    """The printed lines: tables, then figures. InputError if the inputs can't be measured or disagree."""
    cycles = group_energies(data, expect)
    supply = energy.pj_per_search(data, expect)
    means = mean_pj(cycles)
    total = sum(sum(m) for m in means.values())
    if not abs(total - supply) <= AGREE * supply:
        raise InputError(f"{data}: the groups sum to {total:.4f} pJ a search, the supply gives {supply:.4f} pJ "
                         f"({(total / supply - 1) * 100:+.2f} %, more than {AGREE * 100:g} % apart)")
    many, few = split_by_survivors(cycles, survivors)
    lines = table_lines(means, f"energy per search by block group, pJ, mean of {len(cycles)} search cycles; "
                               "parts in ns from the CLK rise")
    figures = [("pj_per_search", supply), ("pj_groups_sum", total),
               ("groups_minus_supply_pct", (total / supply - 1) * 100)]
    figures += [(f"pj_{g}", sum(means[g])) for g, _ in GROUPS]
    figures += [(f"pj_{g}_{part_name(*p)}", means[g][k]) for g, _ in GROUPS for k, p in enumerate(PARTS_NS)]
    for name, sel, cond in (("many", many, f"{MANY} or more"), ("few", few, f"fewer than {MANY}")):
        if not sel:
            continue
        counts = sorted({survivors[k] for k, _ in sel})
        m = mean_pj(sel)
        lines += [""] + table_lines(m, f"search cycles in which {cond} words survive segment 1 "
                                       f"({len(sel)} cycles: {' '.join(str(k) for k, _ in sel)}; "
                                       f"survivors {' '.join(map(str, counts))}), pJ")
        figures += [(f"pj_{name}_{g}", sum(m[g])) for g, _ in GROUPS]
        figures += [(f"pj_{name}_total", sum(sum(x) for x in m.values())), (f"cycles_{name}", len(sel))]
    lines += [""] + [f"{n} = {x:.4f}" if isinstance(x, float) else f"{n} = {x}" for n, x in figures]
    return lines


def main(argv=None):
    ap = argparse.ArgumentParser(description="Energy per search of each block group (pJ).")
    ap.add_argument("data", nargs="?", help=f"wrdata file of the energy_breakdown bench (default "
                                            f"$SIGNOFF_DIR/{DATA_NAME})")
    ap.add_argument("expect", nargs="?", default=str(EXPECT), help="the pattern's .expect file")
    a = ap.parse_args(argv)
    data = a.data
    if data is None:
        run = os.environ.get("SIGNOFF_DIR")
        if not run:
            print("energy_breakdown.py: error: no data file given and SIGNOFF_DIR is not set", file=sys.stderr)
            return 1
        data = str(Path(run) / DATA_NAME)
    try:
        lines = report(data, a.expect, survivors_by_cycle())
    except InputError as x:
        print(f"energy_breakdown.py: error: {x}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
