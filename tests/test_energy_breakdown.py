"""tools/energy_breakdown.py against waveforms with known answers: two groups by part of the cycle, and all nine
groups of the energy budget at once, each its own current (inputs written to tests/cases/)."""
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "tools"))
import energy_breakdown as eb  # noqa: E402

V = 1.8
# Two search cycles of the pattern: 17 (all 16 words survive segment 1) and 18 (4 survive).
CYCLES = ((17, 445e-9), (18, 470e-9))
PERIOD = 25e-9
RAMP = 1e-12
SOURCES = ("vsl", "vcg", "vstb", "vrep", "vwr", "vml1", "vml2", "vdum", "vbias")

# Pulses (group, cycle or None for both, start ns, end ns from the CLK rise, amperes); the known answers
# below follow as V * I * (end - start).
PULSES = [
    ("vsl", None, 0.2, 0.8, 1e-3),       # 1.08 pJ in 0-1 ns
    ("vsl", None, 12.7, 13.7, 2e-3),     # 3.6 pJ at the CLK fall
    ("vml2", 17, 3.5, 5.5, 3e-3),      # 10.8 pJ in 3-6 ns of cycle 17
    ("vml2", 18, 3.5, 5.5, 1.5e-3),    # 5.4 pJ in 3-6 ns of cycle 18
    ("vml2", None, 15.0, 20.0, 0.2e-3),  # 1.8 pJ in the rest of the cycle
]
WANT = {  # mean pJ over the two cycles
    "pj_sl": 4.68, "pj_sl_0to1": 1.08, "pj_sl_12p5to14": 3.6, "pj_sl_3to6": 0.0,
    "pj_mlsa2": 9.9, "pj_mlsa2_3to6": 8.1, "pj_mlsa2_14toend": 1.8, "pj_mlsa2_0to1": 0.0,
    "pj_clk_gate": 0.0, "pj_strobe": 0.0, "pj_replica": 0.0, "pj_write": 0.0, "pj_mlsa1": 0.0, "pj_dummy": 0.0,
    "pj_bias": 0.0,
    "pj_groups_sum": 14.58, "pj_per_search": 14.58,
    "pj_many_mlsa2": 12.6, "pj_few_mlsa2": 7.2, "pj_many_sl": 4.68, "pj_few_sl": 4.68,
    "pj_many_total": 17.28, "pj_few_total": 11.88,
}
# Nine groups at once: group k (SOURCES order, from 1) draws k x 0.1 mA from 2 to 7 ns of each cycle,
# V * I * 5 ns = k x 0.9 pJ; unequal, so two groups swapped or a source read for another give other figures.
NINE = [(src, None, 2.0, 7.0, (k + 1) * 0.1e-3) for k, src in enumerate(SOURCES)]
NINE_WANT = {f"pj_{g}": (k + 1) * 0.9 for k, (g, _) in enumerate(eb.GROUPS)}
NINE_WANT.update({f"pj_{g}_3to6": (k + 1) * 0.54 for k, (g, _) in enumerate(eb.GROUPS)})
NINE_WANT.update({"pj_groups_sum": 40.5, "pj_per_search": 40.5})


def waveforms(extra_supply=0.0, pulses=PULSES):
    """Columns as the bench writes them; every current negative while its source delivers. extra_supply
    adds a current (A) to i(vdd) alone, as a block on no group's source would."""
    t = [np.arange(440e-9, 500e-9, 0.5e-9), [500e-9]]
    for _, cyc, lo, hi, _ in pulses:
        for c, t0 in CYCLES:
            if cyc in (None, c):
                t.append([t0 + x * 1e-9 + d for x in (lo, hi) for d in (-RAMP / 2, RAMP / 2)])
    t = np.unique(np.concatenate(t))
    cur = {s: np.zeros_like(t) for s in SOURCES}
    for src, cyc, lo, hi, amps in pulses:
        for c, t0 in CYCLES:
            if cyc in (None, c):
                a, b = t0 + lo * 1e-9, t0 + hi * 1e-9
                # a pulse with 1 ps ramps centred on its edges: its charge is amps * (b - a)
                cur[src] += amps * np.interp(t, [a - RAMP / 2, a + RAMP / 2, b - RAMP / 2, b + RAMP / 2],
                                             [0, 1, 1, 0], left=0, right=0)
    cols = {"time": t, "v(vdd)": np.full_like(t, V), "i(vdd)": -(sum(cur.values()) + extra_supply)}
    cols.update({f"i({s})": -cur[s] for s in SOURCES})
    return cols


def write_wrdata(name, cols, drop=None, truncate=False, garble=None):
    """garble: a column whose value in the middle row is written as a word, not a number."""
    names = [n for n in cols if n != drop]
    rows = np.column_stack([cols[n] for n in names])
    lines = [" " + " ".join(f"{n:<15}" for n in names)]
    lines += [" " + " ".join(f"{x: .8e}" for x in r) for r in rows]
    if truncate:
        lines[-1] = " ".join(lines[-1].split()[:3])
    if garble:
        k = len(lines) // 2
        f = lines[k].split()
        f[names.index(garble)] = "nan0x"
        lines[k] = " " + " ".join(f)
    path = CASES / name
    path.write_text("\n".join(lines) + "\n")
    return path


def write_expect(name, cycles=CYCLES):
    path = CASES / name
    path.write_text("# cycle kind t_start_ns t_end_ns expected_match_hex\n" + "".join(
        f"{k} search {t0 * 1e9:g} {(t0 + PERIOD) * 1e9:g} 0x0000\n" for k, t0 in cycles))
    return path


def figures(text):
    out = {}
    for line in text.splitlines():
        if " = " in line:
            name, value = line.split(" = ")
            out[name.strip()] = float(value)
    return out


def run(data, expect):
    return subprocess.run([sys.executable, str(ROOT / "tools" / "energy_breakdown.py"), str(data), str(expect)],
                          capture_output=True, text=True, cwd=ROOT)


def test_two_groups_known_answer():
    """Each group's energy lands in its own group and part; swapped groups, a factor of 2, a part shifted
    or the 'many' and 'few' cycles swapped all give other figures."""
    d = write_wrdata("energy_breakdown_two_groups.dat", waveforms())
    e = write_expect("energy_breakdown_two_groups.expect")
    out = run(d, e)
    assert out.returncode == 0, out.stderr
    got = figures(out.stdout)
    for name, want in WANT.items():
        assert got[name] == pytest.approx(want, rel=1e-3, abs=1e-4), name
    assert got["cycles_many"] == 1 and got["cycles_few"] == 1
    assert "energy per search by block group" in out.stdout


def test_nine_groups_known_answer():
    """Each of the nine groups of the energy budget reads its own current: group k gives k x 0.9 pJ, so a
    swapped pair of groups, a factor of 2, a sign or a group read from another source fails."""
    d = write_wrdata("energy_breakdown_nine_groups.dat", waveforms(pulses=NINE))
    e = write_expect("energy_breakdown_nine_groups.expect")
    out = run(d, e)
    assert out.returncode == 0, out.stderr
    got = figures(out.stdout)
    assert [g for g, _ in eb.GROUPS] == ["sl", "clk_gate", "strobe", "replica", "write", "mlsa1", "mlsa2",
                                         "dummy", "bias"]
    for name, want in NINE_WANT.items():
        assert got[name] == pytest.approx(want, rel=1e-3, abs=1e-4), name
    table = [ln.split() for ln in out.stdout.splitlines()[2:11]]
    assert [r[0] for r in table] == [g for g, _ in eb.GROUPS]
    assert [float(r[-1]) for r in table] == pytest.approx([(k + 1) * 0.9 for k in range(9)], abs=1e-3)


def test_groups_within_one_percent_of_the_supply_pass():
    """i(vdd) 1.6 uA above the groups' sum (0.5 %) passes and prints both figures."""
    d = write_wrdata("energy_breakdown_half_percent.dat", waveforms(extra_supply=1.6e-6))
    e = write_expect("energy_breakdown_half_percent.expect")
    out = run(d, e)
    assert out.returncode == 0, out.stderr
    got = figures(out.stdout)
    assert got["pj_groups_sum"] == pytest.approx(14.58, rel=1e-3)
    assert got["pj_per_search"] == pytest.approx(14.58 + 1.8 * 1.6e-6 * PERIOD * 1e12, rel=1e-3)
    assert got["groups_minus_supply_pct"] == pytest.approx(-0.49, abs=0.01)


def test_parts_add_up_to_the_cycle():
    """The parts of each cycle sum to the whole cycle's energy (tools/energy.py's window), cycle by cycle."""
    cols = waveforms()
    d = write_wrdata("energy_breakdown_two_groups.dat", cols)
    e = write_expect("energy_breakdown_two_groups.expect")
    got = eb.group_energies(d, e)
    assert [k for k, _ in got] == [17, 18]
    for (_, parts), (_, t0) in zip(got, CYCLES):
        for g, src in eb.GROUPS:
            whole = eb.energy.window_energy(cols["time"], V * -cols[f"i({src})"], t0, t0 + PERIOD)
            assert sum(parts[g]) == pytest.approx(whole, rel=1e-9, abs=1e-18), g
    assert sum(got[0][1]["mlsa2"]) * 1e12 == pytest.approx(12.6, rel=1e-3)
    assert sum(got[1][1]["mlsa2"]) * 1e12 == pytest.approx(7.2, rel=1e-3)


@pytest.mark.parametrize("case", ["missing column", "missing dummy column", "truncated file", "garbled value",
                                  "a block on no group", "not a pattern search", "missing data file"])
def test_bad_input_fails(case):
    """A group's column missing (mlsa2's; the dummy's), a truncated last row, a word where a number of clk_gate's
    current should be, i(vdd) 6.5 uA above the groups' sum (2 %), a cycle that is no search of the pattern
    (cycle 1 writes) and a data file that is not there each fail with no figure printed."""
    slug = "energy_breakdown_bad_" + case.replace(" ", "_")
    cols = waveforms(extra_supply=6.5e-6 if case == "a block on no group" else 0.0)
    drop = {"missing column": "i(vml2)", "missing dummy column": "i(vdum)"}.get(case)
    d = write_wrdata(slug + ".dat", cols, drop=drop, truncate=case == "truncated file",
                     garble="i(vcg)" if case == "garbled value" else None)
    if case == "missing data file":
        d.unlink()
    e = write_expect(slug + ".expect", ((1, 445e-9),) if case == "not a pattern search" else CYCLES)
    out = run(d, e)
    assert out.returncode != 0, case
    assert " = " not in out.stdout and "error" in out.stderr, case
