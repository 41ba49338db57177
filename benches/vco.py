#!/usr/bin/env python3
"""vco bench: the ring and its regulator, from vdd, at the corner of spicelib.header().

What it simulates: blocks/vreg.sp feeding blocks/ring.sp (ring 81, vreg 23 transistors),
vdd and en at the corner's vdd, the five band bits at rail level, vtune from an ideal source,
and every phase carrying its load in the loop (blocks/pll_core.sp): the phase mux on all
eight (sel 0, outputs on 50 fF standing in for the sampler's hold capacitors), the prescaler
and the output buffer (40 fF a side) on ph0/ph4, the dummy loads (blocks/phload.sp) on the
other six; 250 transistors in all. A stand-in of 1 fF a phase put the ring 45 MHz (1.5 %) above
what it runs at in the loop (docs/notes/vco-phase-loads.md).

How: the operating point with ring_en low (ring held, ph0 low, vreg on the ring's standby
dummy), ring_en rising at 50 ps (50 ps edge), then one continuous transient (trap, 4 ps
maximum step) through up to 34 points, the band bits and vtune stepping (30 ps) between
points. Each session begins with a warm-up copy of its first point that is not measured (read
1.45 ns after the start it came out ~6 MHz high, docs/notes/vco-first-point.md); every point
is measured 1.0 ns after its step (settled to ~0.05 %) over a 1.15 ns window: the frequency
is the slope of the zero crossings (both edges) of ph0 - ph4. A session holds one operating
point, which costs ~2 s here (source stepping).
Points: 32 bands x vtune 0.15, 0.30, 0.45 V, plus 0.25 and 0.35 V on the band nearest 3.05 GHz
for the tuning gain; 98 points and 4 warm-ups, ~220 ns simulated in four sessions.
Measured on one core, 2026-12-20, on a machine shared by six designers (load ~11 on 8 cores):
14.1 minutes at tt, 23.3 at ff_cold (before the warm-ups); review R4 asks 5 (pending vco-time).
At a load of ~5, 2026-12-22: 4.6 minutes at tt (table 4.4, kvco 0.2; build/h1/vco).

Prints (figures): fmin_ghz fmax_ghz overlap_min_pct kvco_mhz_per_v band_3g05, and the table and
the minutes by stage (table, kvco) as comment lines. Overlap of bands b and b+1 is f(b, 0.45) -
f(b+1, 0.15) as a share of the larger of their two spans (0.15 .. 0.45 V). Exits non-zero with a
one-line reason if a run fails or a figure cannot be measured (too few crossings, frequency
still moving); a transient that stops short is named by its stage, session and bands, with the
time it reached ("vco: table session 2 (bands 11..22): transient stopped short at 41.2 of
75.7 ns").

Importable: freq_ghz(band, vtune, rundir), find_band(target_ghz, rundir) -> (band, vtune)
(at most 14 single-point runs), run_points(points, rundir, name, header) (benches/drift.py
moves temperature and supply through header), and pushing(band, vtune, vreg, rundir) ->
(df/dvreg in GHz/V, frequencies): the ring on an ideal vreg at vreg, vreg - 5 mV, vreg + 5 mV;
held_state(band, vtune, rundir) the held ring's own operating point and held_ic() its .ic lines
(for the loop deck and the model bench's detector deck). run_points, freq_ghz, vtune_at and
pushing refuse a band that is not an integer 0..31 and a vtune outside 0.15 .. 0.45 V (find_band
a target that is not a positive number) with a BenchError naming the value, before any run.

Usage: python3 benches/vco.py [rundir]   (rundir defaults to $SIGNOFF_DIR or a new temp folder)
"""
import math
import numbers
import os
import re
import sys
import time
import pathlib
import tempfile

HERE = pathlib.Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))
import spicelib  # noqa: E402

VTUNES = (0.15, 0.30, 0.45)
KV_POINTS = (0.25, 0.35)      # tuning gain around the loop's operating point (mid 0.30 V)
NBANDS = 32
CELLS = ["vreg", "ring", "pmux", "presc", "outbuf", "phload"]   # ring, regulator, phase loads
T_EN = 50e-12                 # ring_en rises here ...
T_EDGE = 50e-12               # ... in this time (band and vtune steps take 30 ps)
T_FIRST = 1.4e-9              # first point: settled (0.1 %) this long after the start
T_SETTLE = 1.0e-9             # later points: settled this long after a band or vtune step
T_WIN = 1.15e-9               # measuring window of every point (>= 4 crossings above 1.3 GHz)
STEPS = (4e-12, 3e-12, 2e-12)  # the retries' steps, see run_points
STEP = 4e-12                  # maximum time step: 60 steps a cycle at 4 GHz (6 ps stopped
                              # with "timestep too small" once the phase loads were in)
POINTS_PER_SESSION = 34       # points run as one continuous transient (one operating point)
VT_MIN, VT_MAX = VTUNES[0], VTUNES[-1]   # the tuning window: the band table's ends, the loop's vtune range


class BenchError(Exception):
    pass


def _shown(x):
    """A value as a refusal names it: a number plainly, anything else as Python writes it."""
    if isinstance(x, numbers.Real) and not isinstance(x, bool):
        return f"{float(x):g}" if not isinstance(x, numbers.Integral) else str(int(x))
    return repr(x)


def check_band(band, what):
    """band as an int, or BenchError: the five band bits take an integer 0..31."""
    if isinstance(band, bool) or not isinstance(band, numbers.Integral) or not 0 <= band < NBANDS:
        raise BenchError(f"{what}: band {_shown(band)} is not an integer 0..{NBANDS - 1}")
    return int(band)


def check_vtune(vtune, what):
    """vtune as a float, or BenchError: the benches tune inside 0.15 .. 0.45 V only."""
    ok = isinstance(vtune, numbers.Real) and not isinstance(vtune, bool) and \
        VT_MIN - 1e-9 <= vtune <= VT_MAX + 1e-9          # NaN fails the comparison
    if not ok:
        raise BenchError(f"{what}: vtune {_shown(vtune)} V is outside {VT_MIN} .. {VT_MAX} V")
    return float(vtune)


def check_points(points, what):
    """[(band, vtune)] checked point by point, before any run."""
    try:
        pts = list(points)
    except TypeError:
        raise BenchError(f"{what}: points {_shown(points)} is not a list of (band, vtune)")
    if not pts:
        raise BenchError(f"{what}: no points")
    out = []
    for p in pts:
        if not isinstance(p, (tuple, list)) or len(p) != 2:
            raise BenchError(f"{what}: point {_shown(p)} is not a (band, vtune) pair")
        out.append((check_band(p[0], what), check_vtune(p[1], what)))
    return out


def check_target(target_ghz, what):
    if isinstance(target_ghz, bool) or not isinstance(target_ghz, numbers.Real) or \
            not math.isfinite(target_ghz) or target_ghz <= 0:
        raise BenchError(f"{what}: target {_shown(target_ghz)} GHz is not a positive frequency")
    return float(target_ghz)


def corner_vdd(header):
    m = re.search(r"(?mi)^\.param\s+vdd\s*=\s*([0-9.eE+-]+)", header)
    if not m:
        raise BenchError("no '.param vdd=' in the corner header")
    return float(m.group(1))


def windows(n):
    """(start of the point, start and end of its measuring window) for n points in a row."""
    out = []
    t = 0.0
    for k in range(n):
        start = t
        w0 = T_EN + T_FIRST if k == 0 else start + T_SETTLE
        out.append((start, w0, w0 + T_WIN))
        t = w0 + T_WIN
    return out


def pwl(values, wins):
    s = [f"0 {values[0]}"]
    for k in range(1, len(values)):
        t = wins[k][0]
        s.append(f"{t:.5e} {values[k - 1]} {t + 30e-12:.5e} {values[k]}")
    return "pwl(" + " ".join(s) + ")"


def deck(points, header, cells, step=None, vregs=None):
    """One ngspice session: the points in a row, one continuous transient; band bits and
    vtune step between points, each point settles and is then measured. vregs: an ideal
    vreg source stepping through these values instead of the regulator (pushing)."""
    vdd = corner_vdd(header)
    wins = windows(len(points))
    lines = [header, cells,
             "* vreg + ring from vdd, the phases carrying their loads in the loop",
             "Vdd vdd 0 {vdd}",
             "Ven en 0 {vdd}",
             f"Vre ring_en 0 pwl(0 0 {T_EN} 0 {T_EN + T_EDGE} {vdd})",
             f"Vt vtune 0 {pwl([v for _, v in points], wins)}"]
    for b in range(5):
        lines.append(f"Vb{b} band{b} 0 {pwl([vdd if (band >> b) & 1 else 0 for band, _ in points], wins)}")
    lines += [f"Vreg vreg 0 {pwl(vregs, wins)}" if vregs else "Xvreg vdd 0 en ring_en vreg vreg",
              "Xring vreg 0 vtune band4 band3 band2 band1 band0 ring_en rck "
              "p0 p1 p2 p3 p4 p5 p6 p7 ring",
              # the reference clock (refo's 250 MHz) of the ring's switched-capacitor bias
              spicelib.REFO_CLOCK]
    # the phases' own loads, as in blocks/pll_core.sp: the phase mux on all eight (sel 0,
    # its outputs on the sampler's 50 fF hold capacitors), the prescaler and the output
    # buffer (40 fF a side) on ph0/ph4, the dummy loads on the other six; the buffer's en
    # high throughout (in the loop it follows ring_en; its held state is not measured here)
    lines += ["Xpmux vdd 0 p0 p1 p2 p3 p4 p5 p6 p7 0 0 0 mp mn pmux",
              "Chp mp 0 50f", "Chn mn 0 50f",
              "Xpresc vdd 0 p0 div16 presc",
              "Xoutbuf vdd 0 p0 p4 vdd outp outn outbuf",
              "Clp outp 0 40f", "Cln outn 0 40f",
              "Xphload vdd 0 p1 p2 p3 p4 p5 p6 p7 phload",
              # the prescaler's dynamic nodes need a DC path in the operating point
              # (docs/notes/loop-operating-point.md)
              ".option rshunt=1e10"]
    lines += [".control", "set wr_singlescale",
              f"tran {step or STEP} {wins[-1][2]} 0 {step or STEP}",
              "wrdata wave.txt v(p0)-v(p4) v(vreg) i(Vdd)",
              ".endc", ".end", ""]
    return "\n".join(lines), wins[-1][2]


def crossings(t, v):
    out = []
    for i in range(1, len(t)):
        if (v[i - 1] < 0 <= v[i]) or (v[i - 1] > 0 >= v[i]):
            out.append(t[i - 1] + (t[i] - t[i - 1]) * (-v[i - 1]) / (v[i] - v[i - 1]))
    return out


def last_time(path):
    """The last time point of a wrdata file, or None when there is no file or no row."""
    path = pathlib.Path(path)
    if not path.exists():
        return None
    with open(path, "rb") as fh:
        fh.seek(0, 2)
        fh.seek(max(0, fh.tell() - 8192))
        tail = fh.read().decode(errors="replace").splitlines()
    for line in reversed(tail):
        try:
            return float(line.split()[0])
        except (ValueError, IndexError):
            continue
    return None


def short_reason(wave, tstop, where, err=None):
    """One line for a run that failed: where the transient stopped (the last time point of
    its wave file against tstop) and ngspice's own reason, or that reason alone when the
    waveform is whole or was never written."""
    t = last_time(wave)
    if t is not None and t < tstop * 0.999:
        return (f"{where}: transient stopped short at {t * 1e9:.1f} of {tstop * 1e9:.1f} ns"
                + (f" ({err})" if err else ""))
    if err:
        return f"{where}: {err}"
    return f"{where}: transient stopped short at 0.0 of {tstop * 1e9:.1f} ns (no waveform written)"


def read_rows(path, tstop, where=None):
    """Rows of a wrdata file; BenchError naming where (or the file) when the transient did not
    reach tstop."""
    path = pathlib.Path(path)
    if not path.exists():
        raise BenchError(short_reason(path, tstop, where or str(path)))
    rows = []
    for line in path.read_text().splitlines():
        try:
            rows.append([float(x) for x in line.split()])
        except ValueError:
            continue
    if not rows or rows[-1][0] < tstop * 0.999:
        raise BenchError(short_reason(path, tstop, where or str(path)))
    return rows


def session_name(stage, k, n, chunk):
    """How a failure names a session: 'table session 2 (bands 11..22)', or 'kvco (band 21)'
    when the stage is one session."""
    bands = sorted({b for b, _ in chunk})
    which = f"bands {bands[0]}..{bands[-1]}" if len(bands) > 1 else f"band {bands[0]}"
    return (f"{stage} session {k + 1}" if n > 1 else stage) + f" ({which})"


def measure(rows, xs, w0, w1, what):
    """Frequency (GHz), mean vreg and supply current in the window [w0, w1]."""
    x = [c for c in xs if w0 <= c <= w1]
    if len(x) < 4:
        raise BenchError(f"{what}: the ring does not oscillate ({len(x)} crossings in the window)")
    n = len(x)
    mx = (n - 1) / 2
    my = sum(x) / n
    slope = sum((k - mx) * (c - my) for k, c in enumerate(x)) / sum((k - mx) ** 2 for k in range(n))
    h1 = (x[n // 2] - x[0]) / (n // 2)
    h2 = (x[-1] - x[n // 2]) / (n - 1 - n // 2)
    if abs(h1 / h2 - 1) > 0.004:
        raise BenchError(f"{what}: frequency still moving ({h1 * 1e12:.2f} vs {h2 * 1e12:.2f} ps)")
    sel = [r for r in rows if w0 <= r[0] <= w1]
    vreg = sum(r[2] for r in sel) / len(sel)
    idd = -sum(r[3] for r in sel) / len(sel)
    return 1 / (2 * slope) / 1e9, vreg, idd


def run_points(points, rundir, name="vco", header=None, vregs=None, steps=None, stage=None):
    """{(band, vtune): (f_ghz, vreg, idd)} for the points, at the corner of spicelib.header()
    (or at the header given: benches/drift.py moves temperature and supply). steps: the
    largest time steps to try (STEPS unless given). stage: how a failure names these runs
    (name unless given). Refuses a band that is not an integer 0..31 or a vtune outside
    0.15 .. 0.45 V before any run."""
    points = check_points(points, "run_points")
    rundir = pathlib.Path(rundir)
    header = header or spicelib.header()
    cells = spicelib.netlist(CELLS)
    res = {}
    nsess = -(-len(points) // POINTS_PER_SESSION)
    for s in range(0, len(points), POINTS_PER_SESSION):
        # the first point of a session repeats as a warm-up that is not measured: read right
        # after the ring starts, it came out ~6 MHz (0.2 %) high (docs/notes/vco-first-point.md)
        chunk = points[s:s + POINTS_PER_SESSION]
        chunk = [chunk[0]] + chunk
        sub = rundir / f"{name}_{s // POINTS_PER_SESSION:02d}"
        where = session_name(stage or name, s // POINTS_PER_SESSION, nsess, chunk)
        # ASAP7 stops some transients with "timestep too small" (seen in the regulator's
        # reference at ff_cold with a 4 ps step); the session is rerun with a smaller largest
        # step, at most twice, and fails if that does not help either.
        for step in (steps or STEPS):
            vr = vregs and [vregs[s]] + vregs[s:s + POINTS_PER_SESSION]   # with the warm-up
            text, tstop = deck(chunk, header, cells, step, vr)
            (sub / "wave.txt").unlink(missing_ok=True)      # no earlier try's wave is read
            try:
                spicelib.run(text, sub, "vco", timeout=1800)
                break
            except spicelib.SimError as e:
                log = (sub / "vco.log").read_text(errors="replace") if (sub / "vco.log").exists() else ""
                if "imestep too small" not in log or step == (steps or STEPS)[-1]:
                    raise BenchError(short_reason(sub / "wave.txt", tstop, where, e))
        rows = read_rows(sub / "wave.txt", tstop, where)
        xs = crossings([r[0] for r in rows], [r[1] for r in rows])
        for k, (p, (_, w0, w1)) in enumerate(zip(chunk, windows(len(chunk)))):
            if k:
                res[p] = measure(rows, xs, w0, w1, f"{sub.name} band {p[0]} vtune {p[1]}")
    return res


def freq_ghz(band, vtune, rundir, header=None, step=None):
    """Frequency of vreg + ring at the corner, band 0..31, vtune in volts; GHz. step: one
    largest time step (no retries) instead of STEPS."""
    band, vtune = check_band(band, "freq_ghz"), check_vtune(vtune, "freq_ghz")
    tag = f"f_b{band:02d}_v{int(round(vtune * 1e5)):05d}" + (f"_s{step * 1e12:g}" if step else "")
    return run_points([(band, vtune)], rundir, tag, header,
                      steps=(step,) if step else None)[(band, vtune)][0]


def freq_fine_ghz(band, vtune, rundir, header=None):
    """The frequency with the trapezoidal rule's time-step error taken out: the ring's
    frequency falls with the largest step h as f0 - c h^2 (at tt, band 21, 0.3465 V:
    3.049951 GHz at 4 ps, 3.050206 at 3 ps, 3.050394 at 2 ps, 2026-12-21; the loop deck, whose
    breakpoints take the edges in steps of 0.5 to 2 ps, ran its ring at 3.050524), so
    f0 = f(2 ps) + (f(2 ps) - f(3 ps)) * 4 / 5. Returns (f0, f(3 ps), f(2 ps)) in GHz."""
    f3 = freq_ghz(band, vtune, rundir, header, step=3e-12)
    f2 = freq_ghz(band, vtune, rundir, header, step=2e-12)
    return f2 + (f2 - f3) * 4 / 5, f3, f2


def find_band(target_ghz, rundir, max_runs=14, header=None):
    """(band, vtune) that puts vreg + ring on target_ghz at the corner, by a bounded search:
    a binary search over the bands at vtune 0.30 V (5 runs), the nearer of the band found and
    its upper neighbour, then regula falsi on vtune within 0.15 .. 0.45 V to 1 MHz."""
    target_ghz = check_target(target_ghz, "find_band")
    runs = [0]
    cache = {}

    def f(b, v):
        key = (b, round(v, 5))
        if key not in cache:
            if runs[0] >= max_runs:
                raise BenchError(f"find_band: no solution for {target_ghz} GHz in {max_runs} runs")
            runs[0] += 1
            cache[key] = freq_ghz(b, v, rundir, header)
        return cache[key]

    lo, hi = 0, NBANDS - 1
    while hi - lo > 1:                     # invariant: f(lo) <= target < f(hi) or at the ends
        mid = (lo + hi) // 2
        if f(mid, 0.30) <= target_ghz:
            lo = mid
        else:
            hi = mid
    if f(lo, 0.30) > target_ghz:
        band = lo
    elif f(hi, 0.30) <= target_ghz:
        band = hi
    else:
        band = lo if target_ghz - f(lo, 0.30) <= f(hi, 0.30) - target_ghz else hi
    # vtune: regula falsi between the edges of the range
    a, fa = 0.15, f(band, 0.15)
    b, fb = 0.45, f(band, 0.45)
    if not fa <= target_ghz <= fb:
        raise BenchError(f"find_band: {target_ghz} GHz is outside band {band} "
                         f"({fa:.4f} .. {fb:.4f} GHz)")
    v, fv = 0.30, f(band, 0.30)
    for _ in range(4):
        if abs(fv - target_ghz) < 1e-3:
            break
        if fv < target_ghz:
            a, fa = v, fv
        else:
            b, fb = v, fv
        v = a + (b - a) * (target_ghz - fa) / (fb - fa)
        fv = f(band, v)
    if abs(fv - target_ghz) > 3e-3:
        raise BenchError(f"find_band: band {band} reached {fv:.4f} GHz, not {target_ghz} GHz")
    return band, round(v, 4)


def vtune_at(band, target_ghz, rundir, v0=0.30, tol_ghz=0.05e-3, header=None):
    """(vtune, frequency in GHz, its slope in GHz/V) of vreg + ring on target_ghz at a given
    band (the loop bench's start at the model's band and near the model's vtune v0), to
    tol_ghz, by the secant from v0 and v0 + 5 mV: at most 6 runs of this bench's deck."""
    band, v0 = check_band(band, "vtune_at"), check_vtune(v0, "vtune_at")
    target_ghz = check_target(target_ghz, "vtune_at")
    pts = []

    def f(v):
        v = round(v, 5)
        if not VT_MIN <= v <= VT_MAX:
            raise BenchError(f"vtune_at: band {band} needs vtune {v:.4f} V for {target_ghz} GHz, "
                             "outside 0.15 .. 0.45 V")
        fv = freq_ghz(band, v, rundir, header)
        pts.append((v, fv))
        return v, fv

    (va, fa), (vb, fb) = f(v0), f(v0 + 0.005)
    for _ in range(4):
        if abs(fb - target_ghz) < tol_ghz:
            return vb, fb, (fb - fa) / (vb - va)
        if fb == fa:
            break
        va, fa, (vb, fb) = vb, fb, f(vb + (target_ghz - fb) * (vb - va) / (fb - fa))
    if abs(fb - target_ghz) < tol_ghz:
        return vb, fb, (fb - fa) / (vb - va)
    raise BenchError(f"vtune_at: band {band} not within {tol_ghz * 1e6:.0f} kHz of {target_ghz} GHz "
                     f"in {len(pts)} runs: " + ", ".join(f"{v:.5f} V {x:.6f} GHz" for v, x in pts))


# The held ring's nodes that a deck with the whole ring needs as .ic for its operating point
# (benches/loop.py, benches/model.py's detector deck): its phases, vsr, the Vgs/R reference
# (a, b, c), the sink's gates (g, gf, gt) and the nodes around them.
HELD_NODES = ["vsr", "a", "c", "o", "g", "gf", "gt", "tp", "st", "vcas", "vcd", "dd", "sd",
              "enb", "enf"]


def held_state(band, vtune, rundir, header=None):
    """The held ring's own operating point (ring_en low) in this bench's deck at the corner,
    band and vtune: {'p0'..'p7', 'xring.<node>'} in volts, for the .ic of the decks whose
    operating point needs the held state stated (docs/notes/loop-held-ring-ic.md)."""
    text, _ = deck([(band, vtune)], header or spicelib.header(), spicelib.netlist(CELLS))
    names = [f"p{k}" for k in range(8)] + [f"xring.{n}" for n in HELD_NODES] + ["vreg"]
    keys = {n: "h_" + n.replace(".", "_") for n in names}
    ctl = "\n".join(["op"] + [f"let {keys[n]} = v({n})" for n in names] +
                     [f"print {keys[n]}" for n in names])
    text = text[:text.index(".control")] + f".control\n{ctl}\n.endc\n.end\n"
    _, figs = spicelib.run(text, rundir, "held_op", timeout=600)
    missing = [keys[n] for n in names if keys[n] not in figs]
    if missing:
        raise BenchError(f"held_state: {', '.join(missing)} not printed")
    state = {n: figs[keys[n]] for n in names}
    # the operating point is the switched-capacitor reference's averaged equivalent; the
    # state that the transient starts from is the switches' periodic one (spicelib)
    shift = spicelib.sc_periodic_shift(state["vreg"], rundir, "held", header)
    for n in HELD_NODES:
        state[f"xring.{n}"] += shift.get(n, 0.0)
    return state


def held_ic(state, phase="p{k}", inner="xring.{n}"):
    """.ic lines for a held ring's state, its phases and inner nodes named as in the deck."""
    ic = [f"v({phase.format(k=k)})={state[f'p{k}']:.5f}" for k in range(8)] + \
         [f"v({inner.format(n=n)})={state['xring.' + n]:.7f}" for n in HELD_NODES]   # 1 uV at g: 0.003 %
    lines = [(".ic " if i == 0 else "+ ") + " ".join(ic[i:i + 5]) for i in range(0, len(ic), 5)]
    return "\n".join(lines) + "\n"


def pushing(band, vtune, vreg, rundir, dv=0.005):
    """Supply pushing df/dvreg (GHz/V) of the ring on an ideal vreg at vreg -dv, vreg, vreg + dv
    (band, vtune held): the slope over the 2*dv span, and the three frequencies."""
    band, vtune = check_band(band, "pushing"), check_vtune(vtune, "pushing")
    pts = [(band, vtune)] * 3
    vr = [vreg, vreg - dv, vreg + dv]
    rundir = pathlib.Path(rundir)
    header = spicelib.header()
    cells = spicelib.netlist(CELLS)
    sub = rundir / "pushing"
    pts, vr = [pts[0]] + pts, [vr[0]] + vr          # warm-up, as in run_points
    text, tstop = deck(pts, header, cells, STEP, vr)
    where = f"pushing (band {band})"
    (sub / "wave.txt").unlink(missing_ok=True)
    try:
        spicelib.run(text, sub, "vco", timeout=1800)
    except spicelib.SimError as e:
        raise BenchError(short_reason(sub / "wave.txt", tstop, where, e))
    rows = read_rows(sub / "wave.txt", tstop, where)
    xs = crossings([r[0] for r in rows], [r[1] for r in rows])
    f = [measure(rows, xs, w0, w1, f"pushing {k}")[0] for k, (_, w0, w1) in enumerate(windows(4)) if k]
    return (f[2] - f[1]) / (2 * dv), f


def table(rundir):
    pts = [(b, v) for b in range(NBANDS) for v in VTUNES]
    return run_points(pts, rundir, "table")


def figures(tab):
    f = {k: v[0] for k, v in tab.items()}
    fmin = min(f[(b, VTUNES[0])] for b in range(NBANDS))
    fmax = max(f[(b, VTUNES[-1])] for b in range(NBANDS))
    overlaps = []
    for b in range(NBANDS - 1):
        span_lo = f[(b, 0.45)] - f[(b, 0.15)]
        span_hi = f[(b + 1, 0.45)] - f[(b + 1, 0.15)]
        if span_lo <= 0 or span_hi <= 0:
            raise BenchError(f"band {b} or {b + 1} does not tune upwards with vtune")
        overlaps.append(100 * (f[(b, 0.45)] - f[(b + 1, 0.15)]) / max(span_lo, span_hi))
    return fmin, fmax, overlaps


def main():
    rundir = pathlib.Path(sys.argv[1] if len(sys.argv) > 1 else
                          os.environ.get("SIGNOFF_DIR") or tempfile.mkdtemp(prefix="vco_"))
    t0 = time.time()
    spicelib.SC_PSS_REUSE_V = 0.5e-3   # the table's sessions share a periodic state
    try:
        tab = table(rundir)
        t_table = time.time() - t0
        f = {k: v[0] for k, v in tab.items()}
        band = min(range(NBANDS), key=lambda b: abs(f[(b, 0.30)] - 3.05))
        kv = run_points([(band, v) for v in KV_POINTS], rundir, "kvco")
        t_kvco = time.time() - t0 - t_table
        fmin, fmax, overlaps = figures(tab)
    except BenchError as e:
        print(f"vco: {e}")
        sys.exit(1)
    kvco = (kv[(band, KV_POINTS[1])][0] - kv[(band, KV_POINTS[0])][0]) / (KV_POINTS[1] - KV_POINTS[0]) * 1e3
    wide = (f[(band, 0.45)] - f[(band, 0.15)]) / 0.30 * 1e3
    print(f"# vco bench, corner {spicelib.corner()}, rundir {rundir}")
    print("# band  f(0.15 V)  f(0.30 V)  f(0.45 V)  GHz   overlap with next band %   "
          "vreg V  I(vdd) mA at 0.30 V")
    for b in range(NBANDS):
        ov = f"{overlaps[b]:6.1f}" if b < NBANDS - 1 else "     -"
        r = tab[(b, 0.30)]
        print(f"# {b:4d}  {f[(b, 0.15)]:9.4f}  {f[(b, 0.30)]:9.4f}  {f[(b, 0.45)]:9.4f}"
              f"        {ov}                  {r[1]:.4f}  {r[2] * 1e3:.3f}")
    print(f"# tuning gain on band {band}: {kvco:.0f} MHz/V at 0.25..0.35 V, "
          f"{wide:.0f} MHz/V over 0.15..0.45 V")
    worst = min(range(NBANDS - 1), key=lambda b: overlaps[b])
    print(f"# least overlap between bands {worst} and {worst + 1}")
    print(f"# minutes by stage: table {t_table / 60:.1f}, kvco {t_kvco / 60:.1f}; "
          f"in all {(time.time() - t0) / 60:.1f}")
    print(f"fmin_ghz = {fmin:.4f}")
    print(f"fmax_ghz = {fmax:.4f}")
    print(f"overlap_min_pct = {min(overlaps):.2f}")
    print(f"kvco_mhz_per_v = {kvco:.1f}")
    print(f"band_3g05 = {band}")


if __name__ == "__main__":
    main()
