#!/usr/bin/env python3
"""KEY and KMASK set-up to the CLK rise, characterised on the search_delay bench (compare-only core).

    setup_sweep.py write OUTDIR SETUPS...   writes, for each set-up time (ns), a copy of the search_delay
                                            deck and its stimulus with the key presented that long before
                                            each CLK rise, and a copy of the configuration with one
                                            [[bench]] a set-up (key_s<ns>, '.' written 'p', '-' 'm')

A run fails where word 0's MATCH or VALID is wrong at the end of one of the bench's three searches
(the deck then prints delay_ns as 25, its lower bound, which the row's 8 ns fails). The bench checks
word 0 only: a set-up that passes here is a characterised pass for word 0's searches, not for every
word. Run by `make setup-sweep`; signoff sim prints each run's figures or the measures that found nothing.
"""
import sys
from pathlib import Path

import benchstim as B

ROOT = Path(__file__).resolve().parent.parent


def tag(s):
    return "key_s" + f"{s:g}".replace("-", "m").replace(".", "p")


def write(outdir, setups):
    out = Path(outdir)
    out.mkdir(parents=True, exist_ok=True)
    deck = (ROOT / "benches" / "search_delay.sp").read_text()
    if "$ROOT/benches/search_delay.stim" not in deck:
        raise SystemExit("setup_sweep.py: benches/search_delay.sp no longer includes its stimulus by that name")
    b = B.BENCHES["search_delay"]
    conf = [(ROOT / "signoff" / "tenon_match.toml").read_text(), "\n# added by tools/setup_sweep.py\n"]
    for s in setups:
        name = tag(s)
        (out / f"{name}.stim").write_text(B.stim(name, b["cyc"], None, s,
                                                 f"KEY and KMASK change {s:g} ns before their CLK rise.",
                                                 b["ibias_ua"]))
        (out / f"{name}.sp").write_text(deck.replace("$ROOT/benches/search_delay.stim", f"$ROOT/{out}/{name}.stim"))
        conf.append(f'[[bench]]\nname = "{name}"\ndeck = "{out}/{name}.sp"\nminutes = 30\n\n')
    (out / "tenon_match.toml").write_text("".join(conf))
    print(" ".join(tag(s) for s in setups))


def main(argv):
    if len(argv) >= 3 and argv[0] == "write":
        write(argv[1], [float(a) for a in argv[2:]])
        return 0
    print(__doc__, file=sys.stderr)
    return 2


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
