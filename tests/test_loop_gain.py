"""tools/loop_gain.py: the servo's phase margin from the two .ac runs of a broken loop.

Inputs in tests/cases/: loop_two_pole.sp (a linear two-pole loop broken as benches/bias_servo.sp
breaks the servo) and the .ac runs it writes; loop_bad_garbled_v.dat and loop_bad_truncated_v.dat
are copies of its voltage run with one value garbled and with the data cut in the middle of a row.
"""
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "tools"))
import loop_gain  # noqa: E402
from loop_gain import LoopGainError  # noqa: E402

# the two-pole loop of tests/cases/loop_two_pole.sp
GM1, R1, C1 = 1e-3, 100e3, 15.9155e-12
GM2, RO, RL, CO = 2e-3, 10e3, 10e3, 318.31e-15


def two_pole(f, gm2=GM2):
    s = 2j * np.pi * f
    return -(-GM1 * R1 / (1 + s * R1 * C1)) * gm2 / (1 / RO + 1 / RL + s * CO)


def known_margin():
    """The two-pole loop's unity-gain frequency and phase margin, from its components."""
    lo, hi = 1e6, 1e9
    for _ in range(200):
        mid = np.sqrt(lo * hi)
        lo, hi = (mid, hi) if abs(two_pole(mid)) > 1 else (lo, mid)
    fu = lo
    f1, f2 = 1 / (2 * np.pi * R1 * C1), (1 / RO + 1 / RL) / (2 * np.pi * CO)
    return fu, 180 - np.degrees(np.arctan(fu / f1) + np.arctan(fu / f2))


def case(name):
    return CASES / f"loop_{name}_v.dat", CASES / f"loop_{name}_i.dat"


# ---------------------------------------------------------------- known answers
def test_two_pole_loop_known_margin():
    fu, pm = known_margin()
    assert 51.5 < pm < 52.5 and 78e6 < fu < 79e6          # the case is the loop it says it is
    res = loop_gain.analyse(*case("two_pole"))
    assert res["phase_margin_deg"] == pytest.approx(pm, abs=0.2)
    assert res["unity_gain_mhz"] == pytest.approx(fu / 1e6, rel=0.005)
    assert res["loop_gain_dc_db"] == pytest.approx(60.0, abs=0.05)
    assert res["unity_crossings"] == 1


def test_two_pole_loop_gain_at_every_frequency():
    """T, not the voltage run's ratio (twice T here, as the driver's and the load's resistances are
    equal), and not T's inverse or negative."""
    f, t = loop_gain.loop_gain(loop_gain.read_ac(case("two_pole")[0]), loop_gain.read_ac(case("two_pole")[1]))
    assert np.allclose(t, two_pole(f), rtol=1e-4)
    fv, vv = loop_gain.read_ac(case("two_pole")[0])
    tv = -vv["v(dg)"] / vv["v(mdg)"]
    assert abs(tv[0]) == pytest.approx(2 * abs(t[0]), rel=1e-3)


def test_swapped_runs_are_not_a_margin():
    """The current run read as the voltage run gives a loop that is not negative feedback, or none."""
    v, i = case("two_pole")
    with pytest.raises(LoopGainError):
        loop_gain.analyse(i, v)


def test_gain_that_never_crosses_fails():
    with pytest.raises(LoopGainError, match="never crosses 0 dB"):
        loop_gain.analyse(*case("low_gain"))
    assert loop_gain.main([str(p) for p in case("low_gain")]) == 1


def test_command_line_prints_the_figures(capsys):
    assert loop_gain.main([str(p) for p in case("two_pole")]) == 0
    out = capsys.readouterr().out
    assert "phase_margin_deg = 51.9" in out and "unity_gain_mhz = 78.6" in out
    assert "loop_gain_dc_db = 60.000" in out


# ---------------------------------------------------------------- the worst crossing
def three_crossings(pm_first, pm_last):
    """|T| from +20 dB down through 0 dB, up through it and down through it again; the phase margin
    at the first and last downward crossings as given, 80 degrees at the upward one."""
    f = np.logspace(3, 9, 601)
    x = np.log10(f)
    db = np.interp(x, [3, 4.5, 5, 5.5, 6, 6.5, 9], [20, 0, -10, 0, 10, 0, -30])   # 0 dB at 10^4.5, 10^5.5, 10^6.5 Hz
    ph = np.interp(x, [3, 4.5, 5.5, 6.5, 9], [0, pm_first - 180, -100, pm_last - 180, -200])
    return f, 10 ** (db / 20) * np.exp(1j * np.radians(ph))


@pytest.mark.parametrize("first,last", [(60.0, 35.0), (35.0, 60.0)])
def test_worst_of_several_crossings_in_either_order(first, last):
    res = loop_gain.margins(*three_crossings(first, last))
    assert res["unity_crossings"] == 3
    assert res["phase_margin_deg"] == pytest.approx(35.0, abs=0.1)
    worst_x = 4.5 if first < last else 6.5
    assert res["unity_gain_mhz"] == pytest.approx(10 ** worst_x / 1e6, rel=0.01)


def test_positive_feedback_at_low_frequency_fails():
    f = np.logspace(3, 9, 61)
    with pytest.raises(LoopGainError, match="not a negative-feedback loop"):
        loop_gain.margins(f, -1000 / (1 + 1j * f / 1e4))


def test_gain_that_stays_above_0_db_fails():
    f = np.logspace(3, 9, 61)
    with pytest.raises(LoopGainError, match="stays above"):
        loop_gain.margins(f, 1000 / (1 + 1j * f / 1e12))


# ---------------------------------------------------------------- inputs that cannot be read
@pytest.mark.parametrize("bad", ["loop_bad_garbled_v.dat", "loop_bad_truncated_v.dat", "loop_missing_v.dat"])
def test_bad_or_missing_voltage_run_fails(bad):
    assert not (CASES / "loop_missing_v.dat").exists()
    with pytest.raises(LoopGainError):
        loop_gain.analyse(CASES / bad, case("two_pole")[1])
    assert loop_gain.main([str(CASES / bad), str(case("two_pole")[1])]) == 1


def test_missing_current_run_fails():
    with pytest.raises(LoopGainError, match="cannot read"):
        loop_gain.analyse(case("two_pole")[0], CASES / "loop_missing_i.dat")


def test_runs_on_different_frequencies_fail(tmp_path):
    lines = case("two_pole")[1].read_text().splitlines(True)
    short = tmp_path / "i.dat"
    short.write_text("".join(lines[:-5]))
    with pytest.raises(LoopGainError, match="same frequencies"):
        loop_gain.analyse(case("two_pole")[0], short)


def test_value_that_is_not_a_number_fails(tmp_path):
    lines = case("two_pole")[0].read_text().splitlines(True)
    w = lines[30].split()
    w[1] = "nan"
    lines[30] = " ".join(w) + "\n"
    p = tmp_path / "v.dat"
    p.write_text("".join(lines))
    with pytest.raises(LoopGainError, match="not a finite number"):
        loop_gain.analyse(p, case("two_pole")[1])


def test_missing_vector_fails(tmp_path):
    text = case("two_pole")[0].read_text().replace("v(mdg)", "v(xyz)")
    p = tmp_path / "v.dat"
    p.write_text(text)
    with pytest.raises(LoopGainError, match="no vector v\\(mdg\\)"):
        loop_gain.analyse(p, case("two_pole")[1])


# ---------------------------------------------------------------- the probed copy of the cell
CELL = """* the cell
.subckt bias_mirror VDD VSS IBIAS VREF PD VBP
XMD DD DG DS VDD sky130_fd_pr__pfet_01v8 l=0.5 w=1
XMDGB DG WIN BST VSS sky130_fd_pr__nfet_01v8 l=0.15
+ w=0.42
XCTM TM2 VSS sky130_fd_pr__cap_mim_m3_1 W=8 L=8
.ends
"""


def test_loop_cell_moves_the_gate_and_adds_ports():
    text = loop_gain.loop_cell(CELL)
    lines = [ln for ln in text.splitlines() if not ln.startswith("*")]
    assert lines[0].split() == [".subckt", "bias_mirror_loop", "VDD", "VSS", "IBIAS", "VREF", "PD", "VBP",
                                "DG", "MDG", "TM2"]
    assert lines[1].split()[:5] == ["XMD", "DD", "MDG", "DS", "VDD"]
    assert "XMDGB DG WIN BST VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.42" in text   # continuation joined
    assert lines[-1] == ".ends"


@pytest.mark.parametrize("netlist,why", [
    (CELL.replace("XMD DD DG DS", "XMD DD BST DS"), "gate is not on DG"),
    (CELL.replace("XMD DD", "XMD0 DD"), "not one"),
    (CELL.replace(".subckt bias_mirror ", ".subckt other "), "no complete subckt"),
    (CELL.replace(".ends\n", ""), "no complete subckt"),
    (CELL.replace("TM2", "TMX"), "no net TM2"),
])
def test_loop_cell_refuses_a_cell_it_cannot_probe(netlist, why):
    with pytest.raises(LoopGainError, match=why):
        loop_gain.loop_cell(netlist)


# ---------------------------------------------------------------- ngspice
def test_ngspice_failure_is_an_error(tmp_path):
    deck = tmp_path / "run.sp"
    deck.write_text("* a deck with an unknown cell\nx1 a 0 nosuchcell\nr1 a 0 1k\n"
                    ".control\nop\nwrdata loop.dat v(a)\n.endc\n.end\n")
    with pytest.raises(LoopGainError, match="ngspice failed"):
        loop_gain.ngspice(deck, tmp_path)


def test_case_data_are_what_their_deck_writes(tmp_path):
    """The committed runs are the generator's output (re-run here)."""
    shutil.copy(CASES / "loop_two_pole.sp", tmp_path)
    subprocess.run(["ngspice", "-b", "loop_two_pole.sp"], cwd=tmp_path, check=True, capture_output=True)
    for name in ("two_pole", "low_gain"):
        for run in ("v", "i"):
            f = f"loop_{name}_{run}.dat"
            fa, va = loop_gain.read_ac(tmp_path / f)
            fb, vb = loop_gain.read_ac(CASES / f)
            assert np.allclose(fa, fb) and all(np.allclose(va[k], vb[k]) for k in va)
