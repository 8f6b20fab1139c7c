#!/usr/bin/env python3
"""Match errors of a bench's searches, run after its deck.

    match_post.py NAME [FIGURE]    prints  FIGURE = N   (FIGURE defaults to 'errors')

Started in the project's root with SIGNOFF_DIR set to the run's folder; reads
$SIGNOFF_DIR/NAME.dat (the deck's wrdata) and benches/NAME.expect, and counts
wrong MATCH bits as tools/check_match.py does (sampled just before each
checked cycle's end, where MATCH holds the decision latched at the strobe).
Exits 1 and prints no figure when the inputs cannot be measured.
"""
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import check_match  # noqa: E402
from energy import InputError  # noqa: E402


def main(argv):
    if len(argv) not in (1, 2):
        print(__doc__, file=sys.stderr)
        return 2
    name, figure = argv[0], (argv[1] if len(argv) == 2 else "errors")
    run = os.environ.get("SIGNOFF_DIR")
    if not run:
        print("match_post.py: error: SIGNOFF_DIR is not set", file=sys.stderr)
        return 1
    try:
        n, misses = check_match.count_errors(Path(run) / f"{name}.dat", Path("benches") / f"{name}.expect")
    except InputError as x:
        print(f"match_post.py: {figure} not measured: {x}", file=sys.stderr)
        return 1
    print("\n".join(misses + [f"{figure} = {n}"]))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
