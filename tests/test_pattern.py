"""tools/pattern.py: the ternary rule, the pattern's cases, and the committed stimulus read back."""
import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
import pattern  # noqa: E402

STIM, EXPECT = ROOT / "benches" / "search_pattern.stim", ROOT / "benches" / "search_pattern.expect"
NETS = (["clk", "search", "we", "pd"] + [f"waddr{i}" for i in range(4)] +
        [f"{p}{i}" for p in ("wd", "wx", "key", "kmask") for i in range(16)])


@pytest.mark.parametrize("word,key,kmask,hit", [
    ("X" * 16, "0110" * 4, "0" * 16, True),
    ("1" * 16, "1" * 16, "0" * 16, True),
    ("1" * 16, "1" * 15 + "0", "0" * 16, False),            # bit 0 differs
    ("1" * 16, "0" + "1" * 15, "0" * 16, False),            # bit 15 differs
    ("1" * 16, "1" * 15 + "0", "0" * 15 + "1", True),       # ... masked
    ("0" * 15 + "X", "0" * 15 + "1", "0" * 16, True),       # X at bit 0
    ("10X" + "0" * 13, "111" + "0" * 13, "0" * 16, False),  # X does not hide bit 14
])
def test_ternary_rule(word, key, kmask, hit):
    assert pattern.match(word, key, kmask) is hit


def test_vector_bit_i_is_word_i():
    table = ["0" * 16] * 16
    table[3] = "1" * 16
    assert pattern.vector(table, "1" * 16, "0" * 16) == 0x0008


def test_cases_covered():
    pattern.coverage()  # raises on a missing case


def test_committed_files_are_current(tmp_path):
    assert pattern.main(["--out", str(tmp_path)]) == 0
    assert (tmp_path / STIM.name).read_text() == STIM.read_text()
    assert (tmp_path / EXPECT.name).read_text() == EXPECT.read_text()


def read_pwl(path):
    """{net: [(t_ns, level 0/1)]} from the stimulus; checks each source's 200 ohm resistor."""
    text = re.sub(r"\n\+", " ", path.read_text())
    src = {m[1]: m[2] for m in re.finditer(r"^V(\w+) \1_src 0 PWL\(([^)]*)\)", text, re.M)}
    res = set(re.findall(r"^R(\w+) \1_src \1 200$", text, re.M))
    assert sorted(src) == sorted(NETS) and res == set(NETS)
    out = {}
    for n, body in src.items():
        f = body.split()
        out[n] = [(float(t.rstrip("n")), {"0": 0, "{vdd}": 1}[v]) for t, v in zip(f[::2], f[1::2])]
    return out


def at(points, t):
    """Level at t_ns (None while an edge is under way)."""
    for (ta, va), (tb, vb) in zip(points, points[1:]):
        if ta <= t <= tb:
            return va if va == vb or t == ta else vb if t == tb else None
    return points[-1][1]


def test_stimulus_read_back_gives_the_expected_vectors():
    """Decode the committed stimulus as the macro should (inputs latched at each CLK rise) with a
    ternary rule of its own, and compare with the committed .expect file."""
    pwl = read_pwl(STIM)
    rows = pattern.read_expect(EXPECT)
    n = rows[-1][0] + 1
    table, last, got = {}, None, []
    for k in range(n):
        tk = 20 + 25 * k
        assert (at(pwl["clk"], tk - 0.01), at(pwl["clk"], tk + 0.1), at(pwl["clk"], tk + 12.5),
                at(pwl["clk"], tk + 12.6), at(pwl["clk"], tk + 24.9)) == (0, 1, 1, 0, 0)
        val = {}
        for net in NETS[1:]:
            before, after = at(pwl[net], tk - 24.7 if k else 1.2), at(pwl[net], tk + 0.19)
            assert before == after is not None, (k, net)  # steady from 0.3 ns after the last rise to 0.19 ns after
            val[net] = after
        word = lambda p: sum(val[f"{p}{i}"] << i for i in range(16))
        assert val["pd"] == 0
        if val["search"] and not val["we"]:
            key, mask = word("key"), word("kmask")
            last = sum(1 << a for a, (care, data) in table.items() if not (care & ~mask & (key ^ data)))
            got.append((k, "search", last))
        elif val["search"]:
            got.append((k, "blocked", last))
        if val["we"]:
            addr = sum(val[f"waddr{i}"] << i for i in range(4))
            table[addr] = (~word("wx") & 0xFFFF, word("wd"))
    assert len(table) == 16
    assert got == [(k, kind, x) for k, kind, _, _, x in rows]
    assert [r[:4] for r in rows] == [(k, kind, (20 + 25 * k) / 1e9, (45 + 25 * k) / 1e9) for k, kind, *_ in rows]


def test_pattern_shape():
    rows = pattern.read_expect(EXPECT)
    assert [r[1] for r in rows].count("search") == 32 and [r[1] for r in rows].count("blocked") == 1
    assert rows[-2][1] == "blocked" and rows[-2][4] == rows[-3][4] != rows[-1][4]
    assert rows[-1][0] == 49 and rows[-1][3] == 1270e-9


def test_edges_are_100ps_and_inputs_move_after_the_rise():
    for net, pts in read_pwl(STIM).items():
        for (ta, va), (tb, vb) in zip(pts, pts[1:]):
            if va != vb:
                assert tb - ta == pytest.approx(0.1), net
                if net != "clk":
                    assert ta == 1.0 or (ta - 20.2) % 25 == pytest.approx(0) or (ta - 20.2) % 25 == pytest.approx(25)
