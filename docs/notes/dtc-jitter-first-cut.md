# dtc: the first cut added 100 to 150 fs of jitter; the detector's first stage dominated

Found 2026-12-20 with the jitter estimate of `benches/dtc.py --jitter` and its trial form in
/tmp/work_dtc (tt, trimmed gain, 40-80 edges: +-8 to 11 % statistical).

**Failure.** The first cut (bank unit 0.2 fF, 16 fF fixed, detector 8/8 fins into 2/2,
resistors sized for ~1.7 kohm at the trim point) added 103 fs rms from refo to refd at code
0 and ~150 fs (estimated) at code 127, against a 100 fs budget.

**Cause.** Two terms, both on the ramp node x:
- kT/C of x: sigma_t = sqrt(kT/C) * tau / (vdd/2) at the vdd/2 crossing, whatever the
  resistor (reset noise and the resistor's noise add to kT/C): ~67 fs at code 127 with
  ~45 fF on x.
- the detector's first stage, on a ramp of only ~4.5 mV/ps at code 127:
  sigma_t ~ (gm*C_L)^-1/4 * s^-3/4 (see refbuf-slow-edge-jitter.md), ~150 fs for 8/8 fins
  into 2/2.

**Fix.** All capacitors doubled and all resistors halved (the same R*C; bank unit 0.4 fF,
start switch 256 fins) for kT/C; the detector's first stage and its load scaled by 12 (96/96
into 24/24, the same load/gm, so the same delay law and INL); the fixed capacitor stays 16 fF
because the detector's gate now adds ~12 fF. Result (`python3 benches/dtc.py --jitter`, tt,
trimmed gain 132, 80 edges, 2026-12-20): 47.1 fs at code 0 and 77.0 fs at code 127, from
refo to refd; INL after trim ~0.2 ps (tt). The DTC's power stays ~17 uW.
