#!/usr/bin/env python3
"""detector bench: the sub-sampling detector's charge per radian and its offsets at the loop's
operating point, at the corner of spicelib.header() (review R12, R13).

What it simulates (characteristic): blocks/vreg.sp feeding blocks/ring.sp at the band and
vtune that put it on 3.05 GHz (benches/vco.py find_band, run here: benches share no results),
every phase carrying its loop load (pmux on all eight, presc and outbuf on ph0/ph4, phload on
the other six, as in blocks/pll_core.sp), pmux (sel = 0) driving sspd, whose held samples drive
cmp (trim code 16) and sscp, and sscp pumping into lpf (the loop's own filter, vtune started at
the band's value); refd is an ideal 250 MHz edge (20 ps) whose delay is stepped so that
successive samples cover one VCO period (NPTS points, those half a period apart in turn,
so that the filter's net charge, and with it the ring's frequency, stays put). The
charge each pulse puts into vtune is the integral of the current through a 0 V source between
sscp and lpf over the reference period. 377 transistors at this writing (vreg 23, ring 81,
pmux 60, phload 26, presc 42, outbuf 18, sspd 32, cmp 30, sscp 59, lpf 6; the script counts
and prints them). Simulated time T_WARM + 4 ns x (NPTS + 1) = 140 ns, trap, 4 ps largest step.
Offsets: sspd + cmp + sscp with mp/mn ideal DC levels (a held difference per period, changed
while the sampler holds) and vtune held by a source at 0.15, 0.30 and 0.45 V: the held
difference at which the pump's net charge per period is zero (pump_null), by a line through
four periods at -40, -12, +12, +40 mV; and cmp alone at the held common mode measured there:
its threshold against the trim code (codes 0, 16, 31, then a fine staircase on the codes
nearest each null) gives the code that balances each null and the gap left.
Measured 2026-12-20 on a shared, overloaded machine (docs/notes/detector-bench.md): 15.1 CPU
minutes at tt (3.6 of them in a comparator staircase since cut to a third), 11.1 at ss_hot;
the figure cpu_minutes prints each run's own. Over the brief's 8 minutes under that load.

Prints (figures, `name = number`): kpd_ua_per_rad (charge per radian of VCO phase per
reference period, times 250 MHz, at the lock point: the falling zero of the charge), lin_range_ps
(half-width about the lock point within which every sample lies within 10 % of the lock-point
line, plus 1 % of the largest charge), pump_null_mv (worst |null| over vtune), null_to_threshold_mv (worst gap at the
balancing trim code), kvco_mhz_per_v (the ring's gain at the band, +-50 mV about its vtune),
loop_g_mhz (Kpd*R*Kvco with the corner's R), bw_mhz and peaking_db (exact sampled loop: one
pulse of charge a reference period into the R, C1, C2 filter, the VCO integrating), power of
the detector blocks (p_pmux_uw, p_sspd_uw, p_cmp_uw, p_sscp_uw), pulse_ps, cpu_minutes. Exits non-zero with a one-line
reason when a simulation fails or a figure cannot be measured.

Importable (the model's calls; names and return forms fixed):
    characteristic(rundir) -> dict of numpy arrays over one VCO period, sorted by phase:
        phase_rad (VCO phase at the sampling instant: refd's 50 % crossing less the rising zero
        crossing of ph0 - ph4, wrapped to [-pi, pi); positive = VCO early), vdiff_v (held
        vsp - vsn), charge_c (charge the pump puts into vtune per reference period; negative
        when vsp > vsn, conventions.md), cmpq (0/1)
    kpd(rundir) -> float, A/rad
    offsets(rundir) -> dict: vtune_v, pump_null_v, cmp_threshold_v (lists; the threshold at the
        trim code that balances each null)
Each call benches at the corner of the environment; results are kept in-process per rundir
only, so that kpd() after characteristic() does not run the simulation twice.

Usage: python3 benches/detector.py [rundir] [--blocks SNAPSHOT]
       (rundir: default $SIGNOFF_DIR or build/detector/CORNER; --blocks only outside signoff)
"""
import math
import os
import pathlib
import re
import resource
import sys
import time

import numpy as np

HERE = pathlib.Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))
import spicelib  # noqa: E402
import vco  # noqa: E402

FREF = 250e6
TREF = 1 / FREF
F_TARGET = 3.05               # GHz, N = 12.2
NPTS = 32                     # samples across one VCO period (>= 32)
T_WARM = 8e-9                 # ring start, pmux input bias (1.8 ns time constant) settles
T_EN = 50e-12                 # ring_en rises here
STEP = 4e-12                  # largest time step (82 a VCO cycle; the vco bench's)
VTUNES = (0.15, 0.30, 0.45)
NULL_DIFFS = (-0.040, -0.012, 0.012, 0.040)   # held differences of the offsets run
R_FILT, C1, C2 = 10e3, 10.6e-12, 0.44e-12      # lpf.sp, times rscale / cscale
CELLS = ["vreg", "ring", "pmux", "phload", "presc", "outbuf", "sspd", "cmp", "sscp", "lpf"]
_MEMO = {}


class BenchError(Exception):
    pass


def _vdd(hdr):
    m = re.search(r"(?mi)^\.param\s+vdd\s*=\s*([0-9.eE+-]+)", hdr)
    if not m:
        raise BenchError("no '.param vdd=' in the corner header")
    return float(m.group(1))


def _hparam(hdr, name, default):
    m = re.search(rf"(?mi)^\.param\s+{name}\s*=\s*([-\d.eE+]+)", hdr)
    return float(m.group(1)) if m else default


def _cells(blocks):
    """The blocks' subcircuits as text, from signoff's netlist or the block files."""
    text = spicelib.netlist(blocks)
    inc = re.findall(r"(?m)^\.include\s+(\S+)", text)
    if inc and ".subckt" not in text.lower():
        text = "\n".join(pathlib.Path(p).read_text() for p in inc)
    out = []
    for b in blocks:
        m = re.search(rf"(?ims)^\.subckt\s+{b}\b.*?^\.ends\b[^\n]*", text)
        if not m:
            raise BenchError(f"no .subckt {b} in the cells")
        out.append(m.group(0))
    return "\n".join(out) + "\n"


def _ndev(cells_text):
    return sum(1 for ln in cells_text.splitlines() if ln[:1] in ("N", "n"))


def _cross(t, v, th=0.0, rising=True):
    s = v - th
    if rising:
        idx = np.nonzero((s[:-1] < 0) & (s[1:] >= 0))[0]
    else:
        idx = np.nonzero((s[:-1] > 0) & (s[1:] <= 0))[0]
    return t[idx] - s[idx] * (t[idx + 1] - t[idx]) / (s[idx + 1] - s[idx])


def _wr(path, n):
    """Columns of a wrdata file written with wr_singlescale: time, then n vectors."""
    a = np.loadtxt(path)
    if a.ndim != 2 or a.shape[0] < 10 or a.shape[1] != n + 1:
        raise BenchError(f"{path}: no waveform data ({n} vectors expected)")
    return a[:, 0], [a[:, k + 1] for k in range(n)]


def _ofs(code, prefix="ofs"):
    return "".join(f"V{prefix}{b} {prefix}{b} 0 {{{(code >> b) & 1}*vdd}}\n" for b in (4, 3, 2, 1, 0))


# ------------------------------------------------------------------------------------------
# operating point of the ring

def operating_point(rundir):
    """(band, vtune, kvco Hz/V) for 3.05 GHz at the corner; the ring benched here."""
    rundir = pathlib.Path(rundir)
    key = ("op", str(rundir.resolve()))
    if key not in _MEMO:
        try:
            band, vt = vco.find_band(F_TARGET, rundir / "band")
            lo, hi = max(0.15, vt - 0.05), min(0.45, vt + 0.05)
            flo = vco.freq_ghz(band, lo, rundir / "kvco")
            fhi = vco.freq_ghz(band, hi, rundir / "kvco")
        except vco.BenchError as e:
            raise BenchError(f"ring operating point: {e}")
        _MEMO[key] = (band, vt, (fhi - flo) * 1e9 / (hi - lo))
    return _MEMO[key]


# ------------------------------------------------------------------------------------------
# the characteristic: real ring, mux, sampler, comparator, pump and filter

def _refd_times(f_ghz):
    """refd's rising edges: one a reference period, delayed so that the VCO phase at the
    sampling instant walks up by 1/NPTS of a period a sample."""
    tv = 1e-9 / f_ghz
    # samples half a period apart alternate, so that their charges, of opposite sign, cancel
    # on the filter and vtune (hence the ring's frequency) stays near its start
    order = [0] + [j // 2 + (NPTS // 2) * (j % 2) for j in range(NPTS)]
    out = []
    for k in range(NPTS + 1):
        base = T_WARM + k * TREF
        ph = (base / tv) % 1.0                      # phase of a free-running 3.05 GHz ring
        want = (order[k] / NPTS) % 1.0
        out.append(base + ((want - ph) % 1.0) * tv)
    return out


def _char_deck(hdr, cells, band, vt0, edges, step=STEP):
    vdd = _vdd(hdr)
    tr = 20e-12
    pts = ["0 0"]
    for t in edges:
        pts += [f"{t - tr / 2:.6e} 0", f"{t + tr / 2:.6e} {vdd}",
                f"{t + 2e-9 - tr / 2:.6e} {vdd}", f"{t + 2e-9 + tr / 2:.6e} 0"]
    tstop = edges[-1] + TREF - 0.2e-9
    ten = T_WARM - 2e-9
    bands = "".join(f"Vb{b} band{b} 0 {{{(band >> b) & 1}*vdd}}\n" for b in range(5))
    return f"""* detector characteristic: ring at 3.05 GHz -> pmux -> sspd -> cmp, sscp -> lpf
{hdr}
{cells}
Vdd vdd 0 {{vdd}}
* separate supplies of the detector blocks, for their power
Vdm vddm 0 {{vdd}}
Vds vdds 0 {{vdd}}
Vdc vddc 0 {{vdd}}
Vdp vddp 0 {{vdd}}
Ven en 0 {{vdd}}
Vre ring_en 0 pwl(0 0 {T_EN} 0 {T_EN + 50e-12} {vdd})
{bands}Xvreg vdd 0 en ring_en vreg vreg
Xring vreg 0 vtune band4 band3 band2 band1 band0 ring_en rck p0 p1 p2 p3 p4 p5 p6 p7 ring
{spicelib.REFO_CLOCK}
Xpresc vdd 0 p0 div16 presc
* the output buffer's en high throughout (in the loop it follows ring_en)
Xoutbuf vdd 0 p0 p4 vdd outp outn outbuf
Clp outp 0 40f
Cln outn 0 40f
Xphload vdd 0 p1 p2 p3 p4 p5 p6 p7 phload
Xpmux vddm 0 p0 p1 p2 p3 p4 p5 p6 p7 0 0 0 mp mn pmux
Vrefd refd 0 pwl({' '.join(pts)})
Xsspd vdds 0 mp mn refd vsp vsn pulse cclk sspd
Xcmp vddc 0 vsp vsn cclk ofs4 ofs3 ofs2 ofs1 ofs0 cmpq cmp
* the pump at pump-gain code 4 (the register's reset code): pg2 high, pg1 and pg0 low
{_ofs(16)}Xsscp vddp 0 vsp vsn pulse pump_en 0 0 vddp 0 0 vtp sscp
Vpe pump_en 0 pwl(0 0 {ten:.5e} 0 {ten + 50e-12:.5e} {vdd})
* the pump's charge into vtune: current through a 0 V source between sscp and lpf
Vq vtp vtune 0
Xlpf vreg 0 0 vtune lpf
.ic v(vtune)={vt0} v(xlpf.n1)={vt0}
* the prescaler's dynamic nodes have no DC path with the ring held (loop-operating-point.md)
.option rshunt=1e10
.control
set wr_singlescale
tran {step} {tstop:.6e} 0 {step}
wrdata char.txt v(p0)-v(p4) v(vsp)-v(vsn) i(Vq) v(cmpq) v(refd) v(vtune) i(Vdm) i(Vds) i(Vdc) i(Vdp) v(pulse)
.endc
.end
""", tstop


def _characteristic(rundir):
    rundir = pathlib.Path(rundir)
    key = ("char", str(rundir.resolve()))
    if key in _MEMO:
        return _MEMO[key]
    band, vt0, kv = operating_point(rundir)
    hdr = spicelib.header()
    cells = _cells(CELLS)
    edges = _refd_times(F_TARGET)
    d = rundir / "char"
    # ASAP7 stops some transients with "timestep too small" in the regulator (seen at ff_cold
    # with 4 ps, as in benches/vco.py): rerun with a smaller largest step, at most twice
    for step in (STEP, 3e-12, 2e-12):
        deck, tstop = _char_deck(hdr, cells, band, vt0, edges, step)
        try:
            spicelib.run(deck, d, "char", timeout=3600, tstop=tstop)
            break
        except spicelib.SimError as e:
            if "imestep too small" not in str(e) or step == 2e-12:
                raise BenchError(str(e))
    res = _parse_char(d, hdr, edges, tstop)
    res["_ndev"] = _ndev(cells)
    _MEMO[key] = res
    return res


def _parse_char(d, hdr, edges, tstop):
    t, (vr, vd, iq, q, rd, vt, idm, ids, idc, idp, pu) = _wr(d / "char.txt", 11)
    if t[-1] < tstop * 0.999:
        raise BenchError("characteristic: transient stopped short")
    vdd = _vdd(hdr)
    xr = _cross(t, vr, 0.0, True)
    trd = _cross(t, rd, vdd / 2, True)
    tpu = _cross(t, pu, vdd / 2, True)
    tpd = _cross(t, pu, vdd / 2, False)
    rows = []
    for k, t0 in enumerate(trd):
        if k == 0:
            continue                                  # first sample: the pump just enabled
        if k >= len(edges):
            break
        c = xr[(xr > t0 - 2e-9) & (xr < t0 + 2e-9)]
        if len(c) < 4:
            raise BenchError(f"characteristic: ring crossings missing near sample {k}")
        tv = float(np.median(np.diff(c)))
        prev = c[c <= t0]
        if not len(prev):
            raise BenchError(f"characteristic: no ring crossing before sample {k}")
        ph = 2 * math.pi * (t0 - prev[-1]) / tv
        ph = (ph + math.pi) % (2 * math.pi) - math.pi
        a = tpu[(tpu > t0) & (tpu < t0 + 1.5e-9)]
        if len(a) != 1:
            raise BenchError(f"characteristic: pump pulse not found once after sample {k}")
        vdiff = float(np.interp(a[0] - 20e-12, t, vd))
        m = (t >= t0 - 0.3e-9) & (t < t0 + TREF - 0.3e-9)
        if t[m][-1] < t0 + TREF - 0.31e-9:
            raise BenchError(f"characteristic: sample {k} not complete")
        qc = float(np.trapezoid(iq[m], t[m]))         # i(Vq): from sscp into vtune
        dec = 1 if np.interp(t0 + 1.5e-9, t, q) > vdd / 2 else 0
        rows.append((ph, vdiff, qc, dec, tv))
    if len(rows) < 32:
        raise BenchError(f"characteristic: {len(rows)} samples, fewer than 32")
    rows.sort()
    arr = np.array(rows)
    w = (t > edges[1] - 0.3e-9)
    tw = t[w]
    power = {}
    for name, col in (("p_pmux_uw", idm), ("p_sspd_uw", ids), ("p_cmp_uw", idc), ("p_sscp_uw", idp)):
        power[name] = -np.trapezoid(col[w], tw) / (tw[-1] - tw[0]) * vdd * 1e6
    widths = [b - a for a in tpu if a > edges[1] for b in tpd[(tpd > a) & (tpd < a + 1e-9)][:1]]
    res = {"phase_rad": arr[:, 0], "vdiff_v": arr[:, 1], "charge_c": arr[:, 2],
           "cmpq": arr[:, 3].astype(int), "_tvco": float(np.median(arr[:, 4])),
           "_power": power, "_vtune_end": float(vt[-1]),
           "_pulse_ps": float(np.mean(widths)) * 1e12 if widths else float("nan")}
    return res


def characteristic(rundir):
    """Held difference, pump charge and comparator sign over one VCO period (dict of arrays)."""
    r = _characteristic(rundir)
    return {k: r[k] for k in ("phase_rad", "vdiff_v", "charge_c", "cmpq")}


def _lock_point(r):
    """Phase of the falling zero of the charge (the stable lock point) and the slope there,
    charge per radian (negative), from a line through the samples next to it."""
    ph, q = r["phase_rad"], r["charge_c"]
    n = len(ph)
    qmax = np.max(np.abs(q))
    best = None
    for i in range(n):
        j = (i + 1) % n
        if q[i] > 0 >= q[j]:
            span = q[i] - q[j]
            if best is None or span > best[0]:
                best = (span, i)
    if best is None:
        raise BenchError("the pump's charge has no falling zero over the period")
    i = best[1]
    idx = [(i + k) % n for k in (-1, 0, 1, 2)]
    x = np.unwrap(ph[idx])
    a, b = np.polyfit(x, q[idx], 1)
    if a >= 0:
        raise BenchError("the charge does not fall through its zero")
    x0 = -b / a
    # linear range: widen symmetric index windows while every sample is within 10 % of the line
    tv = r["_tvco"]
    lin = 0.0
    for half in range(1, n // 2):
        ids = [(i + k) % n for k in range(-half, half + 2)]
        xx = np.unwrap(ph[ids])
        line = a * (xx - x0)
        dev = np.abs(q[ids] - line)
        if np.all(dev <= 0.1 * np.abs(line) + 0.01 * qmax):
            lin = min(abs(xx[0] - x0), abs(xx[-1] - x0))
        else:
            break
    return (x0 + math.pi) % (2 * math.pi) - math.pi, a, lin / (2 * math.pi) * tv


def kpd(rundir):
    """Detector gain at the lock point: charge per radian per reference period x 250 MHz, A/rad."""
    r = _characteristic(rundir)
    _, a, _ = _lock_point(r)
    return float(-a * FREF)


# ------------------------------------------------------------------------------------------
# offsets: the pump's null over vtune and the comparator's threshold against its trim

def _null_deck(hdr, cells, vt, diffs):
    vdd = _vdd(hdr)
    cm = vdd / 2                        # pmux's output swings about mid-rail
    n = len(diffs) + 1
    t0 = 1e-9
    vals = [0.0] + list(diffs)
    pp, pn = [], []
    for k, v in enumerate(vals):
        ts = t0 + (k - 1) * TREF + 1.0e-9 if k else 0.0  # changed while sample k-1 is held
        pp += [f"{ts:.5e} {cm + v / 2 if k == 0 else cm + vals[k - 1] / 2:.6f}",
               f"{ts + 50e-12:.5e} {cm + v / 2:.6f}"]
        pn += [f"{ts:.5e} {cm - v / 2 if k == 0 else cm - vals[k - 1] / 2:.6f}",
               f"{ts + 50e-12:.5e} {cm - v / 2:.6f}"]
    tstop = t0 + n * TREF
    return f"""* detector offsets: sspd + cmp + sscp, ideal held differences, vtune held at {vt} V
{hdr}
{cells}
Vdd vdd 0 {{vdd}}
Vmp mp 0 pwl({' '.join(pp)})
Vmn mn 0 pwl({' '.join(pn)})
Vrefd refd 0 PULSE(0 {{vdd}} {t0 - 10e-12:.4e} 20p 20p 1.98n {TREF})
Xsspd vdd 0 mp mn refd vsp vsn pulse cclk sspd
Xcmp vdd 0 vsp vsn cclk ofs4 ofs3 ofs2 ofs1 ofs0 cmpq cmp
* the pump at pump-gain code 4 (the register's reset code): pg2 high, pg1 and pg0 low
{_ofs(16)}Xsscp vdd 0 vsp vsn pulse pump_en 0 0 vdd 0 0 vtune sscp
Vpe pump_en 0 {{vdd}}
Vvt vtune 0 {vt}
.control
set wr_singlescale
tran 2p {tstop:.5e} 0 3p
wrdata null.txt v(vsp)-v(vsn) i(Vvt) v(refd) v(vsp)+v(vsn) v(pulse)
.endc
.end
""", tstop, t0


def _cmp_deck(hdr, cell, codes, centres, step, npts, cm, tclk=1e-9):
    """cmp instances, one per code, each on its own staircase centres[i] + (k - npts//2)*step."""
    lines = [f"* detector: comparator thresholds against trim code, common mode {cm:.4f} V",
             hdr, cell, "Vdd vdd 0 {vdd}", f"Vcm cmn 0 {cm:.5f}",
             f"Vc cclk 0 PULSE(0 {{vdd}} {tclk * 0.3:.4e} 15p 15p {tclk * 0.5:.4e} {tclk:.4e})"]
    ks = np.arange(npts) - npts // 2
    for i, (c, x0) in enumerate(zip(codes, centres)):
        vals = np.r_[-0.1, 0.1, x0 + ks * step]
        pts = []
        for k, v in enumerate(vals):
            pts += [f"{k * tclk + 1e-12:.5e} {v / 2:.6e}", f"{(k + 1) * tclk:.5e} {v / 2:.6e}"]
        lines += [f"Vd{i} dp{i} 0 PWL({' '.join(pts)})",
                  f"Evp{i} vsp{i} cmn dp{i} 0 1", f"Evn{i} vsn{i} cmn dp{i} 0 -1",
                  f"X{i} vdd 0 vsp{i} vsn{i} cclk o{i}4 o{i}3 o{i}2 o{i}1 o{i}0 q{i} cmp"]
        lines += [f"Vo{i}{b} o{i}{b} 0 {{{(c >> b) & 1}*vdd}}" for b in (4, 3, 2, 1, 0)]
    tstop = (npts + 2) * tclk
    lines += [".control", "set wr_singlescale", f"tran 2p {tstop:.4e} 0 4p",
              "wrdata c.txt " + " ".join(f"v(q{i})" for i in range(len(codes))), ".endc", ".end", ""]
    return "\n".join(lines), ks, tstop


def _thresholds(hdr, cell, d, codes, centres, step, npts, cm):
    deck, ks, tstop = _cmp_deck(hdr, cell, codes, centres, step, npts, cm)
    try:
        spicelib.run(deck, d, "c", tstop=tstop)
    except spicelib.SimError as e:
        raise BenchError(str(e))
    t, cols = _wr(d / "c.txt", len(codes))
    vdd = _vdd(hdr)
    out = []
    for i, col in enumerate(cols):
        dec = np.array([np.interp((k + 2) * 1e-9 + 0.8e-9, t, col) > vdd / 2 for k in range(npts)])
        v = centres[i] + ks * step
        ones, zeros = np.nonzero(dec)[0], np.nonzero(~dec)[0]
        if not len(ones) or not len(zeros) or zeros.max() > ones.min():
            raise BenchError(f"cmp code {codes[i]}: threshold outside {v[0] * 1e3:.1f} .. "
                             f"{v[-1] * 1e3:.1f} mV or decisions not monotonic")
        out.append((v[zeros.max()] + v[ones.min()]) / 2)
    return out


def offsets(rundir):
    """Pump null and comparator threshold (at the balancing trim code) over vtune (dict)."""
    rundir = pathlib.Path(rundir)
    key = ("ofs", str(rundir.resolve()))
    if key in _MEMO:
        return _MEMO[key]
    hdr = spicelib.header()
    cells = _cells(["sspd", "cmp", "sscp"])
    cmp_cell = _cells(["cmp"])
    nulls, cms = [], []
    for vt in VTUNES:
        deck, tstop, t0 = _null_deck(hdr, cells, vt, NULL_DIFFS)
        d = rundir / f"null_{int(round(vt * 100)):03d}"
        try:
            spicelib.run(deck, d, "null", tstop=tstop)
        except spicelib.SimError as e:
            raise BenchError(str(e))
        t, (vd, ivt, rd, vs, pu) = _wr(d / "null.txt", 5)
        vdd = _vdd(hdr)
        trd = _cross(t, rd, vdd / 2, True)
        tpu = _cross(t, pu, vdd / 2, True)
        xs, qs = [], []
        for k, ts in enumerate(trd[1:len(NULL_DIFFS) + 1], start=1):
            a = tpu[(tpu > ts) & (tpu < ts + 1.5e-9)]
            if len(a) != 1:
                raise BenchError(f"offsets: pump pulse not found after sample {k}")
            xs.append(float(np.interp(a[0] - 20e-12, t, vd)))
            cms.append(float(np.interp(a[0] - 20e-12, t, vs)) / 2)
            m = (t >= ts - 0.3e-9) & (t < ts + TREF - 0.3e-9)
            qs.append(float(np.trapezoid(ivt[m], t[m])))   # i(Vvt) > 0: the pump feeds vtune
        if len(xs) != len(NULL_DIFFS):
            raise BenchError(f"offsets: {len(xs)} samples at vtune {vt}, not {len(NULL_DIFFS)}")
        a, b = np.polyfit(xs, qs, 1)
        if a >= 0:
            raise BenchError(f"offsets: the pump's charge does not fall with the held difference at vtune {vt}")
        nulls.append(-b / a)
    cm = float(np.mean(cms))
    # comparator: codes 0, 16, 31 coarse, then the codes nearest each null finely
    coarse = _thresholds(hdr, cmp_cell, rundir / "cmp_coarse", [0, 16, 31], [0.0, 0.0, 0.0],
                         8e-3, 41, cm)
    step = (coarse[2] - coarse[0]) / 31
    # the code nearest each null and its neighbour on the null's side, at 0.25 mV, over
    # +-(1.3 steps + 4 mV, the coarse pass's resolution) about the line's prediction
    want = set()
    for x in nulls:
        u = 16 + (x - coarse[1]) / step
        want |= {min(31, max(0, int(math.floor(u)))), min(31, max(0, int(math.ceil(u))))}
    want = sorted(want)
    centres = [coarse[1] + (c - 16) * step for c in want]
    fine = _thresholds(hdr, cmp_cell, rundir / "cmp_fine", want, centres, 0.25e-3,
                       int((2.6 * abs(step) + 8e-3) / 0.25e-3) | 1, cm)
    th = dict(zip(want, fine))
    best = []
    for x in nulls:
        c = min(th, key=lambda c: abs(th[c] - x))
        best.append((c, th[c]))
    res = {"vtune_v": list(VTUNES), "pump_null_v": [float(x) for x in nulls],
           "cmp_threshold_v": [float(b[1]) for b in best], "_codes": [b[0] for b in best],
           "_cm_v": cm, "_step_v": step, "_range_v": (coarse[0], coarse[2]),
           "_th16_v": coarse[1]}
    _MEMO[key] = res
    return res


# ------------------------------------------------------------------------------------------
# exact sampled loop: one pulse of charge a reference period into R, C1, C2; VCO integrating

def sampled_loop(kpd_a_per_rad, kvco_hz_per_v, r=R_FILT, c1=C1, c2=C2, td=0.5e-9):
    """(-3 dB bandwidth in Hz, peaking in dB) of the closed loop, discrete time at 250 MHz.
    The charge Q = kpd*T per radian lands td after the sample; vtune's response to it is
    Q*g(t), g(t) = (t + (tz - tp)*(1 - exp(-t/tp)))/(C1 + C2) integrated by the VCO."""
    ct = c1 + c2
    tz, tp = r * c1, r * c1 * c2 / ct
    f = np.logspace(5, math.log10(0.499 * FREF), 4000)
    zi = np.exp(-1j * 2 * np.pi * f * TREF)
    aa = (tz - tp) / ct
    # sum over n >= 1 of g(n*T - td) z^-n, in closed form
    s = ((TREF * zi / (1 - zi) ** 2 - td * zi / (1 - zi)) / ct + aa * zi / (1 - zi)
         - aa * math.exp(-(TREF - td) / tp) * zi / (1 - math.exp(-TREF / tp) * zi))
    loop = kpd_a_per_rad * TREF * 2 * math.pi * kvco_hz_per_v * s
    h = 20 * np.log10(np.abs(loop / (1 + loop)))
    below = np.nonzero(h < -3)[0]
    if not len(below):
        raise BenchError("sampled loop: no -3 dB point below fref/2")
    return float(f[below[0]]), float(np.max(h))


# ------------------------------------------------------------------------------------------

def emit(name, value, fmt="{:.4g}"):
    if value is None or not math.isfinite(value):
        raise BenchError(f"figure {name} could not be measured")
    print(f"{name} = {fmt.format(value)}", flush=True)


def main():
    import argparse
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("rundir", nargs="?", default=os.environ.get("SIGNOFF_DIR") or
                    str(spicelib.ROOT / "build" / "detector" / spicelib.corner()))
    ap.add_argument("--blocks", help="development: a snapshot folder of blocks/ (not under signoff)")
    ap.add_argument("--op", help="development: BAND,VTUNE,KVCO_HZ_PER_V instead of benching the ring")
    args = ap.parse_args()
    if args.op:
        b, v, k = args.op.split(",")
        _MEMO[("op", str(pathlib.Path(args.rundir).resolve()))] = (int(b), float(v), float(k))
    if args.blocks:
        spicelib.BLOCKS_DIR = pathlib.Path(args.blocks).resolve()
    rundir = pathlib.Path(args.rundir)
    rundir.mkdir(parents=True, exist_ok=True)
    t_start = time.time()
    hdr = spicelib.header()
    rs, cs = _hparam(hdr, "rscale", 1.0), _hparam(hdr, "cscale", 1.0)
    try:
        o = offsets(rundir)
        band, vt0, kv = operating_point(rundir)
        r = _characteristic(rundir)
        x0, a, lin = _lock_point(r)
        k = -a * FREF
        bw, pk = sampled_loop(k, kv, R_FILT * rs, C1 * cs, C2 * cs)
        print(f"# detector bench, corner {spicelib.corner()}, rundir {rundir}, "
              f"{r['_ndev']} transistors in the characteristic")
        print(f"# band {band}, vtune {vt0:.4f} V, VCO period {r['_tvco'] * 1e12:.2f} ps, "
              f"vtune at the end {r['_vtune_end']:.4f} V, pump pulse {r['_pulse_ps']:.1f} ps")
        print("#  phase_rad   vdiff_mV   charge_fC  cmpq")
        for p, v, q, c in zip(r["phase_rad"], r["vdiff_v"], r["charge_c"], r["cmpq"]):
            print(f"#  {p:9.4f}  {v * 1e3:9.2f}  {q * 1e15:10.4f}  {c}")
        print(f"# lock point {x0:.4f} rad ({x0 / (2 * math.pi) * r['_tvco'] * 1e12:.1f} ps after "
              f"the ph0 - ph4 crossing)")
        print(f"# comparator: held common mode {o['_cm_v']:.4f} V, threshold at code 16 "
              f"{o['_th16_v'] * 1e3:.2f} mV, trim {o['_range_v'][0] * 1e3:.1f} .. "
              f"{o['_range_v'][1] * 1e3:.1f} mV, step {o['_step_v'] * 1e3:.3f} mV")
        for v, n, th, c in zip(o["vtune_v"], o["pump_null_v"], o["cmp_threshold_v"], o["_codes"]):
            print(f"# vtune {v:.2f} V: pump null {n * 1e3:+.2f} mV, code {c}, "
                  f"threshold {th * 1e3:+.2f} mV, gap {(th - n) * 1e3:+.2f} mV")
        emit("kpd_ua_per_rad", k * 1e6)
        emit("lin_range_ps", lin)
        emit("pump_null_mv", max(abs(n) for n in o["pump_null_v"]) * 1e3)
        emit("null_to_threshold_mv",
             max(abs(th - n) for n, th in zip(o["pump_null_v"], o["cmp_threshold_v"])) * 1e3)
        emit("kvco_mhz_per_v", kv / 1e6)
        emit("loop_g_mhz", k * R_FILT * rs * kv / 1e6)
        emit("bw_mhz", bw / 1e6)
        emit("peaking_db", pk)
        emit("pulse_ps", r["_pulse_ps"])
        for name, val in r["_power"].items():
            emit(name, val)
        ru = resource.getrusage(resource.RUSAGE_CHILDREN)
        emit("cpu_minutes", (ru.ru_utime + ru.ru_stime) / 60)
        emit("wall_minutes", (time.time() - t_start) / 60)
    except (BenchError, spicelib.SimError) as e:
        print(f"detector: {e}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
