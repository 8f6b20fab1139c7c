"""tools/setup_sweep.py: the key edges of the stimulus it writes lie the asked time before each CLK rise."""
import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
import setup_sweep  # noqa: E402


def edges(stim, net):
    m = re.search(rf"^V{net} \S+ 0 PWL\((.*?)\)", stim, re.S | re.M)
    pts = m.group(1).replace("\n+", " ").split()
    return [float(pts[i].rstrip("n")) for i in range(0, len(pts), 2)]


@pytest.mark.parametrize("s", [0.3, 0.0, -0.1])
def test_key_edge_before_each_rise(tmp_path, s):
    setup_sweep.write(tmp_path, [s])
    stim = (tmp_path / f"{setup_sweep.tag(s)}.stim").read_text()
    rises = [t for t in edges(stim, "clk")[1::4]]          # the first point of each CLK rise
    key = edges(stim, "key15")                             # 0, then pairs: edge start, edge end
    starts = key[1::2]
    assert rises[:2] == [20.0, 45.0]
    for t in starts:                                       # every key edge starts s before a CLK rise
        assert any(abs((r - t) - s) < 1e-9 for r in rises), (t, s)
    conf = (tmp_path / "tenon_match.toml").read_text()
    assert f'name = "{setup_sweep.tag(s)}"' in conf and 'include = "signoff/tenon_match.limits.toml"' in conf


def test_tags_are_distinct_and_signed():
    assert [setup_sweep.tag(s) for s in (0.1, 0, -0.1)] == ["key_s0p1", "key_s0", "key_sm0p1"]
