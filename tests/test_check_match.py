"""tools/check_match.py and tools/search_post.py on synthetic macro outputs (inputs in tests/cases/)."""
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "tools"))
import check_match  # noqa: E402
from test_energy import write_wrdata, write_expect, t_k  # noqa: E402

NS = 1e-9
STROBE, VALID_RISE, VALID_FALL = 6.05 * NS, 6.55 * NS, 0.15 * NS  # within the cycle; VALID falls after the next rise


def bits(vector):
    return [vector >> i & 1 for i in range(16)]


def outputs(events, ncycles, vdd=1.8, current=None):
    """Columns of a macro's outputs. events: {cycle: (MATCH levels as fractions of vdd, or None to hold;
    VALID level)}. MATCH changes at the strobe and holds; VALID is high from after the strobe until
    just after the next CLK rise. Samples sit only around the edges, as a simulator's would."""
    offsets = [0, 0.1, 0.2, 6.0, 6.1, 6.5, 6.6, 12.5]
    t = np.array(sorted({t_k(k) + o * NS for k in range(ncycles) for o in offsets} | {0.0, t_k(ncycles)}))
    match, valid = np.zeros((16, len(t))), np.zeros(len(t))
    for k in sorted(events):
        levels, v = events[k]
        if levels is not None:
            match[:, t >= t_k(k) + STROBE] = np.array(levels, float)[:, None]
        valid[(t >= t_k(k) + VALID_RISE) & (t < t_k(k + 1) + VALID_FALL)] = v
    cols = {"time": t, "v(vdd)": np.full_like(t, vdd), "v(valid)": vdd * valid}
    cols.update({f"v(match{i})": vdd * match[i] for i in range(16)})
    if current is not None:
        cols["i(vdd)"] = np.full_like(t, -current)
    return cols


# cycle, kind, expected vector, MATCH written (vector, {bit: level}) or None (held), VALID level, errors
MISSES = [
    (1, "search", 0x00F0, (0x00F0, {}), 1, 0),
    (2, "search", 0x1234, (0x1235, {}), 1, 1),          # one wrong bit
    (3, "search", 0x8001, (0x8001, {7: 0.5}), 1, 1),    # bit 7 undefined (half the supply)
    (4, "search", 0x0F0F, (0x0F0F, {}), 0, 16),         # VALID low in a search cycle
    (5, "blocked", 0x0F0F, None, 1, 16),                # VALID high in the blocked cycle
    (6, "search", 0xFFFF, (0xFFFF, {}), 1, 0),
    (7, "blocked", 0xFFFF, None, 0, 0),                 # blocked: VALID low, MATCH held
    (8, "search", 0x0000, (0x0000, {}), 1, 0),
]


def events_of(rows):
    ev = {}
    for k, _, _, m, v, _ in rows:
        lv = None if m is None else [m[1].get(i, b) for i, b in enumerate(bits(m[0]))]
        ev[k] = (lv, v)
    return ev


def test_known_misses_counted(capsys):
    d = write_wrdata("match_misses.dat", outputs(events_of(MISSES), 10))
    e = write_expect("match_misses.expect", [(k, kind, x) for k, kind, x, *_ in MISSES])
    assert check_match.main([str(d), str(e)]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines[-1] == f"errors = {sum(r[-1] for r in MISSES)}" == "errors = 34"
    assert all(ln.startswith("# ") for ln in lines[:-1]) and len(lines) == 5
    assert all(not re.match(r"^\s*\w+\s*=\s*[-+0-9.eE]+\s*$", ln) for ln in lines[:-1])
    assert [ln.split()[2] for ln in lines[:-1]] == ["2", "3", "4", "5"]


def test_clean_outputs_give_zero():
    """A correct macro reads 0: MATCH is sampled after the strobe and before VALID falls, so sampling
    at the cycle's start (the previous vector) or after its end (VALID low) would count errors."""
    rows = [(k, kind, x, m, v, 0) for k, kind, x, m, v, _ in MISSES]
    rows[1] = (2, "search", 0x1234, (0x1234, {}), 1, 0)
    rows[2] = (3, "search", 0x8001, (0x8001, {}), 1, 0)
    rows[3] = (4, "search", 0x0F0F, (0x0F0F, {}), 1, 0)
    rows[4] = (5, "blocked", 0x0F0F, None, 0, 0)
    d = write_wrdata("match_clean.dat", outputs(events_of(rows), 10))
    e = write_expect("match_clean.expect", [(k, kind, x) for k, kind, x, *_ in rows])
    assert check_match.count_errors(d, e) == (0, [])


@pytest.mark.parametrize("vdd,one,zero,errors", [(1.62, 0.72, 0.28, 0), (1.98, 0.72, 0.28, 0),
                                                 (1.62, 0.68, 0.28, 8), (1.98, 0.72, 0.32, 8)])
def test_thresholds_follow_vdd(vdd, one, zero, errors):
    """1 above 0.7 * v(vdd), 0 below 0.3 * v(vdd); levels between count as errors."""
    lv = [one if b else zero for b in bits(0x00FF)]
    d = write_wrdata("match_thresholds.dat", outputs({1: (lv, 1)}, 3, vdd=vdd))
    e = write_expect("match_thresholds.expect", [(1, "search", 0x00FF)])
    assert check_match.count_errors(d, e)[0] == errors


GOOD = outputs({1: (bits(0x0001), 1)}, 3)


def bad_data(case):
    d = {k: v.copy() for k, v in GOOD.items()}
    if case == "missing column":
        del d["v(match7)"]
    if case == "data end before the last window's end":
        keep = d["time"] < t_k(2) - 1 * NS
        d = {k: v[keep] for k, v in d.items()}
    return d


@pytest.mark.parametrize("case", ["missing data file", "missing expect file", "truncated last row",
                                  "data end before the last window's end", "missing column", "non-numeric value",
                                  "window with no samples", "no search cycle"])
def test_bad_input_fails(case, capsys):
    slug = "match_bad_" + case.replace(" ", "_").replace("'", "")
    d = write_wrdata(slug + ".dat", bad_data(case))
    e = write_expect(slug + ".expect", [(1, "blocked" if case == "no search cycle" else "search", 1)])
    if case == "missing data file":
        d = CASES / "no_such_file.dat"
    if case == "missing expect file":
        e = CASES / "no_such_file.expect"
    if case == "truncated last row":
        d.write_text(d.read_text() + " 7.1e-08 1.8 0\n")
    if case == "non-numeric value":
        d.write_text(d.read_text().replace("1.80000000e+00", "1.8O", 1))
    if case == "window with no samples":
        d.write_text(" time v(vdd) v(valid) " + " ".join(f"v(match{i})" for i in range(16)) + "\n" +
                     "".join(f" {t:.8e}" + " 1.8" * 17 + "\n" for t in (0, 1e-6)))
    assert check_match.main([str(d), str(e)]) != 0, case
    out = capsys.readouterr()
    assert "errors =" not in out.out and "error" in out.err, case


def perfect_macro(flip=None, drop=None):
    """Outputs of a correct macro over the committed search pattern, 1 mA from the supply."""
    sys.path.insert(0, str(ROOT / "tools"))
    import pattern
    rows = pattern.read_expect(ROOT / "benches" / "search_pattern.expect")
    ev = {}
    for k, kind, _, _, x in rows:
        if kind == "search":
            b = bits(x ^ (1 << 5) if k == flip else x)
            ev[k] = (b, 1)
    cols = outputs(ev, rows[-1][0] + 1, current=1e-3)
    if drop:
        del cols[drop]
    return cols


def run_post(name, cols):
    base = CASES / name
    (base / "benches").mkdir(parents=True, exist_ok=True)
    (base / "run").mkdir(exist_ok=True)
    (base / "benches" / "search_pattern.expect").write_text((ROOT / "benches" / "search_pattern.expect").read_text())
    if cols is not None:
        write_wrdata(f"{name}/run/search_pattern.dat", cols)
    env = dict(os.environ, SIGNOFF_DIR=str(base / "run"))
    return subprocess.run([sys.executable, str(ROOT / "tools" / "search_post.py")], cwd=base, env=env,
                          capture_output=True, text=True)


def test_search_post_perfect_macro():
    """0 errors, and 1.8 V * 1 mA * 25 ns = 45 pJ per search."""
    out = run_post("post_perfect", perfect_macro())
    assert out.returncode == 0, out.stderr
    assert out.stdout.splitlines() == ["errors = 0", "pj_per_search = 45.0000"]


def test_search_post_one_wrong_bit():
    out = run_post("post_wrong_bit", perfect_macro(flip=30))
    assert out.returncode == 0, out.stderr
    lines = out.stdout.splitlines()
    assert lines[0].startswith("# cycle 30 search") and lines[1:] == ["errors = 1", "pj_per_search = 45.0000"]


def test_search_post_failures():
    out = run_post("post_no_valid", perfect_macro(drop="v(valid)"))
    assert out.returncode != 0 and out.stdout.splitlines() == ["pj_per_search = 45.0000"]
    out = run_post("post_no_current", perfect_macro(drop="i(vdd)"))
    assert out.returncode != 0 and out.stdout.splitlines() == ["errors = 0"]
    out = run_post("post_no_data", None)
    assert out.returncode != 0 and out.stdout == ""
