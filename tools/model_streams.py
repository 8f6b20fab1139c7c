#!/usr/bin/env python3
"""Long search streams on the real-number model: energy per search, its spread, and the share of words cut
in segment 1, at the corners whose parameters the model bench fitted.

    model_streams.py --params tt=FILE --params ss_cold=FILE ... [--searches 10000] [--run NAME]
                     [--md docs/model-streams.md] [--png docs/model_energy.png] [--default model/params_tt.txt]

For each corner, two streams of --searches searches (fixed seeds):
  random   ten random tables (each digit X with probability 0.1, else 0 or 1), each written and then searched
           with --searches / 10 uniformly random keys, KMASK 0;
  prefix   ten tables whose first six bits (segment 1) are the same in every word, searched with keys that
           carry the same six bits: every word survives segment 1, selective precharge saves nothing.
KEY and KMASK change 0.5 ns before each CLK rise (the datasheet's set-up), 25 ns cycles. The model
(model/tenon_match.sv, through tools/model_bench.py's testbench) gives each search's energy and delay; the
words cut in segment 1 and the expected MATCH are counted here from the table and the key, and a model MATCH
that differs from them is reported (model_match_errors). Writes the markdown table (--md), a small plot of
energy per search against the words that survive segment 1 (--png), and, with --default, copies the tt
parameters to that file with a header naming this generator. Exits 1 when a parameter file is missing or the
model fails.
"""
import argparse
import random
import statistics
import sys
from datetime import datetime, timezone
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import model_bench  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
SEEDS = {"random": 1, "prefix": 2}
TABLES = 10
SEG1 = 6


def digit(rng):
    r = rng.random()
    return "X" if r < 0.1 else ("0" if r < 0.55 else "1")


def stream(kind, n, seed):
    """[(table, [keys])] of TABLES tables, n searches in all."""
    rng = random.Random(seed)
    out = []
    for _ in range(TABLES):
        if kind == "random":
            table = ["".join(digit(rng) for _ in range(16)) for _ in range(16)]
            keys = ["".join(rng.choice("01") for _ in range(16)) for _ in range(n // TABLES)]
        else:
            prefix = "".join(rng.choice("01") for _ in range(SEG1))
            table = [prefix + "".join(digit(rng) for _ in range(16 - SEG1)) for _ in range(16)]
            keys = [prefix + "".join(rng.choice("01") for _ in range(16 - SEG1)) for _ in range(n // TABLES)]
        out.append((table, keys))
    return out


def digit_match(d, k):
    return d == "X" or d == k


def cut_words(table, key):
    return sum(1 for w in table if not all(digit_match(d, k) for d, k in zip(w[:SEG1], key[:SEG1])))


def expected(table, key):
    return sum(1 << i for i, w in enumerate(table) if all(digit_match(d, k) for d, k in zip(w, key)))


def run_stream(params, kind, n, work):
    """Per search: (energy pJ, delay ns, words cut in segment 1); and the count of wrong MATCH bits."""
    rows, wrong = [], 0
    for t, (table, keys) in enumerate(stream(kind, n, SEEDS[kind])):
        res = model_bench.run_model(work / f"{kind}{t}", params, model_bench.cycles_text(
            table, [("search", k, "0" * 16) for k in keys]), 0.5)
        if len(res) != len(keys):
            raise model_bench.BenchError(f"{kind} table {t}: {len(res)} results for {len(keys)} searches")
        for (cyc, match, valid, t_ns, e_pj), key in zip(res, keys):
            if "x" in match.lower() or valid != "1":
                raise model_bench.BenchError(f"{kind} table {t}: the model gave MATCH {match} VALID {valid}")
            wrong += bin(int(match, 16) ^ expected(table, key)).count("1")
            rows.append((e_pj, t_ns, cut_words(table, key)))
    return rows, wrong


def summary(rows):
    e = [r[0] for r in rows]
    t = [r[1] for r in rows]
    es = sorted(e)
    return {"n": len(rows), "e_mean": statistics.fmean(e), "e_sd": statistics.pstdev(e),
            "e_p1": es[len(es) // 100], "e_p99": es[(99 * len(es)) // 100], "e_max": es[-1],
            "cut_share": statistics.fmean(r[2] for r in rows) / 16, "t_mean": statistics.fmean(t), "t_max": max(t)}


def plot(results, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fig, ax = plt.subplots(figsize=(6.4, 3.2), dpi=80)
    marks = {"random": "o", "prefix": "s"}
    for (corner, kind), (rows, _) in sorted(results.items()):
        by = {}
        for e, _, cut in rows:
            by.setdefault(16 - cut, []).append(e)
        xs = sorted(by)
        ax.plot(xs, [statistics.fmean(by[x]) for x in xs], marker=marks[kind], ms=3, lw=1,
                label=f"{corner}, {kind}")
    ax.set_xlabel("words surviving segment 1")
    ax.set_ylabel("energy per search (pJ)")
    ax.set_title("tcam_core_model: energy per search (model)", fontsize=9)
    ax.grid(True, lw=0.3)
    ax.legend(fontsize=6, ncol=2)
    fig.tight_layout()
    fig.savefig(path)


def markdown(results, params, n, run):
    date = datetime.now(timezone.utc).strftime("%Y-%m-%d")
    lines = ["# Long search streams on the real-number model", "",
             f"Generated by `tools/model_streams.py` (`make model-streams`) on {date}; do not edit. Figures are from "
             "the **model** (model/tenon_match.sv), not from transistors: its parameters were fitted by the model "
             f"bench (`signoff sim ... model`, run {run}) from block benches on the leaf schematics with the sense "
             "path extracted from its drawn layout, as signoff/tenon_match.toml gives it. Parameter files:", ""]
    lines += [f"- {c}: `{p}`" for c, p in sorted(params.items())]
    lines += ["", f"Each stream: {n} searches over ten tables, fixed seeds, KEY 0.5 ns before CLK, 25 ns cycles. "
              "*random*: random tables (X with probability 0.1) and random keys; *prefix*: every word carries the "
              "same first six bits and every key carries them too, so no word is cut in segment 1. The model's delay is "
              "the same for every search of a corner: VALID follows the dummy word's own race and decision, and "
              "every word's MATCH edge comes before it.", "",
              "| corner | stream | searches | energy mean (pJ) | sd (pJ) | 1 % to 99 % (pJ) | max (pJ) | "
              "words cut in segment 1 | delay mean (ns) | delay max (ns) | model MATCH errors |",
              "|---|---|---|---|---|---|---|---|---|---|---|"]
    for (corner, kind), (rows, wrong) in sorted(results.items()):
        s = summary(rows)
        lines.append(f"| {corner} | {kind} | {s['n']} | {s['e_mean']:.3f} | {s['e_sd']:.3f} | "
                     f"{s['e_p1']:.3f} to {s['e_p99']:.3f} | {s['e_max']:.3f} | {100 * s['cut_share']:.1f} % | "
                     f"{s['t_mean']:.3f} | {s['t_max']:.3f} | {wrong} |")
    lines += ["", "![energy per search against the words surviving segment 1](model_energy.png)", ""]
    return "\n".join(lines)


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--params", action="append", required=True, help="CORNER=FILE")
    ap.add_argument("--searches", type=int, default=10000)
    ap.add_argument("--run", default="(not named)")
    ap.add_argument("--md", default=str(ROOT / "docs" / "model-streams.md"))
    ap.add_argument("--png", default=str(ROOT / "docs" / "model_energy.png"))
    ap.add_argument("--default", help="copy the tt parameters here, with a generated-file header")
    ap.add_argument("--work", default=str(ROOT / "build" / "model" / "streams"))
    a = ap.parse_args(argv)
    try:
        params = {}
        for p in a.params:
            corner, _, f = p.partition("=")
            if not f or not Path(f).is_file():
                raise model_bench.BenchError(f"no parameter file for {corner}: {f!r}")
            params[corner] = f
        if a.searches < TABLES or a.searches % TABLES:
            raise model_bench.BenchError(f"--searches must be a multiple of {TABLES}")
        results = {}
        for corner, f in params.items():
            for kind in ("random", "prefix"):
                results[(corner, kind)] = run_stream(Path(f).resolve(), kind, a.searches,
                                                     Path(a.work) / corner)
    except model_bench.BenchError as e:
        print(f"error: {e}", file=sys.stderr)
        return 1
    Path(a.md).write_text(markdown(results, params, a.searches, a.run))
    plot(results, a.png)
    if a.default:
        if "tt" not in params:
            print("error: --default needs the tt parameters", file=sys.stderr)
            return 1
        body = [ln for ln in Path(params["tt"]).read_text().splitlines() if not ln.startswith("#")]
        Path(a.default).write_text("\n".join(
            ["# tcam_core_model parameters at tt (1.8 V, 27 C): the model's default. Generated: fitted by "
             "tools/model_fit.py in the model bench (tools/model_bench.py)",
             f"# and copied here by tools/model_streams.py (make model-streams) from {params['tt']} (run {a.run}); "
             "do not edit."] + body) + "\n")
    print(Path(a.md).read_text())
    return 0


if __name__ == "__main__":
    sys.exit(main())
