#!/usr/bin/env python3
"""Generator of the datasheet's plots (docs/plots/*.png); the PNGs are its output.

    python3 docs/plots/make_plots.py --vco VCO_LOG --loop LOOP_RUN_DIR

VCO_LOG is the printed output of benches/vco.py (its '#' table lines: band, then f in GHz at
vtune 0.15, 0.30 and 0.45 V); LOOP_RUN_DIR is a run folder of benches/loop.py (vtune.txt,
tie.txt and steps.txt when it ran the phase steps). Each plot's title names the run it came from (--tag).
"""
import argparse
import pathlib
import re

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

HERE = pathlib.Path(__file__).resolve().parent


def tuning(vco_log, tag):
    rows = []
    for line in pathlib.Path(vco_log).read_text().splitlines():
        m = re.match(r"#\s*(\d+)\s+([\d.]+)\s+([\d.]+)\s+([\d.]+)", line)
        if m:
            rows.append([int(m.group(1))] + [float(m.group(i)) for i in (2, 3, 4)])
    if len(rows) != 32:
        raise SystemExit(f"{vco_log}: {len(rows)} table rows, not 32")
    fig, ax = plt.subplots(figsize=(6, 4), dpi=100)
    v = [0.15, 0.30, 0.45]
    for r in rows:
        ax.plot(v, r[1:], color="C0", lw=0.8)
    ax.axhspan(2.4, 3.6, color="C2", alpha=0.1, label="2.4 to 3.6 GHz")
    ax.axhline(3.05, color="C3", lw=0.6, ls="--", label="3.05 GHz")
    ax.set_xlabel("vtune (V)")
    ax.set_ylabel("frequency (GHz)")
    ax.set_title(f"Ring tuning, 32 bands ({tag})", fontsize=9)
    ax.legend(fontsize=8)
    fig.tight_layout()
    fig.savefig(HERE / "tuning.png")


def lock(loop_dir, tag):
    d = pathlib.Path(loop_dir)
    vt = np.loadtxt(d / "vtune.txt")
    tie = np.loadtxt(d / "tie.txt")
    steps = d / "steps.txt"
    step = max(1, len(vt) // 4000)
    n = 3 if steps.exists() else 2
    fig, ax = plt.subplots(n, 1, figsize=(6, 2.4 * n), dpi=100)
    a1, a2 = ax[0], ax[1]
    a1.plot(vt[::step, 0] * 1e6, vt[::step, 1], lw=0.8)
    a1.set_ylabel("vtune (V)")
    a1.set_title(f"Lock transient, transistor loop, N = 12.2 ({tag})", fontsize=9)
    a2.plot(tie[:, 0] * 1e6, tie[:, 1] * 1e12, ".", ms=1)
    a2.set_ylim(-170, 170)
    a2.set_ylabel("output TIE (ps, wrapped)")
    a2.set_xlabel("time (us)")
    a2.sharex(a1)
    if steps.exists():
        st = np.loadtxt(steps)
        a3 = ax[2]
        a3.plot(st[:, 1] * 1e9, st[:, 2] * 1e12, "o-", ms=2, lw=0.8, label="transistors")
        a3.plot(st[:, 1] * 1e9, st[:, 3] * 1e12, "s--", ms=2, lw=0.8, label="model")
        a3.set_xlabel("time (ns)")
        a3.set_ylabel("response to the\nphase steps (ps)")
        a3.legend(fontsize=8)
    fig.tight_layout()
    fig.savefig(HERE / "lock.png")


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("--vco")
    ap.add_argument("--loop")
    ap.add_argument("--tag", default="")
    a = ap.parse_args()
    if a.vco:
        tuning(a.vco, a.tag)
    if a.loop:
        lock(a.loop, a.tag)


if __name__ == "__main__":
    main()
