#!/usr/bin/env python3
"""Match errors of the search_pattern bench, from an ngspice wrdata file.

    check_match.py DATA EXPECT   prints  errors = N   and a '# ' line per cycle with a miss

Measured: each row of the .expect file is sampled at t_end - 0.3 ns, just
before the next CLK rise; MATCH is latched at the sense strobe and held, so
this reads the strobed decision. A net reads 1 above 0.7 * v(vdd), 0 below
0.3 * v(vdd), and is undefined (wrong) between.
- search cycle: VALID must read 1, else all 16 bits count as errors; otherwise
  each MATCH bit that differs from the expected vector is one error.
- blocked cycle (write asked to search): VALID must read 0, else 16 errors;
  otherwise each MATCH bit that differs from the previous search's vector
  (the expected vector of the row) is one error.
Columns read: v(vdd), v(valid), v(match0) .. v(match15) (MATCH bit i = word i).
Inputs are read as in tools/energy.py and fail the same way (exit 1, no figure).
"""
import argparse
import sys

import numpy as np

from energy import InputError, check_window, checked_rows, column, read_wrdata

SAMPLE_BEFORE_END = 0.3e-9
NBITS = 16


def level(v, vdd):
    """1, 0 or None (undefined) for a voltage against the supply."""
    return 1 if v > 0.7 * vdd else 0 if v < 0.3 * vdd else None


def bits_text(bits):
    """MSB-first string of 0, 1 and ? (undefined)."""
    return "".join("?" if b is None else str(b) for b in reversed(bits))


def row_errors(data, expect):
    """[(row, errors, miss line or None)] for the checked cycles of EXPECT in DATA."""
    rows = checked_rows(expect)
    cols = read_wrdata(data)
    t = cols["time"]
    vdd = column(cols, "v(vdd)", path=data)
    valid = column(cols, "v(valid)", path=data)
    match = [column(cols, f"v(match{i})", path=data) for i in range(NBITS)]
    out = []
    for row in rows:
        cycle, kind, a, b, want = row
        check_window(t, a, b, data)
        ts = b - SAMPLE_BEFORE_END
        v = float(np.interp(ts, t, vdd))
        ok_valid = level(np.interp(ts, t, valid), v) == (1 if kind == "search" else 0)
        got = [level(np.interp(ts, t, m), v) for m in match]
        n = sum(g != (want >> i & 1) for i, g in enumerate(got)) if ok_valid else NBITS
        miss = (f"# cycle {cycle} {kind}: expected {want:016b}, got {bits_text(got)}, "
                f"VALID {bits_text([level(np.interp(ts, t, valid), v)])}, {n} errors") if n else None
        out.append((row, n, miss))
    return out


def count_errors(data, expect):
    """(errors, miss lines) of the checked cycles of EXPECT in DATA."""
    rows = row_errors(data, expect)
    return sum(n for _, n, _ in rows), [m for _, _, m in rows if m]


def main(argv=None):
    ap = argparse.ArgumentParser(description="Match errors of the search pattern.")
    ap.add_argument("data", help="ngspice wrdata file with v(vdd), v(valid), v(match0..15)")
    ap.add_argument("expect", help="the pattern's .expect file")
    a = ap.parse_args(argv)
    try:
        n, misses = count_errors(a.data, a.expect)
    except InputError as x:
        print(f"check_match.py: error: {x}", file=sys.stderr)
        return 1
    for line in misses:
        print(line)
    print(f"errors = {n}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
