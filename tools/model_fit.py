#!/usr/bin/env python3
"""The real-number model's parameters from the block benches of one corner (benches/model/, bias_wake).

    model_fit.py FRONT.log DUMMY.log WORD.log MLSA2.log BIAS.log -o PARAMS [--note TEXT]

Each log is ngspice's output of one block bench, read for its printed figures (`name = number`). The
parameters written (`name value` lines, `#` comments) are those that model/tenon_match.sv reads:

  front (clk_gate, in_latch, sl_driver x16, sl_replica)
    key_sl_ns        KEY edge to its searchline, the mean of SL's rise and fall
    clk_eval_ns      CLK rise to EVAL
    e_front_pj       the front's energy in a search cycle in which no searchline moves
    e_line_pj        per moved searchline: (energy with 32 lines moved - with none) / 32
  dummy (the dummy word with dummy_sense and its mlsa2, strobe_gen; 16 words' sense as load)
    chgb_fall_ns     EVAL to CHGB's fall (every charge source on)
    dummy_slope_v_per_ns  I1 / C_D: DML1's slope from 0.1 to 0.3 V
    dummy_t0_ns      where that line starts, from EVAL
    dummy_vth_v      the dummy's sense threshold: the line's value when STOP rises, so that
                     t_stop = dummy_t0_ns + dummy_vth_v / dummy_slope_v_per_ns is the measured STOP
    stop_chgb_ns, stop_strobe_ns, strobe_valid_ns   STOP to CHGB's rise, STOP to STROBE, STROBE to VALID
    e_fixed_pj       strobe_gen and the dummy word, a search cycle
    p_bias_uw        bias_mirror's supply power (IBIAS branch included) while biased
  word (three words of the compare-only level: matched, a segment-2 mismatch, a segment-1 cut; the race's
        timing from the dummy bench)
    ml1_slope_v_per_ns  I1 / C1: ML1's slope from 0.1 to 0.3 V;  ml1_t0_ns where that line starts (from CHGB)
    ml1_vth_v        the sense threshold: the line's value when MLSO rises
    share_ratio      C1 / (C1 + C2): the matched word's ML2 after the race over the line's value at CHGB's rise
    ml1_mis_v        ML1 held by one mismatching stack (I1 R_stack)
    ml2_tau_ns       a single segment-2 mismatch's decay, R_stack (C1 + C2), from ML2 0.1 and 0.6 ns after
                     the race
    e_word_cut_pj, e_word_match_pj, e_word_mis2_pj   each word's supply energy over the search cycle
  mlsa2 (decision time against overdrive)
    dec_up_t0_ns, dec_up_k_ns      MATCH rising: t = t0 + k ln(1 V / dV), least squares over the overdrives
    dec_down_t0_ns, dec_down_k_ns  MATCH falling, the same
    clear_ns         STROBE to MATCH cleared in a word cut in segment 1
  bias (bias_wake)
    wake_ns          release of power-down to M1's current within 2 % of its final value
  vref_v             the reference the benches apply (0.2 V)

Fails (FitError, exit 1, no file written) on a missing or unreadable log, a figure missing or printed twice
with different values, a value that is not a finite number, a figure out of its physical range (a slope,
time constant or threshold that is not positive, a share ratio outside 0..1, a threshold the source cannot
reach), or a block bench whose latched decisions are wrong.
"""
import argparse
import math
import re
import sys
from pathlib import Path

VREF_V = 0.2            # every model bench applies VREF = 0.2 V (through 2 kOhm)
LINES_MOVED = 32        # the front bench moves every searchline pair before its first measured search
BIAS_CYCLE_NS = 25.0    # the dummy bench's energy window

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
LINE = re.compile(rf"^\s*([A-Za-z_]\w*)\s*=\s*({NUMBER})\s*$")
ANY_ASSIGN = re.compile(r"^\s*([a-z]_\w+|wake_bias_ns|i1_ua|itail_ua|standby_bias_ua)\s*=\s*(.*?)\s*$")

NEEDS = {
    "front": ["f_key_sl_rise_ns", "f_key_sl_fall_ns", "f_clk_eval_ns", "f_clkc_eval_ns", "f_e_32_pj",
              "f_e_0_pj", "f_e_2_pj"],
    "dummy": ["d_sd_v_per_ns", "d_t0d_ns", "d_vthd_v", "d_stop_ns", "d_chgf_ns", "d_chg_ns", "d_strobe_ns",
              "d_dml2_v", "d_valid_ns", "d_e_fix_pj", "d_e_bias_pj"],
    "word": ["w_s1_v_per_ns", "w_t01_ns", "w_vth1_v", "w_mlso_ns", "w_chg_ns", "w_v2_v", "w_vmis1_v",
             "w_mlso_cut_v", "w_vs_end_v", "w_vs_late_v", "w_tau_ns", "w_match_m_v", "w_match_s_v",
             "w_match_c_v", "w_e_match_pj", "w_e_mis2_pj", "w_e_cut_pj"],
    "mlsa2": ["m_clear_ns"],
    "bias": ["wake_bias_ns", "i1_ua"],
}


class FitError(ValueError):
    """A block bench's output that cannot be fitted."""


def read_figures(path, block):
    """{name: value} of the `name = number` lines of an ngspice log; FitError if unreadable, garbled,
    or lacking a figure the block needs."""
    path = Path(path)
    try:
        text = path.read_text(errors="replace")
    except OSError as e:
        raise FitError(f"{block}: cannot read {path} ({e.strerror})") from None
    return parse_figures(text, block, str(path))


def parse_figures(text, block, where="(text)"):
    """read_figures on a log's text."""
    return parse_figures_any(text, block, NEEDS[block], where)


def parse_figures_any(text, block, needs, where="(text)"):
    """{name: value} of the `name = number` lines of a log's text; FitError if a line under a figure's name
    is garbled, a name is printed twice with different values, or a name of `needs` is missing."""
    out = {}
    for raw in text.splitlines():
        m = LINE.match(raw)
        if not m:
            g = ANY_ASSIGN.match(raw)
            if g:
                raise FitError(f"{block}: {where}: {g.group(1)} is not a number: {g.group(2)!r}")
            continue
        name, value = m.group(1), float(m.group(2))
        if not math.isfinite(value):
            raise FitError(f"{block}: {where}: {name} is not a finite number")
        if name in out and out[name] != value:
            raise FitError(f"{block}: {where}: {name} printed twice with different values")
        out[name] = value
    missing = [n for n in needs if n not in out]
    if block == "mlsa2" and not decision_points(out):
        missing.append("m_dec_up_*/m_dec_down_* (no decision time)")
    if missing:
        raise FitError(f"{block}: {where}: missing {', '.join(missing)}")
    return out


def decision_points(figs):
    """{'up': [(dv_v, t_ns)], 'down': [...]} from m_dec_up_<N>mv_ns / m_dec_down_<N>mv_ns."""
    pts = {"up": [], "down": []}
    for name, t in figs.items():
        m = re.fullmatch(r"m_dec_(up|down)_(\d+)mv_ns", name)
        if m:
            pts[m.group(1)].append((int(m.group(2)) / 1000.0, t))
    return pts if pts["up"] and pts["down"] else {}


def fit_log_line(points):
    """(t0, k) of t = t0 + k ln(1 / dv) by least squares; FitError with fewer than two overdrives or a
    decision time that is not positive."""
    if len({dv for dv, _ in points}) < 2:
        raise FitError("a decision-time fit needs at least two overdrives")
    for dv, t in points:
        if dv <= 0 or t <= 0:
            raise FitError(f"decision time {t} ns at {dv * 1000:g} mV: not positive")
    xs = [math.log(1.0 / dv) for dv, _ in points]
    ys = [t for _, t in points]
    n = len(xs)
    mx, my = sum(xs) / n, sum(ys) / n
    sxx = sum((x - mx) ** 2 for x in xs)
    k = sum((x - mx) * (y - my) for x, y in zip(xs, ys)) / sxx
    return my - k * mx, k


def positive(params, *names):
    for n in names:
        if not params[n] > 0:
            raise FitError(f"{n} = {params[n]:.6g}: must be positive")


def fit(front, dummy, word, mlsa2, bias, vdd):
    """The model's parameters (an ordered dict) from the five blocks' figures."""
    half = 0.5 * vdd
    # the block benches' own decisions must be right, or their figures describe a broken circuit
    if not word["w_match_m_v"] > half:
        raise FitError("word: the matched word's MATCH is low after the strobe")
    if not word["w_match_s_v"] < half:
        raise FitError("word: the word with a segment-2 mismatch reads a match")
    if not word["w_match_c_v"] < half:
        raise FitError("word: the word cut in segment 1 reads a match")
    if not word["w_mlso_cut_v"] < half:
        raise FitError("word: the word with a segment-1 mismatch set its MLSO")
    p = {}
    p["key_sl_ns"] = 0.5 * (front["f_key_sl_rise_ns"] + front["f_key_sl_fall_ns"])
    p["clk_eval_ns"] = front["f_clk_eval_ns"]
    p["chgb_fall_ns"] = dummy["d_chgf_ns"]
    p["dummy_t0_ns"] = dummy["d_t0d_ns"]
    p["dummy_slope_v_per_ns"] = dummy["d_sd_v_per_ns"]
    positive(p, "dummy_slope_v_per_ns")
    p["dummy_vth_v"] = p["dummy_slope_v_per_ns"] * (dummy["d_stop_ns"] - p["dummy_t0_ns"])
    p["stop_chgb_ns"] = dummy["d_chg_ns"]
    p["stop_strobe_ns"] = dummy["d_strobe_ns"]
    p["strobe_valid_ns"] = dummy["d_valid_ns"]
    p["ml1_t0_ns"] = word["w_t01_ns"]
    p["ml1_slope_v_per_ns"] = word["w_s1_v_per_ns"]
    positive(p, "ml1_slope_v_per_ns")
    p["ml1_vth_v"] = p["ml1_slope_v_per_ns"] * (word["w_mlso_ns"] - p["ml1_t0_ns"])
    p["ml1_mis_v"] = word["w_vmis1_v"]
    ramp_end = p["ml1_slope_v_per_ns"] * (word["w_chg_ns"] - p["ml1_t0_ns"])
    if not ramp_end > 0:
        raise FitError("word: the race ends before ML1 starts to charge")
    p["share_ratio"] = word["w_v2_v"] / ramp_end
    if not 0 < p["share_ratio"] < 1:
        raise FitError(f"share_ratio = {p['share_ratio']:.4g}: C1 / (C1 + C2) must lie between 0 and 1")
    if not word["w_vs_end_v"] > word["w_vs_late_v"] > 0:
        raise FitError("word: the segment-2 mismatch's ML2 does not decay after the race")
    p["ml2_tau_ns"] = word["w_tau_ns"]
    p["vref_v"] = VREF_V
    pts = decision_points(mlsa2)
    p["dec_up_t0_ns"], p["dec_up_k_ns"] = fit_log_line(pts["up"])
    p["dec_down_t0_ns"], p["dec_down_k_ns"] = fit_log_line(pts["down"])
    p["clear_ns"] = mlsa2["m_clear_ns"]
    p["e_front_pj"] = front["f_e_0_pj"]
    p["e_line_pj"] = (front["f_e_32_pj"] - front["f_e_0_pj"]) / LINES_MOVED
    p["e_fixed_pj"] = dummy["d_e_fix_pj"]
    p["e_word_cut_pj"] = word["w_e_cut_pj"]
    p["e_word_match_pj"] = word["w_e_match_pj"]
    p["e_word_mis2_pj"] = word["w_e_mis2_pj"]
    p["p_bias_uw"] = dummy["d_e_bias_pj"] / BIAS_CYCLE_NS * 1e3
    p["wake_ns"] = bias["wake_bias_ns"]
    positive(p, "key_sl_ns", "clk_eval_ns", "chgb_fall_ns", "dummy_vth_v", "stop_chgb_ns", "stop_strobe_ns",
             "strobe_valid_ns", "ml1_vth_v", "ml1_mis_v", "ml2_tau_ns", "dec_up_t0_ns", "dec_down_t0_ns",
             "clear_ns", "e_front_pj", "e_line_pj", "e_fixed_pj", "e_word_cut_pj", "e_word_match_pj",
             "e_word_mis2_pj", "p_bias_uw", "wake_ns")
    if p["ml1_mis_v"] >= p["ml1_vth_v"]:
        raise FitError("a single segment-1 mismatch holds ML1 above the sense threshold")
    return p


def params_text(p, note):
    lines = ["# tcam_core_model parameters, generated by tools/model_fit.py (do not edit).", f"# {note}"]
    lines += [f"{k} {v:.6g}" for k, v in p.items()]
    return "\n".join(lines) + "\n"


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("front")
    ap.add_argument("dummy")
    ap.add_argument("word")
    ap.add_argument("mlsa2")
    ap.add_argument("bias")
    ap.add_argument("-o", "--out", required=True)
    ap.add_argument("--vdd", type=float, required=True)
    ap.add_argument("--note", default="fitted from the block benches of benches/model/ and bias_wake")
    a = ap.parse_args(argv)
    try:
        figs = {b: read_figures(getattr(a, b), b) for b in ("front", "dummy", "word", "mlsa2", "bias")}
        p = fit(figs["front"], figs["dummy"], figs["word"], figs["mlsa2"], figs["bias"], a.vdd)
    except FitError as e:
        print(f"error: {e}", file=sys.stderr)
        return 1
    Path(a.out).write_text(params_text(p, a.note))
    for k, v in p.items():
        print(f"fit_{k} = {v:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
