#!/usr/bin/env python3
"""Designer's check of the detector blocks sspd, cmp, sscp and lpf at one corner (not a signoff
bench).

    python3 benches/det_check.py [--dir /tmp/work_det/check]
                                 [--only kTC,sys,cmp,pump,leak,help,preset,ring]

The corner is spicelib's: tt, or the one SIGNOFF_CORNER names (under signoff, its header).
Figures print as `name = value`; every simulation goes through spicelib.run(), which refuses
a run whose log shows an error, and every measure below is checked before it is printed.

kTC    kt_c_mv_side, kt_c_mv_diff: sqrt(kT/C) of the ideal hold capacitors of sspd (28 + 22 fF
       a side times cscale) at the corner's temperature; the differential value is sqrt(2)
       larger. Parasitics (~1.5 fF a side) are left out, which errs on the high side.
sys    sspd + cmp + sscp together, vtune held at 0.30 V by a source, pump_en high, ofs = 16.
       mp/mn are ideal sines 0.35 +- 0.14 V (about pmux's RC output at 3.05 GHz) at 250 MHz x
       (12 + 1/24), so 24 reference periods sample 24 phases of the VCO cycle. Per period:
         sampled vsp - vsn at refd + 300 ps against the input mp - mn: a fit
         a sine fit of vd against the sampling phase gives samp_instant_ps = t_eff, the input
         instant the sample represents against refd's 50 % crossing (gate delay to the
         switches minus the tracking lag); on the rising slope of mp - mn (where the loop
         locks), |vin(t_refd + t_eff)| <= 0.3 V, a line vd = G*vin + offset gives samp_gain,
         samp_offset_mv and samp_err_mv (its largest residual);
         cclk_delay_ps (refd 50 % to cclk 50 %), pulse_start_ps, pulse_width_ps;
         the charge the pump sinks from vtune within 1.5 ns: a line through the samples
         with |vd| <= 0.2 V gives pump_q_fc_per_v (small-signal charge per volt per pulse),
         pump_q_off_fc and its input-referred pump_q_off_mv; pump_q_dev_pct_02/_03: largest
         departure from that line over |vd| <= 0.2 / 0.3 V, in % of the line at 0.2 / 0.3 V;
         pump_gm_us = charge per volt over the measured pulse width; cmp_sign_errors counts periods where cmpq differs from
         sign(vd) with |vd| > 2 mV; kick_fc: the largest charge the sampler draws from mp
         (or mn) in the 30 ps after its switches close, beyond the tracking current.
         Supply power of each block over the run (p_sspd_uw, p_cmp_uw, p_sscp_uw).
cmp    input threshold at ofs codes 16, 15, 17, 0 and 31 (three-pass staircase, cclk at
       1 GHz, vsp/vsn at the held common mode, 0.64 V): cmp_offset_mv (code 16, no mismatch),
       cmp_trim_step_mv, cmp_trim_min_mv, cmp_trim_max_mv; cmp_decide_ps: cclk 50 % to cmpq
       50 % with +-0.1 mV inputs that toggle cmpq every period (worst of 6).
pump   DC transfer of sscp with pulse and pump_en high at vtune 0.15, 0.30 and 0.45 V:
       pump_gm0_us_* (slope over +-50 mV), pump_off_ua_* (current at vsp = vsn),
       pump_nonlin_pct_* (largest deviation from the line over +-0.3 V, % of its full scale).
leak   standby (pump_en, fup, fdn, preset low) current drawn out of vtune (positive: vtune
       droops) by sscp and by lpf,
       vtune held at 0.15, 0.30 and 0.45 V by a source: leak_sscp_pa_*, leak_lpf_pa_*,
       leak_total_pa_030 and the worst over the three, leak_total_pa_max.
help   helper currents at vtune 0.30 V: help_up_ua sourced with fup high, help_dn_ua sunk with
       fdn high (pump_en low).
preset lpf alone, vreg 0.55 V, vtune and C1 started at 0.10 V, preset raised at 10 ns:
       preset_vtune_v (vtune after 3 us) and preset_settle_us (to within 20 mV of 0.30 V).
ring   kick into the ring through pmux (review budget <= 0.1 ps): ideal sine ring phases
       0.275 +- 0.275 V at 3.0625 GHz drive pmux (sel = 0), whose mp/mn drive sspd, against a
       second run with 80 fF fixed on mp/mn (the 78 fF hold capacitors and ~2 fF of parasitics). The difference of the charge drawn from the
       ph0 and ph4 sources, accumulated over each reference period, gives kick_ring_ac (its
       largest excursion within a period) and kick_ring_net_ac (the largest charge left at
       the end of a period); the _fs figures divide them by the current with which a ring
       node of 10 fF slews at 0.2 V/rad (38 uA): the excursion gives a worst-case bound on the
       phase's timing shift (charge at the peak of the impulse sensitivity), the net charge
       the shift that outlasts the period.
Always: device counts ndev_sspd, ndev_cmp, ndev_sscp, ndev_lpf.
"""
import argparse
import math
import os
import pathlib
import re
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import spicelib as sl  # noqa: E402

FREF = 250e6
TREF = 1 / FREF
BLOCKS = ["sspd", "cmp", "sscp", "lpf"]
RING_NODE_I = 10e-15 * 0.2 * 2 * math.pi * 3.05e9   # 10 fF slewing at 0.2 V/rad, 3.05 GHz
K_B = 1.380649e-23


def fail(msg):
    print(f"det_check: {msg}", file=sys.stderr)
    sys.exit(1)


def cells():
    """The four blocks' subcircuits, from signoff's netlist or the block files."""
    text = sl.netlist(BLOCKS)
    inc = re.findall(r"(?m)^\.include\s+(\S+)", text)
    if inc and ".subckt" not in text.lower():
        text = "\n".join(pathlib.Path(p).read_text() for p in inc)
    out = {}
    for b in BLOCKS:
        m = re.search(rf"(?ims)^\.subckt\s+{b}\b.*?^\.ends\b[^\n]*", text)
        if not m:
            fail(f"no .subckt {b} in the cells")
        out[b] = m.group(0) + "\n"
    return out


def hdr_value(hdr, name, default):
    m = re.search(rf"(?mi)^\.param\s+{name}\s*=\s*([-\d.eE+]+)", hdr)
    return float(m.group(1)) if m else default


def hdr_temp(hdr):
    m = re.search(r"(?mi)^\.temp\s+([-\d.eE+]+)", hdr)
    return float(m.group(1)) if m else 25.0


def emit(name, value, fmt="{:.4g}"):
    if value is None or (isinstance(value, float) and not math.isfinite(value)):
        fail(f"figure {name} could not be measured")
    print(f"{name} = {fmt.format(value)}", flush=True)


def cross(t, v, th, rising=True):
    s = v - th
    if rising:
        idx = np.nonzero((s[:-1] < 0) & (s[1:] >= 0))[0]
    else:
        idx = np.nonzero((s[:-1] > 0) & (s[1:] <= 0))[0]
    return t[idx] - s[idx] * (t[idx + 1] - t[idx]) / (s[idx + 1] - s[idx])


def wr(path, names):
    a = np.loadtxt(path)
    if a.ndim != 2 or a.shape[0] < 10:
        fail(f"{path}: no waveform data")
    out = {"t": a[:, 0]}
    for k, n in enumerate(names):
        out[n] = a[:, 2 * k + 1]
    return out


def ofs_sources(code):
    bits = [(code >> b) & 1 for b in (4, 3, 2, 1, 0)]
    return "".join(f"Vo{b} ofs{b} 0 {{{bit}*vdd}}\n" for b, bit in zip((4, 3, 2, 1, 0), bits))


# ---------------------------------------------------------------------------------------------

def check_ktc(hdr, sub):
    cs = hdr_value(hdr, "cscale", 1.0)
    temp = hdr_temp(hdr)
    caps = re.findall(r"(?mi)^C[fs][pn]\s+vsp\s+\S+\s+\{([\d.]+)f\*cscale\}", sub["sspd"])
    if len(caps) != 2:
        fail("sspd: hold capacitors Cfp/Csp not found")
    c = sum(float(x) for x in caps) * 1e-15 * cs
    v = math.sqrt(K_B * (temp + 273.15) / c)
    emit("hold_c_ff", c * 1e15)
    emit("kt_c_mv_side", v * 1e3)
    emit("kt_c_mv_diff", v * 1e3 * math.sqrt(2))


def check_sys(hdr, sub, root):
    nph = 24
    fv = FREF * (12 + 1 / nph)
    amp, cm, vt = 0.14, 0.35, 0.30      # pmux's RC output: mid-rail +- ~0.14 V at 3.05 GHz
    tstop = (nph + 1) * TREF + 0.2e-9
    deck = f"""* det_check sys: sspd + cmp + sscp, ideal sine phases, vtune held
{hdr}
{sub['sspd']}{sub['cmp']}{sub['sscp']}
Vss vss 0 0
Vds vdds 0 {{vdd}}
Vdc vddc 0 {{vdd}}
Vdp vddp 0 {{vdd}}
Vmp mp 0 SIN({cm} {amp} {fv} 0 0 0)
Vmn mn 0 SIN({cm} {-amp} {fv} 0 0 0)
Vr refd 0 PULSE(0 {{vdd}} 1n 20p 20p 1.98n 4n)
X1 vdds vss mp mn refd vsp vsn pulse cclk sspd
X2 vddc vss vsp vsn cclk ofs4 ofs3 ofs2 ofs1 ofs0 cmpq cmp
* pump-gain code 4 (the register's reset code)
X3 vddp vss vsp vsn pulse pump_en fup fdn vddp vss vss vtune sscp
{ofs_sources(16)}Ven pump_en 0 {{vdd}}
Vfu fup 0 0
Vfd fdn 0 0
Vvt vtune 0 {vt}
.tran 0.5p {tstop:.4e} 0 1p
.control
run
wrdata sys.txt v(vsp) v(vsn) v(refd) v(pulse) v(cclk) v(cmpq) i(Vvt) i(Vds) i(Vdc) i(Vdp) i(Vmp) i(Vmn) v(mp) v(mn)
.endc
.end
"""
    d = root / "sys"
    sl.run(deck, d, "sys", tstop=tstop)
    r = wr(d / "sys.txt", ["vsp", "vsn", "refd", "pulse", "cclk", "cmpq", "ivt", "ids", "idc",
                           "idp", "imp", "imn", "mp", "mn"])
    t = r["t"]
    vdd = float(np.max(r["refd"]))
    tr = cross(t, r["refd"], vdd / 2, True)
    tf = cross(t, r["refd"], vdd / 2, False)
    tcl = cross(t, r["cclk"], vdd / 2, True)
    tpr = cross(t, r["pulse"], vdd / 2, True)
    tpf = cross(t, r["pulse"], vdd / 2, False)
    rows = []
    dl_c, dl_p, w_p, kicks = [], [], [], []
    for k, t0 in enumerate(tr):
        if k == 0 or t0 + 1.6e-9 > t[-1]:
            continue
        vd = np.interp(t0 + 0.3e-9, t, r["vsp"] - r["vsn"])
        ph = 2 * np.pi * fv * t0
        m = (t > t0) & (t < t0 + 1.5e-9)
        q = -np.trapezoid(r["ivt"][m], t[m])
        dec = 1 if np.interp(t0 + 1.6e-9, t, r["cmpq"]) > vdd / 2 else 0
        rows.append((ph, vd, q, dec))
        c = tcl[(tcl > t0) & (tcl < t0 + 0.5e-9)]
        a = tpr[(tpr > t0) & (tpr < t0 + 0.5e-9)]
        b = tpf[(tpf > t0) & (tpf < t0 + 1.0e-9)]
        if len(c) != 1 or len(a) != 1 or len(b) != 1:
            fail(f"sys: period {k}: cclk/pulse edges not found once each")
        dl_c.append(c[0] - t0)
        dl_p.append(a[0] - t0)
        w_p.append(b[0] - a[0])
        # track start: refd falls; kick = charge drawn from mp beyond the tracking current,
        # i.e. the input current minus the hold capacitance's share of C*dv/dt, 30 ps window
        f = tf[(tf > t0) & (tf < t0 + 2.5e-9)]
        if len(f) == 1:
            w = (t > f[0]) & (t < f[0] + 60e-12)
            for ii, vv in (("imp", "mp"), ("imn", "mn")):
                i_in = -r[ii][w]
                dv = np.gradient(r[vv], t)[w]
                # tracking share: 80 fF (ideal 78 fF plus parasitics) times the input slope
                i_track = 80e-15 * dv
                # window starts when the switches close (after refd falls, bot first)
                qq = np.cumsum((i_in - i_track)[:-1] * np.diff(t[w]))
                kicks.append(np.max(np.abs(qq)) if len(qq) else 0.0)
    rows = np.array(rows)
    if len(rows) < 12:
        fail("sys: fewer than 12 sampling periods")
    ph, vd, q, dec = rows.T
    # sampler: vd = G*2*amp*sin(ph + phi) + c fixes the effective instant phi; the loop locks
    # on the rising crossing of mp - mn, so gain, offset and error are taken on that slope
    A = np.c_[np.sin(ph), np.cos(ph), np.ones_like(ph)]
    coef, *_ = np.linalg.lstsq(A, vd, rcond=None)
    phi = math.atan2(coef[1], coef[0])
    t_eff_ps = phi / (2 * math.pi * fv) * 1e12
    vin_eff = 2 * amp * np.sin(ph + phi)
    rise = (np.cos(ph + phi) > 0) & (np.abs(vin_eff) <= 0.3)
    if np.sum(rise) < 4:
        fail("sys: fewer than 4 samples on the rising slope within +-0.3 V")
    g, o = np.polyfit(vin_eff[rise], vd[rise], 1)
    err = np.max(np.abs(vd[rise] - (g * vin_eff[rise] + o))) * 1e3
    emit("samp_gain", g)
    emit("samp_instant_ps", t_eff_ps)
    emit("samp_offset_mv", o * 1e3)
    emit("samp_err_mv", err)
    emit("cclk_delay_ps", float(np.mean(dl_c)) * 1e12)
    emit("pulse_start_ps", float(np.mean(dl_p)) * 1e12)
    emit("pulse_width_ps", float(np.mean(w_p)) * 1e12)
    small = np.abs(vd) <= 0.2
    if np.sum(small) < 4:
        fail("sys: fewer than 4 samples within +-0.2 V")
    a, b = np.polyfit(vd[small], q[small], 1)
    emit("pump_q_fc_per_v", a * 1e15)
    emit("pump_q_off_fc", b * 1e15)
    emit("pump_q_off_mv", -b / a * 1e3)
    for lim, tag in ((0.2, "02"), (0.3, "03")):
        w = np.abs(vd) <= lim
        dev = np.max(np.abs(q[w] - (a * vd[w] + b))) / (a * lim) * 100
        emit(f"pump_q_dev_pct_{tag}", dev)
    emit("pump_gm_us", a / float(np.mean(w_p)) * 1e6)
    errs = int(np.sum((np.abs(vd) > 2e-3) & (dec != (vd > 0))))
    emit("cmp_sign_errors", errs, "{:d}")
    emit("kick_fc", max(kicks) * 1e15 if kicks else float("nan"))
    m = t > 1e-9
    tt = t[m]
    for name, col in (("p_sspd_uw", "ids"), ("p_cmp_uw", "idc"), ("p_sscp_uw", "idp")):
        emit(name, -np.trapezoid(r[col][m], tt) / (tt[-1] - tt[0]) * vdd * 1e6)


def cmp_staircase(hdr, sub, root, name, code, vals, tclk=1e-9, cm=0.64):
    vals = np.r_[-50e-3, 50e-3, np.asarray(vals)]
    pts = []
    for k, v in enumerate(vals):
        pts += [f"{k * tclk + 1e-12:.5e} {v / 2:.6e}", f"{(k + 1) * tclk:.5e} {v / 2:.6e}"]
    half = " ".join(pts)
    tstop = len(vals) * tclk
    deck = f"""* det_check cmp staircase
{hdr}
{sub['cmp']}
Vdd vdd 0 {{vdd}}
Vss vss 0 0
Vdp dp 0 PWL({half})
Vcm cmn 0 {cm}
Evp vsp cmn dp 0 1
Evn vsn cmn dp 0 -1
Vc cclk 0 PULSE(0 {{vdd}} {tclk * 0.3:.4e} 15p 15p {tclk * 0.5:.4e} {tclk:.4e})
{ofs_sources(code)}X1 vdd vss vsp vsn cclk ofs4 ofs3 ofs2 ofs1 ofs0 cmpq cmp
Cq cmpq 0 1f
.tran 0.5p {tstop:.4e} 0 2p
.control
run
wrdata c.txt v(cmpq) v(cclk)
.endc
.end
"""
    d = root / f"cmp_{name}"
    sl.run(deck, d, "c", tstop=tstop)
    r = wr(d / "c.txt", ["q", "c"])
    t = r["t"]
    vdd = float(np.max(r["c"]))
    dec, tdec = [], []
    tq = np.r_[cross(t, r["q"], vdd / 2, True), cross(t, r["q"], vdd / 2, False)]
    for k in range(len(vals)):
        t0 = k * tclk + 0.3 * tclk + 7.5e-12
        dec.append(1 if np.interp(k * tclk + 0.8 * tclk, t, r["q"]) > vdd / 2 else 0)
        e = tq[(tq > t0) & (tq < t0 + 0.5 * tclk)]
        tdec.append(e.min() - t0 if len(e) else np.nan)
    return vals[2:], np.array(dec[2:]), np.array(tdec[2:])


def cmp_threshold(hdr, sub, root, code, lo=-80e-3, hi=80e-3, n=33, passes=3):
    for p in range(passes):
        v, d, _ = cmp_staircase(hdr, sub, root, f"c{code}_{p}", code, np.linspace(lo, hi, n))
        ones, zeros = np.nonzero(d == 1)[0], np.nonzero(d == 0)[0]
        if not len(ones) or not len(zeros) or zeros.max() > ones.min():
            fail(f"cmp: code {code}: decisions not monotonic or threshold outside "
                 f"{lo * 1e3:.1f}..{hi * 1e3:.1f} mV")
        thr = (v[zeros.max()] + v[ones.min()]) / 2
        step = (hi - lo) / (n - 1)
        lo, hi = thr - step, thr + step
    return thr


def check_cmp(hdr, sub, root):
    th = {c: cmp_threshold(hdr, sub, root, c) for c in (16, 15, 17, 0, 31)}
    emit("cmp_offset_mv", th[16] * 1e3)
    emit("cmp_trim_step_mv", (th[17] - th[15]) / 2 * 1e3)
    emit("cmp_trim_min_mv", th[0] * 1e3)
    emit("cmp_trim_max_mv", th[31] * 1e3)
    x = th[16]
    v, d, td = cmp_staircase(hdr, sub, root, "decide", 16,
                             [x - 1e-4, x + 1e-4, x - 1e-4, x + 1e-4, x - 1e-4, x + 1e-4])
    if [int(z) for z in d] != [0, 1, 0, 1, 0, 1] or np.any(~np.isfinite(td)):
        fail(f"cmp: +-0.1 mV about the threshold decided {list(d)}")
    emit("cmp_decide_ps", float(np.max(td)) * 1e12)


def pump_dc(hdr, sub, root, name, vt, cm=0.64):
    deck = f"""* det_check pump DC
{hdr}
{sub['sscp']}
Vdd vdd 0 {{vdd}}
Vss vss 0 0
Vd vd 0 0
Vcm cmn 0 {cm}
Evp vsp cmn vd 0 0.5
Evn vsn cmn vd 0 -0.5
Vpu pulse 0 {{vdd}}
Ven pump_en 0 {{vdd}}
Vfu fup 0 0
Vfd fdn 0 0
Vvt vtune 0 {vt}
* pump-gain code 4 (the register's reset code)
X1 vdd vss vsp vsn pulse pump_en fup fdn vdd vss vss vtune sscp
.dc Vd -0.3 0.3 0.025
.control
run
wrdata p.txt i(Vvt)
.endc
.end
"""
    d = root / f"pump_{name}"
    sl.run(deck, d, "p")
    a = np.loadtxt(d / "p.txt")
    v, i = a[:, 0], -a[:, 1]          # current the pump sinks from vtune
    if len(v) < 20:
        fail(f"pump {name}: DC sweep incomplete")
    return v, i


def check_pump(hdr, sub, root):
    for vt in (0.15, 0.30, 0.45):
        v, i = pump_dc(hdr, sub, root, f"{vt:.2f}", vt)
        tag = f"{int(round(vt * 100)):03d}"
        g0 = (np.interp(0.05, v, i) - np.interp(-0.05, v, i)) / 0.1
        a, b = np.polyfit(v, i, 1)
        nl = np.max(np.abs(i - (a * v + b))) / (abs(a) * 0.3) * 100
        emit(f"pump_gm0_us_{tag}", g0 * 1e6)
        emit(f"pump_off_ua_{tag}", np.interp(0.0, v, i) * 1e6)
        emit(f"pump_nonlin_pct_{tag}", nl)


def standby_deck(hdr, sub, vt, fup=0, fdn=0, en=0):
    return f"""* det_check standby / helper
{hdr}
{sub['sscp']}{sub['lpf']}
Vdd vdd 0 {{vdd}}
Vrg vreg 0 0.55
Vss vss 0 0
Vsp vsp 0 0.64
Vsn vsn 0 0.64
Vpu pulse 0 0
Ven pump_en 0 {{{en}*vdd}}
Vfu fup 0 {{{fup}*vdd}}
Vfd fdn 0 {{{fdn}*vdd}}
Vpr preset 0 0
Vv1 vt1 0 {vt}
Vv2 vt2 0 {vt}
* pump-gain code 4 (the register's reset code)
X1 vdd vss vsp vsn pulse pump_en fup fdn vdd vss vss vt1 sscp
X2 vreg vss preset vt2 lpf
.control
op
print i(Vv1) i(Vv2)
.endc
.end
"""


def op_currents(log):
    vals = dict((k.lower(), float(v)) for k, v in
                re.findall(r"(?m)^\s*i\((\w+)\)\s*=\s*(\S+)", log))
    if "vv1" not in vals or "vv2" not in vals:
        fail("op: currents not printed")
    return vals["vv1"], vals["vv2"]


def check_leak(hdr, sub, root):
    worst = 0.0
    for vt in (0.15, 0.30, 0.45):
        tag = f"{int(round(vt * 100)):03d}"
        log, _ = sl.run(standby_deck(hdr, sub, vt), root / f"leak_{tag}", "l")
        i1, i2 = op_currents(log)
        # i(V) < 0: the block draws current out of vtune (the node droops); printed as the
        # current drawn out of vtune, positive = droop
        emit(f"leak_sscp_pa_{tag}", -i1 * 1e12)
        emit(f"leak_lpf_pa_{tag}", -i2 * 1e12)
        tot = -(i1 + i2)
        if tag == "030":
            emit("leak_total_pa_030", tot * 1e12)
        worst = max(worst, abs(i1) + abs(i2))
    emit("leak_total_pa_max", worst * 1e12)


def check_help(hdr, sub, root):
    log, _ = sl.run(standby_deck(hdr, sub, 0.30, fup=1), root / "help_up", "h")
    up, _ = op_currents(log)
    log, _ = sl.run(standby_deck(hdr, sub, 0.30, fdn=1), root / "help_dn", "h")
    dn, _ = op_currents(log)
    # i(V) > 0: the block sources current into vtune (it flows on into the holding source)
    emit("help_up_ua", up * 1e6)
    emit("help_dn_ua", -dn * 1e6)


def check_preset(hdr, sub, root):
    deck = f"""* det_check lpf preset
{hdr}
{sub['lpf']}
Vrg vreg 0 0.55
Vss vss 0 0
Vpr preset 0 PULSE(0 {{vdd}} 10n 20p 20p 5u 10u)
X1 vreg vss preset vtune lpf
.ic v(vtune)=0.1 v(x1.n1)=0.1
.tran 1n 3u 0 2n
.control
run
wrdata pr.txt v(vtune)
.endc
.end
"""
    d = root / "preset"
    sl.run(deck, d, "p", tstop=3e-6)
    r = wr(d / "pr.txt", ["v"])
    t, v = r["t"], r["v"]
    emit("preset_vtune_v", float(v[-1]))
    bad = np.nonzero(np.abs(v - 0.30) > 0.02)[0]
    if not len(bad) or bad[-1] >= len(t) - 1:
        fail("preset: vtune did not settle within 20 mV of 0.30 V in 3 us")
    emit("preset_settle_us", (t[bad[-1] + 1] - 10e-9) * 1e6)


def check_ring(hdr, sub, root):
    text = sl.netlist(["pmux"])
    inc = re.findall(r"(?m)^\.include\s+(\S+)", text)
    if inc and ".subckt" not in text.lower():
        text = "\n".join(pathlib.Path(p).read_text() for p in inc if pathlib.Path(p).exists())
    m = re.search(r"(?ims)^\.subckt\s+pmux\b.*?^\.ends\b[^\n]*", text)
    if not m:
        print("# ring: no pmux in the cells, skipped")
        return
    pmux = m.group(0) + "\n"
    fv = FREF * (12 + 1 / 20)
    ph = "".join(f"Vph{j} ph{j} 0 SIN(0.275 0.275 {fv} 0 0 {-45 * j})\n" for j in range(8))
    res = {}
    for load in ("sspd", "fixed"):
        ld = ("X1 vdd vss mp mn refd vsp vsn pulse cclk sspd\n" if load == "sspd"
              else "Cl1 mp 0 80f\nCl2 mn 0 80f\n")
        deck = f"""* det_check ring kick through pmux
{hdr}
{pmux}{sub['sspd']}
Vdd vdd 0 {{vdd}}
Vss vss 0 0
{ph}Vs2 sel2 0 0
Vs1 sel1 0 0
Vs0 sel0 0 0
Vr refd 0 PULSE(0 {{vdd}} 1n 20p 20p 1.98n 4n)
Xm vdd vss ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 sel2 sel1 sel0 mp mn pmux
{ld}.tran 0.5p 41n 0 1p
.control
run
wrdata k.txt i(Vph0) i(Vph4)
.endc
.end
"""
        d = root / f"ring_{load}"
        sl.run(deck, d, "k", tstop=41e-9)
        res[load] = wr(d / "k.txt", ["i0", "i4"])
    t = res["sspd"]["t"]
    worst = net = 0.0
    for col in ("i0", "i4"):
        diff = res["sspd"][col] - np.interp(t, res["fixed"]["t"], res["fixed"][col])
        for k in range(2, 10):
            m = (t > k * TREF + 0.9e-9) & (t < (k + 1) * TREF + 0.9e-9)
            if np.sum(m) < 10:
                fail("ring: reference period without data")
            q = np.cumsum(diff[m][:-1] * np.diff(t[m]))
            worst = max(worst, float(np.max(np.abs(q))))
            net = max(net, abs(float(q[-1])))
    emit("kick_ring_ac", worst * 1e18)
    emit("kick_ring_fs", worst / RING_NODE_I * 1e15)
    emit("kick_ring_net_ac", net * 1e18)
    emit("kick_ring_net_fs", net / RING_NODE_I * 1e15)


def main():
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR") or "/tmp/work_det/check")
    ap.add_argument("--only", default="kTC,sys,cmp,pump,leak,help,preset,ring")
    args = ap.parse_args()
    root = pathlib.Path(args.dir) / sl.corner()
    root.mkdir(parents=True, exist_ok=True)
    hdr = sl.header()
    sub = cells()
    print(f"# det_check at corner {sl.corner()} (temp {hdr_temp(hdr):g} C, "
          f"rscale {hdr_value(hdr, 'rscale', 1)}, cscale {hdr_value(hdr, 'cscale', 1)})")
    for b in BLOCKS:
        emit(f"ndev_{b}", sum(1 for ln in sub[b].splitlines() if ln[:1] in ("N", "n")), "{:d}")
    todo = [s.strip() for s in args.only.split(",")]
    try:
        if "kTC" in todo:
            check_ktc(hdr, sub)
        if "sys" in todo:
            check_sys(hdr, sub, root)
        if "cmp" in todo:
            check_cmp(hdr, sub, root)
        if "pump" in todo:
            check_pump(hdr, sub, root)
        if "leak" in todo:
            check_leak(hdr, sub, root)
        if "help" in todo:
            check_help(hdr, sub, root)
        if "preset" in todo:
            check_preset(hdr, sub, root)
        if "ring" in todo:
            check_ring(hdr, sub, root)
    except sl.SimError as e:
        fail(str(e))


if __name__ == "__main__":
    main()
