#!/usr/bin/env python3
"""Wake-up time of the wake bench, run after its deck.

    wake_post.py        prints  wake_ns = X   and  wake_errors = N  (the later of the two runs),
                        and the same figures of each run (wake_lo_ns, wake_hi_ns, ...)

Started in the project's root with SIGNOFF_DIR set to the run's folder; reads
$SIGNOFF_DIR/wake_lo.dat and wake_hi.dat (the deck's runs at the low and high
end of the bias range; each a wrdata of v(vdd), v(pd), v(xcore.strobe) (the macro's STROBE), v(valid),
v(match0..15)) and benches/wake.expect (a search in every cycle from the
release). Measured:
- the release: the last fall of v(pd) through v(vdd)/2;
- each search's decision as tools/check_match.py reads it (at the cycle's end,
  where MATCH holds what was latched at the strobe);
- the first search from which every later search is correct; wake_ns is the
  time from the release to that search's strobe (the first rise of v(xcore.strobe)
  through v(vdd)/2 inside the cycle).
wake_errors counts the wrong bits of the searches before that one (a figure to
read, not a limit).

A run whose last search is wrong never woke inside the run: its wake is later
than the run's end, and wake_ns is printed as the time from the release to the
run's end, a lower bound, with wake_woke = 0 (1 when it woke) and wake_errors
the wrong bits of every search. Such a bound is judged against the wake row's
limit (150 ns, the specification's wake row), which it can only fail: the post
exits 1 with no figure if the run ends within that limit of the release.
Exits 1 with no figure if the release or a strobe is missing, or if an input
cannot be read.
"""
import os
import sys
from pathlib import Path

import numpy as np

STROBE = "v(xcore.strobe)"  # the macro's STROBE, probed inside the instance xcore
ENDS = ("lo", "hi")         # the deck's runs at the low and high end of the bias range
WAKE_LIMIT_NS = 150.0       # the specification's wake row: a run that never woke must outlast it

sys.path.insert(0, str(Path(__file__).resolve().parent))
import check_match  # noqa: E402
from energy import InputError, column, read_wrdata  # noqa: E402


def crossings(t, v, level, rising):
    """Times where v crosses level (linear interpolation), rising or falling."""
    a, b = v[:-1] - level, v[1:] - level
    idx = np.nonzero((a < 0) & (b >= 0) if rising else (a > 0) & (b <= 0))[0]
    return t[idx] + (t[idx + 1] - t[idx]) * (-a[idx]) / (b[idx] - a[idx])


def wake(data, expect):
    """(wake_ns, errors before the first correct search, woke): woke False when the last search is wrong,
    wake_ns then the lower bound from the release to the run's end and the errors those of every search."""
    rows = check_match.row_errors(data, expect)
    cols = read_wrdata(data)
    t = cols["time"]
    half = 0.5 * float(column(cols, "v(vdd)", path=data)[0])
    falls = crossings(t, column(cols, "v(pd)", path=data), half, rising=False)
    if not len(falls):
        raise InputError(f"{data}: v(pd) never falls: no release")
    release = falls[-1]
    strobes = crossings(t, column(cols, STROBE, path=data), half, rising=True)
    if rows[-1][1]:
        bound = (t[-1] - release) * 1e9
        if bound <= WAKE_LIMIT_NS:
            raise InputError(f"{data}: the last search is wrong and the run ends {bound:.3f} ns after the "
                             f"release, within the wake limit of {WAKE_LIMIT_NS:g} ns: no bound")
        return bound, sum(n for _, n, _ in rows), False
    k = len(rows)
    while k > 0 and rows[k - 1][1] == 0:
        k -= 1
    (_, _, a, b, _), before = rows[k][0], sum(n for _, n, _ in rows[:k])
    inside = strobes[(strobes >= a) & (strobes < b)]
    if not len(inside):
        raise InputError(f"{data}: no strobe in the first correct search ({a * 1e9:g} to {b * 1e9:g} ns)")
    if inside[0] < release:
        raise InputError(f"{data}: the first correct search strobes before the release")
    return (inside[0] - release) * 1e9, before, True


def worst(ends):
    """The later wake of the runs at the two ends of the bias range, with its errors; a run that never
    woke is later than any that did."""
    return max(ends, key=lambda e: (not e[2], e[0]))


def main():
    run = os.environ.get("SIGNOFF_DIR")
    if not run:
        print("wake_post.py: error: SIGNOFF_DIR is not set", file=sys.stderr)
        return 1
    try:
        ends = [wake(Path(run) / f"wake_{end}.dat", Path("benches/wake.expect")) for end in ENDS]
    except InputError as x:
        print(f"wake_post.py: wake_ns not measured: {x}", file=sys.stderr)
        return 1
    for end, (ns, before, woke) in zip(ENDS, ends):
        if not woke:
            print(f"wake_post.py: at the {end} end the last search is wrong: the macro did not wake inside "
                  f"the run; wake_{end}_ns is a lower bound (the release to the run's end)", file=sys.stderr)
        print(f"wake_{end}_ns = {ns:.3f}\nwake_{end}_errors = {before}\nwake_{end}_woke = {int(woke)}")
    ns, before, woke = worst(ends)
    print(f"wake_ns = {ns:.3f}\nwake_errors = {before}\nwake_woke = {int(woke)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
