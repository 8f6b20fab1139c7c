"""tools/sequencer_sim.py: the logic figures read from Icarus runs."""
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "tools"))
import sequencer_sim as ss  # noqa: E402


def log(name):
    return (CASES / name).read_text()


def test_known_figures():
    text = log("seqsim_bench_pass.log")
    ss.check_run(text, 0, "bench")
    assert ss.figure(text, "failures") == 0
    assert ss.figure(log("seqsim_bench_failing.log"), "failures") == 3
    assert ss.figure(log("seqsim_reset_pass.log"), "reset_unknowns") == 2


@pytest.mark.parametrize("case, rc, says", [
    ("seqsim_bench_fatal.log", 0, "error"),          # the model's $fatal (e.g. a missing parameter)
    ("seqsim_bench_truncated.log", 0, "$finish"),    # stopped before its summary
    ("seqsim_bench_pass.log", 1, "exited 1"),        # vvp failed
])
def test_failed_run(case, rc, says):
    with pytest.raises(ss.SimError, match=r".*" + says.replace("$", r"\$")):
        ss.check_run(log(case), rc, "bench")


@pytest.mark.parametrize("case", ["seqsim_bench_garbled.log", "seqsim_bench_twice.log", "seqsim_reset_pass.log"])
def test_unparsed_figure(case):
    with pytest.raises(ss.SimError):
        ss.figure(log(case), "failures")


def test_missing_model_fails(tmp_path):
    (tmp_path / "rtl").mkdir()
    shutil.copy(ROOT / "rtl/sequencer.sv", tmp_path / "rtl")
    p = subprocess.run([sys.executable, str(ROOT / "tools/sequencer_sim.py"), "--out", str(tmp_path / "o")],
                       cwd=tmp_path, capture_output=True, text=True)
    assert p.returncode == 1
    assert "missing model/tenon_match.sv" in p.stderr
    assert "failures =" not in p.stdout


@pytest.mark.skipif(shutil.which("iverilog") is None, reason="needs Icarus")
def test_compile_error_fails(tmp_path):
    for f in ["rtl/sequencer.sv", "tests/logic/sequencer_tb.sv", "tests/logic/sequencer_reset_tb.sv"]:
        (tmp_path / f).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(ROOT / f, tmp_path / f)
    (tmp_path / "model").mkdir()
    (tmp_path / "model/tenon_match.sv").write_text("module tcam_core_model (\n")   # garbled
    (tmp_path / "model/params_tt.txt").write_text("wake_ns 10\n")
    p = subprocess.run([sys.executable, str(ROOT / "tools/sequencer_sim.py"), "--out", str(tmp_path / "o")],
                       cwd=tmp_path, capture_output=True, text=True)
    assert p.returncode == 1
    assert "compile failed" in p.stderr
    assert "failures =" not in p.stdout
