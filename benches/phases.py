#!/usr/bin/env python3
"""phases bench: the eight phase steps at the phase mux's output, with mismatch, untrimmed.

Cells: vreg, ring and pmux, and the phases' other loads as in the loop (blocks/pll_core.sp):
presc and outbuf (40 fF a side) on ph0/ph4, phload on the other six, the sampler stood in for
by 50 fF on mp and on mn (as benches/vco.py; docs/notes/vco-phase-loads.md).

How. band_search() finds the band and vtune that put the ring on 3.05 GHz (no mismatch) by
vco.find_band's rule in four or five sessions of the vco bench's deck (vco.run_points), the
last ones checking vtune, instead of find_band's 9 .. 14 single-point runs; the nominal run's
own ring frequency must then lie within F_RUN_TOL (5 MHz) of 3.05 GHz. Every run
starts as the loop does: the operating point with ring_en low, ring_en rising at 50 ps. sel
then steps 0, 1, .., 7 (30 ps edges), one selection a window; a rising zero crossing of
mp - mn in a window is timed against the last rising zero crossing of ph0 - ph4 before it,
over the local period T (the ph0 - ph4 period just before):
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
moves from one input to the next) (docs/notes/phases-mux-bias-drift.md). The bench runs
  - the nominal netlist once: eight short windows (W_SEL = 1.01 ns) from T_EARLY = 9 ns,
    then eight settled windows from 19.1 ns (37.5 ns in all), and
  - each seed 1..mismatch_seeds (a corner parameter) only through the short windows
    (17.1 ns), its netlist a copy with delvtrand=<draw> on every device line (sigma
    vt_sigma_1fin / sqrt(nfin), numpy default_rng(seed), drawn in netlist order;
    benches/dtc.py with_mismatch; the cells' inline comments taken off first, cells_text),
and takes each seed's step errors as
    e_seed = e_seed(short) - e_nominal(short) + e_nominal(settled),
which takes out what the sel change leaves in a short window (common to the seeds). The
start's drift is not common: with the ring's and the regulator's mismatch each phase's held
level and running average move, so each input's bias drifts by its own amount in each seed
(at 4 ns the windows read up to 0.27 ps off the same seeds run settled, at 2 ns 0.57 ps at
ss_hot); T_EARLY = 9 ns leaves the seeds within 0.05 ps a step of their settled runs at tt
and 0.12 ps at ss_hot, where the settled runs' own reference (from 14 ns) moved by 0.07 ps
against one from 20 ns (docs/notes/phases-bench-cost.md). In the short windows one edge a
selection is measured, the same in every run: the nominal's crossing nearest the middle of
[W_SKIP = 0.62 ns, W_SEL) after the sel change (where the change has settled to < 0.1 ps at
ss_hot), and in each seed its crossing nearest that one from W_SKIP - 50 ps to the next sel
change (a seed's ring starts tens of ps apart and may run ~1 % off the nominal's frequency at
the same vtune: ~100 ps apart by the last window at ss_cold).
Each operating point after the first starts from the previous one's (.nodeset: the band
search's sessions in turn, the nominal run from the search's last, every seed from the
nominal's); Newton then takes ~0.1 s where gmin and source stepping took ~5 s, to the same
solution (within 0.1 mV).
Start state. Every transient starts the ring's switched-capacitor reference from its
averaged operating point moved to the switches' periodic steady state (spicelib.sc_start_ic).
The nominal run computes that shift for its ring (~35 s); the seeds take the nominal's shift
on their own averaged states instead of each running the periodic deck of its own mismatched
ring and regulator (~35 s a seed, half a seed's cost: clean-clone run of 2026-12-22 23:21).
Their own shifts differ from the nominal's by up to ~90 uV at the sink's gate g at ss_cold
(-123 to -215 against -168 uV, the seeds' regulators at 0.497 to 0.613 V): up to ~0.25 % of
the sink current as a start offset that the gate's 10 us filter holds through the 17 ns of a
seed, i.e. a frequency offset, which the step errors (each against its own window's period)
do not read; docs/notes/phases-seed-start.md has the comparison. A seed's averaged operating
point that needs spicelib's shunt retry starts with the shunt when the nominal's needed it
(spicelib.STICKY_SHUNT_NAMES: its failed first try took 67 to 109 s a seed at tt).
--validate S1,S2 also runs those seeds through the settled windows, for comparison (design
aid; the comparisons are in the notes).

Prints step_err_ps (worst step error over the seeds, the row's figure) and, as # comments,
the band, the ring's frequency, the nominal steps, each seed's eight step errors and the
minutes by stage (band search, nominal, seeds). A figure that cannot be measured (no band for
3.05 GHz at the corner, ring not running or off frequency, a window without its crossing, a
transient stopped short) exits 1 with a one-line reason and prints no figure; a transient
that stops short is named by its stage with the time it reached ("phases: seed 4: transient
stopped short at 9.3 of 17.2 ns", "phases: band search: run 3 (bands 20..21): ...").

Step and cost. Trap, maximum step TMAX = 2.93 ps: at 3.93 ps (the bench's step before
2026-12-21) a seed's step errors moved by up to 0.36 ps when only vtune moved by 2 mV, and
by up to 0.24 ps when only the windows' start moved by 10 ps: numerical scatter of the edges'
integration; at 2.93 ps they stay within 0.04 ps of a 1.97 ps run (docs/notes/
phases-bench-cost.md). No step divides the sel edges' times (phases-breakpoint-abort.md).
250 transistors (vreg 23, ring 81, pmux 60, presc 42, outbuf 18, phload 26); 37.5 ns nominal
and 17.1 ns a seed; one core of the shared 8-core machine at a load of ~8: see
docs/notes/phases-bench-cost.md for the minutes by corner, against review R22's 6 a variant.

Usage: python3 benches/phases.py [RUNDIR | --dir RUNDIR]   (SIGNOFF_CORNER and SIGNOFF_WIREX pick the
corner and wirex outside signoff, as in benches/spicelib.py; --seeds, --band, --find-band,
--reuse, --validate, --tmax, --early and --no-guess are design aids, refused under signoff)
"""
import argparse
import math
import os
import pathlib
import re
import sys
import tempfile
import time

import numpy as np

HERE = pathlib.Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))
import spicelib as sl  # noqa: E402
import vco  # noqa: E402
from dtc import expand_includes, with_mismatch  # noqa: E402

F_TARGET = 3.05               # GHz, N = 12.2 from 250 MHz
F_TOL = 0.003                 # GHz: the band search's vtune lands within this (vco.find_band's)
F_RUN_TOL = 0.005             # GHz: and the nominal run's ring within this (its 2.93 ps step
                              # runs the ring 0.5 .. 2.3 MHz above the vco deck's 4 ps)
CELLS = ["vreg", "ring", "pmux", "presc", "outbuf", "phload"]
T_EN = 50e-12                 # ring_en rises here, in 50 ps
T_EARLY = 9.0137e-9           # the seeds' eight windows start here (the start's drift
                              # down to ~0.05 ps a step between seeds, ss_hot)
T_LATE = 14.0213e-9           # the nominal run's settled windows start here, or 2 ns
                              # after its short ones when those end later
W_SEL = 1.0107e-9             # one selection a window (three periods at 3.05 GHz)
W_SKIP = 0.62e-9              # crossings this long after a sel change are measured (settled
                              # to < 0.1 ps at ss_hot; the seeds' rings start tens of ps
                              # apart, so earlier crossings fall at other points of the
                              # transient in each seed: docs/notes/phases-mux-bias-drift.md)
W_HOLD = 2.3e-9               # the settled windows: sel held as long as in the loop ...
T_SAMPLE = 1.8e-9             # ... and the crossings from here on measured (the loop samples
                              # ~2 ns after the logic changes sel on refo's fall)
TMAX = 2.93e-12               # maximum step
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


def cells_text():
    """The cells' netlist, the block files' text in place of their .include lines and the
    inline comments ('$ ...') taken off: with_mismatch appends delvtrand at the end of each
    device line, and after a '$' ngspice reads it as comment, so that outside signoff (whose
    netlist carries no comments) the ring's 92 devices and 21 of vreg's 27 got no mismatch
    (docs/notes/phases-bench-cost.md)."""
    text = expand_includes(sl.netlist(CELLS))
    return "\n".join(re.sub(r"\s+\$.*$", "", line) for line in text.splitlines()) + "\n"


def op_nodes(log_path):
    """{node: volts} of the operating point that ngspice printed ('Initial Transient
    Solution') in a run's log; node voltages only."""
    lines = pathlib.Path(log_path).read_text(errors="replace").splitlines()
    for i, line in enumerate(lines):
        if "Initial Transient Solution" in line:
            break
    else:
        raise BenchError(f"{log_path}: no operating point printed")
    out = {}
    for line in lines[i + 1:]:
        p = line.split()
        if len(p) == 2 and p[0] not in ("Node", "----"):
            try:
                v = float(p[1])
            except ValueError:
                break
            if "#" not in p[0]:
                out[p[0]] = v
        elif out:
            break
    if not out:
        raise BenchError(f"{log_path}: empty operating point")
    return out


def deck(netlist_text, band, vtune, header, starts, last=None, guess="", tmax=None):
    tstop = starts[-1][0] + (last or W_SEL)
    step = f"{(tmax or TMAX) * 1e12:.4g}p"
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
        "Xring vreg 0 vtune band4 band3 band2 band1 band0 ring_en rck p0 p1 p2 p3 p4 p5 p6 p7 ring",
        sl.REFO_CLOCK,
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
        guess,
        ".control", "set wr_singlescale",
        f"tran {step} {tstop:.6g} 0 {step}",
        "wrdata wave.txt v(p0)-v(p4) v(mp)-v(mn)",
        ".endc", ".end", ""]
    return "\n".join(lines), tstop


def rising(t, v):
    """Rising zero crossings: the root of the cubic through the two points each side (a
    straight line between the two points next to it reads an RC-shaped edge up to ~0.1 ps
    off at a 3.93 ps step, and that error moves with where the steps fall:
    docs/notes/phases-bench-cost.md); the straight line where the points at hand are fewer."""
    i = np.nonzero((v[:-1] < 0) & (v[1:] >= 0))[0]
    lin = t[i] - v[i] * (t[i + 1] - t[i]) / (v[i + 1] - v[i])
    out = lin.copy()
    for n, j in enumerate(i):
        if j < 1 or j + 2 >= len(t):
            continue
        tt, vv = t[j - 1:j + 3], v[j - 1:j + 3]
        if not np.all(np.diff(vv) > 0):
            continue                  # not monotonic over the four points: keep the line
        x = lin[n]
        for _ in range(20):           # Newton on the interpolating cubic, from the line's root
            f, df = 0.0, 0.0
            for a in range(4):
                la, dla = 1.0, 0.0
                for b in range(4):
                    if b == a:
                        continue
                    den = tt[a] - tt[b]
                    dla = dla * (x - tt[b]) / den + la / den
                    la *= (x - tt[b]) / den
                f += vv[a] * la
                df += vv[a] * dla
            if df <= 0:
                x = lin[n]
                break
            dx = f / df
            x -= dx
            if abs(dx) < 1e-18:
                break
        if t[j] <= x <= t[j + 1]:
            out[n] = x
    return out


def stage_of(rundir):
    """The stage a run folder holds, as a failure names it: seed00 the nominal run, seedNN
    seed NN, longNN seed NN's settled run."""
    name = pathlib.Path(rundir).name
    m = re.fullmatch(r"(seed|long)(\d+)", name)
    if not m:
        return name
    k = int(m.group(2))
    if m.group(1) == "seed":
        return "nominal run" if k == 0 else f"seed {k}"
    return f"seed {k}, settled"


def load(rundir, tstop):
    wave = pathlib.Path(rundir) / "wave.txt"
    rows = np.array(sl.read_wrdata(wave)) if wave.exists() else np.empty((0, 0))
    if rows.size == 0 or rows[-1, 0] < tstop * 0.999:
        raise BenchError(vco.short_reason(wave, tstop, stage_of(rundir)))
    return rows


def measure(rundir, tstop, starts, skip=None, width=None, match=None):
    """Delays of the eight windows. Without match: the mean over the crossings from skip
    (W_SKIP) to width (W_SEL) after each window's start (the settled windows). With match:
    one crossing a window: match=True takes the crossing nearest the middle of [skip, width)
    (the nominal run), a list of times (the nominal's) takes the crossing nearest each of them
    from skip - 50 ps to the next sel change (a seed). Returns [(mean delay, spread, period)]
    and the crossing times used."""
    skip, width = skip or W_SKIP, width or W_SEL
    rows = load(rundir, tstop)
    t, ref, mux = rows[:, 0], rows[:, 1], rows[:, 2]
    xr, xm = rising(t, ref), rising(t, mux)
    delays, used = [], []
    for n, (t0, k) in enumerate(starts):
        if match is None:
            cs = xm[(xm >= t0 + skip) & (xm < t0 + width)]
        elif match is True:
            cs = xm[(xm >= t0 + skip) & (xm < t0 + width)]
            if len(cs):
                cs = cs[[int(np.argmin(np.abs(cs - (t0 + (skip + width) / 2))))]]
        else:
            # the seed's crossing nearest the nominal's among those from W_SKIP - 50 ps after
            # this window's sel change to the next change (a seed's ring may run ~1 % off the
            # nominal's and drift ~120 ps from it over the eight windows: ss_cold)
            end = starts[n + 1][0] - SEL_EDGE / 2 if n + 1 < len(starts) else t0 + width
            cs = xm[(xm >= t0 + skip - 50e-12) & (xm < end)]
            if len(cs) == 0:
                raise BenchError(f"{rundir}: no mp - mn rising crossing in the sel {k} window")
            cs = cs[[int(np.argmin(np.abs(cs - match[n])))]]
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
        used.append(float(cs[0]))
    return delays, used


def ring_ghz(rundir, tstop, t0, t1):
    """The ring's frequency from the ph0 - ph4 rising crossings in [t0, t1]."""
    rows = load(rundir, tstop)
    xr = rising(rows[:, 0], rows[:, 1])
    x = xr[(xr >= t0) & (xr <= t1)]
    if len(x) < 8:
        raise BenchError(f"{rundir}: {len(x)} ph0 - ph4 crossings in "
                         f"{t0 * 1e9:.2f} .. {t1 * 1e9:.2f} ns")
    return (len(x) - 1) / (x[-1] - x[0]) / 1e9


def step_errors(delays):
    """Step errors k -> k+1 (ps); delays as from measure()."""
    out = []
    for k in range(8):
        per = delays[k][2]
        e = delays[(k + 1) % 8][0] - delays[k][0]
        out.append(((e + per / 2) % per - per / 2) * 1e12)
    return out


def run_sched(netlist_text, band, vtune, header, rundir, starts, last=None, reuse=False,
              guess="", tmax=None, sc_shift=None):
    text, tstop = deck(netlist_text, band, vtune, header, starts, last, guess, tmax)
    old = pathlib.Path(rundir) / "phases.sp"
    if reuse and old.exists() and old.read_text() == text and (old.parent / "wave.txt").exists():
        return tstop                  # design aid: the same deck's own earlier run
    wave = pathlib.Path(rundir) / "wave.txt"
    wave.unlink(missing_ok=True)          # no earlier run's wave is read as this one's
    try:
        sl.run(text, rundir, "phases", timeout=3600, tstop=tstop, sc_shift=sc_shift)
    except sl.SimError as e:
        raise BenchError(vco.short_reason(wave, tstop, stage_of(rundir), e))
    t = vco.last_time(wave)
    if t is None or t < tstop * 0.999:
        raise BenchError(vco.short_reason(wave, tstop, stage_of(rundir)))
    return tstop


def lagrange(xs, ys, x):
    s = 0.0
    for i, xi in enumerate(xs):
        p = ys[i]
        for j, xj in enumerate(xs):
            if j != i:
                p *= (x - xj) / (xi - xj)
        s += p
    return s


def band_search(target, rundir, header, guess=True):
    """(band, vtune, {(band, vtune): GHz}, last session's folder): the band and vtune that put
    vreg + ring on target GHz, by vco.find_band's rule (the band nearest the target at vtune
    0.30 V among the two that bracket it, then vtune within 0.15 .. 0.45 V) in a few sessions
    of the vco bench's deck (vco.run_points) instead of its 9 .. 14 single-point runs:
      1. bands 15, 0, 31 at 0.30 V; ln f is near quadratic in the band (within 0.2 % over the
         32 bands at ss_cold), so the quadratic through them names the bracketing pair,
      2. that pair (and a neighbour when the estimate lies within a quarter band of one) at
         0.30 V; again around the new estimate if the pair does not bracket (at most twice),
      3. the band chosen at 0.15 and 0.45 V; vtune where the quadratic through the three
         points meets the target, run to check, and again from the points nearest it until
         within 1 MHz (at most three such runs; within F_TOL or the bench stops).
    Each session's operating point starts from the previous one's (.nodeset)."""
    f = {}
    state = {"guess": "", "n": 0, "last": None}

    def session(points):
        pts = [p for p in dict.fromkeys(points) if p not in f]
        if not pts:
            return
        name = f"s{state['n']}"
        state["n"] += 1
        try:
            res = vco.run_points(pts, rundir, name, header + "\n" + state["guess"],
                                 stage=f"run {state['n']}")
        except (vco.BenchError, sl.SimError) as e:
            raise BenchError(f"band search: {e}")
        f.update({p: r[0] for p, r in res.items()})
        state["last"] = pathlib.Path(rundir) / f"{name}_00"
        if guess:
            state["guess"] = sl.nodeset(op_nodes(state["last"] / "vco.log"))

    top = vco.NBANDS - 1
    mid = top // 2
    session([(mid, 0.30), (0, 0.30), (top, 0.30)])
    if f[(0, 0.30)] > target:
        band = 0
    elif f[(top, 0.30)] <= target:
        band = top
    else:
        band = None
        for _ in range(3):
            bs = sorted(b for b, v in f if v == 0.30)
            for lo, hi in zip(bs, bs[1:]):
                if hi == lo + 1 and f[(lo, 0.30)] <= target < f[(hi, 0.30)]:
                    band = lo if target - f[(lo, 0.30)] <= f[(hi, 0.30)] - target else hi
            if band is not None:
                break
            # estimate from the quadratic through the nearest three measured bands
            lo = max(b for b in bs if f[(b, 0.30)] <= target)
            hi = min(b for b in bs if f[(b, 0.30)] > target)
            near = sorted(bs, key=lambda b: min(abs(b - lo), abs(b - hi)))[:3]
            ys = [math.log(f[(b, 0.30)]) for b in near]
            grid = np.arange(lo, hi + 1e-9, 0.01)
            q = np.array([lagrange(near, ys, x) for x in grid])
            if len(near) < 3 or np.any(np.diff(q) <= 0):
                q = np.interp(grid, [lo, hi], [math.log(f[(lo, 0.30)]), math.log(f[(hi, 0.30)])])
            est = float(grid[min(np.searchsorted(q, math.log(target)), len(grid) - 1)])
            g = min(max(int(math.floor(est)), lo), hi - 1)
            pts = [g, g + 1]
            if est - g < 0.25 and g - 1 > lo:
                pts.append(g - 1)
            if est - g > 0.75 and g + 2 < hi:
                pts.append(g + 2)
            session([(b, 0.30) for b in pts])
        if band is None:
            raise BenchError(f"band search: no bracketing bands for {target} GHz "
                             f"after {state['n']} sessions")
    session([(band, 0.15), (band, 0.45)])
    fa, fb = f[(band, 0.15)], f[(band, 0.45)]
    if not fa <= target <= fb:
        raise BenchError(f"band search: {target} GHz is outside band {band} "
                         f"({fa:.4f} .. {fb:.4f} GHz at vtune 0.15 .. 0.45 V)")
    for _ in range(3):
        pts = sorted((v, x) for (b, v), x in f.items() if b == band)
        v = solve_vtune(pts, target)
        session([(band, v)])
        if abs(f[(band, v)] - target) < F_TOL / 3:
            break
    if abs(f[(band, v)] - target) > F_TOL:
        raise BenchError(f"band search: band {band} reached {f[(band, v)]:.4f} GHz at vtune "
                         f"{v} V, not {target} GHz")
    return band, v, f, state["last"]


def solve_vtune(pts, target):
    """vtune where the quadratic through the three measured points nearest the target's
    bracket meets it (bisection inside the bracket); pts: sorted (vtune, GHz) of one band."""
    for (va, fa), (vb, fb) in zip(pts, pts[1:]):
        if fa <= target <= fb:
            break
    else:
        raise BenchError(f"band search: no bracket for {target} GHz in {pts}")
    third = min((p for p in pts if p[0] not in (va, vb)),
                key=lambda p: min(abs(p[0] - va), abs(p[0] - vb)), default=None)
    xs, ys = [va, vb], [fa, fb]
    if third:
        xs.append(third[0])
        ys.append(third[1])
    a, b = va, vb
    for _ in range(40):
        m = (a + b) / 2
        if lagrange(xs, ys, m) < target:
            a = m
        else:
            b = m
    return round((a + b) / 2, 5)


def main():
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("rundir", nargs="?", default=None,
                    help="the run folder (as --dir; the other benches take it so)")
    ap.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"))
    ap.add_argument("--seeds", type=int, default=None)
    ap.add_argument("--band", default=None, help="band,vtune (skips the search; design aid)")
    ap.add_argument("--find-band", action="store_true",
                    help="design aid: vco.find_band's search (8 .. 12 single-point runs)")
    ap.add_argument("--reuse", action="store_true",
                    help="design aid: measure again the waves of an earlier run in --dir "
                         "whose decks are unchanged (band and vtune from --band)")
    ap.add_argument("--validate", type=lambda x: [int(v) for v in x.split(",")], default=[],
                    help="design aid: seeds (1,2,..) also run settled (long), to compare")
    ap.add_argument("--tmax", type=float, default=None, help="design aid: maximum step, ps")
    ap.add_argument("--early", type=float, default=None,
                    help="design aid: the early windows' start, ns")
    ap.add_argument("--no-guess", action="store_true",
                    help="design aid: every operating point from scratch (no .nodeset)")
    args = ap.parse_args()
    if os.environ.get("SIGNOFF_HEADER") and (args.seeds is not None or args.band or args.find_band
                                             or args.reuse or args.validate or args.tmax
                                             or args.early or args.no_guess):
        print("phases: the design aids (--seeds, --band, --find-band, --reuse, --validate, "
              "--tmax, --early, --no-guess) are not for sign-off runs")
        sys.exit(1)
    rundir = pathlib.Path(args.rundir or args.dir or tempfile.mkdtemp(prefix="phases_")).resolve()
    seeds = args.seeds if args.seeds is not None else int(sl.param("mismatch_seeds"))
    sigma = sl.param("vt_sigma_1fin")
    wirex = sl.param("wirex")
    wirex = int(wirex) if float(wirex).is_integer() else wirex
    tmax = args.tmax * 1e-12 if args.tmax else TMAX
    t_early = args.early * 1e-9 if args.early else T_EARLY
    t0 = time.time()
    sl.SC_PSS_REUSE_V = 0.5e-3       # the band search's sessions share a periodic state
    sl.STICKY_SHUNT_NAMES.add("vco_scop")    # and a shunt that its first session needed
    early = schedule(t_early)
    late = schedule(max(T_LATE, early[-1][0] + W_SEL + 2.0107e-9), W_HOLD)
    use_guess = not args.no_guess
    try:
        header = sl.header(wirex=wirex)
        guess = ""
        if args.band:
            b, v = args.band.split(",")
            band, vtune = int(b), float(v)
            how = "--band"
        elif args.find_band:
            band, vtune = vco.find_band(F_TARGET, rundir / "band", header=header)
            how = "vco.find_band"
        else:
            band, vtune, _, last = band_search(F_TARGET, rundir / "band", header, use_guess)
            how = "band search"
            if use_guess:
                guess = sl.nodeset(op_nodes(last / "vco.log"))
        t_band = time.time() - t0
        plain = cells_text()
        # nominal: the early schedule (as the seeds) and, settled, the late one
        tstop = run_sched(plain, band, vtune, header, rundir / "seed00", early + late, W_HOLD,
                          reuse=args.reuse, guess=guess, tmax=tmax)
        t_nom = time.time() - t0 - t_band
        nom_d, nom_used = measure(rundir / "seed00", tstop, early, match=True)
        nom_e = step_errors(nom_d)
        nom_l = step_errors(measure(rundir / "seed00", tstop, late, T_SAMPLE, W_HOLD)[0])
        f_run = ring_ghz(rundir / "seed00", tstop, T_LATE, tstop)
        if not args.band and abs(f_run - F_TARGET) > F_RUN_TOL:
            raise BenchError(f"the ring ran at {f_run:.4f} GHz in the nominal run (band {band}, "
                             f"vtune {vtune} V), not within {F_RUN_TOL * 1e3:g} MHz of "
                             f"{F_TARGET}")
        if use_guess:
            guess = sl.nodeset(op_nodes(rundir / "seed00" / "phases.log"))
        # one periodic state a corner: every seed starts from its own averaged state moved by
        # the nominal ring's periodic shift (the docstring's "Start state")
        shift = sl.shift_used(rundir / "seed00")
        sl.STICKY_SHUNT_NAMES.add("phases_scop")     # a shunt the nominal needed, tried first
        sl.NO_GMIN_NAMES.add("phases_scop")          # and no gmin stepping (spicelib)
        if shift is None:
            print("# note: phases: the nominal run used no periodic shift; each seed computes "
                  "its own")
        worst = 0.0
        lines = []
        for s in range(1, seeds + 1):
            text = with_mismatch(plain, s, sigma)
            ts = run_sched(text, band, vtune, header, rundir / f"seed{s:02d}", early,
                           W_SEL + 80e-12, reuse=args.reuse, guess=guess, tmax=tmax,
                           sc_shift=shift)
            d, _ = measure(rundir / f"seed{s:02d}", ts, early, match=nom_used)
            e = [x - a + b for x, a, b in zip(step_errors(d), nom_e, nom_l)]
            w = max(abs(x) for x in e)
            worst = max(worst, w)
            lines.append(f"# seed {s:2d}: " + " ".join(f"{x:+.3f}" for x in e)
                         + f"   worst {w:.3f}")
            if s in args.validate:
                ts = run_sched(text, band, vtune, header, rundir / f"long{s:02d}", late, W_HOLD,
                               reuse=args.reuse, guess=guess, tmax=tmax, sc_shift=shift)
                el = step_errors(measure(rundir / f"long{s:02d}", ts, late, T_SAMPLE,
                                         W_HOLD)[0])
                lines.append(f"#   settled: " + " ".join(f"{x:+.3f}" for x in el)
                             + f"   worst {max(abs(x) for x in el):.3f}")
        t_seeds = time.time() - t0 - t_band - t_nom
    except (BenchError, vco.BenchError) as e:
        print(f"phases: {e}")
        sys.exit(1)
    print(f"# phases bench, corner {sl.corner()}, wirex {wirex}, rundir {rundir}")
    print(f"# band {band}, vtune {vtune} V ({how} for {F_TARGET} GHz); the ring at "
          f"{f_run:.4f} GHz in the nominal run; sigma {sigma * 1e3:g} mV/sqrt(nfin); "
          f"step {tmax * 1e12:.4g} ps")
    print("# step errors k -> k+1, k = 0..7, against T/8, ps")
    print("# nominal, settled: " + " ".join(f"{x:+.3f}" for x in nom_l))
    print("# nominal, early:   " + " ".join(f"{x:+.3f}" for x in nom_e)
          + "   (the drift taken out of each seed)")
    for line in lines:
        print(line)
    print(f"# minutes by stage: band search {t_band / 60:.2f}, nominal {t_nom / 60:.2f}, "
          f"{seeds} seeds {t_seeds / 60:.2f}; in all {(time.time() - t0) / 60:.2f}")
    print(f"step_err_ps = {worst:.4f}")


if __name__ == "__main__":
    main()
