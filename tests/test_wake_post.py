"""tools/wake_post.py on a synthetic wake run with a known wake-up time (inputs in tests/cases/)."""
import shutil
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "tools"))
import pattern  # noqa: E402
import wake_post  # noqa: E402
from test_energy import t_k, write_expect, write_wrdata  # noqa: E402

NS = 1e-9
VDD = 1.8
EDGE = 0.1 * NS                      # 100 ps edges, as the bench drives
PD_RISE, RELEASE = 20.05 * NS, 118.35 * NS   # PD through VDD/2: up (standby), down (release)
STROBE_WIDTH = 1.0 * NS
STROBE = wake_post.STROBE          # the macro's STROBE as the deck writes it
CYCLES = [(k, 0x2499 if k % 2 == 0 else 0x0402) for k in range(4, 12)]  # the wake pattern's rows


def strobe(k):
    """STROBE's rise through VDD/2 in cycle k: a different offset in each cycle (6.25 ns in cycle 4,
    +0.3 ns a cycle), so that the cycle measured shows in the answer beyond the 25 ns period."""
    return t_k(k) + (5.05 + 0.3 * (k % 8)) * NS


def wrong(x):
    return x ^ 0xFFFF


def macro(cycles, got, release=RELEASE, strobes=None, drop=None, pd_extra=(), strobe_extra=()):
    """Columns of a wake run. got: {cycle: MATCH vector written at that cycle's strobe}; VALID is high
    from 9 ns into each cycle until just after the next CLK rise. PD rises at PD_RISE and falls at
    `release` (None: never falls), with the edges of pd_extra besides; STROBE pulses in each cycle of
    `strobes` (default all) and at each time of strobe_extra. Every edge
    is a 100 ps ramp with a sample at each corner, so a crossing interpolated from the samples is
    exact, and samples lie on a 5 ns grid besides, as a simulator's would."""
    strobes = [k for k, _ in cycles] if strobes is None else strobes
    end = t_k(cycles[-1][0] + 1)
    corners = []

    def wave(changes, start=0.0):
        """start, then each (t_mid, level) as a linear edge centred on t_mid."""
        xs, ys = [0.0], [start]
        for tm, lv in sorted(changes):
            xs += [tm - EDGE / 2, tm + EDGE / 2]
            ys += [ys[-1], lv]
        corners.extend(xs)
        return lambda t: np.interp(t, xs, ys)

    pd = wave([(PD_RISE, VDD)] + ([(release, 0.0)] if release is not None else []) + list(pd_extra))
    rises = [strobe(k) for k in strobes] + list(strobe_extra)
    st = wave([c for ts in rises for c in ((ts, VDD), (ts + STROBE_WIDTH, 0.0))])
    valid = wave([c for k, _ in cycles for c in ((t_k(k) + 9 * NS, VDD), (t_k(k + 1) + 0.2 * NS, 0.0))])
    match = [wave([(strobe(k) + 0.3 * NS, VDD * (got[k] >> i & 1)) for k, _ in cycles]) for i in range(16)]
    t = np.unique(np.concatenate([np.arange(0, end, 5 * NS), [end], corners]))
    t = t[t <= end]
    cols = {"time": t, "v(vdd)": np.full_like(t, VDD), "v(pd)": pd(t), STROBE: st(t), "v(valid)": valid(t)}
    cols.update({f"v(match{i})": match[i](t) for i in range(16)})
    if drop:
        del cols[drop]
    return cols


def case(name, got, **kw):
    """Data and expect files of a case in tests/cases/ (wake_NAME.dat, wake_NAME.expect)."""
    d = write_wrdata(f"wake_{name}.dat", macro(CYCLES, got, **kw))
    e = write_expect(f"wake_{name}.expect", [(k, "search", x) for k, x in CYCLES])
    return d, e


def errors(x, y):
    return bin(x ^ y).count("1")


def test_known_wake_time():
    """Searches 4 and 5 wrong, 6 to 11 right: 176.85 - 118.35 = 58.50 ns. Measured from PD's rise it
    would read 156.80, from STROBE's fall 59.50, from cycle 5's strobe 33.20, from cycle 7's 83.80."""
    got = dict(CYCLES)
    got[4], got[5] = 0x0000, 0xFFFF
    d, e = case("known", got)
    ns, before, woke = wake_post.wake(d, e)
    assert woke
    assert strobe(6) == pytest.approx(176.85 * NS, abs=1e-15)
    assert ns == pytest.approx(58.50, abs=0.01)
    assert before == errors(0x2499, 0x0000) + errors(0x0402, 0xFFFF) == 6 + 14


@pytest.mark.parametrize("name,wrong_cycles,first", [
    ("right_wrong_right", [5, 6], 7),    # a right search early, then wrong ones: not the first right one
    ("wrong_right_wrong", [4, 8], 9),    # a right stretch (5-7), then a wrong one late
    ("all_right", [], 4),                # every search right: the first one
    ("only_last_right", list(range(4, 11)), 11),
])
def test_start_of_the_trailing_right_run(name, wrong_cycles, first):
    got = {k: wrong(x) if k in wrong_cycles else x for k, x in CYCLES}
    d, e = case(name, got)
    ns, before, woke = wake_post.wake(d, e)
    assert woke
    assert ns == pytest.approx((strobe(first) - RELEASE) / NS, abs=0.01)
    assert before == 16 * len([k for k in wrong_cycles if k < first])


@pytest.mark.parametrize("name,kw", [
    ("pd_glitch", {"pd_extra": [(60.05 * NS, 0.0), (61.05 * NS, VDD)]}),   # a fall in standby, 58.3 ns early
    ("double_strobe", {"strobe_extra": [strobe(6) + 4 * NS]}),               # a second rise, 4 ns late
])
def test_last_pd_fall_and_first_strobe_rise(name, kw):
    """The release is PD's last fall, the strobe the first rise in the cycle."""
    got = dict(CYCLES)
    got[4], got[5] = 0x0000, 0xFFFF
    d, e = case(name, got, **kw)
    assert wake_post.wake(d, e)[0] == pytest.approx(58.50, abs=0.01)


def test_never_woke_is_a_lower_bound():
    """The last search wrong (cycles 4 and 11 wrong): no wake inside the run. wake_ns is the release to
    the run's end, 320 - 118.35 = 201.65 ns (from the last strobe it would read 177.75, from the first
    183.35 ns short of it), and the errors are those of every search, 16 + 16."""
    got = dict(CYCLES)
    got[4], got[11] = wrong(got[4]), wrong(got[11])
    d, e = case("never_woke", got)
    ns, before, woke = wake_post.wake(d, e)
    assert not woke
    assert ns == pytest.approx(201.65, abs=0.01)
    assert before == 32


def run_main(monkeypatch, tmp_path, data, expect, data_hi="same"):
    """main() in a project root of its own: benches/wake.expect, $SIGNOFF_DIR/wake_lo.dat and wake_hi.dat
    copied from the case's files (data_hi "same": the low end's file for both; None: left out)."""
    (tmp_path / "benches").mkdir()
    (tmp_path / "run").mkdir()
    for end, src in (("lo", data), ("hi", data if data_hi == "same" else data_hi)):
        if src is not None:
            shutil.copy(src, tmp_path / "run" / f"wake_{end}.dat")
    if expect is not None:
        shutil.copy(expect, tmp_path / "benches" / "wake.expect")
    monkeypatch.chdir(tmp_path)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))
    return wake_post.main()


def test_main_prints_the_figures(monkeypatch, tmp_path, capsys):
    got = dict(CYCLES)
    got[4], got[5] = 0x0000, 0xFFFF
    d, e = case("known", got)
    assert run_main(monkeypatch, tmp_path, d, e) == 0
    assert capsys.readouterr().out.splitlines() == [
        "wake_lo_ns = 58.500", "wake_lo_errors = 20", "wake_lo_woke = 1",
        "wake_hi_ns = 58.500", "wake_hi_errors = 20", "wake_hi_woke = 1",
        "wake_ns = 58.500", "wake_errors = 20", "wake_woke = 1"]


@pytest.mark.parametrize("later", ["lo", "hi"])
def test_main_takes_the_later_end(later, monkeypatch, tmp_path, capsys):
    """Two runs of unequal wake (cycle 4 right in one, wrong in the other): the later is printed, in
    both orders."""
    fast, slow = dict(CYCLES), dict(CYCLES)
    slow[4] = wrong(slow[4])
    f, e = case("end_fast", fast)
    s_, _ = case("end_slow", slow)
    lo, hi = (s_, f) if later == "lo" else (f, s_)
    assert run_main(monkeypatch, tmp_path, lo, e, data_hi=hi) == 0
    out = dict(ln.split(" = ") for ln in capsys.readouterr().out.splitlines())
    assert float(out[f"wake_{later}_ns"]) == pytest.approx(33.20, abs=0.01)    # cycle 5's strobe
    assert float(out["wake_ns"]) == pytest.approx(33.20, abs=0.01)
    assert float(out[f"wake_{'hi' if later == 'lo' else 'lo'}_ns"]) == pytest.approx(7.90, abs=0.01)
    assert out["wake_errors"] == "16"


@pytest.mark.parametrize("late", ["lo", "hi"])
def test_main_takes_the_run_that_never_woke(late, monkeypatch, tmp_path, capsys):
    """One run woke at cycle 5 (33.20 ns), the other never did (its bound, 201.65 ns): the bound is
    printed with wake_woke = 0, in both orders. A bound below a woken figure would still be the later."""
    woke, never = dict(CYCLES), dict(CYCLES)
    woke[4] = wrong(woke[4])
    never[11] = wrong(never[11])
    w, e = case("end_slow", woke)
    n_, _ = case("never_woke_last", never)
    lo, hi = (n_, w) if late == "lo" else (w, n_)
    assert run_main(monkeypatch, tmp_path, lo, e, data_hi=hi) == 0
    cap = capsys.readouterr()
    out = dict(ln.split(" = ") for ln in cap.out.splitlines())
    assert float(out["wake_ns"]) == pytest.approx(201.65, abs=0.01) and out["wake_woke"] == "0"
    assert out[f"wake_{late}_woke"] == "0" and out[f"wake_{'hi' if late == 'lo' else 'lo'}_woke"] == "1"
    assert out["wake_errors"] == "16" and "lower bound" in cap.err
    assert wake_post.worst([(201.65, 16, False), (250.0, 0, True)])[2] is False
    assert wake_post.worst([(250.0, 0, True), (201.65, 16, False)])[2] is False


def test_main_in_the_project_root_with_the_committed_pattern(monkeypatch, tmp_path, capsys):
    """The committed benches/wake.expect, read from the project's root: its first search wrong, the
    rest right; the release 1.65 ns before the first search's cycle."""
    rows = pattern.read_expect(ROOT / "benches" / "wake.expect")
    assert len(rows) >= 2 and all(kind == "search" for _, kind, *_ in rows)
    cycles = [(k, x) for k, _, _, _, x in rows]
    got = dict(cycles)
    got[cycles[0][0]] = wrong(cycles[0][1])
    release = t_k(cycles[0][0]) - 1.65 * NS
    write_wrdata("wake_committed_pattern.dat", macro(cycles, got, release=release))
    for end in wake_post.ENDS:
        shutil.copy(CASES / "wake_committed_pattern.dat", tmp_path / f"wake_{end}.dat")
    monkeypatch.chdir(ROOT)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert wake_post.main() == 0
    want = (strobe(cycles[1][0]) - release) / NS
    ns, n, w = (ln.split(" = ") for ln in capsys.readouterr().out.splitlines()[-3:])
    assert ns[0] == "wake_ns" and float(ns[1]) == pytest.approx(want, abs=0.01)
    assert n == ["wake_errors", "16"] and w == ["wake_woke", "1"]


def bad(case_):
    """(data, expect) of a failing case, written to tests/cases/wake_bad_*; None for a missing file."""
    slug = "bad_" + case_.replace(" ", "_").replace("'", "").replace("(", "").replace(")", "").replace(",", "")
    got = dict(CYCLES)
    got[4] = wrong(got[4])
    kw = {}
    if case_ == "no PD fall":
        kw["release"] = None
    if case_ == "last search wrong, the run within the wake limit":
        got[11] = wrong(got[11])
        kw["release"] = 175 * NS                 # the run ends 145 ns later, within the 150 ns limit
    if case_ == "no strobe in the first right search":
        kw["strobes"] = [k for k, _ in CYCLES if k != 5]
    if case_ == "strobe before the release":
        got[4] = CYCLES[0][1]                    # all right; cycle 4 strobes at 126.25 ns
        kw["release"] = 130 * NS
    if case_.startswith("missing column"):
        kw["drop"] = {"strobe": STROBE}.get(case_.split()[-1], case_.split()[-1])
    d, e = case(slug, got, **kw)
    if case_ == "truncated last row":
        d.write_text(d.read_text() + " 3.21000000e-07  1.80000000e+00  0.0\n")
    if case_ == "data end before the last cycle's end":
        lines = d.read_text().splitlines()
        d.write_text("\n".join(ln for ln in lines if ln.split()[0] == "time" or float(ln.split()[0]) < 310e-9) + "\n")
    if case_ == "non-numeric value":
        d.write_text(d.read_text().replace("1.80000000e+00", "1.8O", 1))
    if case_ == "garbled expect":
        e.write_text(e.read_text().replace("0x2499", "", 1))
    if case_ in ("missing data file", "missing high-end data file"):
        d = None
    if case_ == "missing expect file":
        e = None
    return d, e


@pytest.mark.parametrize("case_", [
    "no PD fall", "last search wrong, the run within the wake limit", "no strobe in the first right search", "strobe before the release",
    "missing data file", "missing high-end data file", "missing expect file", "truncated last row", "data end before the last cycle's end",
    "non-numeric value", "garbled expect", "missing column v(pd)", "missing column strobe",
    "missing column v(vdd)", "missing column v(valid)", "missing column v(match9)",
])
def test_bad_input_fails(case_, monkeypatch, tmp_path, capsys):
    d, e = bad(case_)
    if case_ == "missing high-end data file":      # the low end's run is there and right
        assert run_main(monkeypatch, tmp_path, case("end_fast", dict(CYCLES))[0], e, data_hi=None) == 1
    else:
        assert run_main(monkeypatch, tmp_path, d, e) == 1, case_
    out = capsys.readouterr()
    assert "wake_ns" not in out.out and out.out == "" and "not measured" in out.err, case_


def test_no_signoff_dir_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    monkeypatch.chdir(ROOT)
    assert wake_post.main() == 1
    out = capsys.readouterr()
    assert out.out == "" and "SIGNOFF_DIR" in out.err
