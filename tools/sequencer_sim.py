#!/usr/bin/env python3
"""The sequencer's logic figures, from Icarus: compiles and runs the self-checking bench around the model
(tests/logic/sequencer_tb.sv with model/tenon_match.sv) and the reset test (tests/logic/sequencer_reset_tb.sv),
and prints

    failures = N          failed checks of the bench
    reset_unknowns = N    X or Z output bits seen after reset

    python3 tools/sequencer_sim.py [--params model/params_tt.txt] [--out DIR]

Run from the project's root. Work goes to DIR, else $SIGNOFF_DIR, else build/seq/sim. A compile that
fails, a run that exits non-zero or stops before its summary ($fatal, a time-out, a crash), or output
without exactly one summary figure of each kind, ends the script with exit 1 and no figure.
"""
import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

RTL = ["rtl/sequencer.sv"]
MODEL = "model/tenon_match.sv"
BENCH = "tests/logic/sequencer_tb.sv"
RESET = "tests/logic/sequencer_reset_tb.sv"
MINUTES = 5


class SimError(Exception):
    pass


def figure(text, name):
    """The one value printed as 'name = N' (a whole number >= 0) in a run's output."""
    found = re.findall(rf"(?m)^{re.escape(name)}\s*=\s*(\S+)\s*$", text)
    if len(found) != 1:
        raise SimError(f"expected one line '{name} = N', found {len(found)}")
    if not re.fullmatch(r"\d+", found[0]):
        raise SimError(f"'{name} = {found[0]}' is not a count")
    return int(found[0])


def check_run(text, returncode, name):
    """A run counts only if it exited 0, reached $finish and raised no $fatal or error."""
    if returncode != 0:
        raise SimError(f"{name}: vvp exited {returncode}")
    if re.search(r"(?mi)^(FATAL|ERROR)\b|\$fatal|: error:", text):
        raise SimError(f"{name}: the run reports an error")
    if "$finish called" not in text:
        raise SimError(f"{name}: the run did not reach $finish")


def run(cmd, log, cwd):
    try:
        p = subprocess.run(cmd, cwd=cwd, capture_output=True, text=True, timeout=MINUTES * 60)
    except subprocess.TimeoutExpired:
        raise SimError(f"{' '.join(cmd[:2])}: over {MINUTES} minutes")
    except FileNotFoundError as e:
        raise SimError(str(e))
    text = p.stdout + p.stderr
    log.write_text(text)
    return text, p.returncode


def simulate(root, out, params):
    out.mkdir(parents=True, exist_ok=True)
    for f in RTL + [MODEL, BENCH, RESET]:
        if not (root / f).is_file():
            raise SimError(f"missing {f}")
    if not (root / params).is_file():
        raise SimError(f"missing {params}")
    results = {}
    jobs = [("bench", RTL + [MODEL, BENCH], [f"+model_params={root / params}"], "failures"),
            ("reset", RTL + [RESET], [], "reset_unknowns")]
    for name, sources, plusargs, key in jobs:
        vvp = out / f"{name}.vvp"
        text, rc = run(["iverilog", "-g2012", "-Wall", "-o", str(vvp)] + [str(root / s) for s in sources],
                       out / f"{name}_compile.log", root)
        if rc != 0 or not vvp.is_file():
            raise SimError(f"{name}: compile failed:\n{text}")
        text, rc = run(["vvp", "-n", str(vvp)] + plusargs, out / f"{name}.log", root)
        check_run(text, rc, name)
        results[key] = figure(text, key)
        print(f"{name}: {out / (name + '.log')}")
    return results


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--params", default="model/params_tt.txt", help="the model's parameter file")
    ap.add_argument("--out", help="work folder")
    a = ap.parse_args(argv)
    root = Path.cwd()
    out = Path(a.out or os.environ.get("SIGNOFF_DIR") or root / "build/seq/sim")
    try:
        results = simulate(root, out, a.params)
    except SimError as e:
        print(f"sequencer_sim: {e}", file=sys.stderr)
        return 1
    print(f"failures = {results['failures']}")
    print(f"reset_unknowns = {results['reset_unknowns']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
