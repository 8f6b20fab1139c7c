#!/usr/bin/env python3
"""Figures of the search_pattern bench, run after its deck.

Started in the project's root with SIGNOFF_DIR set to the run's folder; reads
$SIGNOFF_DIR/search_pattern.dat (the deck's wrdata) and
benches/search_pattern.expect, and prints
    errors = N            match errors of the pattern (tools/check_match.py)
    pj_per_search = X     mean supply energy of its search cycles (tools/energy.py)
A figure that cannot be measured is not printed; the script then exits 1.
"""
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import check_match  # noqa: E402
import energy  # noqa: E402

EXPECT = Path("benches/search_pattern.expect")


def main():
    run = os.environ.get("SIGNOFF_DIR")
    if not run:
        print("search_post.py: error: SIGNOFF_DIR is not set", file=sys.stderr)
        return 1
    data = Path(run) / "search_pattern.dat"
    ok = True
    try:
        n, misses = check_match.count_errors(data, EXPECT)
        print("\n".join(misses + [f"errors = {n}"]))
    except energy.InputError as x:
        print(f"search_post.py: errors not measured: {x}", file=sys.stderr)
        ok = False
    try:
        print(f"pj_per_search = {energy.pj_per_search(data, EXPECT):.4f}")
    except energy.InputError as x:
        print(f"search_post.py: pj_per_search not measured: {x}", file=sys.stderr)
        ok = False
    return 0 if ok else 1


if __name__ == "__main__":
    sys.exit(main())
