#!/usr/bin/env python3
"""budget: bandwidth, peaking, jitter and fractional spur of the sampled loop, from the
parameters that benches/model.py benched at one corner (params.json).

The loop, once a reference period T (numpy, scipy):
  state s = (Q, d, phi): Q = C1*v1 + C2*v2, d = v2 - v1, phi the VCO phase (rad)
  between pulses   dQ/dt = 0,  dd/dt = -d/tau,  dphi/dt = 2*pi*Kvco*(Q + C1*d)/(C1 + C2)
                   tau = R*C1*C2/(C1 + C2)                            -> s' = A s
  each period      the detector samples e_k = phi_k - r_k (rad; > 0: VCO early) and, t_p
                   later, the pump sinks q_k = Kq*e_k from vtune:  Q -= q_k, d -= q_k/C2
  so               s_(k+1) = Phi s_k - G Kq (phi_k - r_k),  Phi = expm(A T),
                   G = expm(A (T - t_p)) (1, 1/C2, 0)
  closed loop      H(z) = phi/r = c (zI - Phi + G Kq c)^-1 G Kq,  c = (0, 0, 1)
Kq (C/rad) is the benched characteristic's slope at its lock point (the rising zero of the
charge sunk against the sampled phase), times pgain_scale[pgain_used]: the detector deck
runs the pump at one code, the loop at the code the logic's calibration settled on. Kvco is
the tuning slope of the model's f(band, vtune) where the logic locked at N = 12.2 (op_loop),
else at the benched operating point. bw_mhz is the lowest frequency where |H| falls to
1/sqrt(2); peaking_db the largest 20*log10|H|.

Jitter, 10 kHz to 100 MHz: each source is a phase-noise density at its own point of the loop
with its transfer to the output (reference-like sources through H, the ring's own noise and
vtune-like sources through 1 - H or the VCO's integration), summed in power:
  ring       ISF from charge kicks and .noise at the cycle's bias points (params noise.ring)
  reference  -150 dBc/Hz floor at the reference, times N^2, through H
  sampler    kT/C of the hold capacitors referred to phase by the characteristic's slope,
             white, sampled once a period, through H
  pump       its charge noise per pulse at that code (noise.pump_q2_by_code, C^2) referred to phase by Kq, through H
  DTC+refbuf their delay noise (noise.ref_s2, s^2 per edge, white), times (2 pi f0)^2, through H
  vreg       its output noise density (noise.vreg_v2, V^2/Hz) times df/dvreg, integrated by
             the VCO, through 1 - H
  R          4kTR of the filter resistor, through the filter to vtune, Kvco, the VCO, 1 - H
A source whose bench is missing is reported as missing, and then jitter_ps is not given.
source_noise gives each source's figure from params.json; benches/model.py draws the model's
per-period noise from the same function, so that the model's time-domain jitter and this
budget read the same numbers (the model bench's jitter check sets one against the other).

Fractional spur (stretch): the per-state sampling errors of the accumulator's cycle at
N = 12.2 (DTC INL at each code, and the phase steps' errors when benched) form a periodic
error at the reference; its fundamental (fref/5) passes H to the output: dBc of the first
sideband 20*log10(|H(f_s)| * 2*pi*f0 * |E_1| / 2), E_1 the error's Fourier coefficient (s).

Usage: python3 model/budget.py params.json [--out budget.json] [--plot phase_noise.png
       --label "the run"]
docs/plots/phase_noise.png is generated this way from the model bench's params.json at tt
(the plot names its run in its footer).
"""
import argparse
import json
import math
import sys

import numpy as np
from scipy.linalg import expm

K_B = 1.380649e-23
FREF = 250e6
T = 1 / FREF


def rising_zero(x, q):
    """The rising zero of q(x) nearest x = 0 (cycles) and the slope there (C per cycle, a line
    through the samples from one before to two after it); None when q has no rising zero."""
    x = np.asarray(x)
    q = np.asarray(q)
    best = None
    for i in range(len(x) - 1):
        if q[i] <= 0 < q[i + 1]:
            x0 = x[i] - q[i] * (x[i + 1] - x[i]) / (q[i + 1] - q[i])
            if best is None or abs(x0) < abs(best[0]):
                best = (x0, i)
    if best is None:
        return None
    x0, i = best
    lo, hi = max(i - 1, 0), min(i + 3, len(x))
    return x0, float(np.polyfit(x[lo:hi], q[lo:hi], 1)[0])


def kq_at_lock(det):
    """Charge sunk per radian at the lock point: the rising zero of q(x) nearest x = 0."""
    z = rising_zero(det["x"], det["q"])
    if z is None:
        raise SystemExit("budget: the characteristic has no rising zero of the charge")
    x0, slope = z
    return slope / (2 * np.pi), x0


def vd_slope(det, x0):
    x = np.asarray(det["x"])
    v = np.asarray(det["vd"])
    i = int(np.argmin(np.abs(x - x0)))
    lo, hi = max(i - 2, 0), min(i + 3, len(x))
    return np.polyfit(x[lo:hi], v[lo:hi], 1)[0] / (2 * np.pi)     # V per rad


class Loop:
    def __init__(self, p, kq, kvco):
        f = p["filter"]
        self.r, self.c1, self.c2 = f["R1"], f["C1"], f["C2"]
        ct = self.c1 + self.c2
        tau = self.r * self.c1 * self.c2 / ct
        self.kvco = kvco
        A = np.array([[0, 0, 0], [0, -1 / tau, 0],
                      [2 * np.pi * kvco / ct, 2 * np.pi * kvco * self.c1 / ct, 0]])
        tp = p["det"]["t_pulse"]
        self.A = A
        self.Phi = expm(A * T)
        self.G = expm(A * (T - tp)) @ np.array([1.0, 1.0 / self.c2, 0.0])
        self.c = np.array([0.0, 0.0, 1.0])
        self.kq = kq

    def H(self, f):
        """Closed loop from the reference's phase (sampled) to the VCO's phase."""
        z = np.exp(2j * np.pi * np.atleast_1d(f) * T)
        M = self.Phi - self.kq * np.outer(self.G, self.c)
        out = []
        for zz in z:
            out.append(self.c @ np.linalg.solve(zz * np.eye(3) - M, self.G * self.kq))
        return np.array(out)

    def vco_tf(self, f):
        """Transfer from a disturbance of vtune's current (A, into vtune) to the VCO's phase,
        open loop (continuous: Z(s) * 2*pi*Kvco / s)."""
        s = 2j * np.pi * np.atleast_1d(f)
        ct = self.c1 + self.c2
        z = (1 + s * self.r * self.c1) / (s * ct * (1 + s * self.r * self.c1 * self.c2 / ct))
        return z * 2 * np.pi * self.kvco / s


def bw_peak(loop):
    f = np.logspace(4, math.log10(FREF / 2 * 0.999), 4000)
    h = np.abs(loop.H(f))
    pk = 20 * np.log10(h.max())
    below = np.nonzero(h < 1 / math.sqrt(2))[0]
    if not len(below):
        raise SystemExit("budget: |H| never falls to -3 dB below fref/2")
    i = below[0]
    f3 = np.interp(1 / math.sqrt(2), [h[i], h[i - 1]], [f[i], f[i - 1]])
    return f3, pk


REF_FLOOR_DBC = -150.0      # the reference's own phase-noise floor at 250 MHz, dBc/Hz (white)


def source_noise(p, temp_k):
    """Each noise source at its own point of the loop, from params.json's noise figures: the
    budget's spectra and the model's per-period draws (benches/model.py noise_file) both read
    these, so that the time-domain jitter and the budget agree.
      ring_s_phi(f)  the free-running ring's phase noise, rad^2/Hz one-sided (noise.ring,
                     interpolated log-log in f as benched: its 1/f^2 and flicker parts)
      vreg_v2(f)     the regulator's output noise, V^2/Hz (noise.vreg_f, vreg_v2)
      kvreg          df/dvreg, Hz/V (kvreg_hz_per_v)
      sampler_v2     kT/C of the held difference, V^2 a sample: 2 kT / C_hold (noise.c_hold)
      pump_q2        the pump's charge noise a pulse by code, C^2 (noise.pump_q2_by_code)
      ref_s2         the DTC and reference buffer's delay noise, s^2 an edge (noise.ref_s2)
      floor_s2       the reference's REF_FLOOR_DBC floor as a white delay, s^2 an edge:
                     2*10^(dBc/10) rad^2/Hz over 0 .. fref/2 at fref
      r_v2           4kTR of the filter resistor, V^2/Hz
    A key is absent when its bench is missing."""
    nz = p.get("noise", {})
    out = {"kvreg": p["kvreg_hz_per_v"], "r_v2": 4 * K_B * temp_k * p["filter"]["R1"],
           "floor_s2": 2 * 10 ** (REF_FLOOR_DBC / 10) * FREF / 2 / (2 * np.pi * FREF) ** 2}
    if "ring" in nz:
        lf, ls = np.log(nz["ring"]["f"]), np.log(nz["ring"]["s_phi"])
        out["ring_s_phi"] = lambda f: np.exp(np.interp(np.log(f), lf, ls))
    if "vreg_v2" in nz:
        out["vreg_v2"] = lambda f: np.interp(f, nz["vreg_f"], nz["vreg_v2"])
    if "c_hold" in nz:
        out["sampler_v2"] = 2 * K_B * temp_k / nz["c_hold"]
    if "pump_q2_by_code" in nz:
        out["pump_q2"] = list(nz["pump_q2_by_code"])
    elif "pump_q2" in nz:
        out["pump_q2"] = [nz["pump_q2"]] * 8
    if "ref_s2" in nz:
        out["ref_s2"] = nz["ref_s2"]
    return out


def jitter(p, loop, kq, f0, n, temp_k, band=(1e4, 1e8), code=None):
    """Phase-noise densities (rad^2/Hz, one-sided, at the output) by source, and the rms
    jitter (ps) by source and in all, over band (10 kHz to 100 MHz unless told). code: the
    pump-gain code whose charge noise applies (None: noise.pump_q2, the run's own)."""
    f = np.logspace(math.log10(band[0]), math.log10(band[1]), 400)
    H = loop.H(f)
    E = 1 - H
    nz = p.get("noise", {})
    src = source_noise(p, temp_k)
    S = {}
    missing = []
    # reference floor, a white delay at the reference: times (2 pi f0)^2, through H
    S["reference"] = 2 * src["floor_s2"] * (2 * np.pi * f0) ** 2 / FREF * np.abs(H) ** 2
    # sampler kT/C: per sample, differential vn^2 = 2 kT/C_hold; phase (VCO rad) vn / slope
    if "sampler_v2" in src and "vd_slope" in nz:
        th2 = src["sampler_v2"] / nz["vd_slope"] ** 2
        S["sampler"] = 2 * th2 / FREF * np.abs(H) ** 2
    else:
        missing.append("sampler")
    q2 = nz.get("pump_q2") if code is None else src.get("pump_q2", [None] * 8)[code]
    if q2 is not None:
        S["pump"] = 2 * q2 / kq ** 2 / FREF * np.abs(H) ** 2
    else:
        missing.append("pump")
    if "ref_s2" in src:
        S["dtc_refbuf"] = 2 * src["ref_s2"] * (2 * np.pi * f0) ** 2 / FREF * np.abs(H) ** 2
    else:
        missing.append("dtc_refbuf")
    if "vreg_v2" in src:
        S["vreg"] = src["vreg_v2"](f) * (src["kvreg"] / f) ** 2 * np.abs(E) ** 2
    else:
        missing.append("vreg")
    # filter resistor: 4kTR in series with R and C1, seen at vtune across C2:
    # vtune = v_R * (1/(s C2)) / (R + 1/(s C1) + 1/(s C2)), then Kvco, the VCO, 1 - H
    s = 2j * np.pi * f
    r, c1, c2 = loop.r, loop.c1, loop.c2
    g = (1 / (s * c2)) / (r + 1 / (s * c1) + 1 / (s * c2))
    S["filter_R"] = src["r_v2"] * np.abs(g) ** 2 * (loop.kvco / f) ** 2 * np.abs(E) ** 2
    if "ring_s_phi" in src:
        S["ring"] = src["ring_s_phi"](f) * np.abs(E) ** 2
    else:
        missing.append("ring")
    jit = {k: math.sqrt(np.trapezoid(v, f)) / (2 * np.pi * f0) * 1e12 for k, v in S.items()}
    total = math.sqrt(sum(j ** 2 for j in jit.values()))
    return f, S, jit, total, missing


def loop_at(p, code=None):
    """The sampled loop of params.json at a pump-gain code (None: pgain_used, the code the
    logic settled on in the model's power-on run at N = 12.2, when given). Returns the loop,
    Kq (C/rad) and the lock point x0 (cycles)."""
    kq, x0 = kq_at_lock(p["det"])
    # the detector deck ran the pump at one code; the loop runs at the code the logic settled
    # on (pgain_used), whose charge is pgain_scale[code] times it (benched DC ratio)
    if code is None:
        code = p.get("pgain_used")
    if code is not None and "pgain_scale" in p:
        kq *= p["pgain_scale"][code]
    kvco = p["kvco_hz_per_v"]
    if "op_loop" in p:
        # the tuning slope where the logic locked at N = 12.2 (the model's own f(band, vtune))
        fv = np.asarray(p["vco"]["table"][p["op_loop"]["band"]])
        kvco = float(np.interp(p["op_loop"]["vtune"], [0.225, 0.375], np.diff(fv) / 0.15))
    return Loop(p, kq, kvco), kq, x0


def frac_spur(p, loop, f0):
    """First fractional sideband at N = 12.2 (a = 0.2: five accumulator states) from the
    DTC's INL at the five codes, and the phase steps' errors when benched."""
    inl = np.asarray(p["dtc"]["inl_ps"]) * 1e-12
    codes = [0, 51, 102, 26, 77]
    sels = [0, 2, 4, 5, 7]
    err = np.array([inl[c] for c in codes])
    steps = p.get("phase_step_err_ps")
    if steps is not None:
        err = err + np.array([steps[s] for s in sels]) * 1e-12
    e1 = abs(np.fft.fft(err - err.mean())[1]) / len(err)      # s, first harmonic's coefficient
    fs = FREF / 5
    h = abs(loop.H([fs])[0])
    beta = 2 * np.pi * f0 * e1 * h                              # rad peak of each sideband pair
    return 20 * math.log10(beta), steps is not None


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("params")
    ap.add_argument("--out")
    ap.add_argument("--plot")
    ap.add_argument("--label", default="", help="the run that made params.json, for the plot")
    a = ap.parse_args()
    p = json.load(open(a.params))
    f0 = p["op"]["f0"]
    n = f0 / FREF
    code = p.get("pgain_used")
    if code is not None and "pgain_scale" in p:
        nz = p.get("noise", {})
        if "pump_q2_by_code" in nz:
            nz["pump_q2"] = nz["pump_q2_by_code"][code]
    loop, kq, x0 = loop_at(p, code)
    kvco = loop.kvco
    f3, pk = bw_peak(loop)
    temp_k = p.get("temp_c", 25.0) + 273.15
    p.setdefault("noise", {}).setdefault("vd_slope", vd_slope(p["det"], x0))
    f, S, jit, total, missing = jitter(p, loop, kq, f0, n, temp_k)
    spur, with_steps = frac_spur(p, loop, f0)
    out = {"bw_mhz": f3 / 1e6, "peaking_db": pk, "kpd_a_per_rad": kq * FREF, "pgain": code,
           "loop_g_mhz": kq * FREF * p["filter"]["R1"] * kvco / 1e6, "kvco_hz_per_v": kvco,
           "lock_x_cyc": x0, "jitter_by_source_ps": jit, "jitter_missing": missing,
           "frac_spur_dbc": spur, "spur_with_phase_steps": with_steps}
    if not missing:
        out["jitter_ps"] = total
    if a.out:
        json.dump(out, open(a.out, "w"), indent=1)
    if a.plot:
        plot(f, S, a.plot, p["corner"], total if not missing else None, a.label)
    for k, v in out.items():
        print(f"{k} = {v}")


def plot(f, S, path, corner, total, label=""):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fig, ax = plt.subplots(figsize=(6.4, 4.0), dpi=100)
    tot = np.zeros_like(f)
    for k, v in S.items():
        ax.semilogx(f, 10 * np.log10(v / 2), label=k)
        tot += v
    ax.semilogx(f, 10 * np.log10(tot / 2), "k", lw=2, label="total")
    ax.set_xlabel("offset frequency (Hz)")
    ax.set_ylabel("L(f) (dBc/Hz)")
    ttl = f"output phase noise by source, {corner}"
    if total is not None:
        ttl += f": {total:.2f} ps rms, 10 kHz-100 MHz"
    ax.set_title(ttl, fontsize=9)
    ax.grid(True, which="both", alpha=0.3)
    ax.legend(fontsize=7, ncol=2)
    fig.text(0.01, 0.005, "generated by model/budget.py --plot" + (f" from {label}" if label else ""),
             fontsize=6, color="0.4")
    fig.tight_layout(rect=(0, 0.02, 1, 1))
    fig.savefig(path)


if __name__ == "__main__":
    sys.exit(main())
