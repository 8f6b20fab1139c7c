#!/usr/bin/env python3
"""Summary of a mismatch record of the margin bench (make lead-300).

    lead_summary.py VALUES_CSV

Reads signoff's values.csv (columns row, where, value, unit, netlist; `where` is
"CORNER sample N") and prints, for the rows margin (at least 60 mV) and
margin_decisions (at most 0 wrong bits), per corner: the number of samples, how
many miss the limit, the worst value and the sample that gave it. Exits 1 with
no table if the file is missing, has no such rows, or holds a line it cannot
read.
"""
import csv
import sys
from pathlib import Path

LIMITS = {"margin": ("min", 60.0), "margin_decisions": ("max", 0.0)}


class InputError(Exception):
    pass


def read(path):
    """{(row, corner): [(sample, value)]} of the rows in LIMITS."""
    p = Path(path)
    if not p.is_file():
        raise InputError(f"{p}: no such file")
    out = {}
    with p.open(newline="") as f:
        r = csv.DictReader(f)
        if not r.fieldnames or not {"row", "where", "value"} <= set(r.fieldnames):
            raise InputError(f"{p}: not a values.csv (columns {r.fieldnames})")
        for n, rec in enumerate(r, start=2):
            if rec["row"] not in LIMITS:
                continue
            parts = (rec["where"] or "").split()
            if len(parts) != 3 or parts[1] != "sample":
                raise InputError(f"{p}:{n}: cannot read where = {rec['where']!r}")
            try:
                sample, value = int(parts[2]), float(rec["value"])
            except (TypeError, ValueError):
                raise InputError(f"{p}:{n}: cannot read the sample or value") from None
            out.setdefault((rec["row"], parts[0]), []).append((sample, value))
    if not out:
        raise InputError(f"{p}: no margin or margin_decisions rows")
    return out


def misses(kind, limit, value):
    return value < limit if kind == "min" else value > limit


def summary(data):
    """Rows (row, corner, samples, misses, worst, worst sample), sorted by row and corner."""
    rows = []
    for (row, corner), vals in sorted(data.items()):
        kind, limit = LIMITS[row]
        pick = min if kind == "min" else max
        s, worst = pick(vals, key=lambda sv: (sv[1], sv[0] if kind == "min" else -sv[0]))
        rows.append((row, corner, len(vals), sum(misses(kind, limit, v) for _, v in vals), worst, s))
    return rows


def main(argv):
    if len(argv) != 2:
        print("usage: lead_summary.py VALUES_CSV", file=sys.stderr)
        return 2
    try:
        rows = summary(read(argv[1]))
    except InputError as x:
        print(f"lead_summary.py: {x}", file=sys.stderr)
        return 1
    print("| row | corner | samples | missing the limit | worst | worst sample |")
    print("|---|---|---|---|---|---|")
    for row, corner, n, bad, worst, s in rows:
        print(f"| {row} | {corner} | {n} | {bad} | {worst:g} | {s} |")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
