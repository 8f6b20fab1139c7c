"""One ngspice run in batch mode, shared by the command benches (model_bench.py, loop_gain.py).

run(deck, cwd, minutes, error, words) runs `ngspice -b deck` in cwd with its output in cwd/run.log and
returns that log's text. It raises `error` (the caller's exception class) when ngspice does not run to its
end, exits non-zero, or writes a line with one of the failure words (an error, an abort, a singular
matrix, a step too small, no convergence, and the caller's own `words`).
"""
import re
import subprocess
from pathlib import Path

FAILURE = r"\berror\b|aborted|singular matrix|timestep too small|no convergence"


def run(deck, cwd, minutes, error, words=()):
    log = Path(cwd) / "run.log"
    try:
        with open(log, "w") as out:
            rc = subprocess.run(["ngspice", "-b", str(deck)], cwd=cwd, stdout=out, stderr=subprocess.STDOUT,
                                timeout=minutes * 60).returncode
    except (OSError, subprocess.TimeoutExpired) as e:
        raise error(f"ngspice on {deck} did not run to its end: {e}") from None
    text = log.read_text(errors="replace")
    pattern = "|".join([FAILURE, *words])
    bad = [line for line in text.splitlines() if re.search(pattern, line, re.IGNORECASE)]
    if rc != 0 or bad:
        raise error(f"ngspice failed on {deck} (exit {rc}); see {log}: " + " | ".join(bad[:3]))
    return text
