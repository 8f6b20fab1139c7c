#!/usr/bin/env python3
"""Draft an xschem leaf schematic from a short device list.

The leaf schematics under xschem/ began as drafts written by this script and
are kept and edited as xschem schematics since; it stays here to draft new
leaves. Devices are joined by net labels on their pins (no wires), and each
device gets a text beside it with the reason for its size.

Input (one device a line, SPICE order, '; reason' after the sizes):

    .subckt NAME VDD:io VSS:io IN:i OUT:o
    MNAME drain gate source body MODEL W=.. L=.. [nf=..] ; reason
    CNAME top bottom cap_mim_m3_1 W=.. L=.. [MF=..]      ; reason
    .ends

Lines starting with '*' become a title text. Usage:
    sch_draft.py DEVICES.txt > CELL.sch
"""
import sys

PINS = {"i": "ipin", "o": "opin", "io": "iopin"}
MOS_PINS = {  # pin offsets of the kit's 4-terminal MOS symbols
    "n": {"D": (20, -30), "G": (-20, 0), "S": (20, 30), "B": (20, 0)},
    "p": {"D": (20, 30), "G": (-20, 0), "S": (20, -30), "B": (20, 0)},
}
CAP_PINS = {"c0": (0, -30), "c1": (0, 30)}


def parse(lines):
    cell, ports, devs, title = None, [], [], []
    for raw in lines:
        line = raw.strip()
        if not line:
            continue
        if line.startswith("*"):
            title.append(line.lstrip("* "))
            continue
        body, _, why = line.partition(";")
        tok = body.split()
        if tok[0].lower() == ".subckt":
            cell = tok[1]
            for p in tok[2:]:
                name, _, d = p.partition(":")
                if d not in PINS:
                    raise SystemExit(f"port {p}: direction must be i, o or io")
                ports.append((name, d))
        elif tok[0].lower() == ".ends":
            break
        elif tok[0][0] in "Mm":
            params = dict(t.split("=", 1) for t in tok[6:])
            devs.append(("mos", tok[0], tok[1:5], tok[5], params, why.strip()))
        elif tok[0][0] in "Cc":
            params = dict(t.split("=", 1) for t in tok[4:])
            devs.append(("cap", tok[0], tok[1:3], tok[3], params, why.strip()))
        else:
            raise SystemExit(f"cannot draft: {line}")
    if cell is None:
        raise SystemExit("no .subckt line")
    return cell, ports, devs, title


def draft(cell, ports, devs, title):
    out = ["v {xschem version=3.4.5 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}"]
    for k, t in enumerate(title):
        out.append("T {%s} -600 %d 0 0 0.3 0.3 {}" % (t.replace("{", "(").replace("}", ")"), -400 + 30 * k))
    for k, (name, d) in enumerate(ports):
        out.append("C {devices/%s.sym} -600 %d 0 0 {name=p%d lab=%s}" % (PINS[d], 20 * k, k + 1, name))
    lab = 1000
    for k, (kind, name, nets, model, params, why) in enumerate(devs):
        x, y = 900 * (k % 4), 200 * (k // 4)
        if kind == "mos":
            pol = "p" if model.startswith("pfet") else "n"
            attrs = " ".join(f"{a}={v}" for a, v in params.items())
            if "nf" not in params:
                attrs += " nf=1"
            out.append("C {sky130_fd_pr/%s.sym} %d %d 0 0 {name=%s %s mult=1 model=%s spiceprefix=X}"
                       % (model, x, y, name, attrs, model))
            pins = MOS_PINS[pol]
            for pin, net in zip("DGSB", nets):
                dx, dy = pins[pin]
                flip = "0 0" if pin == "G" else "0 1"
                out.append("C {devices/lab_pin.sym} %d %d %s {name=l%d lab=%s}" % (x + dx, y + dy, flip, lab, net))
                lab += 1
        else:
            attrs = " ".join(f"{a}={v}" for a, v in params.items())
            if "MF" not in params:
                attrs += " MF=1"
            out.append("C {sky130_fd_pr/%s.sym} %d %d 0 0 {name=%s %s model=%s spiceprefix=X}"
                       % (model, x, y, name, attrs, model))
            for pin, net in zip(("c0", "c1"), nets):
                dx, dy = CAP_PINS[pin]
                out.append("C {devices/lab_pin.sym} %d %d 0 1 {name=l%d lab=%s}" % (x + dx, y + dy, lab, net))
                lab += 1
        if why:
            out.append("T {%s} %d %d 0 0 0.2 0.2 {}" % (why.replace("{", "(").replace("}", ")"), x + 90, y - 20))
    return "\n".join(out) + "\n"


if __name__ == "__main__":
    if len(sys.argv) != 2:
        raise SystemExit(__doc__)
    with open(sys.argv[1]) as f:
        sys.stdout.write(draft(*parse(f)))
