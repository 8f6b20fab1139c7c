"""tools/plots.py: the strobe times it aligns the waves on, and its refusal of bad inputs."""
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "tools"))
import plots  # noqa: E402
from energy import InputError, read_wrdata  # noqa: E402

NETS = "time v(vdd) v(xcore.strobe)"


def margin_case(name, t_rises, falling=False):
    """A margin.dat whose STROBE rises (or falls) linearly over 0.2 ns starting at each time."""
    t = np.arange(0, 70e-9, 0.1e-9)
    st = np.zeros_like(t)
    for t0 in t_rises:
        st = np.maximum(st, np.clip((t - t0) / 0.2e-9, 0, 1) * 1.8 * (t < t0 + 10e-9))
    if falling:  # high from the start, falls at the first time and stays low
        st = 1.8 - np.clip((t - t_rises[0]) / 0.2e-9, 0, 1) * 1.8
    rows = np.column_stack([t, np.full_like(t, 1.8), st])
    p = CASES / f"plots_{name}.dat"
    with p.open("w") as f:
        f.write(NETS + "\n")
        np.savetxt(f, rows, fmt="%.6e")
    return p


def test_strobe_times_known():
    p = margin_case("two_strobes", [25e-9, 51e-9])
    t1, t2 = plots.strobe_times(read_wrdata(p), p)
    assert t1 == pytest.approx(25.1e-9, abs=1e-12)
    assert t2 == pytest.approx(51.1e-9, abs=1e-12)


def test_a_falling_strobe_is_no_strobe():
    p = margin_case("falling", [25e-9, 51e-9], falling=True)
    with pytest.raises(InputError):
        plots.strobe_times(read_wrdata(p), p)


def test_a_missing_second_strobe_fails():
    p = margin_case("one_strobe", [25e-9])
    with pytest.raises(InputError, match="no rising crossing"):
        plots.strobe_times(read_wrdata(p), p)


def test_missing_inputs_fail(tmp_path):
    assert plots.main(["waves", str(tmp_path), str(tmp_path), str(tmp_path / "x.png")]) == 1
    assert plots.main(["hist", str(tmp_path / "values.csv"), str(tmp_path / "x.png")]) == 1
    assert not (tmp_path / "x.png").exists()


def test_histogram_of_known_values(tmp_path):
    p = CASES / "plots_values.csv"
    p.write_text("row,where,value,unit,netlist\n"
                 "margin,ss_cold sample 1,500,mV,schematic\nmargin,ff_hot sample 1,480,mV,schematic\n")
    assert plots.main(["hist", str(p), str(tmp_path / "h.png")]) == 0
    assert (tmp_path / "h.png").stat().st_size > 1000
