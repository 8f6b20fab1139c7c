#!/usr/bin/env python3
"""The datasheet's plots, drawn from the wrdata and values files of real runs.

    plots.py waves SS_DIR FF_DIR OUT.png   ML1 and ML2 of word 0 around the strobe, margin bench runs
                                           (a full match, cycle 1, and a single second-segment
                                           mismatch, cycle 2) at a slow and a fast corner
    plots.py wake RUN_DIR OUT.png          the wake bench's release at the low end of IBIAS
    plots.py hist VALUES.csv OUT.png       the margin row's samples, one histogram per corner

Each RUN_DIR is a run's folder as `signoff sim` leaves it (margin.dat, wake_lo.dat). A missing
file, column or row is an error (exit 1), never an empty plot.
"""
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from energy import InputError, column, read_wrdata  # noqa: E402
import lead_summary  # noqa: E402

# the margin bench's two searches: strobes inside these windows (benches/margin.sp)
SEARCHES = (("full match", 20e-9, 45e-9), ("single mismatch, bit 0", 45e-9, 70e-9))
WAVE_NETS = {
    "ML1": ("v(xcore.xarr.xw0.ml1)",),
    "ML2": ("v(xcore.xarr.xw0.ml2)",),
    "dummy ML1": ("v(xcore.xarr.xdw.dml1)",),
    "STROBE": ("v(xcore.strobe)",),
}


def first_rise(t, v, level, a, b, path):
    """Time of the first rising crossing of level in [a, b)."""
    i = np.nonzero((t[:-1] >= a) & (t[:-1] < b) & (v[:-1] < level) & (v[1:] >= level))[0]
    if len(i) == 0:
        raise InputError(f"{path}: no rising crossing of {level:.3g} V between {a:.3g} and {b:.3g} s")
    k = i[0]
    return t[k] + (level - v[k]) * (t[k + 1] - t[k]) / (v[k + 1] - v[k])


VREF_V = 0.2  # the reference every bench applies (0.2 V through 2 kOhm), drawn as a line

def strobe_times(cols, path):
    """The strobe's rise in each of the margin bench's two searches."""
    t = cols["time"]
    vdd = column(cols, "v(vdd)", path=path)[0]
    st = column(cols, *WAVE_NETS["STROBE"], path=path)
    return [first_rise(t, st, 0.5 * vdd, a, b, path) for _, a, b in SEARCHES]


def plot_waves(ss_dir, ff_dir, out):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fig, axes = plt.subplots(1, 2, figsize=(8, 3.2), sharey=True)
    for ax, (label, d) in zip(axes, (("ss_cold", ss_dir), ("ff_hot", ff_dir))):
        path = Path(d) / "margin.dat"
        cols = read_wrdata(path)
        t = cols["time"]
        ts = strobe_times(cols, path)
        for (name, _, _), t0, style in zip(SEARCHES, ts, ("-", "--")):
            w = (t > t0 - 4e-9) & (t < t0 + 2e-9)
            for net, colour in (("ML1", "tab:blue"), ("ML2", "tab:red"), ("dummy ML1", "tab:grey")):
                v = column(cols, *WAVE_NETS[net], path=path)
                ax.plot((t[w] - t0) * 1e9, v[w], style, color=colour, lw=1,
                        label=f"{net}, {name}")
        ax.axhline(VREF_V, color="k", lw=0.6, ls=":", label="VREF")
        ax.axvline(0.0, color="k", lw=0.6)
        ax.set_title(f"{label}: word 0 around the strobe", fontsize=9)
        ax.set_xlabel("time from the strobe (ns)")
    axes[0].set_ylabel("V")
    axes[1].legend(fontsize=6, loc="upper left")
    fig.tight_layout()
    fig.savefig(out, dpi=90)


def plot_wake(run_dir, out):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    path = Path(run_dir) / "wake_lo.dat"
    cols = read_wrdata(path)
    t = cols["time"] * 1e9
    fig, ax = plt.subplots(figsize=(7, 3))
    for net, names, colour in (("PD", ("v(pd)",), "k"), ("VBP", ("v(xcore.vbp)",), "tab:green"),
                               ("STROBE", ("v(xcore.strobe)",), "tab:orange"),
                               ("VALID", ("v(valid)",), "tab:purple"), ("MATCH0", ("v(match0)",), "tab:red")):
        ax.plot(t, column(cols, *names, path=path), color=colour, lw=1, label=net)
    ax.set_xlabel("time (ns)")
    ax.set_ylabel("V")
    ax.legend(fontsize=7, loc="center right")
    ax.set_title("wake from power-down, IBIAS 3.2 uA", fontsize=9)
    fig.tight_layout()
    fig.savefig(out, dpi=90)


def plot_hist(values, out, row="margin"):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    data = lead_summary.read(values)
    vals = {c: [v for _, v in sv] for (r, c), sv in data.items() if r == row}
    if not vals:
        raise InputError(f"{values}: no value of row {row}")
    fig, ax = plt.subplots(figsize=(6, 3))
    for corner, colour in zip(sorted(vals), ("tab:blue", "tab:red", "tab:green")):
        v = np.array(vals[corner])
        ax.hist(v, bins=30, alpha=0.6, color=colour,
                label=f"{corner}: {len(v)} samples, {v.min():.0f} to {v.max():.0f} mV")
    ax.axvline(60, color="k", lw=1, ls="--", label="limit 60 mV")
    ax.set_xlabel("margin at the strobe (mV)")
    ax.set_ylabel("samples")
    ax.legend(fontsize=7)
    fig.tight_layout()
    fig.savefig(out, dpi=90)


def main(argv):
    try:
        if len(argv) == 4 and argv[0] == "waves":
            plot_waves(argv[1], argv[2], argv[3])
        elif len(argv) == 3 and argv[0] == "wake":
            plot_wake(argv[1], argv[2])
        elif len(argv) == 3 and argv[0] == "hist":
            plot_hist(argv[1], argv[2])
        else:
            print(__doc__, file=sys.stderr)
            return 2
    except (InputError, lead_summary.InputError) as e:
        print(f"plots.py: error: {e}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
