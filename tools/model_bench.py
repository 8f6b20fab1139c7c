#!/usr/bin/env python3
"""The model bench (a signoff command bench): the real-number model of tcam_core, fitted at one corner from
block benches, against the transistors on the same search.

    model_bench.py      prints  delay_error_pct = N, energy_error_pct = N (and the figures behind them)

Started in the project's root by signoff with SIGNOFF_DIR, SIGNOFF_HEADER (the kit's header for the corner),
SIGNOFF_NETLIST (the leaf cells) and SIGNOFF_CORNER, SIGNOFF_VDD set. In $SIGNOFF_DIR/<block>/ it
1. runs the block benches with ngspice, each deck with the header and the netlist included: front,
   dummy (EVAL placed after CLKC as the front measured), word (the race's timing as the dummy measured),
   mlsa2, and the project's bias_wake (benches/model/*.sp, benches/bias_wake.sp);
2. fits the model's parameters (tools/model_fit.py) into $SIGNOFF_DIR/params.txt;
3. runs model/tenon_match.sv in Icarus (iverilog -g2012) on the search_delay bench's cycles, after writing
   the compare-only table into it: a state cut in segment 1, a full match of word 0, a single mismatch of
   word 0 at bit 0, a cut again, KEY 0.5 ns before each CLK rise;
4. simulates the same search on the compare-only core (benches/model/search.sp) at the corner's supply.

delay_error_pct: the worst over the three measured searches of |model - transistors| / transistors of the
searchline edge to all outputs valid (search_delay's definition). energy_error_pct: |model - transistors| /
transistors of the supply energy of the four searches together (each from 1 ns before its CLK rise to 1 ns
before the next). model_match_errors counts the model's wrong MATCH bits against benches/search_delay.expect.
Exits 1 with no figure when a simulation fails (ngspice's exit status, an error in its log, a figure not
printed), the fit fails, Icarus fails or prints no result.
"""
import os
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import model_fit  # noqa: E402
import spicerun  # noqa: E402
import pattern as P  # noqa: E402
from benchstim import BENCHES  # noqa: E402
from mkcore import CMP_TABLE  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
MODEL = ROOT / "model" / "tenon_match.sv"
NGSPICE_MINUTES = 15
SPICEINIT = "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"
SEARCH_FIGS = ["s_delay2_ns", "s_delay3_ns", "s_delay4_ns", "s_e1_pj", "s_e2_pj", "s_e3_pj", "s_e4_pj"]
SETUP_NS = 0.5          # search_delay's key set-up


class BenchError(RuntimeError):
    """A simulation that failed or printed what cannot be read."""


# ---------------------------------------------------------------- ngspice
def ngspice(name, deck_text, out, header, netlist, params=""):
    """Write and run one block bench in out/name; its log text. BenchError if ngspice fails."""
    d = out / name
    d.mkdir(parents=True, exist_ok=True)
    (d / ".spiceinit").write_text(SPICEINIT)
    body = deck_text.replace("$ROOT", str(ROOT))
    deck = d / "run.sp"
    deck.write_text("\n".join([f"* model bench: {name}, corner {os.environ.get('SIGNOFF_CORNER', '?')},"
                               " written by tools/model_bench.py",
                               f".include {header}", f".include {netlist}", params, body, ""]))
    text = spicerun.run(deck, d, NGSPICE_MINUTES, BenchError, words=("failed",))
    return text


# ---------------------------------------------------------------- the model's testbench
TB = r"""`timescale 1ns / 1ps
// Testbench of tcam_core_model, written by tools/model_bench.py: reads cycles from +cycles=FILE, one a line:
//   W ADDR WD WX       (hex) a write;   S KEY KMASK   (hex) a search;   I   an idle cycle;
//   P LEVEL            an idle cycle at whose CLK fall PD takes LEVEL (0 or 1)
// Cycle i's CLK rises at 20 + 25 i ns; every input but KEY and KMASK changes 0.2 ns after the previous rise,
// KEY and KMASK +setup_ns=N before the rise. After each search, 24.5 ns after its rise, one line is printed:
//   RESULT cycle MATCH(hex) VALID t_search_ns e_search_pj
module tb_model;
  logic CLK = 0, SEARCH = 0, WE = 0, PD = 0;
  logic [3:0] WADDR = 0;
  logic [15:0] WD = 0, WX = 0, KEY = 0, KMASK = 0;
  wire [15:0] MATCH;
  wire VALID, bias_ok;
  real e_pj, t_ns;
  tcam_core_model dut (.CLK, .SEARCH, .WE, .PD, .WADDR, .WD, .WX, .KEY, .KMASK, .MATCH, .VALID,
                       .e_search_pj(e_pj), .t_search_ns(t_ns), .bias_ok);
  string fname, kind, line;
  real setup, rise;
  int fd, n, i, a;
  logic [15:0] v1, v2;
  initial begin
    if (!$value$plusargs("cycles=%s", fname)) $fatal(1, "no +cycles=FILE");
    if (!$value$plusargs("setup_ns=%f", setup)) setup = 24.8;
    fd = $fopen(fname, "r");
    if (fd == 0) $fatal(1, "cannot open %s", fname);
    i = 0;
    while ($fgets(line, fd)) begin
      n = $sscanf(line, "%s %h %h %h", kind, v1, v2, a);
      if (n <= 0) continue;
      rise = 20.0 + 25.0 * i;
      if (rise - 24.8 > $realtime) #(rise - 24.8 - $realtime);
      SEARCH = (kind == "S"); WE = (kind == "W");
      if (kind == "W") begin
        if (n != 4) $fatal(1, "cycle %0d: a write needs ADDR WD WX: %s", i, line);
        WADDR = v1[3:0]; WD = v2; WX = a;
      end else if (kind == "S") begin
        if (n != 3) $fatal(1, "cycle %0d: a search needs KEY KMASK: %s", i, line);
      end else if (kind == "P") begin
        if (n != 2) $fatal(1, "cycle %0d: a power-down cycle needs LEVEL: %s", i, line);
      end else if (kind != "I") $fatal(1, "cycle %0d: unknown kind %s", i, kind);
      if (rise - setup > $realtime) #(rise - setup - $realtime);
      if (kind == "S") begin KEY = v1; KMASK = v2; end
      #(rise - $realtime);
      CLK = 1;
      #12.5 CLK = 0;
      if (kind == "P") PD = v1[0];
      #12.0;
      if (kind == "S") $display("RESULT %0d %h %b %.5f %.5f", i, MATCH, VALID, t_ns, e_pj);
      i++;
    end
    $fclose(fd);
    $finish;
  end
endmodule
"""


def table_words(table):
    """(WD, WX) integers of each word of a table of MSB-first strings over 0, 1, X."""
    out = []
    for w in table:
        if len(w) != 16 or set(w) - set("01X"):
            raise BenchError(f"a table word is not 16 digits of 0, 1, X: {w!r}")
        out.append((int(w.replace("X", "0"), 2), int("".join("1" if c == "X" else "0" for c in w), 2)))
    return out


def cycles_text(table, cycles):
    """The testbench's cycle file: the table written word by word, then the cycles ((kind, key, kmask); kind
    "pd" takes PD's level in place of the key)."""
    lines = [f"W {a:x} {wd:04x} {wx:04x}" for a, (wd, wx) in enumerate(table_words(table))]
    for kind, key, kmask in cycles:
        if kind == "pd":
            lines.append(f"P {key}")
        else:
            lines.append("I" if kind == "idle" else f"S {int(key, 2):04x} {int(kmask, 2):04x}")
    return "\n".join(lines) + "\n"


def run_model(workdir, params, cycles, setup_ns):
    """Compile and run the model on the cycles; [(cycle, match, valid, t_ns, e_pj)] of its searches."""
    workdir.mkdir(parents=True, exist_ok=True)
    (workdir / "tb_model.sv").write_text(TB)
    (workdir / "cycles.txt").write_text(cycles)
    vvp = workdir / "tb_model.vvp"
    try:
        r = subprocess.run(["iverilog", "-g2012", "-o", str(vvp), str(MODEL), str(workdir / "tb_model.sv")],
                           capture_output=True, text=True, timeout=300)
        if r.returncode != 0:
            raise BenchError(f"iverilog failed: {r.stdout}{r.stderr}")
        r = subprocess.run(["vvp", "-n", str(vvp), f"+model_params={params}",
                            f"+cycles={workdir / 'cycles.txt'}", f"+setup_ns={setup_ns}"],
                           capture_output=True, text=True, timeout=3600)
    except (OSError, subprocess.TimeoutExpired) as e:
        raise BenchError(f"Icarus did not run to its end: {e}") from None
    (workdir / "vvp.log").write_text(r.stdout + r.stderr)
    if r.returncode != 0 or "FATAL" in r.stdout + r.stderr:
        raise BenchError(f"the model's simulation failed; see {workdir / 'vvp.log'}")
    res = []
    for ln in r.stdout.splitlines():
        if ln.startswith("RESULT"):
            f = ln.split()
            if len(f) != 6:
                raise BenchError(f"a garbled result line from the model: {ln!r}")
            res.append((int(f[1]), f[2], f[3], float(f[4]), float(f[5])))
    if not res:
        raise BenchError(f"the model printed no result; see {workdir / 'vvp.log'}")
    return res


def delay_error_pct(model_ns, spice_ns):
    """The worst over the searches of |model - transistors| / transistors, in per cent."""
    if len(model_ns) != len(spice_ns) or not model_ns:
        raise BenchError("the model and the transistors do not give the same searches")
    if not all(s > 0 for s in spice_ns):
        raise BenchError("a transistor search's delay is not positive")
    return max(abs(m - s) / s * 100 for m, s in zip(model_ns, spice_ns))


def search_cycles():
    b = BENCHES["search_delay"]
    if b.get("setup_ns") != SETUP_NS:
        raise BenchError("the search_delay bench's key set-up is not the model bench's")
    return [(c["kind"], c.get("key", P.Z), c.get("kmask", P.Z)) for c in b["cyc"]]


def expected_vectors():
    rows = P.read_expect(ROOT / "benches" / "search_delay.expect")
    return [r[4] for r in rows if r[1] == "search"]


def run(env):
    out = Path(env["SIGNOFF_DIR"]).resolve()
    header, netlist = Path(env["SIGNOFF_HEADER"]).resolve(), Path(env["SIGNOFF_NETLIST"]).resolve()
    vdd = float(env["SIGNOFF_VDD"])
    for p in (header, netlist):
        if not p.is_file():
            raise BenchError(f"{p} is missing")
    deck = {n: (ROOT / "benches" / "model" / f"{n}.sp").read_text() for n in ("front", "dummy", "word", "mlsa2",
                                                                               "search")}
    figs = {}
    figs["front"] = model_fit.parse_figures(ngspice("front", deck["front"], out, header, netlist), "front")
    t_ce = figs["front"]["f_clkc_eval_ns"]
    figs["dummy"] = model_fit.parse_figures(
        ngspice("dummy", deck["dummy"], out, header, netlist, f".param t_ce={t_ce:.5g}n"), "dummy")
    d = figs["dummy"]
    t_chg = d["d_stop_ns"] + d["d_chg_ns"] - d["d_chgf_ns"]
    t_str = d["d_strobe_ns"] - d["d_chg_ns"]
    figs["word"] = model_fit.parse_figures(
        ngspice("word", deck["word"], out, header, netlist, f".param t_chg={t_chg:.5g}n t_str={t_str:.5g}n"),
        "word")
    figs["mlsa2"] = model_fit.parse_figures(ngspice("mlsa2", deck["mlsa2"], out, header, netlist), "mlsa2")
    figs["bias"] = model_fit.parse_figures(
        ngspice("bias", (ROOT / "benches" / "bias_wake.sp").read_text(), out, header, netlist), "bias")
    p = model_fit.fit(figs["front"], figs["dummy"], figs["word"], figs["mlsa2"], figs["bias"], vdd)
    params = out / "params.txt"
    params.write_text(model_fit.params_text(
        p, f"corner {env.get('SIGNOFF_CORNER', '?')}, VDD {vdd:g} V: fitted by tools/model_bench.py from the "
           f"block benches in {out}"))
    # the model on the search
    res = run_model(out / "icarus", params, cycles_text(CMP_TABLE, search_cycles()), SETUP_NS)
    first = len(CMP_TABLE)
    by_cycle = {c - first: r for c, *r in res}
    want = expected_vectors()
    if sorted(by_cycle) != [1, 2, 3, 4] or len(want) != 4:
        raise BenchError(f"the model's searches are cycles {sorted(by_cycle)}, expected 1 to 4")
    wrong = sum(bin(int(by_cycle[k + 1][0], 16) ^ want[k]).count("1") if "x" not in by_cycle[k + 1][0].lower()
                else 16 for k in range(4))
    # the transistors on the same search
    s = model_fit.parse_figures_any(ngspice("search", deck["search"], out, header, netlist), "search", SEARCH_FIGS)
    t_model = [by_cycle[k][2] for k in (2, 3, 4)]
    t_spice = [s[f"s_delay{k}_ns"] for k in (2, 3, 4)]
    err = delay_error_pct(t_model, t_spice)
    for k, tm, ts in zip((2, 3, 4), t_model, t_spice):
        print(f"model_delay{k}_ns = {tm:.4f}")
        print(f"spice_delay{k}_ns = {ts:.4f}")
    e_model = sum(by_cycle[k][3] for k in (1, 2, 3, 4))
    e_spice = sum(s[f"s_e{k}_pj"] for k in (1, 2, 3, 4))
    if not e_spice > 0:
        raise BenchError("the transistor search's energy is not positive")
    for k in (1, 2, 3, 4):
        print(f"model_e{k}_pj = {by_cycle[k][3]:.4f}")
        print(f"spice_e{k}_pj = {s[f's_e{k}_pj']:.4f}")
    for k, v in p.items():
        print(f"fit_{k} = {v:.6g}")
    print(f"fit_stop_ns = {p['dummy_t0_ns'] + p['dummy_vth_v'] / p['dummy_slope_v_per_ns']:.4f}")
    print(f"model_match_errors = {wrong}")
    print(f"model_pj_per_search = {e_model / 4:.4f}")
    print(f"spice_pj_per_search = {e_spice / 4:.4f}")
    print(f"energy_error_pct = {abs(e_model - e_spice) / e_spice * 100:.3f}")
    print(f"delay_error_pct = {err:.3f}")


def main():
    missing = [k for k in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD") if not os.environ.get(k)]
    try:
        if missing:
            raise BenchError(f"not started by signoff: {' '.join(missing)} not set")
        run(os.environ)
    except (BenchError, model_fit.FitError, OSError) as e:
        print(f"error: {e}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
