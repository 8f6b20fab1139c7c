"""tools/match_post.py: a bench's wrong MATCH bits under the figure's name (inputs in tests/cases/)."""
import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "tools"))
import match_post  # noqa: E402
from test_check_match import bits, outputs  # noqa: E402
from test_energy import write_expect, write_wrdata  # noqa: E402

# cycle, kind, expected vector, MATCH written at the strobe; 3 wrong bits in all (1 in cycle 2, 2 in cycle 4)
RETENTION = [(1, "search", 0x00F0, 0x00F0), (2, "search", 0x1234, 0x1235), (3, "search", 0xFFFF, 0xFFFF),
             (4, "search", 0x8001, 0x8181), (5, "search", 0x0000, 0x0000)]


def case(name, rows):
    """wrdata and expect files tests/cases/matchpost_NAME.*; VALID high in every search."""
    d = write_wrdata(f"matchpost_{name}.dat", outputs({k: (bits(m), 1) for k, _, _, m in rows}, rows[-1][0] + 2))
    e = write_expect(f"matchpost_{name}.expect", [(k, kind, x) for k, kind, x, _ in rows])
    return d, e


def project(tmp_path, monkeypatch, name, data, expect):
    """A project root of its own (the cwd) with benches/NAME.expect and $SIGNOFF_DIR/NAME.dat copied
    from the case's files (None: left out)."""
    (tmp_path / "benches").mkdir()
    (tmp_path / "run").mkdir()
    if data is not None:
        shutil.copy(data, tmp_path / "run" / f"{name}.dat")
    if expect is not None:
        shutil.copy(expect, tmp_path / "benches" / f"{name}.expect")
    monkeypatch.chdir(tmp_path)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))


def test_known_count_under_the_figure_name(tmp_path, monkeypatch, capsys):
    d, e = case("retention", RETENTION)
    project(tmp_path, monkeypatch, "retention", d, e)
    assert match_post.main(["retention", "retention_errors"]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines[-1] == "retention_errors = 3"
    assert [ln.split()[:3] for ln in lines[:-1]] == [["#", "cycle", "2"], ["#", "cycle", "4"]]
    assert lines[0].endswith("1 errors") and lines[1].endswith("2 errors")


def test_default_figure_is_errors(tmp_path, monkeypatch, capsys):
    rows = [(1, "search", 0x0F0F, 0x0F0F), (2, "search", 0x4000, 0x0000), (3, "search", 0xFFFF, 0xFFFF)]
    d, e = case("default", rows)
    project(tmp_path, monkeypatch, "margin", d, e)
    assert match_post.main(["margin"]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines[-1] == "errors = 1" and len(lines) == 2 and lines[0].startswith("# cycle 2 search")


def test_clean_run_gives_zero(tmp_path, monkeypatch, capsys):
    d, e = case("clean", [(k, kind, x, x) for k, kind, x, _ in RETENTION])
    project(tmp_path, monkeypatch, "retention", d, e)
    assert match_post.main(["retention", "retention_errors"]) == 0
    assert capsys.readouterr().out.splitlines() == ["retention_errors = 0"]


def test_no_signoff_dir_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    monkeypatch.chdir(ROOT)
    assert match_post.main(["retention", "retention_errors"]) == 1
    out = capsys.readouterr()
    assert out.out == "" and "SIGNOFF_DIR" in out.err


@pytest.mark.parametrize("missing", ["data", "expect"])
def test_missing_file_fails(missing, tmp_path, monkeypatch, capsys):
    d, e = case("retention", RETENTION)
    project(tmp_path, monkeypatch, "retention", None if missing == "data" else d, None if missing == "expect" else e)
    assert match_post.main(["retention", "retention_errors"]) == 1
    out = capsys.readouterr()
    assert out.out == "" and "retention_errors not measured" in out.err


def test_missing_column_fails(tmp_path, monkeypatch, capsys):
    d, e = case("missing_column", RETENTION)
    d.write_text(d.read_text().replace("v(match3)", "v(matchx)", 1))
    project(tmp_path, monkeypatch, "retention", d, e)
    assert match_post.main(["retention", "retention_errors"]) == 1
    out = capsys.readouterr()
    assert out.out == "" and "v(match3)" in out.err


@pytest.mark.parametrize("argv", [[], ["a", "b", "c"]])
def test_wrong_arguments(argv, capsys):
    assert match_post.main(argv) == 2
    assert capsys.readouterr().out == ""
