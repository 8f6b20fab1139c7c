#!/usr/bin/env python3
"""Phase margin of bias_mirror's release servo: the bias_servo bench (a signoff command bench).

    loop_gain.py        prints  phase_margin_deg = X, unity_gain_mhz = F, loop_gain_dc_db = G
                        (and unity_crossings = N)

Started in the project's root with SIGNOFF_DIR, SIGNOFF_HEADER (the kit's header for the corner),
SIGNOFF_NETLIST (the cell bias_mirror) and SIGNOFF_CORNER set. It
- copies subckt bias_mirror into $SIGNOFF_DIR/bias_mirror_loop.spice as subckt bias_mirror_loop, whose
  MD has its gate on a new net MDG, and whose ports add DG (the gate net, driven from BST in the
  window), MDG and the timer node TM2 (held at VDD by the deck, so the window stays open);
- runs benches/bias_servo.sp twice with ngspice (.op, then .ac), in $SIGNOFF_DIR/v with the probe's
  voltage injected (inj_v=1, inj_i=0) and in $SIGNOFF_DIR/i with its current injected (inj_v=0,
  inj_i=1); each run writes loop.dat (wrdata of v(dg), v(mdg), i(vprb));
- combines the two runs into the loop gain T by Middlebrook's double injection (the same two runs
  as Tian's probe), and reads the phase margin at each 0 dB crossing of T; the worst is printed.

Conventions (see benches/bias_servo.sp): vprb is "vprb mdg dg" (MDG = DG + v_inj) and iprb drives
the current i_inj into DG. With the loop running from MD's gate (MDG, the load side) round to DG (the
driving side):
    voltage run:  Tv = -v(dg) / v(mdg)
    current run:  i_load = -i(vprb) (into MD's gate);  i_drv = i_load - i_inj (out of the DG side);
                  Ti = -i_drv / i_load
    T = (Tv * Ti - 1) / (Tv + Ti + 2)
T is the return ratio of a negative-feedback loop: positive and real at low frequency. The phase
margin at a crossing is 180 degrees plus T's phase there, the phase unwrapped from the lowest
frequency. Exits 1 with no figure if ngspice fails, an input is missing or cannot be read, the
window is not open or the integrator SRV sits within 0.1 V of a rail at the operating point, T is
not negative feedback at the lowest frequency, or |T| never crosses 1.
"""
import os
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import spicerun  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches" / "bias_servo.sp"
CELL = "bias_mirror"
LOOP_CELL = "bias_mirror_loop"
PROBE_DEVICE = "XMD"      # the unit diode; the probe goes between its gate and the net DG
GATE_NET = "DG"
TIMER_NET = "TM2"
DATA = "loop.dat"
RUNS = {"v": (1.0, 0.0), "i": (0.0, 1.0)}   # run: (inj_v, inj_i)
F_START, F_STOP = 1e3, 100e9                 # the deck's .ac range
NGSPICE_MINUTES = 10


class LoopGainError(ValueError):
    """An input that cannot be read, or a loop gain with no phase margin to report."""


# ---------------------------------------------------------------- reading an .ac wrdata file
def read_ac(path):
    """An .ac wrdata file (set wr_singlescale, wr_vecnames) as (frequency, {lower-case name: complex
    array}). Each vector is two columns (real, imaginary) under the same name."""
    path = Path(path)
    try:
        with open(path) as f:
            names = f.readline().lower().split()
            rows = [line.split() for line in f if line.strip()]
    except OSError as e:
        raise LoopGainError(f"{path}: cannot read ({e.strerror})") from None
    if not names or names[0] != "frequency":
        raise LoopGainError(f"{path}: the first line is not a header starting with 'frequency'")
    if len(names) < 3 or (len(names) - 1) % 2:
        raise LoopGainError(f"{path}: the header does not hold (real, imaginary) column pairs")
    vecs = names[1::2]
    if names[2::2] != vecs:
        raise LoopGainError(f"{path}: the header's columns are not (real, imaginary) pairs of one name")
    if len(rows) < 10:
        raise LoopGainError(f"{path}: fewer than ten rows of data")
    try:
        data = np.array([[float(x) for x in r] for r in rows if len(r) == len(names)])
    except ValueError as e:
        raise LoopGainError(f"{path}: garbled data ({e})") from None
    if data.shape[0] != len(rows):
        bad = next(i for i, r in enumerate(rows) if len(r) != len(names))
        raise LoopGainError(f"{path}: row {bad + 2} has {len(rows[bad])} values under {len(names)} names "
                            "(truncated or garbled)")
    if not np.all(np.isfinite(data)):
        raise LoopGainError(f"{path}: a value is not a finite number")
    freq = data[:, 0]
    if freq[0] <= 0 or np.any(np.diff(freq) <= 0):
        raise LoopGainError(f"{path}: the frequencies are not positive and rising")
    return freq, {n: data[:, 1 + 2 * k] + 1j * data[:, 2 + 2 * k] for k, n in enumerate(vecs)}


def vector(vecs, name, path):
    if name not in vecs:
        raise LoopGainError(f"{path}: no vector {name} (have: {' '.join(vecs)})")
    return vecs[name]


# ---------------------------------------------------------------- the loop gain
def loop_gain(run_v, run_i, inj_i=1.0):
    """T from the two runs, each (frequency, vectors) as read_ac returns them, over their common
    frequencies (which must be the same)."""
    (fv, vv), (fi, vi) = run_v, run_i
    if len(fv) != len(fi) or not np.allclose(fv, fi, rtol=1e-9, atol=0):
        raise LoopGainError("the voltage and current runs do not hold the same frequencies")
    v_drv, v_load = vector(vv, "v(dg)", "voltage run"), vector(vv, "v(mdg)", "voltage run")
    i_load = -vector(vi, "i(vprb)", "current run")
    if np.any(v_load == 0) or np.any(i_load == 0):
        raise LoopGainError("a run's signal at the load side is zero (is the probe's injection on?)")
    tv = -v_drv / v_load
    i_drv = i_load - inj_i
    ti = -i_drv / i_load
    den = tv + ti + 2
    if np.any(den == 0):
        raise LoopGainError("the double-injection formula divides by zero")
    return fv, (tv * ti - 1) / den


def margins(freq, t):
    """{'phase_margin_deg', 'unity_gain_mhz', 'loop_gain_dc_db', 'unity_crossings'} of the return
    ratio t(freq): the worst phase margin over the 0 dB crossings and the frequency where it is; the
    gain at the lowest frequency. LoopGainError if t is not negative feedback at the lowest
    frequency, or never crosses 0 dB."""
    freq = np.asarray(freq, dtype=float)
    t = np.asarray(t, dtype=complex)
    if len(freq) < 2 or len(freq) != len(t):
        raise LoopGainError("the loop gain needs at least two frequencies")
    if np.any(t == 0) or not np.all(np.isfinite(t)):
        raise LoopGainError("the loop gain is zero or not finite at some frequency")
    phase = np.degrees(np.unwrap(np.angle(t)))
    phase -= 360.0 * np.round(phase[0] / 360.0)          # the lowest frequency in (-180, 180]
    if abs(phase[0]) >= 90.0:
        raise LoopGainError(f"the loop gain's phase at {freq[0]:.4g} Hz is {phase[0]:.1f} degrees: "
                            "not a negative-feedback loop there")
    db = 20 * np.log10(np.abs(t))
    x = np.log10(freq)
    idx = np.nonzero((db[:-1] >= 0) != (db[1:] >= 0))[0]
    if len(idx) == 0:
        where = "above" if db[0] >= 0 else "below"
        raise LoopGainError(f"|T| never crosses 0 dB from {freq[0]:.4g} to {freq[-1]:.4g} Hz "
                            f"(it stays {where}; {db.min():.1f} to {db.max():.1f} dB)")
    crossings = []
    for i in idx:
        a = db[i] / (db[i] - db[i + 1])                   # linear in dB against log frequency
        fc = 10 ** (x[i] + a * (x[i + 1] - x[i]))
        pc = phase[i] + a * (phase[i + 1] - phase[i])
        crossings.append((180.0 + pc, fc))
    pm, fc = min(crossings)
    return {"phase_margin_deg": pm, "unity_gain_mhz": fc / 1e6, "loop_gain_dc_db": db[0],
            "unity_crossings": len(crossings)}


def analyse(v_path, i_path, inj_i=1.0):
    return margins(*loop_gain(read_ac(v_path), read_ac(i_path), inj_i))


# ---------------------------------------------------------------- the probed copy of the cell
def subckt_lines(text, name):
    """The lines of subckt `name` in a netlist (continuations joined), from .subckt to .ends."""
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:].strip()
        else:
            lines.append(raw.rstrip())
    out, inside = [], False
    for line in lines:
        words = line.split()
        if not inside and len(words) >= 2 and words[0].lower() == ".subckt" and words[1].lower() == name.lower():
            inside = True
        if inside:
            out.append(line)
            if words and words[0].lower() == ".ends":
                return out
    raise LoopGainError(f"the netlist holds no complete subckt {name}")


def loop_cell(netlist_text):
    """subckt bias_mirror_loop: bias_mirror with MD's gate on MDG and ports DG, MDG and TM2 added."""
    lines = subckt_lines(netlist_text, CELL)
    ports = lines[0].split()[2:]
    head = f".subckt {LOOP_CELL} {' '.join(ports)} {GATE_NET} MDG {TIMER_NET}"
    body, probed = [], 0
    nets = set()
    for line in lines[1:-1]:
        words = line.split()
        if words and words[0][0] in "xXmM":
            nets.update(w.upper() for w in words[1:5])
        if words and words[0].upper() == PROBE_DEVICE:
            if len(words) < 5 or words[2].upper() != GATE_NET:
                raise LoopGainError(f"{PROBE_DEVICE}'s gate is not on {GATE_NET}: {line}")
            words[2] = "MDG"
            line = " ".join(words) + f"   $ probe: {PROBE_DEVICE}'s gate taken off {GATE_NET}"
            probed += 1
        body.append(line)
    if probed != 1:
        raise LoopGainError(f"subckt {CELL} holds {probed} devices named {PROBE_DEVICE}, not one")
    for net in (GATE_NET, TIMER_NET):
        if net not in nets:
            raise LoopGainError(f"subckt {CELL} has no net {net}")
    if "MDG" in nets:
        raise LoopGainError(f"subckt {CELL} already has a net MDG")
    return "\n".join([
        f"* {LOOP_CELL}: subckt {CELL} with the servo probe's ports, written by tools/loop_gain.py.",
        f"* Changed: {PROBE_DEVICE}'s gate is on the new net MDG; ports {GATE_NET}, MDG and {TIMER_NET} added.",
        head, *body, lines[-1], ""])


# ---------------------------------------------------------------- running the bench
def ngspice(deck, cwd):
    """Run a deck; LoopGainError if ngspice fails, reports an error or writes no data."""
    text = spicerun.run(deck, cwd, NGSPICE_MINUTES, LoopGainError)
    if not (cwd / DATA).is_file():
        raise LoopGainError(f"ngspice wrote no {DATA} in {cwd}; see {cwd / 'run.log'}")
    return text


def op_values(text):
    """The deck's printed operating point (op_... = value)."""
    return {m.group(1): float(m.group(2))
            for m in re.finditer(r"^\s*(op_\w+)\s*=\s*([-+0-9.eE]+)\s*$", text, re.MULTILINE)}


def run(env):
    out = Path(env["SIGNOFF_DIR"]).resolve()
    header, netlist = Path(env["SIGNOFF_HEADER"]).resolve(), Path(env["SIGNOFF_NETLIST"]).resolve()
    vdd = float(env["SIGNOFF_VDD"])
    try:
        cell_text = netlist.read_text()
        header.read_text()
    except OSError as e:
        raise LoopGainError(f"cannot read {e.filename} ({e.strerror})") from None
    cell = out / f"{LOOP_CELL}.spice"
    cell.write_text(loop_cell(cell_text))
    paths = {}
    for name, (inj_v, inj_i) in RUNS.items():
        d = out / name
        d.mkdir(parents=True, exist_ok=True)
        (d / DATA).unlink(missing_ok=True)
        # the same front-end settings as the project's other decks
        (d / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n")
        deck = d / "run.sp"
        deck.write_text("\n".join([
            f"* bias_servo, {'voltage' if inj_v else 'current'} injection, corner {env.get('SIGNOFF_CORNER', '?')}:"
            " written by tools/loop_gain.py",
            f".include {header}",
            f".include {cell}",
            f".param inj_v={inj_v:g} inj_i={inj_i:g}",
            f".include {BENCH}",
            ".end", ""]))
        text = ngspice(deck, d)
        ops = op_values(text)
        for key in ("op_win_v", "op_win2_v", "op_srv_v", "op_bst_v", "op_vbp_v", "op_i1_ua"):
            if key not in ops:
                raise LoopGainError(f"{d / 'run.log'}: the operating point's {key} is not printed")
        if ops["op_win_v"] < 0.9 * vdd or ops["op_win2_v"] < 0.9 * vdd:
            raise LoopGainError(f"the window is not open at the operating point (WIN {ops['op_win_v']:.3f} V, "
                                f"WIN2 {ops['op_win2_v']:.3f} V)")
        if not 0.1 < ops["op_srv_v"] < vdd - 0.1:
            raise LoopGainError(f"the servo's integrator sits at a rail at the operating point (SRV "
                                f"{ops['op_srv_v']:.3f} V): the loop is not closed there")
        paths[name] = d / DATA
    for key in ("op_srv_v", "op_bst_v", "op_vbp_v", "op_i1_ua"):
        print(f"{key} = {ops[key]:.6g}")
    return analyse(paths["v"], paths["i"], inj_i=RUNS["i"][1])


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    try:
        if argv:
            if len(argv) != 2:
                raise LoopGainError("usage: loop_gain.py [VOLTAGE_RUN.dat CURRENT_RUN.dat]")
            res = analyse(*argv)
        else:
            missing = [k for k in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD")
                       if not os.environ.get(k)]
            if missing:
                raise LoopGainError(f"not started by signoff: {' '.join(missing)} not set")
            res = run(os.environ)
    except LoopGainError as e:
        print(f"error: {e}", file=sys.stderr)
        return 1
    print(f"phase_margin_deg = {res['phase_margin_deg']:.3f}")
    print(f"unity_gain_mhz = {res['unity_gain_mhz']:.4g}")
    print(f"loop_gain_dc_db = {res['loop_gain_dc_db']:.3f}")
    print(f"unity_crossings = {res['unity_crossings']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
