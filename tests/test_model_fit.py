"""tools/model_fit.py (the model's parameters from its block benches) and the model bench's error figures."""
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
import model_bench  # noqa: E402
import model_fit  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
ROOT = Path(__file__).resolve().parents[1]
BLOCKS = ("front", "dummy", "word", "mlsa2", "bias")


def logs():
    return {b: CASES / f"model_{b}.log" for b in BLOCKS}


def fitted(**override):
    figs = {b: model_fit.read_figures(p, b) for b, p in logs().items()}
    for key, value in override.items():
        block, name = key.split("__")
        figs[block][name] = value
    return model_fit.fit(figs["front"], figs["dummy"], figs["word"], figs["mlsa2"], figs["bias"], 1.8)


def test_known_answer():
    p = fitted()
    assert p["key_sl_ns"] == pytest.approx(0.25)                # mean of 0.3 and 0.2
    assert p["clk_eval_ns"] == pytest.approx(0.5)
    assert p["e_line_pj"] == pytest.approx((2.2 - 0.6) / 32)    # per moved line, not per pair
    assert p["e_front_pj"] == pytest.approx(0.6)
    assert p["dummy_vth_v"] == pytest.approx(1.2)               # 1.0 V/ns x (1.45 - 0.25) ns
    assert p["ml1_vth_v"] == pytest.approx(1.35)                # 1.5 V/ns x 0.9 ns
    assert p["share_ratio"] == pytest.approx(0.3)               # 0.675 / (1.5 x 1.5)
    assert p["ml2_tau_ns"] == pytest.approx(0.31)
    assert p["dec_up_t0_ns"] == pytest.approx(0.7, abs=1e-6)
    assert p["dec_up_k_ns"] == pytest.approx(0.02, abs=1e-6)
    assert p["dec_down_t0_ns"] == pytest.approx(0.75, abs=1e-6)
    assert p["dec_down_k_ns"] == pytest.approx(0.03, abs=1e-6)
    assert p["p_bias_uw"] == pytest.approx(6.0)                 # 0.15 pJ in 25 ns
    assert p["wake_ns"] == pytest.approx(10.5)
    assert p["stop_strobe_ns"] == pytest.approx(1.1) and p["strobe_valid_ns"] == pytest.approx(1.0)


def test_longer_race_raises_share_denominator():
    # the same ML2 after a race twice as long means half the share ratio
    assert fitted(word__w_chg_ns=3.0)["share_ratio"] == pytest.approx(0.15)


@pytest.mark.parametrize("block,name", [("word", "w_v2_v"), ("dummy", "d_stop_ns"), ("front", "f_e_0_pj"),
                                        ("mlsa2", "m_clear_ns"), ("bias", "wake_bias_ns")])
def test_missing_figure_fails(tmp_path, block, name):
    text = "\n".join(ln for ln in logs()[block].read_text().splitlines() if not ln.startswith(name))
    with pytest.raises(model_fit.FitError, match=name):
        model_fit.parse_figures(text, block)


@pytest.mark.parametrize("bad", ["nan", "1.2.3", "", "abc"])
def test_garbled_value_fails(bad):
    text = logs()["word"].read_text().replace("w_tau_ns = 3.100000e-01", f"w_tau_ns = {bad}")
    with pytest.raises(model_fit.FitError, match="w_tau_ns"):
        model_fit.parse_figures(text, "word")


def test_no_decision_times_fails():
    text = "m_clear_ns = 0.3\nm_dec_up_10mv_ns = 0.8\n"
    with pytest.raises(model_fit.FitError, match="decision"):
        model_fit.parse_figures(text, "mlsa2")


def test_missing_file_fails(tmp_path):
    with pytest.raises(model_fit.FitError, match="cannot read"):
        model_fit.read_figures(tmp_path / "none.log", "word")


@pytest.mark.parametrize("override,match", [
    ({"word__w_match_s_v": 1.8}, "segment-2 mismatch reads a match"),
    ({"word__w_match_m_v": 0.0}, "matched word"),
    ({"word__w_v2_v": 3.0}, "share_ratio"),
    ({"word__w_vs_late_v": 0.3}, "does not decay"),
    ({"word__w_vmis1_v": 1.5}, "above the sense threshold"),
    ({"dummy__d_sd_v_per_ns": -1.0}, "dummy_slope"),
])
def test_unphysical_block_fails(override, match):
    with pytest.raises(model_fit.FitError, match=match):
        fitted(**override)


def test_cli_writes_nothing_on_failure(tmp_path):
    out = tmp_path / "params.txt"
    args = [str(logs()[b]) for b in BLOCKS]
    args[2] = str(tmp_path / "missing.log")
    assert model_fit.main(args + ["-o", str(out), "--vdd", "1.8"]) == 1
    assert not out.exists()


def test_cli_writes_every_parameter(tmp_path):
    out = tmp_path / "params.txt"
    assert model_fit.main([str(logs()[b]) for b in BLOCKS] + ["-o", str(out), "--vdd", "1.8"]) == 0
    names = [ln.split()[0] for ln in out.read_text().splitlines() if ln and not ln.startswith("#")]
    assert len(names) == len(set(names)) == 29


@pytest.mark.parametrize("model,spice,worst", [([4.0, 5.0, 6.0], [4.0, 4.0, 6.0], 25.0),
                                               ([4.0, 4.0, 6.0], [4.0, 5.0, 6.0], 20.0),
                                               ([4.4, 5.0], [4.0, 5.0], 10.0), ([5.0, 4.4], [5.0, 4.0], 10.0)])
def test_delay_error_is_the_worst_search(model, spice, worst):
    assert model_bench.delay_error_pct(model, spice) == pytest.approx(worst)


def test_delay_error_rejects_a_missing_search():
    with pytest.raises(model_bench.BenchError):
        model_bench.delay_error_pct([4.0, 5.0], [4.0])


@pytest.mark.skipif(shutil.which("iverilog") is None, reason="Icarus is not installed")
def test_model_known_search(tmp_path):
    """The model on the fitted known-answer parameters: a full match after a cut, key 0.5 ns before CLK."""
    params = tmp_path / "params.txt"
    params.write_text(model_fit.params_text(fitted(), "test"))
    table = ["1" * 16] + ["0" * 16] * 15
    res = model_bench.run_model(tmp_path, params, model_bench.cycles_text(
        table, [("search", "0" * 16, "0" * 16), ("search", "1" * 16, "0" * 16)]), 0.5)
    (c1, m1, v1, t1, e1), (c2, m2, v2, t2, e2) = res
    assert (m1, v1) == ("fffe", "1") and (m2, v2) == ("0001", "1")
    # searchline edge 0.5 - 0.25 ns before CLK; STOP 0.5 + 1.45; STROBE + 1.1; VALID + 1.0; MATCH0 rises
    # at STROBE + t_dec(V2 - VREF), V2 = 0.3 x 1.5 x (0.5 + 0.1 + ... ) is earlier than VALID here
    assert t2 == pytest.approx(0.25 + 0.5 + 1.45 + 1.1 + 1.0, abs=1e-3)
    # 32 lines moved; word 0 survives and matches, 15 words cut; bias 6 uW over 25 ns
    e = 0.6 + 32 * 0.05 + 1.25 + 16 * 0.06 + (0.3 - 0.06) + 6e-6 * 25e-9 * 1e12
    assert e2 == pytest.approx(e, abs=1e-3)


@pytest.mark.skipif(shutil.which("iverilog") is None, reason="Icarus is not installed")
def test_model_without_a_parameter_stops(tmp_path):
    params = tmp_path / "params.txt"
    text = model_fit.params_text(fitted(), "test")
    params.write_text("\n".join(ln for ln in text.splitlines() if not ln.startswith("share_ratio")) + "\n")
    with pytest.raises(model_bench.BenchError):
        model_bench.run_model(tmp_path, params, model_bench.cycles_text(["0" * 16] * 16, [("search", "0" * 16, "0" * 16)]), 0.5)


@pytest.mark.skipif(shutil.which("iverilog") is None, reason="Icarus is not installed")
def test_model_power_down_and_wake(tmp_path):
    """A search in power-down, and one less than the wake time after release, give 'x; the table is kept."""
    params = tmp_path / "params.txt"
    params.write_text(model_fit.params_text(fitted(bias__wake_bias_ns=20.0), "test"))
    table = ["1" * 16] + ["0" * 16] * 15
    k = "1" * 16
    res = model_bench.run_model(tmp_path, params, model_bench.cycles_text(
        table, [("search", k, "0" * 16), ("pd", "1", ""), ("search", k, "0" * 16), ("pd", "0", ""),
                ("search", k, "0" * 16), ("search", k, "0" * 16)]), 0.5)
    assert [(r[1], r[2]) for r in res] == [("0001", "1"), ("xxxx", "x"), ("xxxx", "x"), ("0001", "1")]
