#!/usr/bin/env python3
"""Designer's check of pmux, presc and outbuf at one corner (not a signoff bench).

    python3 benches/mux_check.py [--seeds N] [--only pmux,presc,outbuf] [--dir DIR]

Run folders go under DIR (default /tmp/work_mux/check_CORNER), one per ngspice run, two runs
at a time.

The corner is spicelib's: tt, or the one SIGNOFF_CORNER names. Figures print as `name = value`.

pmux   Eight ideal phases (sines 0..0.55 V at 3.05 GHz, ph_j lagging ph0 by j*T/8) and the
       sampler stood in by 78 fF a side (sspd's hold capacitors). sel steps 0..7 once per 2.5 ns window, as the logic
       steps it once per reference period; in each window the rising zero crossing of mp - mn
       nearest 2 ns after the change is the "sample", and the one 1 ns after the change
       shows settling. delay_k = crossing - ideal crossing of ph_k - ph_(k+4); the step error
       k -> k+1 is delay_(k+1) - delay_k. Input capacitance per phase is the fundamental of
       each phase source's current over its voltage, for every sel. With --seeds N the same
       run is repeated with threshold mismatch (delvtrand, sigma vt_sigma_1fin/sqrt(nfin),
       seeds 1..N) and the worst step error is printed. A second pair of short runs at
       vdd +- 10 mV gives the delay's supply pushing.
presc  clkin a 0..0.55 V sine at 2.0, 3.05 and 4.2 GHz; every div16 period is checked to be
       16 input periods; power at each frequency.
outbuf inp/inn complementary 0..0.55 V sines at 3.05 GHz, en high, 40 fF on each output: duty
       of both outputs, delay from the input crossing to outp's rising mid-point, power. Held:
       en low, inp/inn static at the held ring's levels (0.08 / 0.54 V), 20 ns from the
       operating point: crossings of outp - outn (none allowed) and the parked levels (outp low,
       outn high; docs/notes/outbuf-held-oscillation.md).
Input loads (cin, and gin in parallel, at 3.05 GHz) are printed for the ring's dummy loads.
Exit status 1 when a budget is missed (presc division or power; outbuf swing, duty, power or
a crossing or level while held;
the pmux step with mismatch when --seeds is given), 2 when a simulation fails.
"""
import argparse
import concurrent.futures as cf
import math
import os
import pathlib
import re
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import spicelib as sl  # noqa: E402

F0 = 3.05e9          # operating point: N = 12.2 from 250 MHz
VPH = 0.55           # phase swing 0..VPH (vreg)
CSAMP = 78e-15       # sampler stand-in, per side (sspd's hold capacitors)
CLOAD = 40e-15       # outbuf load per side
WIN = 2.5e-9         # one sel setting per window
T_SAMPLE = 2.0e-9    # sampling instant after the sel change
T_EARLY = 1.0e-9     # earlier crossing, to show settling
STEP_BUDGET = 0.75e-12   # pmux share of the 1.5 ps phase-step row, with mismatch
PRESC_MAX_W = 0.5e-3     # presc budget
OUTBUF_MAX_W = 2e-3      # outbuf budget at 3.05 GHz
T_START = 10e-9      # first sel change, after the input bias has settled (5 time constants)


# ---------------------------------------------------------------------------------------
# netlist helpers

def vdd():
    """The corner's supply: signoff's, or the locked corner's outside signoff (spicelib's
    param() gives the tt value there whatever SIGNOFF_CORNER says)."""
    v = os.environ.get("SIGNOFF_VDD")
    return float(v) if v else sl.CORNERS[sl.corner()][1]


def subckt(name):
    """The text of .subckt name ... .ends from the cells (signoff's netlist or blocks/)."""
    text = sl.netlist([name])
    inc = re.findall(r"(?m)^\.include\s+(\S+)", text)
    if inc and ".subckt" not in text.lower():
        text = "\n".join(pathlib.Path(p).read_text() for p in inc)
    m = re.search(rf"(?ims)^\.subckt\s+{name}\b.*?^\.ends\b[^\n]*", text)
    if not m:
        raise sl.SimError(f"no .subckt {name} in the cells")
    return m.group(0) + "\n"


def devices(text):
    return [ln for ln in text.splitlines() if re.match(r"(?i)^N\w*\s", ln)]


# the mismatch draw: benches/dtc.py's (a draw per device line in order, sigma1/sqrt(nfin),
# fixed seed; the cell's inline '$' comments taken off so that they do not swallow the draw)
from dtc import with_mismatch  # noqa: E402


def crossings(t, y, rising=True):
    """Linearly interpolated zero crossings of y(t)."""
    s = np.sign(y)
    idx = np.where((s[:-1] < 0) & (s[1:] >= 0))[0] if rising else \
        np.where((s[:-1] > 0) & (s[1:] <= 0))[0]
    return t[idx] - y[idx] * (t[idx + 1] - t[idx]) / (y[idx + 1] - y[idx])


def load(path):
    a = np.array(sl.read_wrdata(path))
    return a[:, 0], a


# ---------------------------------------------------------------------------------------
# pmux

def pmux_deck(cell, vdd_delta=0.0, sels=range(8)):
    sels = list(sels)
    lines = [sl.header(), cell,
             f".param vdds={{vdd+{vdd_delta}}}",
             "Vdd vdd 0 {vdds}"]
    for j in range(8):
        lines.append(f"Vph{j} ph{j} 0 SIN({VPH/2} {VPH/2} {F0} 0 0 {-45*j})")
    # sel bits as PWL, 20 ps edges, changing at T_START + k*WIN
    for b in range(3):
        pts = [(0.0, (sels[0] >> b) & 1)]
        for k, s in enumerate(sels[1:], 1):
            t = T_START + k * WIN
            pts += [(t, (sels[k - 1] >> b) & 1), (t + 20e-12, (s >> b) & 1)]
        pwl = " ".join(f"{t:.4e} {{{v}*vdds}}" for t, v in pts)
        lines.append(f"Vsel{b} sel{b} 0 PWL({pwl})")
    lines += ["Xmux vdd 0 ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 sel2 sel1 sel0 mp mn pmux",
              f"Csp mp 0 {CSAMP}", f"Csn mn 0 {CSAMP}"]
    tstop = T_START + len(sels) * WIN
    lines += [f".tran 0.5p {tstop:.4e} 0 0.5p",
              f".meas tran iavg avg i(Vdd) from={T_START + 0.5e-9:.4e} to={tstop:.4e}",
              ".control", "run",
              "wrdata mux.dat v(mp) v(mn) " + " ".join(f"i(Vph{j})" for j in range(8)),
              ".endc", ".end"]
    return "\n".join(lines) + "\n", tstop


def pmux_analyse(rundir, sels):
    t, a = load(pathlib.Path(rundir) / "mux.dat")
    vmp, vmn = a[:, 1], a[:, 3]
    d = vmp - vmn
    cr = crossings(t, d)
    T = 1.0 / F0
    res = {"delay": {}, "early": {}, "cin": {}, "gin": {}, "slope": {}}
    for k, s in enumerate(sels):
        t0 = T_START + k * WIN
        for key, toff in (("delay", T_SAMPLE), ("early", T_EARLY)):
            c = cr[np.argmin(np.abs(cr - (t0 + toff)))]
            ideal = s * T / 8
            dl = (c - ideal) % T
            res[key][s] = dl
        # slope of mp - mn at the sampled crossing
        c = cr[np.argmin(np.abs(cr - (t0 + T_SAMPLE)))]
        i = np.searchsorted(t, c)
        res["slope"][s] = (d[i + 2] - d[i - 2]) / (t[i + 2] - t[i - 2])
        # input capacitance per phase over whole periods before the sample instant
        n = 4
        tb = t0 + T_SAMPLE - 0.1e-9
        ta = tb - n * T
        tu = np.linspace(ta, tb, 400 * n, endpoint=False)
        cin, gin = [], []
        w = 2 * math.pi * F0
        for j in range(8):
            ij = -np.interp(tu, t, a[:, 2 * (j + 2) + 1])     # current into the block
            vj = VPH / 2 + VPH / 2 * np.sin(w * tu - j * math.pi / 4)
            e = np.exp(-1j * w * tu)
            y = np.sum(ij * e) / np.sum((vj - VPH / 2) * e)
            cin.append(y.imag / w)
            gin.append(y.real)
        res["cin"][s] = cin
        res["gin"][s] = gin
    return res


def pmux_run(cell, rundir, vdd_delta=0.0, sels=range(8)):
    sels = list(sels)
    deck, tstop = pmux_deck(cell, vdd_delta, sels)
    _, figs = sl.run(deck, rundir, "mux", tstop=tstop)
    if "iavg" not in figs:
        raise sl.SimError("pmux: no iavg measure")
    res = pmux_analyse(rundir, sels)
    res["power"] = -figs["iavg"] * (vdd() + vdd_delta)
    return res


def steps(delay):
    return [delay[(k + 1) % 8] - delay[k] for k in range(8)]


# ---------------------------------------------------------------------------------------
# presc

def presc_run(cell, rundir, f):
    nper = 16 * 6
    tstop = nper / f
    deck = "\n".join([
        sl.header(), cell,
        "Vdd vdd 0 {vdd}",
        f"Vck clkin 0 SIN({VPH/2} {VPH/2} {f} 0 0 -90)",
        "Xp vdd 0 clkin div16 presc",
        "Cl div16 0 2f",
        f".tran 0.5p {tstop:.4e} 0 1p",
        f".meas tran iavg avg i(Vdd) from={32 / f:.4e} to={tstop:.4e}",
        ".control", "run", "wrdata presc.dat v(div16)", ".endc", ".end"]) + "\n"
    _, figs = sl.run(deck, rundir, "presc", tstop=tstop)
    t, a = load(pathlib.Path(rundir) / "presc.dat")
    vd = vdd()
    y = a[:, 1] - vd / 2
    up = crossings(t, y)
    up = up[up > 16 / f]              # after the first output period (start-up)
    per = np.diff(up) * f             # div16 periods in input periods
    late = t > 16 / f
    swing_ok = a[late, 1].max() > 0.9 * vd and a[late, 1].min() < 0.1 * vd
    ok = len(per) >= 3 and np.all(np.abs(per - 16) < 0.25) and swing_ok
    ratio = float(np.mean(per)) if len(per) else float("nan")
    return ok, ratio, -figs["iavg"] * vd, len(per)


# ---------------------------------------------------------------------------------------
# outbuf

def outbuf_run(cell, rundir, vdd_delta=0.0):
    T = 1 / F0
    tstop = 40 * T
    deck = "\n".join([
        sl.header(), cell,
        f".param vdds={{vdd+{vdd_delta}}}",
        "Vdd vdd 0 {vdds}",
        f"Vp inp 0 SIN({VPH/2} {VPH/2} {F0} 0 0 0)",
        f"Vn inn 0 SIN({VPH/2} {VPH/2} {F0} 0 0 180)",
        "Xo vdd 0 inp inn vdd outp outn outbuf",
        f"Clp outp 0 {CLOAD}", f"Cln outn 0 {CLOAD}",
        f".tran 0.25p {tstop:.4e} 0 0.5p",
        f".meas tran iavg avg i(Vdd) from={20 * T:.4e} to={40 * T:.4e}",
        ".control", "run", "wrdata ob.dat v(outp) v(outn) i(Vp) i(Vn)", ".endc", ".end"]) + "\n"
    _, figs = sl.run(deck, rundir, "ob", tstop=tstop)
    t, a = load(pathlib.Path(rundir) / "ob.dat")
    vd = vdd() + vdd_delta
    out = {}
    for name, col in (("p", 1), ("n", 3)):
        y = a[:, col] - vd / 2
        r = crossings(t, y)
        fl = crossings(t, y, rising=False)
        r = r[r > 20 * T]
        fl = fl[fl > r[0]]
        m = min(len(r) - 1, len(fl))
        duty = np.mean((fl[:m] - r[:m]) / (r[1:m + 1] - r[:m]))
        out["duty_" + name] = duty
        out["rise_" + name] = r
    # delay: input crossing (inp = inn rising, at t = m*T) to outp's rising mid-point
    out["delay"] = float(np.mean(out["rise_p"] % T))
    lo, hi = a[t > 20 * T, 1].min(), a[t > 20 * T, 1].max()
    out["swing_ok"] = lo < 0.05 * vd and hi > 0.95 * vd
    out["power"] = -figs["iavg"] * vd
    # input capacitance of inp (fundamental), for the ring's dummy loads
    tu = np.linspace(20 * T, 40 * T, 8000, endpoint=False)
    w = 2 * math.pi * F0
    ip = -np.interp(tu, t, a[:, 5])
    e = np.exp(-1j * w * tu)
    y = np.sum(ip * e) / np.sum(VPH / 2 * np.sin(w * tu) * e)
    out["cin"] = y.imag / w
    out["gin"] = y.real
    return out


HELD_INP, HELD_INN = 0.08, 0.54   # the held ring's ph0/ph4 (0.076..0.145 V, 0.538..0.539 V)


def outbuf_held(cell, rundir):
    """en low, inputs static at the held ring's levels: crossings of outp - outn in 20 ns and
    the levels over its last 10 ns."""
    tstop = 20e-9
    deck = "\n".join([
        sl.header(), cell, "Vdd vdd 0 {vdd}", "Ven en 0 0",
        f"Vp inp 0 {HELD_INP}", f"Vn inn 0 {HELD_INN}",
        "Xo vdd 0 inp inn en outp outn outbuf",
        f"Clp outp 0 {CLOAD}", f"Cln outn 0 {CLOAD}",
        f".tran 1p {tstop:.4e} 0 2p",
        ".control", "run", "wrdata obh.dat v(outp) v(outn)", ".endc", ".end"]) + "\n"
    sl.run(deck, rundir, "obh", tstop=tstop)
    t, a = load(pathlib.Path(rundir) / "obh.dat")
    d = a[:, 1] - a[:, 3]
    n = len(crossings(t, d)) + len(crossings(t, d, rising=False))
    late = t > tstop / 2
    return n, a[late, 1].max(), a[late, 3].min()


def presc_cin(cell, rundir):
    """clkin's input capacitance at 3.05 GHz (fundamental of its current over its voltage)."""
    T = 1 / F0
    tstop = 20 * T
    deck = "\n".join([
        sl.header(), cell, "Vdd vdd 0 {vdd}",
        f"Vck clkin 0 SIN({VPH/2} {VPH/2} {F0} 0 0 0)",
        "Xp vdd 0 clkin div16 presc", "Cl div16 0 2f",
        f".tran 0.25p {tstop:.4e} 0 0.5p",
        ".control", "run", "wrdata pc.dat i(Vck)", ".endc", ".end"]) + "\n"
    sl.run(deck, rundir, "pc", tstop=tstop)
    t, a = load(pathlib.Path(rundir) / "pc.dat")
    tu = np.linspace(4 * T, 20 * T, 6400, endpoint=False)
    w = 2 * math.pi * F0
    ii = -np.interp(tu, t, a[:, 1])
    e = np.exp(-1j * w * tu)
    y = np.sum(ii * e) / np.sum(VPH / 2 * np.sin(w * tu) * e)
    return y.imag / w, y.real


# ---------------------------------------------------------------------------------------

def main():
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--seeds", type=int, default=0,
                    help="pmux mismatch seeds (0: none; the corner's mismatch_seeds is "
                         f"{int(sl.param('mismatch_seeds'))})")
    ap.add_argument("--dir", default=f"/tmp/work_mux/check_{sl.corner()}")
    ap.add_argument("--only", default="pmux,presc,outbuf")
    args = ap.parse_args()
    base = pathlib.Path(args.dir)
    only = args.only.split(",")
    print(f"corner = {sl.corner()}   (vdd {vdd()} V)")
    fail = 0

    cells = {b: subckt(b) for b in ("pmux", "presc", "outbuf") if b in only}
    for b, text in cells.items():
        print(f"{b}_devices = {len(devices(text))}")

    if "pmux" in only:
        cell = cells["pmux"]
        sels = list(range(8))
        with cf.ThreadPoolExecutor(2) as ex:
            fut = {"nom": ex.submit(pmux_run, cell, base / "pmux_nom")}
            fut["up"] = ex.submit(pmux_run, cell, base / "pmux_up", +0.01, [0])
            fut["dn"] = ex.submit(pmux_run, cell, base / "pmux_dn", -0.01, [0])
            r = fut["nom"].result()
            up, dn = fut["up"].result(), fut["dn"].result()
        st = steps(r["delay"])
        for k in range(8):
            print(f"pmux_step_err_{k}to{(k + 1) % 8}_ps = {st[k] * 1e12:.4f}")
        print(f"pmux_step_err_ps = {max(abs(s) for s in st) * 1e12:.4f}")
        settle = max(abs(r["delay"][k] - r["early"][k]) for k in sels)
        print(f"pmux_settle_diff_ps = {settle * 1e12:.4f}   (crossing 1 ns vs 2 ns after sel)")
        dmean = np.mean(list(r["delay"].values()))
        print(f"pmux_delay_ps = {dmean * 1e12:.3f}")
        print(f"pmux_pushing_ps_per_mv = {(up['delay'][0] - dn['delay'][0]) * 1e12 / 20:.4f}")
        sl_ = np.mean(list(r["slope"].values()))
        print(f"pmux_slope_mv_per_ps = {sl_ * 1e-9:.2f}   (mp - mn at the crossing)")
        cin = np.array([r["cin"][s] for s in sels])       # [sel][phase]
        for j in range(8):
            print(f"pmux_cin_ph{j}_ff = {cin[:, j].mean() * 1e15:.3f}")
        gin = np.array([r["gin"][s] for s in sels])
        print(f"pmux_gin_us = {gin.mean() * 1e6:.3f}   (in parallel with cin, at 3.05 GHz)")
        print(f"pmux_cin_spread_sel_ff = {(cin.max(0) - cin.min(0)).max() * 1e15:.4f}"
              "   (largest change of one phase's load with sel)")
        print(f"pmux_cin_spread_phase_ff = {np.ptp(cin.mean(0)) * 1e15:.4f}")
        print(f"pmux_power_mw = {r['power'] * 1e3:.4f}")
        if args.seeds:
            sig = sl.param("vt_sigma_1fin")

            def seed_run(s):
                rr = pmux_run(with_mismatch(cell, s, sig), base / f"pmux_seed{s}")
                return s, max(abs(x) for x in steps(rr["delay"]))
            with cf.ThreadPoolExecutor(2) as ex:
                worst = list(ex.map(seed_run, range(1, args.seeds + 1)))
            for s, w in worst:
                print(f"pmux_step_err_seed{s}_ps = {w * 1e12:.4f}")
            wm = max(w for _, w in worst)
            print(f"pmux_step_err_mismatch_ps = {wm * 1e12:.4f}   (worst of {args.seeds} seeds,"
                  f" budget {STEP_BUDGET * 1e12:.2f})")
            fail += wm > STEP_BUDGET

    if "presc" in only:
        cell = cells["presc"]
        freqs = (2.0e9, 3.05e9, 4.2e9)
        with cf.ThreadPoolExecutor(2) as ex:
            rs = list(ex.map(lambda f: presc_run(cell, base / f"presc_{f / 1e9:.2f}", f),
                             freqs))
        for f, (ok, ratio, p, n) in zip(freqs, rs):
            tag = f"{f / 1e9:.2f}".replace(".", "p")
            print(f"presc_ratio_{tag}ghz = {ratio:.4f}   ({'divides by 16' if ok else 'FAILS'},"
                  f" {n} periods)")
            print(f"presc_power_{tag}ghz_mw = {p * 1e3:.4f}")
            fail += not ok or p > PRESC_MAX_W
        c, g = presc_cin(cell, base / "presc_cin")
        print(f"presc_cin_ff = {c * 1e15:.3f}")
        print(f"presc_gin_us = {g * 1e6:.3f}")

    if "outbuf" in only:
        cell = cells["outbuf"]
        with cf.ThreadPoolExecutor(2) as ex:
            fo = ex.submit(outbuf_run, cell, base / "outbuf")
            fu = ex.submit(outbuf_run, cell, base / "outbuf_up", 0.01)
            o, ou = fo.result(), fu.result()
        print(f"outbuf_duty_p_pct = {o['duty_p'] * 100:.3f}")
        print(f"outbuf_duty_n_pct = {o['duty_n'] * 100:.3f}")
        print(f"outbuf_delay_ps = {o['delay'] * 1e12:.3f}")
        print(f"outbuf_pushing_ps_per_mv = {(ou['delay'] - o['delay']) * 1e12 / 10:.4f}")
        print(f"outbuf_rail_to_rail = {int(o['swing_ok'])}")
        print(f"outbuf_power_mw = {o['power'] * 1e3:.4f}")
        print(f"outbuf_cin_ff = {o['cin'] * 1e15:.3f}   (inp; inn alike)")
        print(f"outbuf_gin_us = {o['gin'] * 1e6:.3f}")
        fail += not o["swing_ok"] or o["power"] > OUTBUF_MAX_W
        fail += any(abs(o[k] - 0.5) > 0.03 for k in ("duty_p", "duty_n"))
        n, outp_max, outn_min = outbuf_held(cell, base / "outbuf_held")
        print(f"outbuf_held_crossings = {n}")
        print(f"outbuf_held_outp_max_v = {outp_max:.4f}")
        print(f"outbuf_held_outn_min_v = {outn_min:.4f}")
        fail += n > 0 or outp_max > 0.05 * vdd() or outn_min < 0.95 * vdd()
    return 1 if fail else 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except sl.SimError as e:
        print(f"error: {e}")
        sys.exit(2)
