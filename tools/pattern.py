#!/usr/bin/env python3
"""The search pattern of the search_pattern bench: a 16-word table, 32 searches,
the input stimulus and the expected match vectors.

    python3 tools/pattern.py            writes benches/search_pattern.stim and .expect
    python3 tools/pattern.py --show     prints the table and the expected vectors
    python3 tools/pattern.py --out DIR  writes the two files into DIR

Timing: CLK period 25 ns, 50 % duty, 100 ps edges, low at t = 0; cycle k starts
at the CLK rise t_k = 20 ns + 25 ns * k. Every input of cycle k takes its value
at t_(k-1) + 0.2 ns (cycle 0: 1 ns), 0.2 ns after the previous rise, so the
macro must latch its inputs at the CLK rise. Each input net N is driven by
VN N_src 0 PWL(...) through RN N_src N 200 (levels 0 and {vdd}).

Cycles: 0 idle; 1..16 write words 0..15; 17..47 searches; 48 a write that is
also asked to search (the write is done, the search is not evaluated: VALID
stays low, MATCH keeps the previous vector); 49 the last search, which reads
the word written in cycle 48. The expected vectors come from match() below.

Segment 1 is bits 15..10, segment 2 bits 9..0. Digits are written MSB first (bit 15 first); a word holds '1', '0' or 'X'.
A key is a '0'/'1' string, a kmask a '0'/'1' string (1 ignores the bit).
"""
import argparse
import sys
from pathlib import Path

PERIOD_NS, T0_NS, EDGE_NS, SHIFT_NS, FIRST_NS = 25.0, 20.0, 0.1, 0.2, 1.0
NBITS = 16
Z = "0" * NBITS
STIM_NAME, EXPECT_NAME = "search_pattern.stim", "search_pattern.expect"

# The table. In segment 1 every word holds K1's digit or X at each bit, so a key
# equal to K1 there lets every word survive segment 1.
K1 = "101101"
TABLE = [
    "101101" "1100101001",  # 0  no X
    "101101" "0110010110",  # 1  no X; differs from word 0 only in segment 2
    "101101" "1001110010",  # 2  no X
    "X01101" "1100101001",  # 3  word 0 with X at bit 15
    "101101" "0011X01100",  # 4  X at bit 5
    "10110X" "0110010110",  # 5  word 1 with X at bit 10
    "1X1101" "1110X01011",  # 6
    "101X01" "0000111100",  # 7  rewritten in cycle 48 (NEW_WORD)
    "XX1101" "1010101010",  # 8
    "101101" "X001110010",  # 9  word 2 with X at bit 9
    "1011X1" "0101010101",  # 10
    "XXXXXX" "1100X10011",  # 11 all X in segment 1; matches the complement of word 4
    "101101" "1110001XXX",  # 12 three X at the LSB end
    "101101" "0100110111",  # 13 no X; only this word matches its own content
    "X0110X" "111000XXXX",  # 14
    "1XXXX1" "11100010XX",  # 15
]
REWRITE_ADDR, NEW_WORD = 7, "101X01" "1011000111"  # the write in cycle 48


def match(word, key, kmask):
    """Ternary rule: a word matches iff every unmasked bit is X or equals the key."""
    return all(m == "1" or w in ("X", k) for w, k, m in zip(word, key, kmask))


def vector(table, key, kmask):
    """MATCH vector as an int, bit i = word i."""
    return sum(1 << i for i, w in enumerate(table) if match(w, key, kmask))


def survivors(table, key, kmask):
    """Number of words that survive segment 1 (bits 15..10)."""
    return sum(match(w[:6], key[:6], kmask[:6]) for w in table)


def pos(bit):
    """String position of bit `bit` (MSB first)."""
    return NBITS - 1 - bit


def near(i, flip=(), mask=()):
    """Key and kmask from word i, `flip` bits inverted, `mask` bits masked. An X reads as
    the inverse of K1 in segment 1 (so few other words survive segment 1), as 0 in segment 2."""
    key = [d if d != "X" else "0" if p >= 6 else "10"[int(K1[p])] for p, d in enumerate(TABLE[i])]
    for b in flip:
        key[pos(b)] = "1" if key[pos(b)] == "0" else "0"
    km = ["0"] * NBITS
    for b in mask:
        km[pos(b)] = "1"
    return "".join(key), "".join(km)


def one_away(word, key, km, b):
    """Nothing masked, and the word misses the key at bit b alone (a definite digit)."""
    return km == Z and word[pos(b)] not in ("X", key[pos(b)]) and match(word, key, km[:pos(b)] + "1" + km[pos(b) + 1:])


def miss(i, b, note=""):
    """Search with word i one bit (b) away from a match."""
    key, km = near(i, flip=[b])
    assert one_away(TABLE[i], key, km, b), (i, b)
    return key, km, f"single mismatch at bit {b} (segment {1 if b > 9 else 2}) on word {i}" + note


def inv(key_kmask):
    key, km = key_kmask
    return "".join("1" if c == "0" else "0" for c in key), km


# Searches of cycles 17..47 (key, kmask, note); coverage() asserts each case.
# Cases and the cycles that hold them:
#   full match of one word ............................. 17 (word 13 alone)
#   single mismatch, otherwise matching word: bit 15 .... 18, bit 10 .. 19, bit 9 .. 20, bit 0 .. 21;
#       every other bit too: 14 .. 28, 13 .. 30, 12 .. 35, 11 .. 33, 8 .. 32, 7 .. 36, 6 .. 38,
#       5 .. 40, 4 .. 42, 3 .. 44, 2 .. 34, 1 .. 46
#   stored X deciding a match .......................... 18 (word 3 vs 0), 19 (5 vs 1), 20 (9 vs 2), 33 (15 vs 12)
#   KMASK deciding a match ............................. 22 (bit 0, after the same key unmasked in 21), 29 (bit 13)
#   multiple hits (3 or more) .......................... 27 (4 words), 25 (16)
#   no hit ............................................. 21, 26 and the other single mismatches
#   all-masked key ..................................... 25
#   every word survives segment 1, some match in seg. 2  20 (and 17, 21, 22, 23, 27, 31, 42, 43, 44, 46, 47)
#   complementary key pair back to back ................ 23 (K = word 4) then 24 (~K = word 11)
#   words differing only in segment 2 .................. 31 (word 0 matches, words 1, 2, 13 ... do not)
#   write asked to search (blocked) .................... 48, then 49 reads the rewritten word 7
# Consecutive searches always give different vectors, so a MATCH latch that fails to update is seen.
SEARCHES = [
    (*near(13), "full match of one word: only word 13 matches"),
    miss(0, 15, "; stored X at bit 15 lets word 3 match"),
    miss(1, 10, "; stored X at bit 10 lets word 5 match"),
    miss(2, 9, "; stored X at bit 9 lets word 9 match; every word survives segment 1, only some match in segment 2"),
    miss(13, 0),
    (*near(13, flip=[0], mask=[0]), "KMASK decides: the key above with bit 0 masked, word 13 matches"),
    (*near(4), "complementary pair, key K (word 4 with its X read as 0)"),
    (*inv(near(4)), "complementary pair, key ~K: word 11 matches"),
    (Z, "1" * NBITS, "all-masked key: all 16 words match"),
    ("0101001101011010", Z, "no hit (only word 11 survives segment 1)"),
    ("1011011110001011", Z, "multiple hits: words 6, 12, 14, 15"),
    miss(1, 14),
    (*near(10, flip=[13], mask=[13]), "KMASK decides in segment 1: word 10 with bit 13 inverted and masked"),
    miss(2, 13),
    (*near(0), "words 0 and 1 differ only in segment 2: word 0 (and word 3) match, word 1 does not"),
    miss(7, 8),
    miss(12, 11, "; word 15 matches through its X"),
    miss(6, 2),
    miss(6, 12),
    miss(8, 7),
    (*near(7), "word 7"),
    miss(10, 6),
    (*near(8), "word 8"),
    miss(15, 5),
    (*near(10), "word 10"),
    miss(0, 4),
    (*near(1), "word 1 (and word 5)"),
    miss(1, 3),
    (*near(14), "word 14"),
    miss(13, 1),
    (*near(2), "word 2 (and word 9)"),
]
BLOCKED = (NEW_WORD.replace("X", "0"), Z)  # key of the cycle-48 write+search: NEW_WORD's content
LAST = (NEW_WORD.replace("X", "0"), Z, "last search: word 7 as rewritten in cycle 48")


def cycles():
    """One dict per cycle: kind, and the address and word written or the key and kmask searched."""
    out = [dict(kind="idle")]
    for a, word in enumerate(TABLE):
        out.append(dict(kind="write", addr=a, word=word))
    for key, km, note in SEARCHES:
        out.append(dict(kind="search", key=key, kmask=km, note=note))
    out.append(dict(kind="blocked", addr=REWRITE_ADDR, word=NEW_WORD, key=BLOCKED[0], kmask=BLOCKED[1],
                    note="write word 7 and search at once: write done, no search"))
    out.append(dict(kind="search", key=LAST[0], kmask=LAST[1], note=LAST[2]))
    return out


def expected(cyc):
    """Rows (cycle, kind, t_start_ns, t_end_ns, vector) of the checked cycles."""
    table, last, rows = [None] * 16, None, []
    for k, c in enumerate(cyc):
        t0 = T0_NS + PERIOD_NS * k
        if c["kind"] == "search":
            last = vector(table, c["key"], c["kmask"])
            rows.append((k, "search", t0, t0 + PERIOD_NS, last))
        elif c["kind"] == "blocked":
            rows.append((k, "blocked", t0, t0 + PERIOD_NS, last))
        if c["kind"] in ("write", "blocked"):
            table[c["addr"]] = c["word"]
    return rows


def coverage():
    """Assert that the pattern holds every case it is meant to cover; returns the search vectors."""
    tab, s = TABLE, [(k, m) for k, m, _ in SEARCHES]
    v = [vector(tab, k, m) for k, m in s]
    hits = [bin(x).count("1") for x in v]

    assert any(m == Z and h == 1 and tab[x.bit_length() - 1] == k for (k, m), x, h in zip(s, v, hits)), "full match"
    for b in (15, 10, 9, 0):
        assert any(one_away(w, k, m, b) for k, m in s for w in tab), f"single mismatch at bit {b}"
    def x_only(i, j):  # word j is word i with some of its X digits made definite
        d = [p for p in range(NBITS) if tab[i][p] != tab[j][p]]
        return d and all(tab[i][p] == "X" for p in d)
    assert any(x >> i & 1 and not x >> j & 1 and x_only(i, j) for x in v for i in range(16) for j in range(16)), \
        "stored X decides"
    assert any(match(w, k, m) and not match(w, k, Z) for k, m in s for w in tab if m != "1" * NBITS), "KMASK decides"
    assert max(h for h, (k, m) in zip(hits, s) if m != "1" * NBITS) >= 3, "multiple hits"
    assert 0 in hits and 16 in hits, "no hit, all-masked"
    assert any(m[:6] == "000000" and all(match(w[:6], k[:6], m[:6]) for w in tab) and 0 < h < 16
               for (k, m), h in zip(s, hits)), "all survive segment 1"
    assert any(s[n + 1] == inv(s[n]) and s[n][1] == Z and v[n + 1] and v[n] for n in range(len(s) - 1)), "pair"
    assert any(tab[i][:6] == tab[j][:6] and x >> i & 1 and not x >> j & 1
               for x in v for i in range(16) for j in range(16)), "words differing only in segment 2"
    new = tab[:REWRITE_ADDR] + [NEW_WORD] + tab[REWRITE_ADDR + 1:]
    assert v[-1] not in (vector(tab, *BLOCKED), vector(new, *BLOCKED)), "blocked search would show"
    assert vector(new, *LAST[:2]) != vector(tab, *LAST[:2]), "last search shows the rewrite"
    real = [x for x, (k, m) in zip(v, s) if m != "1" * NBITS]
    assert all(any(x >> i & 1 for x in real) and not all(x >> i & 1 for x in v) for i in range(16)), \
        "every word matches (not only under the all-masked key) and misses"
    assert all(a != b for a, b in zip(v, v[1:])), "consecutive searches give different vectors"
    return v


def pwl(name, values, starts):
    """PWL text for net `name`: value per cycle (0/1), held from starts[k]; only changes are written."""
    lvl = lambda b: "{vdd}" if b else "0"
    pts, prev = [(0.0, lvl(values[0]))], values[0]
    for t, b in zip(starts, values):
        if b != prev:
            pts += [(t, lvl(prev)), (t + EDGE_NS, lvl(b))]
            prev = b
    txt = [f"{t:g}n {x}" for t, x in pts]
    body = "\n+ ".join(" ".join(txt[i:i + 8]) for i in range(0, len(txt), 8))
    return f"V{name} {name}_src 0 PWL({body})\nR{name} {name}_src {name} 200\n"


def nets(cyc):
    """Bit value per cycle for every input net; inputs not used in a cycle hold their last value."""
    names = (["search", "we", "pd"] + [f"waddr{i}" for i in range(4)] +
             [f"{p}{i}" for p in ("wd", "wx", "key", "kmask") for i in range(NBITS)])
    val = {n: [] for n in names}
    cur = dict.fromkeys(names, 0)
    for c in cyc:
        cur["search"] = int(c["kind"] in ("search", "blocked"))
        cur["we"] = int(c["kind"] in ("write", "blocked"))
        if "word" in c:
            for i in range(4):
                cur[f"waddr{i}"] = c["addr"] >> i & 1
            for b in range(NBITS):
                d = c["word"][pos(b)]
                cur[f"wx{b}"], cur[f"wd{b}"] = int(d == "X"), int(d == "1")
        if "key" in c:
            for b in range(NBITS):
                cur[f"key{b}"], cur[f"kmask{b}"] = int(c["key"][pos(b)]), int(c["kmask"][pos(b)])
        for n in names:
            val[n].append(cur[n])
    return val


def stim_text(cyc):
    n = len(cyc)
    starts = [FIRST_NS] + [T0_NS + PERIOD_NS * (k - 1) + SHIFT_NS for k in range(1, n)]
    tstop = T0_NS + PERIOD_NS * n
    clk = ["0 0"]
    for k in range(n):
        t = T0_NS + PERIOD_NS * k
        clk.append(f"{t:g}n 0 {t + EDGE_NS:g}n {{vdd}} {t + PERIOD_NS / 2:g}n {{vdd}} {t + PERIOD_NS / 2 + EDGE_NS:g}n 0")
    head = (f"* search_pattern stimulus, generated by tools/pattern.py (python3 tools/pattern.py); do not edit.\n"
            f"* {n} cycles of {PERIOD_NS:g} ns, first CLK rise at {T0_NS:g} ns; simulate to {tstop:g} ns.\n"
            f"* Needs .param vdd. Inputs change 0.2 ns after the previous CLK rise, 100 ps edges, 200 ohm.\n"
            f"* Nets: clk search we pd waddr0..3 wd0..15 wx0..15 key0..15 kmask0..15 (bit 15 = MSB).\n")
    out = [head, "Vclk clk_src 0 PWL(" + "\n+ ".join(clk) + ")\nRclk clk_src clk 200\n"]
    for name, v in nets(cyc).items():
        out.append(pwl(name, v, starts))
    return "".join(out)


def expect_text(rows):
    head = ("# search_pattern expected match vectors, generated by tools/pattern.py "
            "(python3 tools/pattern.py); do not edit.\n"
            "# MATCH bit i is word i. search: VALID high and MATCH = vector at the cycle's end.\n"
            "# blocked: write+search cycle, VALID low and MATCH = the previous search's vector.\n"
            "# cycle kind t_start_ns t_end_ns expected_match_hex\n")
    return head + "".join(f"{k} {kind} {a:g} {b:g} 0x{x:04x}\n" for k, kind, a, b, x in rows)


def read_expect(path):
    """Rows (cycle, kind, t_start_s, t_end_s, vector) of an .expect file; ValueError if garbled."""
    rows = []
    for n, line in enumerate(Path(path).read_text().splitlines(), 1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        f = line.split()
        if len(f) != 5 or f[1] not in ("search", "blocked"):
            raise ValueError(f"{path}:{n}: expected 'cycle kind t_start_ns t_end_ns match_hex'")
        try:
            rows.append((int(f[0]), f[1], float(f[2]) / 1e9, float(f[3]) / 1e9, int(f[4], 16)))
        except ValueError:
            raise ValueError(f"{path}:{n}: not a number in {line!r}") from None
        if not rows[-1][2] < rows[-1][3]:
            raise ValueError(f"{path}:{n}: t_start is not before t_end")
    if not rows:
        raise ValueError(f"{path}: no rows")
    return rows


def show(cyc, rows):
    print("table (MSB first, segment 1 | segment 2):")
    for i, w in enumerate(TABLE):
        print(f"  word {i:2d}  {w[:6]} {w[6:]}")
    print(f"cycle 48 rewrites word {REWRITE_ADDR}: {NEW_WORD[:6]} {NEW_WORD[6:]}")
    print("cycle  kind     key (m = masked)   expected MATCH (word 15..0)  hits  seg-1 survivors")
    table, surv = list(TABLE), []
    for (k, kind, _, _, x), c in zip(rows, [c for c in cyc if c["kind"] in ("search", "blocked")]):
        key = "".join("m" if m == "1" else d for d, m in zip(c["key"], c["kmask"]))
        n = survivors(table, c["key"], c["kmask"]) if kind == "search" else 0
        surv += [n] if kind == "search" else []
        print(f"{k:5d}  {kind:7s}  {key[:6]} {key[6:]}  0x{x:04x} {x:016b}  {bin(x).count('1'):2d}"
              f"    {n if kind == 'search' else '-':>2}  {c['note']}")
        if kind == "blocked":
            table[c["addr"]] = c["word"]
    print(f"mean words surviving segment 1: {sum(surv) / len(surv):.1f} of 16 over {len(surv)} searches")


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--show", action="store_true", help="print the table and expected vectors, write nothing")
    ap.add_argument("--out", default=str(Path(__file__).resolve().parents[1] / "benches"))
    a = ap.parse_args(argv)
    coverage()
    cyc = cycles()
    rows = expected(cyc)
    if a.show:
        show(cyc, rows)
        return 0
    out = Path(a.out)
    (out / STIM_NAME).write_text(stim_text(cyc))
    (out / EXPECT_NAME).write_text(expect_text(rows))
    return 0


if __name__ == "__main__":
    sys.exit(main())
