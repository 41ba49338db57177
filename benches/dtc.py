#!/usr/bin/env python3
"""dtc bench: DTC range, INL and full-scale error after gain trim, with mismatch.

Cells: refbuf, dtc and sspd. The sampler (sspd, another block) is stood in for by a fixed
4 fF capacitor on refd: the gate load of its hold switches plus the comparator-clock logic.
The reference arrives as in the system: a 0..vdd source with 100 ps 10-90 % edges (125 ps
0-100 %) behind 50 ohm into a 100 fF pad, then refbuf, then the DTC.

For each mismatch seed 1..mismatch_seeds (a corner parameter) the bench writes a copy of the
netlist with delvtrand=<draw> on every device line (sigma = vt_sigma_1fin / sqrt(nfin),
numpy default_rng(seed), drawn in netlist order) and
  1. measures delay(0) and delay(127) at gain 255 (range_ps = delay(127) - delay(0), the
     worst seed's) and at gain 0 (the trim target must lie between the two);
  2. trims the gain by a bounded binary search (8 halvings, then the nearer of the last two
     codes) so that delay(127) - delay(0) = 127/128 * 1/(8 * 3.05 GHz) = 40.66 ps;
  3. measures all 128 codes at that gain: inl_ps is the largest distance from the end-point
     line, fs_err_ps the distance of delay(127) - delay(0) from 40.66 ps (worst seed each).
Delays are refo rising (vdd/2) to refd rising (vdd/2); d0 is also taken from the pad (refin).

Each transient steps the codes on refo's falling edge and measures one code per rising edge,
edges 1 ns apart (review R4); the first edge of every run only warms the circuit up.

Cost (measured 2026-12-20, one core a corner, two corners at a time on a shared machine):
35 devices (refbuf 8, dtc 27); per seed 1 run of 5.4 ns, 8 runs of 3.4 ns and 1 run of
129.4 ns, all trap with a 1.93 ps maximum step; about 46 s per seed, 7.5 to 8.1 minutes per
corner for 10 seeds (tt 7.5, ss_cold 7.7, ss_hot 7.6, ff_cold 7.7, ff_hot 8.1).

The maximum step is 1.93 ps, not 2 ps: with 2 ps (or 0.5 ps) the steps land on the 1 ns
edge grid and ngspice arrives 1e-24 s short of a source breakpoint and aborts with
"Timestep too small" (docs/notes/dtc-bench-breakpoint-abort.md). Accuracy: the refd edge
meets the 1.93 ps grid at a phase that turns with the code, a ripple of ~30 fs rms at tt and
~90 fs rms at ff_cold (fastest edges) on top of the INL; the worst ff_cold seed reads
0.34 ps here and 0.27 ps at 0.97 ps steps. Larger steps are not usable (2.37 ps: 0.3 ps).

Importable for the loop bench (corner from spicelib, no mismatch):
  find_gain(fs_target_ps, rundir) -> gain code whose full scale (128 codes) is nearest
                                     fs_target_ps
  delay_ps(code, gain, rundir)    -> delay from refin (pad, vdd/2) to refd (vdd/2), ps
  delays_ps(codes, gain, rundir)  -> the same for a list of codes, in one transient

Usage: python3 benches/dtc.py [--dir RUNDIR] [--seeds N]
  prints range_ps, inl_ps and fs_err_ps (the bench); exits 1 with a one-line reason when a
  run fails. Design aids, at the corner without mismatch:
  --extras  trim, gain step near the trim, d0, refbuf duty, power and pushing, DTC pushing
  --jitter  jitter of refo and refd from seeded noise sources (about 35 minutes)
"""
import argparse
import math
import os
import pathlib
import re
import sys
import time

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import spicelib as sl  # noqa: E402

F_OUT = 3.05e9
FS_TARGET_PS = 1e12 / (8 * F_OUT)          # one phase step at 3.05 GHz: 40.98 ps
PER = 1e-9                                 # reference edges 1 ns apart (R4)
T0 = 0.4e-9                                # first rising edge of refin (its 50 % point)
TMAX = "1.93p"                             # maximum step; see the module comment
CLOAD = "4f"                               # stands in for sspd's refd load
CELLS = ["refbuf", "dtc"]


class BenchError(Exception):
    pass


# ---- netlist and deck ------------------------------------------------------------------------

def expand_includes(text, base=None, depth=0):
    """The netlist with its .include lines of SPICE files replaced by the files' text (the
    devices must be in the copy that gets the draws). Relative paths are taken from base:
    the including file's folder, else signoff's netlist's folder, else the project root."""
    if depth > 8:
        raise BenchError("nested .include deeper than 8")
    if base is None:
        n = os.environ.get("SIGNOFF_NETLIST")
        base = pathlib.Path(n).resolve().parent if n else sl.ROOT
    out = []
    for line in text.splitlines():
        m = re.match(r"(?i)\s*\.inc(?:lude)?\s+[\"']?([^\"'\s]+)", line)
        if m and pathlib.Path(m.group(1)).suffix.lower() in (".sp", ".cir", ".spi", ".spice"):
            path = pathlib.Path(m.group(1))
            path = path if path.is_absolute() else base / path
            out.append(f"* from {path}")
            out.append(expand_includes(path.read_text(), path.parent, depth + 1))
        else:
            out.append(line)
    return "\n".join(out)


def with_mismatch(netlist_text, seed, sigma_1fin):
    """Copy of the netlist with delvtrand=<draw> appended to every device (N...) line."""
    rng = np.random.default_rng(seed)
    lines = expand_includes(netlist_text).splitlines()
    out = []
    i = 0
    while i < len(lines):
        line = lines[i]
        # a device's logical line may continue on '+' lines: append after the last of them
        j = i + 1
        while j < len(lines) and lines[j].lstrip().startswith("+"):
            j += 1
        logical = lines[i:j]
        if re.match(r"\s*[Nn]\w*\s", line):
            # an inline '$ reason' comment would swallow the draw: ngspice reads all after '$'
            # as comment (signoff's netlist comes without them; the block files by hand have
            # them: by hand the ring and the regulator got no draw until 2026-12-21)
            logical = [re.sub(r"\s\$.*$", "", x) for x in logical]
            m = re.search(r"(?i)\bnfin\s*=\s*([0-9.]+)", " ".join(logical))
            nfin = float(m.group(1)) if m else 1.0
            draw = rng.normal(0.0, sigma_1fin / math.sqrt(nfin))
            logical[-1] = f"{logical[-1]} delvtrand={draw:.6g}"
        out.extend(logical)
        i = j
    return "\n".join(out) + "\n"


def _pwl(name, values, per=PER, tr=23.7e-12):
    """Rail-level PWL: values[i] holds for rising edge i; it changes 61.3 ps after refo's
    falling edge before it (the logic updates on refo's fall), with a 23.7 ps edge. The odd
    times keep the source's breakpoints off the step grid."""
    pts = [(0.0, values[0])]
    for i in range(1, len(values)):
        if values[i] != values[i - 1]:
            tc = T0 + (i - 1) * per + per / 2 + 61.3e-12
            pts += [(tc, values[i - 1]), (tc + tr, values[i])]
    body = " ".join(f"{t:.7g} {{{v}*vblk}}" for t, v in pts)
    return f"V{name} {name} 0 pwl({body})"


def deck(netlist_text, seq, rs_noise="", dv=0.0, per=PER):
    """seq: list of (gain, code), one per rising edge. The blocks run from vdd + dv (the pad
    source stays 0..vdd). Measures, for every edge i: d<i> refo->refd, din<i> pad->refd
    (rising, at half of each node's swing); once: the falling delay refo->refd, refo's high
    time, and each block's mean supply power from the second edge on."""
    n = len(seq)
    src = []
    for k in range(8):
        src.append(_pwl(f"gain{k}", [(g >> k) & 1 for g, _ in seq], per))
    for k in range(7):
        src.append(_pwl(f"code{k}", [(c >> k) & 1 for _, c in seq], per))
    meas = []
    for i in range(n):
        meas.append(f".meas tran d{i} trig v(refo) val={{vblk/2}} rise={i + 1} "
                    f"targ v(refd) val={{vblk/2}} rise={i + 1}")
        meas.append(f".meas tran din{i} trig v(pad) val={{vdd/2}} rise={i + 1} "
                    f"targ v(refd) val={{vblk/2}} rise={i + 1}")
    meas.append(".meas tran dfall trig v(refo) val={vblk/2} fall=1 "
                "targ v(refd) val={vblk/2} fall=1")
    meas.append(".meas tran refo_high trig v(refo) val={vblk/2} rise=1 "
                "targ v(refo) val={vblk/2} fall=1")
    t1, tstop = T0 + per / 2 - 100e-12, T0 + n * per     # power over n-1 whole periods
    meas.append(f".meas tran p_refbuf avg par('-i(vsupb)*vblk') from={t1:.7g} "
                f"to={t1 + (n - 1) * per:.7g}")
    meas.append(f".meas tran p_dtc avg par('-i(vsupd)*vblk') from={t1:.7g} "
                f"to={t1 + (n - 1) * per:.7g}")
    rsrc = f"rs src padn 50\n{rs_noise}" if rs_noise else "rs src pad 50"
    return f"""* dtc bench: refbuf + dtc, {n} edges {per * 1e9:g} ns apart
{sl.header()}
.param vblk={{vdd+{dv:g}}}
{netlist_text}
vsupb vddb 0 {{vblk}}
vsupd vddd 0 {{vblk}}
* 0..vdd, 100 ps 10-90 % (125 ps 0-100 %), 50 % of the rise at T0
vsrc src 0 pulse(0 {{vdd}} {T0 - 62.5e-12:.7g} 125p 125p {per / 2 - 125e-12:.7g} {per:.7g})
{rsrc}
cpad pad 0 100f
xrefbuf vddb 0 pad refo refbuf
xdtc vddd 0 refo code6 code5 code4 code3 code2 code1 code0
+ gain7 gain6 gain5 gain4 gain3 gain2 gain1 gain0 refd dtc
* stand-in for sspd: its refd input is ~44 fins of gate (sampler hold and comparator-clock
* logic), ~2.5 fF with Miller, plus its wire: 4 fF
cload refd 0 {CLOAD}
{chr(10).join(src)}
.tran 1p {tstop:.7g} 0 {TMAX}
{chr(10).join(meas)}
.end
"""


def run_seq(netlist_text, seq, rundir, name, rs_noise="", dv=0.0, per=PER, figs=False):
    """Delays (ps) refo->refd and refin->refd for each edge of seq, and the falling delay;
    with figs=True also the dict of all measures."""
    log, f = sl.run(deck(netlist_text, seq, rs_noise, dv, per), rundir, name,
                    tstop=T0 + len(seq) * per)
    try:
        d = np.array([f[f"d{i}"] for i in range(len(seq))]) * 1e12
        din = np.array([f[f"din{i}"] for i in range(len(seq))]) * 1e12
        dfall = f["dfall"] * 1e12
    except KeyError as e:
        raise BenchError(f"{name}: measure {e} missing from the log")
    if not (np.all(d > 0) and np.all(d < 500) and 0 < dfall < 500):
        raise BenchError(f"{name}: a delay is out of 0..500 ps (refd missed an edge?)")
    if figs:
        return d, din, dfall, f
    return d, din, dfall


# ---- trim ------------------------------------------------------------------------------------

def span_ps(netlist_text, gain, rundir, tag):
    """delay(127) - delay(0) at one gain (first edge warms up)."""
    d, _, _ = run_seq(netlist_text, [(gain, 0), (gain, 0), (gain, 127)], rundir,
                      f"{tag}_g{gain}")
    return d[2] - d[1]


def trim(netlist_text, target_span, rundir, tag, span0=None, span255=None):
    """Bounded binary search for the gain whose span is nearest target_span.
    Returns (gain, span at that gain, spans measured)."""
    spans = {}
    spans[0] = span0 if span0 is not None else span_ps(netlist_text, 0, rundir, tag)
    spans[255] = span255 if span255 is not None else span_ps(netlist_text, 255, rundir, tag)
    if not spans[0] <= target_span <= spans[255]:
        raise BenchError(f"{tag}: target span {target_span:.2f} ps outside the gain range "
                         f"{spans[0]:.2f}..{spans[255]:.2f} ps")
    lo, hi = 0, 255
    for _ in range(8):                       # 255 -> 1 in 8 halvings
        if hi - lo <= 1:
            break
        mid = (lo + hi) // 2
        spans[mid] = span_ps(netlist_text, mid, rundir, tag)
        if spans[mid] < target_span:
            lo = mid
        else:
            hi = mid
    if hi - lo > 1:
        raise BenchError(f"{tag}: binary search did not close ({lo}..{hi})")
    g = lo if abs(spans[lo] - target_span) <= abs(spans[hi] - target_span) else hi
    return g, spans[g], spans


def _plain_netlist():
    return sl.netlist(CELLS)


def find_gain(fs_target_ps, rundir):
    """Gain code whose full scale (delay(127) - delay(0) = 127/128 of it) is nearest
    fs_target_ps, at the corner of spicelib, without mismatch."""
    g, _, _ = trim(_plain_netlist(), fs_target_ps * 127 / 128, rundir, "trim")
    return g


def delay_ps(code, gain, rundir):
    """Delay from refin (pad, vdd/2) to refd (vdd/2) in ps at the corner, no mismatch."""
    _, din, _ = run_seq(_plain_netlist(), [(gain, code), (gain, code)], rundir,
                        f"delay_c{code}_g{gain}")
    return float(din[1])


def delays_ps(codes, gain, rundir):
    """delay_ps for a list of codes in one transient (one code per 1 ns edge), as a list."""
    seq = [(gain, codes[0])] + [(gain, c) for c in codes]
    _, din, _ = run_seq(_plain_netlist(), seq, rundir, f"delays_g{gain}")
    return [float(x) for x in din[1:]]


# ---- jitter estimate (design aid, --jitter; not a sign-off figure) ----------------------------
#
# Seeded white noise (trrandom, Gaussian, held 0.4937 ps: flat to ~1 THz) is injected as
# currents: 4kT/R across every ideal resistor; for every transistor a drain-source current
# whose density follows its state: an inverter's device (one with a complementary partner on
# the same gate and drain) the short-circuit noise of an inverter at its switching point,
# 0.71e-24 A^2/Hz per fin at tt (ngspice .noise on BSIM-CMG, 2026-12-20); any other device
# (a switch) 4kT*gds0, gds0 = 182 uS (NMOS) or 133 uS (PMOS) per fin. Both are scaled by a gate
# factor clamp((|vgs| - 0.1 V) / 0.25 V, 0, 1), so an off device is silent. The source's 50 ohm
# adds 4kT*50 in series. The jitter is the rms of (noisy - noiseless) delay over the edges.
KB = 1.380649e-23
TS_NOISE = 0.4937e-12
S_INV_FIN = 0.71e-24
GDS0_FIN = {"nmos": 182e-6, "pmos": 133e-6}


def _subckt_bodies(text):
    """Yield (start, end) line indices of each .subckt ... .ends body."""
    lines = text.splitlines()
    start = None
    for i, line in enumerate(lines):
        low = line.strip().lower()
        if low.startswith(".subckt"):
            start = i
        elif low.startswith(".ends") and start is not None:
            yield start, i
            start = None


def with_noise(netlist_text, blocks, temp_c):
    """Copy of the netlist with noise sources inside the subckts named in blocks."""
    text = expand_includes(netlist_text)
    lines = text.splitlines()
    kt4 = 4 * KB * (temp_c + 273.15)
    inserts = {}
    n_src = 0
    for a, b in _subckt_bodies(text):
        name = lines[a].split()[1].lower()
        if name not in blocks:
            continue
        # logical lines of the body
        body, cur = [], None
        for line in lines[a + 1:b]:
            if line.lstrip().startswith("+") and cur is not None:
                cur += " " + line.lstrip()[1:]
            else:
                if cur is not None:
                    body.append(cur)
                cur = line
        if cur is not None:
            body.append(cur)
        mos, res = [], []
        for line in body:
            tok = line.split()
            if not tok or tok[0].startswith("*"):
                continue
            if tok[0][0] in "Nn" and len(tok) >= 6:
                typ = "pmos" if "pmos" in tok[5].lower() else "nmos"
                m = re.search(r"(?i)\bnfin\s*=\s*([0-9.]+)", line)
                mos.append((tok[0], tok[1], tok[2], tok[3], typ, float(m.group(1)) if m else 1))
            elif tok[0][0] in "Rr" and len(tok) >= 4:
                val = tok[3].strip("{}").split("*")[0]
                res.append((tok[0], tok[1], tok[2], float(val)))
        pairs = {}
        for dev in mos:
            pairs.setdefault((dev[2], dev[1]), set()).add(dev[4])
        new = []
        for name_d, d, g, src, typ, nfin in mos:
            inverter = len(pairs[(g, d)]) == 2
            dens = (S_INV_FIN if inverter else kt4 * GDS0_FIN[typ]) * nfin
            sig = math.sqrt(dens / (2 * TS_NOISE))
            # the devices are symmetric: the source is the lower (NMOS) or higher (PMOS) end
            vgs = (f"(v({g})-min(v({d}),v({src})))" if typ == "nmos"
                   else f"(max(v({d}),v({src}))-v({g}))")
            n_src += 1
            new.append(f"Vnz{n_src} nz{n_src} 0 trrandom(2 {TS_NOISE:.6g} 0 1 0)")
            new.append(f"Bnz{n_src} {d} {src} I=v(nz{n_src})*{sig:.6g}"
                       f"*sqrt(min(1,max(0,({vgs}-0.1)/0.25)))")
        for name_r, n1, n2, val in res:
            sig = math.sqrt(kt4 / val / (2 * TS_NOISE))
            n_src += 1
            new.append(f"Vnz{n_src} nz{n_src} 0 trrandom(2 {TS_NOISE:.6g} 0 1 0)")
            new.append(f"Bnz{n_src} {n1} {n2} I=v(nz{n_src})*{sig:.6g}")
        inserts[b] = new
    out = []
    for i, line in enumerate(lines):
        if i in inserts:
            out.append("* noise sources (jitter estimate)")
            out.extend(inserts[i])
        out.append(line)
    return "\n".join(out) + "\n"


def jitter(code, gain, rundir, edges=80, seed=1):
    """rms jitter (fs) at one code and gain from each group of noise sources alone: the
    pad's 50 ohm and refbuf's devices (on refo), and the DTC's devices and resistors (on refd
    from refo). Independent sources: the total is their root sum of squares."""
    base = _plain_netlist()
    temp_c = float(re.search(r"(?mi)^\.temp\s+(\S+)", sl.header()).group(1))
    kt4 = 4 * KB * (temp_c + 273.15)
    seq = [(gain, code)] * (edges + 1)
    d_clean, din_clean, _ = run_seq(base, seq, rundir, f"jit_clean_c{code}")
    out = {}
    for grp in ("source", "refbuf", "dtc"):
        nl = base if grp == "source" else with_noise(base, {grp}, temp_c)
        rs_noise = ""
        if grp == "source":
            sig = math.sqrt(kt4 * 50 / (2 * TS_NOISE))
            rs_noise = f"Vnzrs padn pad trrandom(2 {TS_NOISE:.6g} 0 {sig:.6g} 0)\n"
        d, din, _ = run_seq(f".option seed={seed}\n" + nl, seq, rundir, f"jit_{grp}_c{code}",
                            rs_noise=rs_noise)
        if grp == "dtc":
            out[grp] = float(np.std((d - d_clean)[1:]) * 1e3)
        else:
            out[grp] = float(np.std(((din - d) - (din_clean - d_clean))[1:]) * 1e3)
    return out


def extras(rundir):
    """Datasheet figures at the corner without mismatch: trim, gain step, d0, refbuf duty,
    power and pushing, DTC pushing."""
    nl = _plain_netlist()
    target = FS_TARGET_PS * 127 / 128
    g, span_g, spans = trim(nl, target, rundir, "trim")
    r = {"gain": g, "fs0_ps": spans[0] * 128 / 127, "fs255_ps": spans[255] * 128 / 127,
         "fs_trim_ps": span_g * 128 / 127}
    lo, hi = max(g - 4, 0), min(g + 4, 255)
    s_lo = span_ps(nl, lo, rundir, "lsb")
    s_hi = span_ps(nl, hi, rundir, "lsb")
    r["gain_lsb_ps"] = (s_hi - s_lo) / (hi - lo) * 128 / 127
    # 250 MHz: duty of refo and power, code 64
    d, din, dfall, f = run_seq(nl, [(g, 64)] * 3, rundir, "duty", per=4e-9, figs=True)
    r["refbuf_duty_pct"] = f["refo_high"] / 4e-9 * 100
    r["refbuf_power_uw"] = f["p_refbuf"] * 1e6
    r["dtc_power_uw"] = f["p_dtc"] * 1e6
    # pushing: blocks at vdd -+ 5 mV, pad source unchanged
    seq = [(g, 0), (g, 0), (g, 127)]
    res = {}
    for dv in (-0.005, 0.0, 0.005):
        res[dv] = run_seq(nl, seq, rundir, f"push_{dv * 1e3:+.0f}mV", dv=dv)
    d0, din0, _ = res[0.0]
    r["d0_ps"] = d0[1]
    r["d0_from_refin_ps"] = din0[1]
    r["refd_fall_ps"] = res[0.0][2]
    dm, dinm, _ = res[-0.005]
    dp, dinp, _ = res[0.005]
    r["refbuf_push_ps_per_mv"] = ((dinp[1] - dp[1]) - (dinm[1] - dm[1])) / 10
    r["dtc_push_c0_ps_per_mv"] = (dp[1] - dm[1]) / 10
    r["dtc_push_c127_ps_per_mv"] = (dp[2] - dm[2]) / 10
    return r


# ---- one seed ----------------------------------------------------------------------------------

def measure_seed(netlist_text, seed, rundir):
    tag = f"s{seed}"
    target = FS_TARGET_PS * 127 / 128
    # gain 255 then gain 0, one warm-up edge
    d, din, dfall = run_seq(netlist_text, [(255, 0), (255, 0), (255, 127), (0, 0), (0, 127)],
                            rundir, f"{tag}_ends")
    rng_ps = d[2] - d[1]
    span0 = d[4] - d[3]
    g, span_g, spans = trim(netlist_text, target, rundir, tag, span0=span0, span255=rng_ps)
    lsb = min(abs(spans[g] - spans[k]) for k in (g - 1, g + 1) if k in spans) \
        if any(k in spans for k in (g - 1, g + 1)) else float("nan")
    seq = [(g, 0)] + [(g, c) for c in range(128)]
    d, din, dfall = run_seq(netlist_text, seq, rundir, f"{tag}_inl")
    d, din = d[1:], din[1:]
    n = np.arange(128)
    line = d[0] + (d[127] - d[0]) * n / 127
    inl = float(np.max(np.abs(d - line)))
    fs_err = float(abs((d[127] - d[0]) - target))
    return dict(seed=seed, range=rng_ps, fs0=span0 * 128 / 127, fs255=rng_ps * 128 / 127,
                gain=g, lsb=lsb, inl=inl, fs_err=fs_err, d0=float(d[0]), d0_in=float(din[0]),
                dfall=dfall, delays=d)


def main():
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR") or
                    str(sl.ROOT / "runs-local" / "dtc" / sl.corner()))
    ap.add_argument("--seeds", type=int, default=None,
                    help="number of mismatch seeds (default: the corner's mismatch_seeds)")
    ap.add_argument("--jitter", action="store_true",
                    help="estimate the jitter at the trimmed gain instead (design aid, ~35 min)")
    ap.add_argument("--edges", type=int, default=80, help="edges of each jitter run")
    ap.add_argument("--extras", action="store_true",
                    help="datasheet figures at the corner without mismatch instead")
    args = ap.parse_args()
    rundir = pathlib.Path(args.dir)
    if args.jitter or args.extras:
        try:
            if args.extras:
                for k, v in extras(rundir / "extras").items():
                    print(f"{k} = {v:.4g}")
            if args.jitter:
                g = find_gain(FS_TARGET_PS, rundir / "jitter")
                for code in (0, 127):
                    r = jitter(code, g, rundir / "jitter", edges=args.edges)
                    print(f"# code {code}, gain {g}: {args.edges} edges")
                    print(f"jitter_source_c{code}_fs = {r['source']:.1f}")
                    print(f"jitter_refbuf_c{code}_fs = {r['refbuf']:.1f}")
                    print(f"jitter_dtc_c{code}_fs = {r['dtc']:.1f}")
        except (sl.SimError, BenchError, OSError, KeyError, ValueError) as e:
            print(f"dtc bench failed: {type(e).__name__}: {e}", file=sys.stderr)
            sys.exit(1)
        return
    seeds = args.seeds or int(sl.param("mismatch_seeds"))
    sigma = float(sl.param("vt_sigma_1fin"))
    base = _plain_netlist()
    t_start = time.time()
    rows = []
    try:
        for seed in range(1, seeds + 1):
            r = measure_seed(with_mismatch(base, seed, sigma), seed, rundir / f"seed{seed}")
            rows.append(r)
            print(f"# seed {seed}: range {r['range']:.2f} ps, FS(0) {r['fs0']:.2f} ps, "
                  f"FS(255) {r['fs255']:.2f} ps, gain {r['gain']}, gain step {r['lsb']:.3f} ps, "
                  f"INL {r['inl']:.3f} ps, FS error {r['fs_err']:.3f} ps, "
                  f"d0 {r['d0']:.2f} ps (from refin {r['d0_in']:.2f} ps), "
                  f"fall {r['dfall']:.2f} ps", flush=True)
    except (sl.SimError, BenchError, OSError, KeyError, ValueError) as e:
        print(f"dtc bench failed: {type(e).__name__}: {e}", file=sys.stderr)
        sys.exit(1)
    np.savetxt(rundir / "delays_ps.csv", np.array([r["delays"] for r in rows]).T,
               delimiter=",", fmt="%.4f",
               header="delay refo->refd (ps) at the trimmed gain; one column per seed, "
                      "one row per code")
    print(f"# corner {sl.corner()}, {seeds} seeds, {(time.time() - t_start) / 60:.1f} minutes")
    print(f"range_ps = {min(r['range'] for r in rows):.3f}")
    print(f"inl_ps = {max(r['inl'] for r in rows):.3f}")
    print(f"fs_err_ps = {max(r['fs_err'] for r in rows):.3f}")


if __name__ == "__main__":
    main()
