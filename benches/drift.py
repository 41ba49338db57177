#!/usr/bin/env python3
"""drift bench: the ring's drift in a held band over temperature and supply (second review,
case 1).

The band is chosen at 25 C, 0.70 V, tt process and passives (the band nearest 3.05 GHz at
vtune 0.30 V, the vco bench's rule), and the vtune that puts it on 3.05 GHz there is found by
interpolation over 0.15 / 0.30 / 0.45 V. The ring and regulator are then taken, with that band
held, over the grid T in {-40, 25, 125} C x vdd in {0.665, 0.70, 0.735} V (tt process and
passives: the ideal R and C do not drift with temperature). At each of the nine points:

    drift     f(band, vtune found at 25 C) - 3.05 GHz (0 at 25 C, 0.70 V by construction)
    vtune     the vtune that puts the held band back on 3.05 GHz (interpolated) and its
              distance to the nearer edge of the window 0.15 .. 0.45 V (negative: outside)

What it simulates: the vco bench's deck (benches/vco.py: blocks/vreg.sp feeding
blocks/ring.sp, every phase with its loads in the loop; 250 transistors), one continuous
transient a session (trap, 4 ps largest step): the 32 bands at 0.30 V at 25 C (one session,
~75 ns), then three points (0.15, 0.30, 0.45 V) of the chosen band at each point of the grid
(one session a point, ~9 ns with its warm-up: temperature and supply are the header's, fixed
through a transient), 25 C and 0.70 V first, so that a band that misses 3.05 GHz there stops
the bench before the other eight. Minutes by stage: see docs/notes/drift-held-band.md.

Prints (figures): band, vtune_25c, allowed_drift_mhz (at 25 C, the distance from 3.05 GHz to
the nearer end of the held band's fine span, the drift the window can absorb),
design_margin_mhz (half the fine span less half the band step: what the chosen band assures
wherever the target falls), drift_mhz (the worst drift over the grid, signed),
vtune_margin_mv (the worst distance to the window's edge over the grid) and covered (1 when
every point still reaches 3.05 GHz inside the window); as comment lines the grid point by
point, its drift as a table (temperature down, vdd across) and the minutes by stage (band
table, 25 C curve, the other eight points). Exits non-zero with a one-line reason when a run
fails or a figure cannot be measured.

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
TEMPS = (-40, 25, 125)
VDDS = (0.665, 0.70, 0.735)
HOME = (25, 0.70)             # where the band and vtune are chosen
GRID = [(t, v) for t in TEMPS for v in VDDS]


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


def base_header():
    if spicelib.corner() != "tt" and not os.environ.get("SIGNOFF_HEADER"):
        raise BenchError("the drift bench runs at tt (set SIGNOFF_CORNER=tt or leave it unset)")
    return spicelib.header()


def choose_band(rundir, base, band=None):
    """Stage 1, at 25 C, 0.70 V: (band, band step in GHz): the band nearest 3.05 GHz at 0.30 V
    over the 32 bands (one session), or the band given and its neighbours (a designer's
    shortcut: the bench as a row chooses the band itself)."""
    if band is None:
        pts = [(b, 0.30) for b in range(vco.NBANDS)]
    else:
        vco.check_band(band, "--band")
        pts = [(b, 0.30) for b in (band - 1, band, band + 1) if 0 <= b < vco.NBANDS]
    try:
        bands = vco.run_points(pts, rundir, "bands", header_at(base, *HOME), stage="band table")
    except (vco.BenchError, spicelib.SimError) as e:
        raise BenchError(str(e))
    fb = {b: bands[(b, v)][0] for b, v in pts}
    if band is None:
        band = min(fb, key=lambda b: abs(fb[b] - TARGET))
    lo, hi = max(band - 1, min(fb)), min(band + 1, max(fb))
    return band, (fb[hi] - fb[lo]) / (hi - lo)


def curve(rundir, base, band, temp, vdd):
    """f(band, 0.15 / 0.30 / 0.45 V) in GHz at temp and vdd: one session."""
    tag = f"t{temp:+d}_v{int(round(vdd * 1000))}".replace("+", "p").replace("-", "m")
    try:
        r = vco.run_points([(band, v) for v in VT], rundir, tag, header_at(base, temp, vdd),
                           stage=f"{temp} C, {vdd:.3f} V")
    except (vco.BenchError, spicelib.SimError) as e:
        raise BenchError(str(e))
    fs = [r[(band, v)][0] for v in VT]
    if not (fs[0] < fs[1] < fs[2]):
        raise BenchError(f"band {band} does not tune upwards at {temp} C, {vdd} V: {fs}")
    return fs


def home_vtune(band, f25):
    """The vtune that puts the band on 3.05 GHz at 25 C, 0.70 V, or BenchError."""
    if not f25[0] <= TARGET <= f25[2]:
        raise BenchError(f"band {band} does not reach {TARGET} GHz at 25 C "
                         f"({f25[0]:.4f} .. {f25[2]:.4f})")
    return interp_v(f25, TARGET)


def figures(band, step, curves):
    """The figures from the grid's curves {(temp, vdd): [f(0.15), f(0.30), f(0.45)]}."""
    f25 = curves[HOME]
    v25 = home_vtune(band, f25)
    out = dict(band=band, vtune_25c=v25,
               allowed_drift_mhz=1e3 * min(f25[2] - TARGET, TARGET - f25[0]),
               design_margin_mhz=1e3 * ((f25[2] - f25[0]) / 2 - step / 2), points=[])
    for (temp, vdd) in GRID:
        fs = curves[(temp, vdd)]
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
    band = [a.split("=", 1)[1] for a in sys.argv[1:] if a.startswith("--band=")]
    rundir = pathlib.Path(args[0] if args else
                          os.environ.get("SIGNOFF_DIR") or tempfile.mkdtemp(prefix="drift_"))
    rundir = rundir.resolve()
    t0 = time.time()
    try:
        if band and not band[0].isdigit():
            raise BenchError(f"--band={band[0]}: not an integer 0..{vco.NBANDS - 1}")
        base = base_header()
        band, step = choose_band(rundir, base, int(band[0]) if band else None)
        t_bands = time.time() - t0
        curves = {HOME: curve(rundir, base, band, *HOME)}
        home_vtune(band, curves[HOME])           # stop here if the band misses 3.05 GHz
        t_home = time.time() - t0 - t_bands
        for temp, vdd in GRID:
            if (temp, vdd) != HOME:
                curves[(temp, vdd)] = curve(rundir, base, band, temp, vdd)
        t_grid = time.time() - t0 - t_bands - t_home
        r = figures(band, step, curves)
    except (BenchError, vco.BenchError) as e:
        print(f"drift: {e}")
        sys.exit(1)
    print(f"# drift bench, tt process and passives, rundir {rundir}")
    f = r["f25"]
    print(f"# band {r['band']} at 25 C, 0.70 V: {f[0]:.4f} / {f[1]:.4f} / {f[2]:.4f} GHz at "
          f"vtune 0.15 / 0.30 / 0.45 V; {TARGET} GHz at {r['vtune_25c']:.4f} V")
    print(f"# the band held at {r['vtune_25c']:.4f} V over the grid:")
    print("# temp C  vdd V   f(0.15)  f(0.30)  f(0.45) GHz   drift MHz   vtune for 3.05 V   margin mV")
    for p in r["points"]:
        print(f"# {p['temp']:6d}  {p['vdd']:.3f}  {p['f'][0]:.4f}   {p['f'][1]:.4f}   "
              f"{p['f'][2]:.4f}       {p['drift_mhz']:+8.1f}     {p['vtune']:.4f}          "
              f"{p['margin_mv']:+7.1f}")
    d = {(p["temp"], p["vdd"]): p["drift_mhz"] for p in r["points"]}
    print("# drift MHz, temperature down, vdd across:")
    print("#          " + "".join(f"{v:.3f} V".rjust(10) for v in VDDS))
    for t in TEMPS:
        print(f"# {t:5d} C " + "".join(f"{d[(t, v)]:+10.1f}" for v in VDDS))
    print(f"# minutes by stage: band table {t_bands / 60:.1f}, 25 C curve {t_home / 60:.1f}, "
          f"other 8 points {t_grid / 60:.1f}; in all {(time.time() - t0) / 60:.1f}")
    for k in ("band", "vtune_25c", "allowed_drift_mhz", "design_margin_mhz", "drift_mhz",
              "vtune_margin_mv", "covered"):
        print(f"{k} = {r[k]:.4f}" if isinstance(r[k], float) else f"{k} = {r[k]}")


if __name__ == "__main__":
    main()
