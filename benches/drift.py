#!/usr/bin/env python3
"""drift bench: the ring's drift in a held band over temperature and supply (second review,
case 1).

The band is chosen at 25 C, 0.70 V, tt process and passives (the band nearest 3.05 GHz at
vtune 0.30 V, the vco bench's rule), and the vtune that puts it on 3.05 GHz there is found by
interpolation over 0.15 / 0.30 / 0.45 V. The ring and regulator are then taken, with that band
held, to -40 and 125 C at 0.665 and 0.735 V (tt process and passives: the ideal R and C do not
drift with temperature). At each of these four points:

    drift     f(band, vtune found at 25 C) - 3.05 GHz
    vtune     the vtune that puts the held band back on 3.05 GHz (interpolated) and its
              distance to the nearer edge of the window 0.15 .. 0.45 V (negative: outside)

What it simulates: the vco bench's deck (benches/vco.py: blocks/vreg.sp feeding
blocks/ring.sp, every phase with its loads in the loop; 244 transistors), one continuous
transient a session (trap, 4 ps largest step): the 32 bands at 0.30 V at 25 C (~75 ns), then
three points (0.15, 0.30, 0.45 V) of the chosen band at 25 C and at each of the four
temperature and supply points (~6 ns each). Measured on one core, 2026-12-20: see
docs/notes/drift-held-band.md (about 4 minutes).

Prints (figures): band, vtune_25c, allowed_drift_mhz (at 25 C, the distance from 3.05 GHz to
the nearer end of the held band's fine span, the drift the window can absorb),
design_margin_mhz (half the fine span less half the band step: what the chosen band assures
wherever the target falls), drift_mhz (the worst drift, signed), vtune_margin_mv (the worst
distance to the window's edge) and covered (1 when every point still reaches 3.05 GHz inside
the window). Exits non-zero with a one-line reason when a run fails or a figure cannot be
measured.

Usage: python3 benches/drift.py [rundir] [--band=B]   (--band holds band B and benches only
its neighbours at 0.30 V for the band step: a designer's shortcut; tt only: the header's temperature and vdd are
replaced; under signoff its corner must be tt)
"""
import os
import re
import sys
import time
import pathlib
import tempfile

HERE = pathlib.Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))
import spicelib  # noqa: E402
import vco       # noqa: E402

TARGET = 3.05
VT = (0.15, 0.30, 0.45)
POINTS = ((-40, 0.665), (-40, 0.735), (125, 0.665), (125, 0.735))


class BenchError(Exception):
    pass


def header_at(header, temp, vdd):
    """The tt header with its temperature and supply replaced."""
    h, n1 = re.subn(r"(?mi)^\.temp\s+\S+", f".temp {temp}", header)
    h, n2 = re.subn(r"(?mi)^\.param\s+vdd\s*=\s*\S+", f".param vdd={vdd}", h)
    if n1 != 1 or n2 != 1:
        raise BenchError("the header has no single '.temp' and '.param vdd=' line to replace")
    return h


def interp_v(fs, target):
    """vtune (V) at which the piecewise-linear curve through (VT, fs) reaches target, or the
    linear extension beyond the window's ends (so the margin comes out negative)."""
    for (v0, f0), (v1, f1) in zip(zip(VT, fs), zip(VT[1:], fs[1:])):
        if f0 <= target <= f1:
            return v0 + (v1 - v0) * (target - f0) / (f1 - f0)
    if target < fs[0]:
        return VT[0] + (VT[1] - VT[0]) * (target - fs[0]) / (fs[1] - fs[0])
    return VT[-2] + (VT[-1] - VT[-2]) * (target - fs[-2]) / (fs[-1] - fs[-2])


def interp_f(fs, v):
    for (v0, f0), (v1, f1) in zip(zip(VT, fs), zip(VT[1:], fs[1:])):
        if v0 <= v <= v1:
            return f0 + (f1 - f0) * (v - v0) / (v1 - v0)
    raise BenchError(f"vtune {v:.3f} V outside {VT[0]} .. {VT[-1]} V")


def drift(rundir, band=None):
    """band: skip the band table and hold this band (a designer's shortcut; the bench as a
    row chooses the band itself)."""
    rundir = pathlib.Path(rundir).resolve()
    if spicelib.corner() != "tt" and not os.environ.get("SIGNOFF_HEADER"):
        raise BenchError("the drift bench runs at tt (set SIGNOFF_CORNER=tt or leave it unset)")
    base = spicelib.header()
    h25 = header_at(base, 25, 0.70)
    try:
        if band is None:
            pts = [(b, 0.30) for b in range(vco.NBANDS)]
        else:
            pts = [(b, 0.30) for b in (band - 1, band, band + 1) if 0 <= b < vco.NBANDS]
        bands = vco.run_points(pts, rundir, "bands", h25)
        fb = {b: bands[(b, v)][0] for b, v in pts}
        if band is None:
            band = min(fb, key=lambda b: abs(fb[b] - TARGET))
        lo, hi = max(band - 1, min(fb)), min(band + 1, max(fb))
        step = (fb[hi] - fb[lo]) / (hi - lo)
        curves = {}
        for temp, vdd in ((25, 0.70),) + POINTS:
            tag = f"t{temp:+d}_v{int(vdd * 1000)}".replace("+", "p").replace("-", "m")
            r = vco.run_points([(band, v) for v in VT], rundir, tag, header_at(base, temp, vdd))
            curves[(temp, vdd)] = [r[(band, v)][0] for v in VT]
    except (vco.BenchError, spicelib.SimError) as e:
        raise BenchError(str(e))
    f25 = curves[(25, 0.70)]
    if not (f25[0] < f25[1] < f25[2]):
        raise BenchError(f"band {band} does not tune upwards at 25 C: {f25}")
    if not f25[0] <= TARGET <= f25[2]:
        raise BenchError(f"band {band} does not reach {TARGET} GHz at 25 C ({f25[0]:.4f} .. {f25[2]:.4f})")
    v25 = interp_v(f25, TARGET)
    out = dict(band=band, vtune_25c=v25,
               allowed_drift_mhz=1e3 * min(f25[2] - TARGET, TARGET - f25[0]),
               design_margin_mhz=1e3 * ((f25[2] - f25[0]) / 2 - step / 2), points=[])
    for (temp, vdd) in POINTS:
        fs = curves[(temp, vdd)]
        if not (fs[0] < fs[1] < fs[2]):
            raise BenchError(f"band {band} does not tune upwards at {temp} C, {vdd} V: {fs}")
        d = 1e3 * (interp_f(fs, v25) - TARGET)
        v = interp_v(fs, TARGET)
        out["points"].append(dict(temp=temp, vdd=vdd, f=fs, drift_mhz=d, vtune=v,
                                  margin_mv=1e3 * min(v - VT[0], VT[-1] - v)))
    out["drift_mhz"] = max((p["drift_mhz"] for p in out["points"]), key=abs)
    out["vtune_margin_mv"] = min(p["margin_mv"] for p in out["points"])
    out["covered"] = int(out["vtune_margin_mv"] >= 0)
    out["f25"] = f25
    return out


def main():
    args = [a for a in sys.argv[1:] if not a.startswith("--band=")]
    band = [int(a.split("=")[1]) for a in sys.argv[1:] if a.startswith("--band=")]
    rundir = pathlib.Path(args[0] if args else
                          os.environ.get("SIGNOFF_DIR") or tempfile.mkdtemp(prefix="drift_"))
    t0 = time.time()
    try:
        r = drift(rundir, band[0] if band else None)
    except BenchError as e:
        print(f"drift: {e}")
        sys.exit(1)
    print(f"# drift bench, tt process and passives, rundir {rundir}, "
          f"{(time.time() - t0) / 60:.1f} minutes")
    f = r["f25"]
    print(f"# band {r['band']} at 25 C, 0.70 V: {f[0]:.4f} / {f[1]:.4f} / {f[2]:.4f} GHz at "
          f"vtune 0.15 / 0.30 / 0.45 V; {TARGET} GHz at {r['vtune_25c']:.4f} V")
    print("# temp C  vdd V   f(0.15)  f(0.30)  f(0.45) GHz   drift MHz   vtune for 3.05 V   margin mV")
    for p in r["points"]:
        print(f"# {p['temp']:6d}  {p['vdd']:.3f}  {p['f'][0]:.4f}   {p['f'][1]:.4f}   "
              f"{p['f'][2]:.4f}       {p['drift_mhz']:+8.1f}     {p['vtune']:.4f}          "
              f"{p['margin_mv']:+7.1f}")
    for k in ("band", "vtune_25c", "allowed_drift_mhz", "design_margin_mhz", "drift_mhz",
              "vtune_margin_mv", "covered"):
        print(f"{k} = {r[k]:.4f}" if isinstance(r[k], float) else f"{k} = {r[k]}")


if __name__ == "__main__":
    main()
