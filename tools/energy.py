#!/usr/bin/env python3
"""Energy per search drawn from the supply, from an ngspice wrdata file.

    energy.py DATA EXPECT        prints  pj_per_search = X   (picojoules)

Measured: for each `search` row of the .expect file (the blocked write+search
cycle is left out), E = integral over [t_start, t_end) of v(vdd) * (-i(vdd)) dt,
by the trapezoid rule on the simulator's own time points, with the power
interpolated linearly at the two window edges. The figure is the mean of E
over those cycles. ngspice's source current is negative while the source
delivers power, hence the minus sign.

DATA is written by ngspice's wrdata with `set wr_singlescale` and
`set wr_vecnames`: a header line of names, `time` first, then one row of
numbers per time point. Columns read (names in any case): v(vdd), and the
supply current as i(vdd) or vdd#branch (ngspice's two spellings).

Fails (exit 1, a message on stderr, no figure printed) on: a missing or
unreadable file; a row with another number of columns than the header (a
truncated file); a value that is not a finite number; a missing column; time
that runs backwards; data that do not cover a window (starting after its
start or ending before its end); a window without a sample in it; no search
cycle; a mean energy that is not positive (the current's sign is swapped).
"""
import argparse
import sys
import warnings

import numpy as np

from pattern import read_expect

CURRENT_NAMES = ("i(vdd)", "vdd#branch")


class InputError(ValueError):
    """An input that cannot be measured."""


def read_wrdata(path):
    """Columns of a wrdata file as {lower-case name: array}; InputError if garbled."""
    try:
        with open(path) as f:
            names = f.readline().lower().split()
    except OSError as e:
        raise InputError(f"{path}: cannot read ({e.strerror})") from None
    if not names or names[0] != "time":
        raise InputError(f"{path}: the first line is not a header starting with 'time' (set wr_vecnames)")
    try:
        with warnings.catch_warnings():
            warnings.simplefilter("ignore")  # an empty body is reported below
            data = np.loadtxt(path, skiprows=1, ndmin=2)
    except ValueError as e:
        raise InputError(f"{path}: garbled or truncated data: {e}") from None
    if data.shape[0] < 2:
        raise InputError(f"{path}: fewer than two rows of data")
    if data.shape[1] != len(names):
        raise InputError(f"{path}: {data.shape[1]} columns of data under {len(names)} names")
    if not np.all(np.isfinite(data)):
        raise InputError(f"{path}: a value is not a finite number")
    if np.any(np.diff(data[:, 0]) < 0):
        raise InputError(f"{path}: time runs backwards")
    return {n: data[:, i] for i, n in enumerate(names)}


def column(cols, *names, path=""):
    """The first of `names` present in cols; InputError if none is."""
    for n in names:
        if n in cols:
            return cols[n]
    raise InputError(f"{path}: no column {' or '.join(names)} (have: {' '.join(cols)})")


def check_window(t, a, b, path=""):
    """InputError unless the data cover [a, b] and hold a sample in [a, b)."""
    tol = 1e-6 * (b - a)
    if t[0] > a + tol or t[-1] < b - tol:
        raise InputError(f"{path}: data ({t[0]:.4g} to {t[-1]:.4g} s) do not cover the window {a:.4g} to {b:.4g} s")
    if not np.any((t >= a) & (t < b)):
        raise InputError(f"{path}: no sample in the window {a:.4g} to {b:.4g} s")


def window_energy(t, p, a, b):
    """Integral of p over [a, b): trapezoid on the samples inside, p interpolated at a and b."""
    inside = t[(t > a) & (t < b)]
    tt = np.concatenate(([a], inside, [b]))
    pp = np.interp(tt, t, p)
    return float(np.sum((pp[1:] + pp[:-1]) * np.diff(tt)) / 2)


def checked_rows(expect):
    """Every row of an .expect file; InputError if garbled or if it has no search cycle."""
    try:
        rows = read_expect(expect)
    except OSError as e:
        raise InputError(f"{expect}: cannot read ({e.strerror})") from None
    except ValueError as e:
        raise InputError(str(e)) from None
    if not any(r[1] == "search" for r in rows):
        raise InputError(f"{expect}: no search cycle")
    return rows


def search_rows(expect):
    """The `search` rows of an .expect file; InputError if garbled or if there is none."""
    return [r for r in checked_rows(expect) if r[1] == "search"]


def cycle_energies(data, expect):
    """[(cycle, joules)] drawn from the supply in each search cycle."""
    rows = search_rows(expect)
    cols = read_wrdata(data)
    t = cols["time"]
    p = column(cols, "v(vdd)", path=data) * -column(cols, *CURRENT_NAMES, path=data)
    out = []
    for cycle, _, a, b, _ in rows:
        check_window(t, a, b, data)
        out.append((cycle, window_energy(t, p, a, b)))
    return out


def pj_per_search(data, expect):
    """Mean supply energy of the search cycles, in pJ."""
    e = [j for _, j in cycle_energies(data, expect)]
    mean = sum(e) / len(e) * 1e12
    if not mean > 0:
        raise InputError(f"{data}: the supply delivered {mean:.4g} pJ per search; is the current's sign swapped?")
    return mean


def main(argv=None):
    ap = argparse.ArgumentParser(description="Energy per search drawn from the supply (pJ).")
    ap.add_argument("data", help="ngspice wrdata file with v(vdd) and i(vdd)")
    ap.add_argument("expect", help="the pattern's .expect file")
    a = ap.parse_args(argv)
    try:
        e = pj_per_search(a.data, a.expect)
    except InputError as x:
        print(f"energy.py: error: {x}", file=sys.stderr)
        return 1
    print(f"pj_per_search = {e:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
