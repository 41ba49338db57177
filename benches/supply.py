#!/usr/bin/env python3
"""supply bench: timing error from a 10 mV p-p, 20 MHz sine on vdd, open loop (review R6).

Cells: vreg + ring at the band and vtune for 3.05 GHz (benches/vco.py find_band), the phases
loaded as in the loop (pmux at sel 0 into 50 fF a side, presc, outbuf into 40 fF a side,
phload), and two reference paths refbuf + dtc, each from its own pad (0..vdd from an ideal,
ripple-free source, 100 ps 10-90 % edges, 50 ohm into 100 fF, 250 MHz), their DTCs at the gain
that makes 128 codes one phase step at 3.05 GHz (benches/dtc.py find_gain) and at codes 0 and
127, each refd loaded by 4 fF as in the dtc bench. Every block but the pads runs from vdd.

How. One transient with vdd = vdd_corner + 5 mV * sin(2 pi 20 MHz t) from t = 0 (every block
on vdd; the pads' sources stay ripple-free): ring_en rises at 50 ps; the measuring window
T_FIT0 .. T_END is one ripple period, after the ring's start, the mux's input bias (~2 ns time
constant) and the regulator's response to the ripple's turn-on (~10 ns) have settled.
For each path a time series is taken at every edge in the window:
  ring    rising zero crossings of ph0 - ph4 less a straight line (the ring's TIE, open loop:
          the phase the ring integrates from the frequency that vreg's ripple pushes);
  pmux    rising zero crossing of mp - mn less the ph0 - ph4 crossing before it (its delay);
  outbuf  rising zero crossing of outp - outn less the ph0 - ph4 crossing before it;
  refdtc  refd's rising crossing of vdd(t)/2 (the sampler's own supply) less the pad edge's
          ideal time, for codes 0 and 127, the larger taken;
and each is fitted with a 20 MHz sine plus a quadratic in time (what is left of slow settling:
the regulator's trim, the ring's start); the figure is the sine's peak-to-peak (2 x its
amplitude), in ps. psrr_db is 20 log10(5 mV / amplitude of vreg's 20 MHz component).
The ring's TIE and vreg carry the regulator's response to the ripple's turn-on at t = 0, a
20 MHz sine decaying in ~5 ns (its loop's crossover is ~15 MHz): their fits also take out a
20 MHz sine times exp(-(t - T_FIT0)/5 ns). Without that term the ring's figure moved 2.43 ..
2.96 ps as the window's start moved 10 .. 25 ns (tt); with it 2.74 .. 3.00 ps, 2.93 .. 3.00
from 15 ns on, and PSRR 26.2 .. 26.7 dB. The other paths are fitted without it (their
short series do not carry two more terms; pmux 0.85 ps from 15 ns on).
The paths add in the loop through different transfers (the ring's phase is high-passed by
the loop, the others pass to the output or the sampler directly); the model does that.

Prints supply_pp_ps_ring, supply_pp_ps_refdtc, supply_pp_ps_pmux, supply_pp_ps_outbuf,
supply_psrr_db, and as # comments the fit residuals and the ring's frequency modulation.
Exits 1 with a one-line reason when a run fails or a figure cannot be measured.

Importable: pushing(rundir) -> dict(ring_ps_pp, refdtc_ps_pp, pmux_ps_pp, outbuf_ps_pp,
psrr_db, ring_fm_hz_pp) at the corner of spicelib.

Cost: 320 transistors (vreg 23, ring 81, pmux 60, presc 42, outbuf 18, phload 26, and twice
refbuf 8 + dtc 27, the blocks as committed at 2026-12-20); one transient of T_END = 70 ns,
trap, maximum step TMAX = 3.1 ps (it divides none of the source edges);
find_band 5 .. 14 single-point runs of 2.6 ns of 250 transistors; find_gain ~10 runs of
3.4 ns of refbuf + dtc. Measured 2026-12-20 on the shared machine (load ~12 on 8 cores, one
core a run): ff_hot 11.5 minutes; tt 10.5 minutes (find_band 1.6, find_gain 0.5, the ripple
run 8.3, with T_END = 75 ns), against the 6 minutes of review R4
(docs/notes/phases-bench-cost.md).

Usage: python3 benches/supply.py [--dir RUNDIR]
"""
import argparse
import math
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
import dtc  # noqa: E402

F_TARGET = 3.05               # GHz
F_RIP = 20e6                  # ripple frequency
A_RIP = 5e-3                  # ripple amplitude (10 mV p-p)
CELLS = ["vreg", "ring", "pmux", "presc", "outbuf", "phload", "refbuf", "dtc"]
T_EN = 50e-12                 # ring_en rises here
T_FIT0 = 20e-9                # measuring window: one ripple period, after the ring's start
T_END = 70e-9                 # and the mux's input bias have settled
TAU_ON = 5e-9                 # the regulator's response to the ripple's turn-on (fitted out)
T_REF0 = 1.4137e-9            # first pad edge (50 % point); odd times keep the pad's corners
PER_REF = 4e-9                # off the step grid (docs/notes/dtc-bench-breakpoint-abort.md)
TMAX = "3.1p"
CODES = (0, 127)


class BenchError(Exception):
    pass


def deck(netlist_text, header, band, vtune, gain, sign):
    vdd_src = f"Vdd vdd 0 sin({{vdd}} {sign * A_RIP:g} {F_RIP:g} 0 0 0)"
    lines = [f"* supply bench: 20 MHz ripple {'+' if sign > 0 else '-'}, band {band}, "
             f"vtune {vtune} V, DTC gain {gain}", header, netlist_text, vdd_src,
             "Ven en 0 {vdd}",
             f"Vre ring_en 0 pwl(0 0 {T_EN:.6g} 0 {T_EN + 50e-12:.6g} {{vdd}})",
             f"Vt vtune 0 {vtune}"]
    for b in range(5):
        lines.append(f"Vb{b} band{b} 0 {{{(band >> b) & 1}*vdd}}")
    lines += [
        "Xvreg vdd 0 en ring_en vreg vreg",
        "Xring vreg 0 vtune band4 band3 band2 band1 band0 ring_en rck p0 p1 p2 p3 p4 p5 p6 p7 ring",
        sl.REFO_CLOCK,
        "* the phases' loads as in blocks/pll_core.sp; the mux at sel 0",
        "Xpmux vdd 0 p0 p1 p2 p3 p4 p5 p6 p7 0 0 0 mp mn pmux",
        "Chp mp 0 50f", "Chn mn 0 50f",
        "Xpresc vdd 0 p0 div16 presc",
        "* the output buffer's en high throughout (in the loop it follows ring_en)",
        "Xoutbuf vdd 0 p0 p4 vdd outp outn outbuf",
        "Clp outp 0 40f", "Cln outn 0 40f",
        "Xphload vdd 0 p1 p2 p3 p4 p5 p6 p7 phload",
        "* the prescaler's dynamic nodes need a DC path in the operating point",
        "* (docs/notes/loop-operating-point.md), as in benches/vco.py",
        ".option rshunt=1e10",
        "* the gain code, shared by both DTCs",
        *[f"Vg{k} g{k} 0 {{{(gain >> k) & 1}*vdd}}" for k in range(8)]]
    for c in CODES:
        lines += [
            f"* reference path at code {c}: ideal pad source (no ripple), refbuf, dtc, 4 fF",
            f"Vsrc{c} src{c} 0 pulse(0 {{vdd}} {T_REF0 - 62.5e-12:.7g} 125p 125p "
            f"{PER_REF / 2 - 125e-12:.7g} {PER_REF:.7g})",
            f"Rs{c} src{c} pad{c} 50", f"Cpad{c} pad{c} 0 100f",
            f"Xrefbuf{c} vdd 0 pad{c} refo{c} refbuf",
            f"Xdtc{c} vdd 0 refo{c} " + " ".join(f"c{c}_{k}" for k in range(6, -1, -1)) + " "
            + " ".join(f"g{k}" for k in range(7, -1, -1)) + f" refd{c} dtc",
            f"Cld{c} refd{c} 0 4f"]
        lines += [f"Vc{c}_{k} c{c}_{k} 0 {{{(c >> k) & 1}*vdd}}" for k in range(7)]
    lines += [".control", "set wr_singlescale",
              f"tran {TMAX} {T_END:.6g} 0 {TMAX}",
              "wrdata wave.txt v(p0)-v(p4) v(mp)-v(mn) v(outp)-v(outn) v(vreg) "
              + " ".join(f"v(refd{c})-0.5*v(vdd)" for c in CODES),
              ".endc", ".end", ""]
    return "\n".join(lines)


def rising(t, v):
    i = np.nonzero((v[:-1] < 0) & (v[1:] >= 0))[0]
    return t[i] - v[i] * (t[i + 1] - t[i]) / (v[i + 1] - v[i])


def series(rows):
    """Per-edge time series of each path in the window: dict name -> (t, value)."""
    t = rows[:, 0]
    xr = rising(t, rows[:, 1])
    out = {}
    w = xr[(xr >= T_FIT0) & (xr <= T_END)]
    if len(w) < 100:
        raise BenchError(f"ring: only {len(w)} ph0 - ph4 crossings in the window")
    out["ring"] = (w, w)                     # detrended in tie()
    for name, col in (("pmux", 2), ("outbuf", 3)):
        xc = rising(t, rows[:, col])
        xc = xc[(xc >= T_FIT0) & (xc <= T_END)]
        j = np.searchsorted(xr, xc) - 1
        ok = j >= 0
        if ok.sum() < 100:
            raise BenchError(f"{name}: only {ok.sum()} rising crossings in the window")
        out[name] = (xc[ok], xc[ok] - xr[j[ok]])
    for n, c in enumerate(CODES):
        xc = rising(t, rows[:, 5 + n])
        xc = xc[(xc >= T_FIT0) & (xc <= T_END)]
        k = np.round((xc - T_REF0) / PER_REF)
        d = xc - (T_REF0 + k * PER_REF)
        if len(d) < 10 or np.any(d < 0) or np.any(d > 1e-9):
            raise BenchError(f"refd code {c}: {len(d)} edges in the window, delays "
                             f"{d.min() * 1e12:.0f} .. {d.max() * 1e12:.0f} ps")
        out[f"refdtc{c}"] = (xc, d)
    sel = (t >= T_FIT0) & (t <= T_END)
    out["vreg"] = (t[sel], rows[sel, 4])
    return out


def fit(t, y, tau=None):
    """Amplitude of the F_RIP sine in y(t) over a quadratic (and, with tau, over a sine
    decaying as exp(-t/tau): the regulator's response to the ripple's turn-on); and the rms
    of what the fit leaves."""
    x = (t - T_FIT0) / (T_END - T_FIT0)
    w = 2 * math.pi * F_RIP * t
    cols = [np.sin(w), np.cos(w), np.ones_like(x), x, x * x]
    if tau:
        e = np.exp(-(t - T_FIT0) / tau)
        cols += [e * np.sin(w), e * np.cos(w)]
    a = np.column_stack(cols)
    c, *_ = np.linalg.lstsq(a, y, rcond=None)
    res = y - a @ c
    return math.hypot(c[0], c[1]), float(np.sqrt(np.mean(res ** 2)))


def tie(x):
    """Crossing times less the best straight line through them (by edge count)."""
    n = np.arange(len(x))
    p = np.polyfit(n, x, 1)
    return x - np.polyval(p, n), p[0]


def runs(rundir):
    rundir = pathlib.Path(rundir)
    header = sl.header()
    band, vtune = vco.find_band(F_TARGET, rundir / "band")
    gain = dtc.find_gain(dtc.FS_TARGET_PS, rundir / "gain")
    text = sl.netlist(CELLS)
    d = rundir / "ripple"
    try:
        sl.run(deck(text, header, band, vtune, gain, +1), d, "supply", timeout=2400,
               tstop=T_END)
    except sl.SimError as e:
        raise BenchError(str(e))
    rows = np.array(sl.read_wrdata(d / "wave.txt"))
    if rows.ndim != 2 or rows[-1, 0] < T_END * 0.999:
        raise BenchError("transient stopped short")
    return band, vtune, gain, series(rows)


def figures(p):
    res = {}
    # ring: TIE against a straight line through the crossings, then the fit
    tp, per_p = tie(p["ring"][0])
    amp, rms = fit(p["ring"][0], tp, TAU_ON)
    res["ring"] = (2 * amp, rms)
    f0 = 1 / per_p
    # frequency modulation: TIE amplitude A -> df = A * 2 pi F_RIP * f0
    res["ring_fm_hz_pp"] = 2 * amp * 2 * math.pi * F_RIP * f0
    for name in ("pmux", "outbuf"):
        amp, rms = fit(*p[name])
        res[name] = (2 * amp, rms)
    best = None
    for c in CODES:
        amp, rms = fit(*p[f"refdtc{c}"])
        res[f"refdtc{c}"] = (2 * amp, rms)
        if best is None or 2 * amp > best[0]:
            best = (2 * amp, rms)
    res["refdtc"] = best
    amp, rms = fit(*p["vreg"], TAU_ON)
    res["vreg_amp"] = (amp, rms)
    res["psrr_db"] = 20 * math.log10(A_RIP / amp)
    res["f0"] = f0
    return res


def pushing(rundir):
    """The paths' p-p timing errors (ps) and the regulator's PSRR at 20 MHz, at the corner."""
    *_, got = runs(rundir)
    r = figures(got)
    return dict(ring_ps_pp=r["ring"][0] * 1e12, refdtc_ps_pp=r["refdtc"][0] * 1e12,
                pmux_ps_pp=r["pmux"][0] * 1e12, outbuf_ps_pp=r["outbuf"][0] * 1e12,
                psrr_db=r["psrr_db"], ring_fm_hz_pp=r["ring_fm_hz_pp"])


def main():
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"))
    args = ap.parse_args()
    rundir = pathlib.Path(args.dir or tempfile.mkdtemp(prefix="supply_")).resolve()
    t0 = time.time()
    try:
        band, vtune, gain, got = runs(rundir)
        r = figures(got)
    except (BenchError, vco.BenchError, dtc.BenchError) as e:
        print(f"supply: {e}")
        sys.exit(1)
    print(f"# supply bench, corner {sl.corner()}, rundir {rundir}")
    print(f"# band {band}, vtune {vtune} V ({r['f0'] / 1e9:.4f} GHz), DTC gain {gain}; "
          f"vdd ripple {2 * A_RIP * 1e3:g} mV p-p at {F_RIP / 1e6:g} MHz, "
          f"window {T_FIT0 * 1e9:g} .. {T_END * 1e9:g} ns")
    print("# path: p-p of the 20 MHz component (ps), rms of the fit's residual (ps)")
    for k in ("ring", "pmux", "outbuf", "refdtc0", "refdtc127"):
        print(f"#   {k:10s} {r[k][0] * 1e12:8.3f}  {r[k][1] * 1e12:7.3f}")
    print(f"# ring frequency modulation {r['ring_fm_hz_pp'] / 1e3:.1f} kHz p-p; vreg ripple "
          f"{2 * r['vreg_amp'][0] * 1e3:.3f} mV p-p (residual {r['vreg_amp'][1] * 1e6:.1f} uV)")
    print(f"# {(time.time() - t0) / 60:.2f} minutes")
    print(f"supply_pp_ps_ring = {r['ring'][0] * 1e12:.4f}")
    print(f"supply_pp_ps_refdtc = {r['refdtc'][0] * 1e12:.4f}")
    print(f"supply_pp_ps_pmux = {r['pmux'][0] * 1e12:.4f}")
    print(f"supply_pp_ps_outbuf = {r['outbuf'][0] * 1e12:.4f}")
    print(f"supply_psrr_db = {r['psrr_db']:.2f}")


if __name__ == "__main__":
    main()
