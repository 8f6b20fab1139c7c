"""tools/energy.py against waveforms with a known energy (inputs written to tests/cases/)."""
import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "tools"))
import energy  # noqa: E402

V, R = 1.8, 1e3
T0, PERIOD = 20e-9, 25e-9


def t_k(k):
    return T0 + PERIOD * k


def write_wrdata(name, cols):
    """cols: {name: array}, 'time' first; written as ngspice's wrdata does."""
    path = CASES / name
    names = list(cols)
    rows = np.column_stack([cols[n] for n in names])
    lines = [" " + " ".join(f"{n:<15}" for n in names)]
    lines += [" " + " ".join(f"{x: .8e}" for x in r) for r in rows]
    path.write_text("\n".join(lines) + "\n")
    return path


def write_expect(name, rows):
    """rows: (cycle, kind, vector); windows from the pattern's timing."""
    path = CASES / name
    path.write_text("# cycle kind t_start_ns t_end_ns expected_match_hex\n" + "".join(
        f"{k} {kind} {t_k(k) * 1e9:g} {t_k(k + 1) * 1e9:g} 0x{x:04x}\n" for k, kind, x in rows))
    return path


def rc_charging(caps, on=15e-9, delay=2e-9, current="i(vdd)", sign=-1):
    """Supply V charges caps[k] through R from t_k + delay for `on` (then cut off; a switch that
    draws nothing from the supply discharges it). Time points are dense after each switch-on,
    as a simulator places them. Returns the columns; ngspice's sign by default (negative)."""
    end = t_k(len(caps))
    t = [np.arange(0, end, 1e-9), [end]]
    for k, c in enumerate(caps):
        ts = t_k(k) + delay
        t += [[ts - 1e-12, ts + on, ts + on + 1e-12], ts + R * c * np.geomspace(1e-4, on / (R * c), 150)]
    t = np.unique(np.concatenate(t))
    i = np.zeros_like(t)
    for k, c in enumerate(caps):
        ts = t_k(k) + delay
        on_ = (t >= ts) & (t <= ts + on)
        i[on_] = V / R * np.exp(-(t[on_] - ts) / (R * c))
    vc = np.zeros_like(t)  # the capacitor's voltage, an extra column as a deck writes
    return {"time": t, "v(out)": vc, "v(vdd)": np.full_like(t, V), current: sign * i}


def cv2(c, on=15e-9):
    return c * V * V * (1 - math.exp(-on / (R * c)))


def test_rc_charging_gives_cv2():
    caps = [1e-12] * 4
    d = write_wrdata("energy_rc.dat", rc_charging(caps))
    e = write_expect("energy_rc.expect", [(1, "search", 0), (2, "search", 0), (3, "search", 0)])
    pj = energy.pj_per_search(d, e)
    assert pj == pytest.approx(3.24, rel=0.01)  # C*V^2; C*V^2/2 = 1.62 fails
    for _, j in energy.cycle_energies(d, e):
        assert j * 1e12 == pytest.approx(3.24, rel=0.01)


def test_branch_spelling_and_cli():
    d = write_wrdata("energy_rc_branch.dat", rc_charging([1e-12] * 3, current="vdd#branch"))
    e = write_expect("energy_rc_branch.expect", [(1, "search", 0), (2, "search", 0)])
    out = subprocess.run([sys.executable, str(ROOT / "tools" / "energy.py"), str(d), str(e)],
                         capture_output=True, text=True)
    assert out.returncode == 0, out.stderr
    name, value = out.stdout.split("=")
    assert name.strip() == "pj_per_search" and float(value) == pytest.approx(3.24, rel=0.01)


def test_swapped_sign_fails(capsys):
    d = write_wrdata("energy_rc_swapped.dat", rc_charging([1e-12] * 3, sign=+1))
    e = write_expect("energy_rc_swapped.expect", [(1, "search", 0), (2, "search", 0)])
    assert energy.main([str(d), str(e)]) != 0
    assert "pj_per_search" not in capsys.readouterr().out


@pytest.mark.parametrize("caps", [[4, 1, 2, 3, 0.5, 6], [6, 0.5, 3, 2, 1, 4]])
def test_average_of_unequal_cycles(caps):
    """Search cycles 1, 2, 4 average; cycles 0, 3 (blocked), 5 are left out. A window shifted by a
    cycle either way, or the blocked cycle counted, gives another mean in both orders."""
    caps = [c * 1e-12 for c in caps]
    name = "energy_unequal_" + ("forward" if caps[0] < caps[-1] else "reversed")
    d = write_wrdata(name + ".dat", rc_charging(caps))
    e = write_expect(name + ".expect", [(1, "search", 0), (2, "search", 0), (3, "blocked", 0),
                                               (4, "search", 0)])
    want = [cv2(caps[k]) for k in (1, 2, 4)]
    got = energy.cycle_energies(d, e)
    assert [k for k, _ in got] == [1, 2, 4]
    for (_, j), w in zip(got, want):
        assert j == pytest.approx(w, rel=0.005)
    assert energy.pj_per_search(d, e) == pytest.approx(sum(want) / 3 * 1e12, rel=0.005)


@pytest.mark.parametrize("slope", [+2e-6 / 1e-9, -2e-6 / 1e-9])
def test_window_edges_interpolated(slope):
    """Current ramping up (then down) sampled every 0.7 ns off the cycle edges: the trapezoid
    with interpolated edges is exact for a ramp; dropping the partial intervals at the edges
    is off by ~3 %."""
    end = t_k(4)
    t = np.concatenate([np.arange(0.33e-9, end, 0.7e-9), [0, end]])
    t.sort()
    i0 = 2e-3 if slope < 0 else 0
    cur = lambda x: i0 + slope * x
    cols = {"time": t, "v(vdd)": np.full_like(t, V), "i(vdd)": -cur(t)}
    name = "energy_ramp_" + ("up" if slope > 0 else "down")
    d = write_wrdata(name + ".dat", cols)
    e = write_expect(name + ".expect", [(1, "search", 0), (2, "search", 0)])
    for (k, j) in energy.cycle_energies(d, e):
        a, b = t_k(k), t_k(k + 1)
        want = V * (cur(a) + cur(b)) / 2 * (b - a)
        assert j == pytest.approx(want, rel=1e-6)
    e1, e2 = (j for _, j in energy.cycle_energies(d, e))
    assert (e2 > e1) == (slope > 0)


def failing_case(tmp_name, text):
    p = CASES / tmp_name
    p.write_text(text)
    return p


GOOD = " time v(vdd) i(vdd)\n" + "".join(f" {t:.8e} 1.8 -1e-3\n" for t in np.arange(0, 71e-9, 1e-9))


@pytest.mark.parametrize("case,data,expect", [
    ("missing data file", None, "1 search 45 70 0x0\n"),
    ("missing expect file", GOOD, None),
    ("truncated last row", GOOD + " 7.1e-08 1.8\n", "1 search 45 70 0x0\n"),
    ("data end before the last window's end", GOOD, "1 search 45 70 0x0\n2 search 70 95 0x0\n"),
    ("missing column", GOOD.replace("i(vdd)", "i(vx)"), "1 search 45 70 0x0\n"),
    ("non-numeric value", GOOD.replace("-1e-3", "abc", 3), "1 search 45 70 0x0\n"),
    ("no header", GOOD.split("\n", 1)[1], "1 search 45 70 0x0\n"),
    ("window with no samples", " time v(vdd) i(vdd)\n 0 1.8 -1e-3\n 1e-6 1.8 -1e-3\n", "1 search 45 70 0x0\n"),
    ("no search cycle", GOOD, "1 blocked 45 70 0x0\n"),
    ("garbled expect", GOOD, "1 search 45 0x0\n"),
])
def test_bad_input_fails(case, data, expect, capsys):
    slug = "energy_bad_" + case.replace(" ", "_").replace("'", "")
    d = failing_case(slug + ".dat", data) if data is not None else CASES / "no_such_file.dat"
    e = failing_case(slug + ".expect", expect) if expect is not None else CASES / "no_such_file.expect"
    assert energy.main([str(d), str(e)]) != 0, case
    out = capsys.readouterr()
    assert "pj_per_search" not in out.out and "error" in out.err, case


def test_good_case_passes():
    """The file the failing cases start from measures 1.8 V * 1 mA * 25 ns = 45 pJ."""
    d = failing_case("energy_good.dat", GOOD)
    e = failing_case("energy_good.expect", "1 search 45 70 0x0\n")
    assert energy.pj_per_search(d, e) == pytest.approx(45.0, rel=1e-9)
