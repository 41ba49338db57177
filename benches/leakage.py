#!/usr/bin/env python3
"""leakage bench: the held vtune node in standby, assembled, with mismatch (review R7).

Cells on vtune as in blocks/pll_core.sp: sscp (pump_en, fup, fdn and pulse low: tri-stated),
lpf (preset low: the holder keeps its T-switch's middle at vtune) and the ring's tuning input
(ring_en low: the ring held, its reference running), the ring and lpf on vreg from the vreg
block (en high, on its dummy load). The bands are at code 16; they do not touch vtune. The
sampler's held outputs vsp = vsn stand at VS_CM (review R12's ~0.65 V held common mode less
the track-to-hold drop; the tri-stated pump's inputs only move its internal nodes).

How. Each block reaches vtune through its own 0 V sense source, so the node's current splits
by block. For the nominal netlist (seed 0) and each seed 1..mismatch_seeds (a corner
parameter) the bench writes a copy of the netlist with delvtrand=<draw> on every device line
(sigma vt_sigma_1fin / sqrt(nfin), numpy default_rng(seed), drawn in netlist order; the
holder OTAs' pairs and mirrors and the ring's Nt/Ntp/Nto included) and runs a DC sweep of the
vtune source over 0.15 .. 0.45 V in 25 mV steps (13 points). The node's leakage is the sum of
the three sense currents, positive when it is drawn out of vtune (vtune droops).
leak_pa is the largest |current| over seeds and points. For the seed and point of leak_pa a
100 us transient then releases vtune (source removed, the operating point's node voltages
kept by .ic on vtune and the filter's n1) and droop_mv_100us is v(vtune) at 0 minus at
100 us, its size (the sign, which way vtune moved, is in the comments), on the filter's own
capacitance (C1 + C2, cscale'd).

Prints leak_pa, droop_mv_100us, and as # comments the sweep per seed and the split by block
at the worst point. Exits 1 with a one-line reason when a run fails or a figure is missing.

Importable: leakage(rundir) -> the worst-seed node current in A (signed: positive drawn out
of vtune) at the corner of spicelib.

Cost: 162 transistors (vreg 23, ring 81, sscp 52, lpf 6, the blocks as committed at
2026-12-20); per seed one DC sweep of 13 points; one transient of 100 us (static circuit,
maximum step 1 us). Measured 2026-12-20 on a shared machine (load ~11 on 8 cores), 10 seeds:
1.03 minutes at tt, 1.06 at ff_hot.

Usage: python3 benches/leakage.py [--dir RUNDIR] [--seeds N]
"""
import argparse
import os
import pathlib
import sys
import tempfile
import time

import numpy as np

HERE = pathlib.Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))
import spicelib as sl  # noqa: E402
from dtc import with_mismatch  # noqa: E402

CELLS = ["vreg", "ring", "sscp", "lpf"]
BAND = 16
VS_CM = 0.60                  # vsp = vsn in standby
VT_LO, VT_HI, VT_STEP = 0.15, 0.45, 0.025
T_DROOP = 100e-6


class BenchError(Exception):
    pass


def circuit(netlist_text, header):
    lines = ["* leakage bench: the vtune node in standby", header, netlist_text,
             "Vdd vdd 0 {vdd}",
             "Ven en 0 {vdd}",
             "Vre ring_en 0 0",
             f"Vsp vsp 0 {VS_CM}", f"Vsn vsn 0 {VS_CM}",
             "Vpu pulse 0 0", "Ven2 pump_en 0 0", "Vfu fup 0 0", "Vfd fdn 0 0",
             "Vpr preset 0 0"]
    for b in range(5):
        lines.append(f"Vb{b} band{b} 0 {{{(BAND >> b) & 1}*vdd}}")
    lines += [
        "Xvreg vdd 0 en ring_en vreg vreg",
        "* each block on vtune through its own sense source (current into the block)",
        "Vs_ring vtune vt_ring 0",
        "Vs_sscp vtune vt_sscp 0",
        "Vs_lpf vtune vt_lpf 0",
        "Xring vreg 0 vt_ring band4 band3 band2 band1 band0 ring_en rck p0 p1 p2 p3 p4 p5 p6 p7 ring",
        sl.REFO_CLOCK,
        "* the pump at pump-gain code 4 (the register's reset code)",
        "Xsscp vdd 0 vsp vsn pulse pump_en fup fdn vdd 0 0 vt_sscp sscp",
        "Xlpf vreg 0 preset vt_lpf lpf"]
    return "\n".join(lines)


def sweep_deck(netlist_text, header):
    return "\n".join([
        circuit(netlist_text, header),
        "Vvt vtune 0 0.3",
        ".control",
        "set wr_singlescale",
        f"dc Vvt {VT_LO} {VT_HI} {VT_STEP}",
        "wrdata sweep.txt i(Vs_ring) i(Vs_sscp) i(Vs_lpf) v(vreg) v(xsscp.m)-v(vtune) "
        "v(xlpf.mid)-v(vtune)",
        ".endc", ".end", ""])


def droop_deck(netlist_text, header, vt):
    return "\n".join([
        circuit(netlist_text, header),
        f".ic v(vtune)={vt} v(vt_lpf)={vt} v(xlpf.n1)={vt}",
        ".control",
        "set wr_singlescale",
        f"tran 1u {T_DROOP:.6g} 0 1u",
        "wrdata droop.txt v(vtune)",
        ".endc", ".end", ""])


GUESS_RSHUNT = "3e9"


def op_guess(netlist_text, header, rundir):
    """.nodeset lines for the sweep: the operating point of the same circuit at vtune VT_LO
    with a GUESS_RSHUNT shunt from every node to ground. At ss_cold and ff_cold ASAP7 finds no
    operating point of this circuit without a shunt (gmin and source stepping fail at the
    regulator's xvreg.fb, ~43 s a seed); the shunt's own currents would reach vtune through the
    blocks' inner nodes (1056 pA at ss_cold against 8 at tt, clean-clone run of 2026-12-22
    23:21, docs/notes/leakage-shunt-current.md), so it serves only as the starting guess."""
    deck = "\n".join([circuit(netlist_text, header), f"Vvt vtune 0 {VT_LO}",
                      f".option rshunt={GUESS_RSHUNT}", ".control", "op", "print all", ".endc",
                      ".end", ""])
    try:
        text, _ = sl.run(sl.averaged(deck), rundir, "guess", timeout=900, prepared=True)
    except sl.SimError as e:
        raise BenchError(f"{rundir}: the sweep's starting guess: {e}")
    op = {k.lower(): v for k, v in sl.figures(text, "guess").items() if k.lower() != "vtune"}
    if not op:
        raise BenchError(f"{rundir}: the sweep's starting guess printed no node")
    return sl.nodeset(op)     # node voltages only: figures skips "#branch" and "v(...)" lines


def sweep(netlist_text, header, rundir):
    """The DC sweep without any shunt (the averaged reference in place of the switches),
    started from op_guess; a sweep that ASAP7 still cannot solve fails the bench."""
    deck = sweep_deck(netlist_text, header)
    cut = deck.index(".control")
    deck = deck[:cut] + op_guess(netlist_text, header, rundir) + deck[cut:]
    try:
        sl.run(sl.averaged(deck), rundir, "sweep", timeout=900, prepared=True)
    except sl.SimError as e:
        raise BenchError(str(e))
    rows = np.array(sl.read_wrdata(pathlib.Path(rundir) / "sweep.txt"))
    n = int(round((VT_HI - VT_LO) / VT_STEP)) + 1
    if rows.ndim != 2 or len(rows) < n:
        raise BenchError(f"{rundir}: DC sweep incomplete ({len(rows)} of {n} points)")
    vt = rows[:n, 0]
    parts = {"ring": rows[:n, 1], "sscp": rows[:n, 2], "lpf": rows[:n, 3]}
    total = parts["ring"] + parts["sscp"] + parts["lpf"]
    parts["ofs_sscp"], parts["ofs_lpf"] = rows[:n, 5], rows[:n, 6]
    return vt, total, parts, rows[:n, 4]


def droop(netlist_text, header, vt, rundir):
    try:
        sl.run(droop_deck(netlist_text, header, vt), rundir, "droop", timeout=900,
               tstop=T_DROOP)
    except sl.SimError as e:
        raise BenchError(str(e))
    rows = np.array(sl.read_wrdata(pathlib.Path(rundir) / "droop.txt"))
    if rows.ndim != 2 or rows[-1, 0] < T_DROOP * 0.999:
        raise BenchError(f"{rundir}: droop transient stopped short")
    return rows[0, 1] - rows[-1, 1], rows


def worst_case(rundir, seeds, log=None):
    """(current A, seed, vtune, netlist text, table lines) at the worst seed and point."""
    header = sl.header()
    plain = sl.netlist(CELLS)
    sigma = sl.param("vt_sigma_1fin")
    best = None
    lines = []
    for s in range(0, seeds + 1):
        text = plain if s == 0 else with_mismatch(plain, s, sigma)
        vt, tot, parts, vreg = sweep(text, header, pathlib.Path(rundir) / f"seed{s:02d}")
        i = int(np.argmax(np.abs(tot)))
        lines.append(f"# seed {s:2d}: pA at vtune " +
                     " ".join(f"{v:.3f}:{x * 1e12:+.1f}" for v, x in zip(vt[::2], tot[::2])) +
                     f"; worst {tot[i] * 1e12:+.2f} pA at {vt[i]:.3f} V "
                     f"(ring {parts['ring'][i] * 1e12:+.2f}, sscp {parts['sscp'][i] * 1e12:+.2f},"
                     f" lpf {parts['lpf'][i] * 1e12:+.2f}); holders' offsets: sscp m "
                     f"{parts['ofs_sscp'][i] * 1e3:+.2f} mV, lpf mid {parts['ofs_lpf'][i] * 1e3:+.2f} mV;"
                     f" vreg {vreg[i]:.4f} V")
        if s > 0 and (best is None or abs(tot[i]) > abs(best[0])):
            best = (float(tot[i]), s, float(vt[i]), text)
    if seeds == 0:
        best = (float(tot[i]), 0, float(vt[i]), plain)
    return best + (lines, header)


def leakage(rundir):
    """Worst-seed current drawn out of vtune in standby, A, at the corner of spicelib."""
    i, *_ = worst_case(rundir, int(sl.param("mismatch_seeds")))
    return i


def main():
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"))
    ap.add_argument("--seeds", type=int, default=None)
    args = ap.parse_args()
    rundir = pathlib.Path(args.dir or tempfile.mkdtemp(prefix="leakage_")).resolve()
    seeds = args.seeds if args.seeds is not None else int(sl.param("mismatch_seeds"))
    t0 = time.time()
    try:
        i, s, vt, text, lines, header = worst_case(rundir, seeds)
        dv, rows = droop(text, header, vt, rundir / f"droop_seed{s:02d}")
    except BenchError as e:
        print(f"leakage: {e}")
        sys.exit(1)
    cap = (10.6e-12 + 0.44e-12) * sl.param("cscale")
    print(f"# leakage bench, corner {sl.corner()}, rundir {rundir}")
    print(f"# current drawn out of vtune (+: vtune droops), seed 0 = no mismatch, sigma "
          f"{sl.param('vt_sigma_1fin') * 1e3:g} mV/sqrt(nfin)")
    for line in lines:
        print(line)
    print(f"# worst: seed {s} at vtune {vt:.3f} V, {i * 1e12:+.2f} pA; "
          f"I*100us/(C1+C2) = {i * T_DROOP / cap * 1e3:+.3f} mV "
          f"(C1+C2 = {cap * 1e12:.2f} pF); transient: {rows[0, 1]:.5f} -> {rows[-1, 1]:.5f} V")
    print(f"# {(time.time() - t0) / 60:.2f} minutes")
    print(f"leak_pa = {abs(i) * 1e12:.3f}")
    print(f"# vtune {'fell' if dv > 0 else 'rose'} by {abs(dv) * 1e3:.4f} mV in 100 us")
    print(f"droop_mv_100us = {abs(dv) * 1e3:.4f}")


if __name__ == "__main__":
    main()
