#!/usr/bin/env python3
"""wake bench: what the ring and its regulator do when the ring wakes from standby (review R14).

What it simulates: blocks/vreg.sp feeding blocks/ring.sp from vdd at the corner of
spicelib.header(), every phase carrying its loads in the loop as in the vco bench (pmux, presc,
outbuf, phload; 259 transistors), band 20 (the band nearest 3.05 GHz at tt), vtune from an
ideal source. The operating point is taken with ring_en low (ring held, the regulator on the
ring's standby dummy, the replica of its sink); then one transient (trap, 4 ps largest step,
56 ns; rerun at 3 ps if 4 ps stops with "timestep too small", as at ff_cold) wakes the ring
twice, from different start states:

    wake   ring_en rises   hold before it            vtune
    A        5 ns          the operating point       0.30 V
    B       35 ns          10 ns                     0.30 V

Each run lasts 20 ns. ring_en rises in 48 ps and falls in 200 ps, every corner of the sources
on a 4 ps grid (docs/notes/wake-timestep.md); in the loop the logic raises it on a reference
edge, so the delay below is counted from ring_en's 50 % crossing, and the logic's own
clock-to-output delay adds to it.

Measures, per wake:
    start delay   ring_en 50 % to the first rising zero crossing of ph0 - ph4
    freq error    the mean frequency 2..8 ns after ring_en against 12..20 ns after it
    vreg step     the largest |vreg - vreg just before the wake| within the 20 ns run
    vreg trace    vreg's mean over each TRACE_DT bin from ring_en's 50 % crossing to
                  TRACE_BINS bins later (19.5 ns, before the ring stops), and vreg at the
                  wake's end (the mean of the last TRACE_END_BINS bins, 17.5 to 19.5 ns): the
                  model bench forms the wake's frequency error over time from it (df/dvreg x
                  (vreg(t) - vreg at the wake's end), benches/model.py write_params_txt)
Prints (figures): vreg_step_mv (largest over the wakes), start_delay_ps (mean),
start_scatter_ps (largest minus least start delay, as a phase error of the start),
freq_err_mhz (largest |error|), and each wake as comment lines. Exits non-zero with a one-line
reason if the run fails or a figure cannot be measured.

Regulator start (with settle=True, and from the command line unless --no-settle): vreg and
ring alone (113 transistors), the ring held, en rising at 20 ns, 4 us (trap, 0.2 ns largest
step; 2 ns stopped ff_cold, docs/notes/wake-timestep.md): vreg_v (the final value),
vreg_settle_us (en to the last moment vreg is more than 1 % from its final value: the
sequencer waits VREG_WAIT = 2 us) and vreg_overshoot_pct.

Measured on one core, 2026-12-20, machine shared (load 5 to 8 on 8 cores), with the
regulator start: 3.4 minutes at tt, 3.2 ss_hot, 3.0 ss_cold, 3.6 ff_hot, 5.7 ff_cold (1.2 of
them in the 4 ps run that stops); figures in docs/notes/wake-bench.md.

Importable: wake(rundir) -> dict(vreg_step_mv, start_delay_ps, start_scatter_ps, freq_err_mhz,
per_wake (each with vreg_bins_v, vreg_end_v), trace_dt_s, step_ps) at the corner of spicelib.header() (SIGNOFF_CORNER outside signoff).

Usage: python3 benches/wake.py [rundir]   (rundir defaults to $SIGNOFF_DIR or a new temp folder)
"""
import os
import sys
import pathlib
import tempfile
import time

HERE = pathlib.Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))
import spicelib  # noqa: E402
import vco       # noqa: E402

BAND = 20
STEPS = (4e-12, 3e-12)        # largest step; the second is a retry when the first stops with
                              # "timestep too small": at ff_cold 4 ps stopped wake A 17 ns into
                              # the run, a step landing inside the prescaler's fast first-stage
                              # edges, as in the loop deck (docs/notes/presc-fast-edges.md)
EDGE = 48e-12                 # ring_en's rise (the wake); 12 steps, see GRID below
EDGE_FALL = 200e-12           # ring_en's fall (the stop), 50 steps
RUN = 20e-9
# (ring_en rise, vtune) of the wakes; the ring stops RUN after each rise but the last
WAKES = (("A", 5e-9, 0.30), ("B", 35e-9, 0.30))
TSTOP = WAKES[-1][1] + RUN + 1e-9   # 1 ns past the last window
T_EN_SETTLE = 20e-9           # the regulator's start: en rises here, the ring held ...
SETTLE_STOP = 4e-6            # ... and the run lasts this long (the sequencer waits 2 us)
# Every corner of the sources and the stop time lie on a grid of 4 ps. After a corner ngspice
# steps 0.1, 0.2, 0.4, 0.8 of the largest step h and then h, so its time points run 1.5 h + k h
# past the corner: with corners a whole number of 4 ps apart, never onto the next corner
# (h = 4 ps: half a step before it; h = 3 ps: 0.5 or 1.5 ps before it), and the step is cut to
# hit it. With corners half a step off the grid (the 50 ps rise), the points ran onto the next
# corner itself, short of it by the rounding of thousands of additions; ngspice then took a
# step of that remainder, on which the devices' charges are rounding noise, and no smaller step
# converged: "timestep too small" at 55 ns (docs/notes/wake-timestep.md).
GRID = 4e-12
# The regulator's start runs at a largest step of SETTLE_STEP: at 2 ns it stopped ff_cold twice
# with "timestep too small" (xvreg.n1), 1.6 ns after en's ramp and, with breakpoints through the
# first 200 ns, at 615 ns as vreg came down from its overshoot (docs/notes/wake-timestep.md).
SETTLE_STEP = 0.2e-9
# vreg's trace after each wake, as bin means (the ring's own ripple on vreg, one cycle in
# 0.33 ns, averages out over a bin): 39 bins of 0.5 ns from ring_en's 50 % crossing, ending
# before the ring stops RUN after ring_en; the wake's end is the mean of the last 4 bins
TRACE_DT = 0.5e-9
TRACE_BINS = 39
TRACE_END_BINS = 4


class BenchError(Exception):
    pass


def on_grid(times):
    """Refuse a deck whose source corners or stop time are off the 4 ps grid (see GRID)."""
    for t in times:
        if abs(t / GRID - round(t / GRID)) > 1e-6:
            raise BenchError(f"deck: a corner at {t:.6e} s is off the {GRID * 1e12:g} ps grid")


def deck(header, cells, vdd, step):
    corners = [TSTOP]
    for _, t, _ in WAKES:
        corners += [t, t + EDGE, t + RUN, t + RUN + EDGE_FALL, t + RUN + 5e-9, t + RUN + 6e-9]
    on_grid(corners)
    en = ["0 0"]
    for _, t, _ in WAKES:
        en.append(f"{t:.6e} 0 {t + EDGE:.6e} {vdd}")
        stop = t + RUN
        if stop < TSTOP - 1e-12:
            en.append(f"{stop:.6e} {vdd} {stop + EDGE_FALL:.6e} 0")
    vt = ["0 0.30"]
    for k in range(1, len(WAKES)):
        t = WAKES[k - 1][1] + RUN + 5e-9      # vtune moves 5 ns into the hold
        vt.append(f"{t:.6e} {WAKES[k - 1][2]} {t + 1e-9:.6e} {WAKES[k][2]}")
    bits = " ".join(f"Vb{b} band{b} 0 {vdd if (BAND >> b) & 1 else 0}" for b in range(5))
    return f"""* wake bench: vreg + ring from vdd, the phases carrying their loads in the loop
{header}
{cells}
Vdd vdd 0 {vdd}
Ven en 0 {vdd}
Vre ring_en 0 pwl({' '.join(en)})
Vt vtune 0 pwl({' '.join(vt)})
{bits.replace(' Vb', chr(10) + 'Vb')}
Xvreg vdd 0 en ring_en vreg vreg
Xring vreg 0 vtune band4 band3 band2 band1 band0 ring_en p0 p1 p2 p3 p4 p5 p6 p7 ring
Xpmux vdd 0 p0 p1 p2 p3 p4 p5 p6 p7 0 0 0 mp mn pmux
Chp mp 0 50f
Chn mn 0 50f
Xpresc vdd 0 p0 div16 presc
* the output buffer held with the ring, as in blocks/pll_core.sp
Xoutbuf vdd 0 p0 p4 ring_en outp outn outbuf
Clp outp 0 40f
Cln outn 0 40f
Xphload vdd 0 p1 p2 p3 p4 p5 p6 p7 phload
* the prescaler's dynamic nodes need a DC path in the operating point
* (docs/notes/loop-operating-point.md)
.option rshunt=1e10
.control
set wr_singlescale
tran {step:g} {TSTOP:.6e} 0 {step:g}
wrdata wave.txt v(p0)-v(p4) v(vreg) v(ring_en)
.endc
.end
"""


def mean_freq(xs, t0, t1, what):
    x = [c for c in xs if t0 <= c <= t1]
    if len(x) < 4:
        raise BenchError(f"{what}: {len(x)} crossings in {t0 * 1e9:.1f}..{t1 * 1e9:.1f} ns")
    return (len(x) - 1) / (x[-1] - x[0])          # rising crossings only: one a period


def bin_means(rows, col, t0, dt, n):
    """The time-weighted mean of column col over [t0 + i dt, t0 + (i + 1) dt], i < n
    (trapezoids on the deck's own points, cut at the bins' edges)."""
    t = [r[0] for r in rows]
    v = [r[col] for r in rows]

    def at(x):                                 # v at time x, linear between points
        lo, hi = 0, len(t) - 1
        while hi - lo > 1:
            mid = (lo + hi) // 2
            if t[mid] <= x:
                lo = mid
            else:
                hi = mid
        return v[lo] + (v[hi] - v[lo]) * (x - t[lo]) / (t[hi] - t[lo])
    out = []
    for i in range(n):
        a, b = t0 + i * dt, t0 + (i + 1) * dt
        pts = [(a, at(a))] + [(t[k], v[k]) for k in range(len(t)) if a < t[k] < b] + [(b, at(b))]
        area = sum((x1 - x0) * (y0 + y1) / 2 for (x0, y0), (x1, y1) in zip(pts, pts[1:]))
        out.append(area / dt)
    return out


def wake(rundir, settle=False):
    """Run the wake bench at the corner of spicelib.header(); figures as a dict (with
    settle=True also the regulator's start from en: vreg_v, vreg_settle_us,
    vreg_overshoot_pct)."""
    rundir = pathlib.Path(rundir).resolve()
    header = spicelib.header()
    vdd = vco.corner_vdd(header)
    cells = spicelib.netlist(vco.CELLS)
    for h in STEPS:
        try:
            spicelib.run(deck(header, cells, vdd, h), rundir, "wake", timeout=3600)
            break
        except spicelib.SimError as e:
            if "imestep too small" not in str(e) or h == STEPS[-1]:
                raise BenchError(f"{e} (largest step {h * 1e12:g} ps)")
    rows = vco.read_rows(rundir / "wave.txt", TSTOP)
    t = [r[0] for r in rows]
    xs_all = []
    for i in range(1, len(t)):                      # rising zero crossings of ph0 - ph4
        v0, v1 = rows[i - 1][1], rows[i][1]
        if v0 < 0 <= v1:
            xs_all.append(t[i - 1] + (t[i] - t[i - 1]) * (-v0) / (v1 - v0))
    per = []
    for name, t_en, vt in WAKES:
        half = vdd / 2
        t50 = None
        for i in range(1, len(t)):
            if t[i] >= t_en and rows[i - 1][3] < half <= rows[i][3]:
                t50 = t[i - 1] + (t[i] - t[i - 1]) * (half - rows[i - 1][3]) / (rows[i][3] - rows[i - 1][3])
                break
        if t50 is None:
            raise BenchError(f"wake {name}: ring_en never crossed {half:.3f} V")
        first = [c for c in xs_all if t50 < c < t50 + RUN]
        if not first:
            raise BenchError(f"wake {name}: the ring did not start within {RUN * 1e9:.0f} ns")
        delay = first[0] - t50
        f_early = mean_freq(xs_all, t50 + 2e-9, t50 + 8e-9, f"wake {name} early")
        f_late = mean_freq(xs_all, t50 + 12e-9, t50 + RUN - 0.1e-9, f"wake {name} late")
        before = [r[2] for r in rows if t_en - 1e-9 <= r[0] <= t_en]
        during = [r[2] for r in rows if t_en <= r[0] <= t_en + RUN]
        if not before or not during:
            raise BenchError(f"wake {name}: no vreg samples around the wake")
        v0 = sum(before) / len(before)
        step = max(during, key=lambda v: abs(v - v0)) - v0
        bins = bin_means(rows, 2, t50, TRACE_DT, TRACE_BINS)
        v_end = sum(bins[-TRACE_END_BINS:]) / TRACE_END_BINS
        per.append(dict(wake=name, vtune=vt, start_delay_ps=delay * 1e12,
                        f_ghz=f_late / 1e9, freq_err_mhz=(f_early - f_late) / 1e6,
                        vreg_before=v0, vreg_step_mv=step * 1e3,
                        vreg_bins_v=bins, vreg_end_v=v_end))
    delays = [p["start_delay_ps"] for p in per]
    out = dict(vreg_step_mv=max((p["vreg_step_mv"] for p in per), key=abs),
               start_delay_ps=sum(delays) / len(delays),
               start_scatter_ps=max(delays) - min(delays),
               freq_err_mhz=max((p["freq_err_mhz"] for p in per), key=abs),
               per_wake=per, trace_dt_s=TRACE_DT, step_ps=h * 1e12)
    if settle:
        out.update(settling(rundir / "settle", header, cells, vdd))
    return out


def settle_deck(header, cells, vdd):
    return f"""* regulator start: en rises with the ring held (ring_en low, its dummy on), as the
* sequencer does it before it waits VREG_WAIT and raises ring_en
{header}
{cells}
Vdd vdd 0 {vdd}
Ven en 0 pwl(0 0 {T_EN_SETTLE} 0 {T_EN_SETTLE + 1e-9} {vdd})
Vre ring_en 0 0
Vt vtune 0 0.30
{chr(10).join(f"Vb{b} band{b} 0 {vdd if (BAND >> b) & 1 else 0}" for b in range(5))}
Xvreg vdd 0 en ring_en vreg vreg
Xring vreg 0 vtune band4 band3 band2 band1 band0 ring_en p0 p1 p2 p3 p4 p5 p6 p7 ring
.control
set wr_singlescale
tran {SETTLE_STEP:g} {SETTLE_STOP:g} 0 {SETTLE_STEP:g}
wrdata settle.txt v(vreg)
.endc
.end
"""


def settling(rundir, header, cells, vdd):
    """Regulator start from en with the ring held: the time from en to the last moment vreg is
    more than 1 % from its final value (mean of the last 200 ns)."""
    try:
        spicelib.run(settle_deck(header, spicelib.netlist(["vreg", "ring"]), vdd), rundir, "settle",
                     timeout=1800)
    except spicelib.SimError as e:
        raise BenchError(str(e))
    rows = vco.read_rows(rundir / "settle.txt", SETTLE_STOP)
    tail = [r[1] for r in rows if r[0] >= SETTLE_STOP - 200e-9]
    vfin = sum(tail) / len(tail)
    late = [r[0] for r in rows if abs(r[1] - vfin) > 0.01 * vfin]
    if not late or late[-1] > SETTLE_STOP - 400e-9:
        raise BenchError(f"settle: vreg not settled within {SETTLE_STOP * 1e6:.1f} us")
    peak = max(r[1] for r in rows)
    return dict(vreg_v=vfin, vreg_settle_us=(late[-1] - T_EN_SETTLE) * 1e6,
                vreg_overshoot_pct=100 * (peak / vfin - 1))


def main():
    args = [a for a in sys.argv[1:] if not a.startswith("--")]
    rundir = pathlib.Path(args[0] if args else
                          os.environ.get("SIGNOFF_DIR") or tempfile.mkdtemp(prefix="wake_"))
    t0 = time.time()
    try:
        r = wake(rundir, settle="--no-settle" not in sys.argv)
    except BenchError as e:
        print(f"wake: {e}")
        sys.exit(1)
    print(f"# wake bench, corner {spicelib.corner()}, rundir {rundir}, "
          f"{(time.time() - t0) / 60:.1f} minutes, largest step {r['step_ps']:g} ps")
    print("# wake  vtune V  vreg before V  vreg step mV  start delay ps  f GHz  f error MHz  "
          "vreg at the end, less before, mV")
    for p in r["per_wake"]:
        print(f"# {p['wake']:>4}  {p['vtune']:.2f}     {p['vreg_before']:.4f}        "
              f"{p['vreg_step_mv']:+7.2f}       {p['start_delay_ps']:8.1f}    "
              f"{p['f_ghz']:.4f}  {p['freq_err_mhz']:+7.2f}      "
              f"{(p['vreg_end_v'] - p['vreg_before']) * 1e3:+7.3f}")
        print(f"# {p['wake']:>4}  vreg, {TRACE_DT * 1e9:g} ns bins from ring_en, less the end, mV: "
              + " ".join(f"{(b - p['vreg_end_v']) * 1e3:+.3f}" for b in p["vreg_bins_v"]))
    for k in ("vreg_step_mv", "start_delay_ps", "start_scatter_ps", "freq_err_mhz", "vreg_v",
              "vreg_settle_us", "vreg_overshoot_pct"):
        if k in r:
            print(f"{k} = {r[k]:.4f}")


if __name__ == "__main__":
    main()
