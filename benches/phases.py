#!/usr/bin/env python3
"""phases bench: the eight phase steps at the phase mux's output, with mismatch, untrimmed.

Cells: vreg, ring and pmux, and the phases' other loads as in the loop (blocks/pll_core.sp):
presc and outbuf (40 fF a side) on ph0/ph4, phload on the other six, the sampler stood in for
by 50 fF on mp and on mn (as benches/vco.py; docs/notes/vco-phase-loads.md).

How. The band and vtune that put the ring on 3.05 GHz come from benches/vco.py find_band (no
mismatch). Every run starts as the loop does: the operating point with ring_en low, ring_en
rising at 50 ps. sel then steps 0, 1, .., 7 (30 ps edges), one selection a window; the rising
zero crossings of mp - mn in a window are timed against the last rising zero crossing of
ph0 - ph4 before them, over the local period T (the ph0 - ph4 period just before):
    delay_k = (t_mp-mn - t_ph0-ph4) mod T - k*T/8
    step error k -> k+1 = delay_(k+1) - delay_k          (7 -> 0 wraps; the eight sum to 0)
The figure holds the ring's own phase spacing, the loads' and the mux's paths, with the mux's
common delay cancelled; timing against the local ph0 - ph4 crossing takes out the ring's
slow frequency drift after its start.
Settled means as the loop sees it: the logic changes sel on refo's fall and the sampler
closes ~2 ns later, so a settled window holds sel W_HOLD = 2.3 ns and measures the crossings
from T_SAMPLE = 1.8 ns on. Two transients settle slowly, both through the mux's AC-coupled,
self-biased input inverters (bias time constant ~2 ns, longer at ss_hot): after the ring
starts (the held phases stand at vreg, ph4 at 0) and after every sel change (the tree's load
moves from one input to the next); the first crossing after a change was up to 7 ps off at
ss_hot (docs/notes/phases-mux-bias-drift.md). Settling every selection of every seed would
cost ~34 ns of 250 transistors a seed. Both transients come from the held levels, the tree
and the bias time constant, not from the mismatch, so the bench runs
  - the nominal netlist once: eight short windows (W_SEL = 1.01 ns, crossings from W_SKIP
    = 0.62 ns on, where the sel change has settled to < 0.1 ps at ss_hot) from T_EARLY =
    4 ns, then eight settled windows from T_LATE = 14 ns (32.4 ns in all), and
  - each seed 1..mismatch_seeds (a corner parameter) only through the short windows
    (12.1 ns), its netlist a copy with delvtrand=<draw> on every device line (sigma
    vt_sigma_1fin / sqrt(nfin), numpy default_rng(seed), drawn in netlist order;
    benches/dtc.py with_mismatch),
and takes each seed's step errors as
    e_seed = e_seed(short) - e_nominal(short) + e_nominal(settled),
which takes out the start's drift (the same in every seed) but not the sel change's own
transient: each seed's ring starts tens of ps earlier or later, so a crossing less than
~0.6 ns after a change meets that transient at a different point in each seed.
--validate S1,S2 also runs those seeds through the settled windows, for comparison (design
aid; the comparisons are in the notes).

Prints step_err_ps (worst step error over the seeds, the row's figure) and, as # comments,
the nominal steps and each seed's eight step errors. A figure that cannot be measured (ring
not running, a window without crossings, a transient stopped short) exits 1 with the reason.

Cost: 250 transistors (vreg 23, ring 81, pmux 60, presc 42, outbuf 18, phload 26); trap,
maximum step TMAX = 3.93 ps (a step that divides the sel edges' times lands 1e-24 s short of
a breakpoint: docs/notes/phases-breakpoint-abort.md); find_band 5 .. 14 single-point runs
of 2.6 ns; one nominal run of 32.4 ns, mismatch_seeds runs of 12.1 ns. Measured 2026-12-20
on the shared machine (load ~12 on 8 cores, one core a run), ten seeds: ss_hot 14.9
minutes with one --validate seed (~1.5 minutes of it), ff_hot 13.6; with the 0.66 ns windows
of its previous form (9.3 ns a seed) tt took 14.8 minutes with one --validate seed (find_band
2.9); against the 6 minutes of review R4 (docs/notes/phases-bench-cost.md).

Usage: python3 benches/phases.py [--dir RUNDIR] [--seeds N]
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
import vco  # noqa: E402
from dtc import with_mismatch  # noqa: E402

F_TARGET = 3.05               # GHz, N = 12.2 from 250 MHz
CELLS = ["vreg", "ring", "pmux", "presc", "outbuf", "phload"]
T_EN = 50e-12                 # ring_en rises here, in 50 ps
T_EARLY = 4.0137e-9             # the seeds' eight windows start here (ring running)
T_LATE = 14.0213e-9             # the nominal run's settled windows start here
W_SEL = 1.0107e-9             # one selection a window (three periods at 3.05 GHz)
W_SKIP = 0.62e-9              # crossings this long after a sel change are measured (settled
                              # to < 0.1 ps at ss_hot; the seeds' rings start tens of ps
                              # apart, so earlier crossings fall at other points of the
                              # transient in each seed: docs/notes/phases-mux-bias-drift.md)
W_HOLD = 2.3e-9               # the settled windows: sel held as long as in the loop ...
T_SAMPLE = 1.8e-9             # ... and the crossings from here on measured (the loop samples
                              # ~2 ns after the logic changes sel on refo's fall)
TMAX = "3.93p"                  # maximum step
SEL_EDGE = 30.3e-12


class BenchError(Exception):
    pass


def sel_pwl(bit, starts):
    """Rail-level PWL of one sel bit: sel = k from starts[k] on (sel 0 before the first)."""
    pts = ["0 0"]
    prev = 0
    for t0, k in starts:
        cur = (k >> bit) & 1
        if cur != prev:
            t = t0 - SEL_EDGE / 2
            pts.append(f"{t:.6g} {{{prev}*vdd}} {t + SEL_EDGE:.6g} {{{cur}*vdd}}")
        prev = cur
    return f"Vsel{bit} sel{bit} 0 pwl({' '.join(pts)})"


def schedule(t_first, width=None):
    """(start, sel) of the eight windows from t_first on, width apart (W_SEL)."""
    return [(t_first + k * (width or W_SEL), k) for k in range(8)]


def deck(netlist_text, band, vtune, header, starts, last=None):
    tstop = starts[-1][0] + (last or W_SEL)
    lines = [f"* phases bench: vreg + ring at band {band}, vtune {vtune} V, pmux sel 0..7",
             header, netlist_text,
             "Vdd vdd 0 {vdd}",
             "Ven en 0 {vdd}",
             f"Vre ring_en 0 pwl(0 0 {T_EN:.6g} 0 {T_EN + 50e-12:.6g} {{vdd}})",
             f"Vt vtune 0 {vtune}"]
    for b in range(5):
        lines.append(f"Vb{b} band{b} 0 {{{(band >> b) & 1}*vdd}}")
    for b in range(3):
        lines.append(sel_pwl(b, starts))
    lines += [
        "Xvreg vdd 0 en ring_en vreg vreg",
        "Xring vreg 0 vtune band4 band3 band2 band1 band0 ring_en p0 p1 p2 p3 p4 p5 p6 p7 ring",
        "* the phases' loads as in blocks/pll_core.sp",
        "Xpmux vdd 0 p0 p1 p2 p3 p4 p5 p6 p7 sel2 sel1 sel0 mp mn pmux",
        "* sampler (sspd) hold capacitors, 50 fF a side",
        "Chp mp 0 50f", "Chn mn 0 50f",
        "Xpresc vdd 0 p0 div16 presc",
        "* the output buffer's en high throughout (in the loop it follows ring_en)",
        "Xoutbuf vdd 0 p0 p4 vdd outp outn outbuf",
        "Clp outp 0 40f", "Cln outn 0 40f",
        "Xphload vdd 0 p1 p2 p3 p4 p5 p6 p7 phload",
        "* the prescaler's dynamic nodes need a DC path in the operating point",
        "* (docs/notes/loop-operating-point.md), as in benches/vco.py",
        ".option rshunt=1e10",
        ".control", "set wr_singlescale",
        f"tran {TMAX} {tstop:.6g} 0 {TMAX}",
        "wrdata wave.txt v(p0)-v(p4) v(mp)-v(mn)",
        ".endc", ".end", ""]
    return "\n".join(lines), tstop


def rising(t, v):
    i = np.nonzero((v[:-1] < 0) & (v[1:] >= 0))[0]
    return t[i] - v[i] * (t[i + 1] - t[i]) / (v[i + 1] - v[i])


def measure(rundir, tstop, starts, skip=None, width=None, match=None):
    """Delays of the eight windows: the crossings from skip (W_SKIP) to width (W_SEL) after
    each window's start, or, with match (the crossing times another run used, a list per
    window), the crossing of this run nearest each of those (within T/4): a seed is then
    measured on the same edges as the nominal run, even when one of them sits at a window's
    edge. Returns [(mean delay, spread, period)] and the crossing times used."""
    skip, width = skip or W_SKIP, width or W_SEL
    rows = np.array(sl.read_wrdata(pathlib.Path(rundir) / "wave.txt"))
    if rows.size == 0 or rows[-1, 0] < tstop * 0.999:
        raise BenchError(f"{rundir}: transient stopped short")
    t, ref, mux = rows[:, 0], rows[:, 1], rows[:, 2]
    xr, xm = rising(t, ref), rising(t, mux)
    delays, used = [], []
    for n, (t0, k) in enumerate(starts):
        if match is None:
            cs = xm[(xm >= t0 + skip) & (xm < t0 + width)]
        else:
            cs = []
            for m in match[n]:
                i = int(np.argmin(np.abs(xm - m)))
                if abs(xm[i] - m) > 80e-12:
                    raise BenchError(f"{rundir}: no mp - mn crossing near the nominal one at "
                                     f"{m * 1e9:.3f} ns (sel {k})")
                cs.append(xm[i])
        d = []
        for c in cs:
            j = np.searchsorted(xr, c) - 1
            if j < 1:
                continue
            per = xr[j] - xr[j - 1]
            if not 0.2e-9 < per < 0.5e-9:
                raise BenchError(f"{rundir}: ring period {per * 1e12:.1f} ps at "
                                 f"{c * 1e9:.2f} ns (not running near 3.05 GHz)")
            d.append(((c - xr[j]) % per - k * per / 8) % per)
        if len(d) < 1:
            raise BenchError(f"{rundir}: no mp - mn rising crossing in the sel {k} window")
        d = np.array(d)
        # a delay near the period's wrap is unwrapped against the first one
        d = d[0] + ((d - d[0] + per / 2) % per - per / 2)
        delays.append((float(np.mean(d)), float(np.ptp(d)), per))
        used.append(list(cs))
    return delays, used


def step_errors(delays):
    """Step errors k -> k+1 (ps); delays as from measure()."""
    out = []
    for k in range(8):
        per = delays[k][2]
        e = delays[(k + 1) % 8][0] - delays[k][0]
        out.append(((e + per / 2) % per - per / 2) * 1e12)
    return out


def run_sched(netlist_text, band, vtune, header, rundir, starts, last=None, reuse=False):
    text, tstop = deck(netlist_text, band, vtune, header, starts, last)
    old = pathlib.Path(rundir) / "phases.sp"
    if reuse and old.exists() and old.read_text() == text and (old.parent / "wave.txt").exists():
        return tstop                  # design aid: the same deck's own earlier run
    try:
        sl.run(text, rundir, "phases", timeout=3600, tstop=tstop)
    except sl.SimError as e:
        raise BenchError(str(e))
    return tstop


def main():
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"))
    ap.add_argument("--seeds", type=int, default=None)
    ap.add_argument("--band", default=None, help="band,vtune (skips find_band; design aid)")
    ap.add_argument("--reuse", action="store_true",
                    help="design aid: measure again the waves of an earlier run in --dir "
                         "whose decks are unchanged (band and vtune from --band)")
    ap.add_argument("--validate", type=lambda x: [int(v) for v in x.split(",")], default=[],
                    help="design aid: seeds (1,2,..) also run settled (long), to compare")
    args = ap.parse_args()
    rundir = pathlib.Path(args.dir or tempfile.mkdtemp(prefix="phases_")).resolve()
    seeds = args.seeds if args.seeds is not None else int(sl.param("mismatch_seeds"))
    sigma = sl.param("vt_sigma_1fin")
    t0 = time.time()
    early, late = schedule(T_EARLY), schedule(T_LATE, W_HOLD)
    try:
        if args.band:
            b, v = args.band.split(",")
            band, vtune = int(b), float(v)
        else:
            band, vtune = vco.find_band(F_TARGET, rundir / "band")
        t_band = time.time() - t0
        header = sl.header()
        plain = sl.netlist(CELLS)
        # nominal: the early schedule (as the seeds) and, settled, the late one
        tstop = run_sched(plain, band, vtune, header, rundir / "seed00", early + late, W_HOLD,
                          reuse=args.reuse)
        d, nom_used = measure(rundir / "seed00", tstop, early)
        nom_e = step_errors(d)
        nom_l = step_errors(measure(rundir / "seed00", tstop, late, T_SAMPLE, W_HOLD)[0])
        worst = 0.0
        lines = []
        for s in range(1, seeds + 1):
            text = with_mismatch(plain, s, sigma)
            ts = run_sched(text, band, vtune, header, rundir / f"seed{s:02d}", early,
                           reuse=args.reuse)
            d, _ = measure(rundir / f"seed{s:02d}", ts, early)
            e = [x - a + b for x, a, b in zip(step_errors(d), nom_e, nom_l)]
            w = max(abs(x) for x in e)
            worst = max(worst, w)
            lines.append(f"# seed {s:2d}: " + " ".join(f"{x:+.3f}" for x in e)
                         + f"   worst {w:.3f}")
            if s in args.validate:
                ts = run_sched(text, band, vtune, header, rundir / f"long{s:02d}", late, W_HOLD,
                               reuse=args.reuse)
                el = step_errors(measure(rundir / f"long{s:02d}", ts, late, T_SAMPLE,
                                         W_HOLD)[0])
                lines.append(f"#   settled: " + " ".join(f"{x:+.3f}" for x in el)
                             + f"   worst {max(abs(x) for x in el):.3f}")
    except (BenchError, vco.BenchError) as e:
        print(f"phases: {e}")
        sys.exit(1)
    print(f"# phases bench, corner {sl.corner()}, rundir {rundir}")
    print(f"# band {band}, vtune {vtune} V (vco.find_band {F_TARGET} GHz, {t_band / 60:.2f} min);"
          f" sigma {sigma * 1e3:g} mV/sqrt(nfin)")
    print("# step errors k -> k+1, k = 0..7, against T/8, ps")
    print("# nominal, settled: " + " ".join(f"{x:+.3f}" for x in nom_l))
    print("# nominal, early:   " + " ".join(f"{x:+.3f}" for x in nom_e)
          + "   (the drift taken out of each seed)")
    for line in lines:
        print(line)
    print(f"# {(time.time() - t0) / 60:.2f} minutes")
    print(f"step_err_ps = {worst:.4f}")


if __name__ == "__main__":
    main()
