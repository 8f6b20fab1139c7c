"""tools/mkcore.py's one-word view: the lumped gate loads of the 15 absent words, a known answer for one
lump, and the table of sense-path gates held against the leaves' netlists (build/spice, made by `make`); the
split-supply copy's groups."""
import re
import sys
from collections import defaultdict
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
import mkcore  # noqa: E402

SHARED = ("VBP", "CHGB", "RUN", "MLRST", "STROBE", "VREF")


def test_lump_known_answer():
    # 15 compare-stack gates of W = 0.42: one NMOS of 15 fingers, W = 6.3, everything but the gate on VSS;
    # drain area int(16 / 2) * 0.42 * 0.29 = 0.9744 um2, as the xschem symbols' rule gives for nf = 15
    f = mkcore.lump("ldsl0", "n", "SL0", 0.42, 0.15, 15).split()
    assert f[:5] == ["xldsl0", "VSS", "SL0", "VSS", "VSS"]
    assert f[5] == "sky130_fd_pr__nfet_01v8"
    p = dict(x.split("=") for x in f[6:])
    assert float(p["W"]) == pytest.approx(6.3) and p["nf"] == "15" and float(p["L"]) == 0.15
    assert float(p["ad"]) == pytest.approx(0.9744, rel=1e-3)
    g = mkcore.lump("ldvref", "p", "VREF", 2.0, 0.52, 15).split()
    assert g[1] == g[3] == g[4] == "VDD" and g[5] == "sky130_fd_pr__pfet_01v8"   # a PMOS lump sits on VDD


def leaf_devices(cell):
    """(pins, [(d, g, s, kind, W, L, nf)]) of a leaf's xschem netlist. Fails if `make` has not written it."""
    path = ROOT / "build" / "spice" / f"{cell}.spice"
    if not path.is_file():
        pytest.fail(f"{path} is missing: run make (the leaves' netlists) before the tests")
    text = re.sub(r"\n\+", " ", path.read_text())
    pins, devs = None, []
    for ln in text.splitlines():
        f = ln.split()
        if f and f[0].lower() == ".subckt":
            pins = f[2:]
        elif f and f[0][0] in "xX" and len(f) > 5 and "fet_01v8" in f[5]:
            p = dict(x.split("=", 1) for x in f[6:] if "=" in x)
            devs.append((f[1], f[2], f[3], "p" if "pfet" in f[5] else "n",
                         float(p["W"]), float(p["L"]), int(p["nf"])))
    assert pins and devs, f"{path}: no .subckt or no devices read"
    return pins, devs


def word_gate_area():
    """{(net, kind, L): total W} of the gates that one word's sense path puts on the shared nets, from the
    leaves' netlists and the instance lines of mkcore.sense()."""
    lines = []
    mkcore.sense(lines)
    total = defaultdict(float)
    for ln in lines:
        f = ln.split()
        if f[0][0] != "x":
            continue
        pins, devs = leaf_devices(f[-1])
        net_of = dict(zip(pins, f[1:-1]))
        for d, g, s, kind, w, l, nf in devs:
            if net_of.get(g) in SHARED:
                total[(net_of[g], kind, l)] += w
    return dict(total)


def test_sense_gates_match_the_leaves():
    table = defaultdict(float)
    for net, kind, w, l, n in mkcore.SENSE_GATES:
        table[(net, kind, l)] += w * n
    leaves = word_gate_area()
    assert set(table) == set(leaves)
    for k in leaves:
        assert table[k] == pytest.approx(leaves[k]), k


def test_searchline_gate_is_the_compare_stack_top():
    pins, devs = leaf_devices("tcam_cmp_cell")
    tops = [(w, l) for d, g, s, kind, w, l, nf in devs if g in ("SL", "SLB")]
    assert tops == [mkcore.CMP_GATE] * 2


def test_one_word_view():
    text = "\n".join(mkcore.array_one())
    inst = [ln.split()[0] for ln in text.splitlines() if ln and ln[0] == "x"]
    assert "xw0" in inst and "xdw" in inst and "xw1" not in inst
    assert sum(i.startswith("xldsl") for i in inst) == 32   # SL0..15 and SLB0..15
    nets = {ln.split()[2] for ln in text.splitlines() if ln.startswith("xld") and not ln.startswith("xldsl")}
    assert nets == set(SHARED)
    # every lump stands for the 15 absent words
    for ln in text.splitlines():
        if ln.startswith("xldsl"):
            assert " nf=15 " in ln


def test_split_puts_each_leaf_on_its_budget_group(tmp_path):
    """The split-supply copy (energy_breakdown bench): every leaf's supply pin on its energy-budget group, the
    dummy word's mlsa2 on the dummy's group and the words' on mlsa2's, the core's ports the nine groups in
    order, and no VDD left anywhere."""
    groups = mkcore.write_split(str(tmp_path))
    assert groups["tcam_core"] == list(mkcore.SUPPLY_GROUPS)
    assert groups["tcam_dummy_word"] == ["VDD_DUM"]
    assert groups["tcam_word"] == ["VDD_WR", "VDD_ML1", "VDD_ML2"]
    want = {"sl_driver": "VDD_SL", "clk_gate": "VDD_CLK", "strobe_gen": "VDD_STB", "sl_replica": "VDD_REP",
            "in_latch": "VDD_WR", "bl_driver": "VDD_WR", "wl_driver": "VDD_WR", "tcam_cell": "VDD_WR",
            "mlsa1": "VDD_ML1", "dummy_sense": "VDD_DUM", "bias_mirror": "VDD_BIAS"}
    seen = set()
    for f in sorted(tmp_path.glob("*_split.spice")):
        level = f.name[:-len("_split.spice")]
        for ln in f.read_text().splitlines():
            p = ln.split()
            assert "VDD" not in p, (f.name, ln)
            if not p or p[0][0] not in "xX" or p[-1] not in want and p[-1] != "mlsa2":
                continue
            cell = p[-1]
            seen.add(cell)
            if cell == "mlsa2":
                assert p[1] == ("VDD_DUM" if level == "tcam_dummy_word" else "VDD_ML2"), (f.name, ln)
            else:
                assert p[1] == want[cell], (f.name, ln)
    assert seen == set(want) | {"mlsa2"}
