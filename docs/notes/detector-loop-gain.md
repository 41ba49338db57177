# detector: the loop gain was set by the mux's slew rate and an RC pulse (review R12)

Seen 2026-12-20 (review R12, from the loop's waveforms): the held difference fell against the
output's TIE by ~0.31 V/rad at ss_hot and 0.55 to 0.85 V/rad at tt; with the pump's 38 uS and
a 100 ps pulse the loop sat at 3 to 6 MHz with up to 3.7 dB of peaking, against 8 to 16 MHz
and 2 dB. `benches/detector.py` (new) measures the charge per radian through the real ring,
pmux, sspd, sscp and lpf at the loop's operating point; its first cut of the blocks was not
benched with it to the end (the tt run was stopped for time), the review's figures stand for it.

Cause. Three factors of Kpd = gm x width x slope moved on their own:
- pmux's output inverters (12+12 fins into the ~50 fF sampler) slewed: the slope at the
  crossing was the inverters' current over C, ~2.5x over the corners;
- the pulse width was an ideal RC (0.72 to 1.32x with rscale*cscale) with nothing to cancel it;
- gm was set by Rdeg = 50 kohm, chosen against a steep-edge estimate (loop-gain-steep-detector.md).

Fix.
- pmux drives mp/mn from 24+24-fin inverters through an ideal 1.5 kohm into the sampler's
  78 fF: an RC edge whose slope at its mid-point is vdd/tau, tau ~ 1.5 k x 80 fF plus the
  switches' share (~15 %). The pulse width (sspd, ideal RC taps, now ~0.6 x 120 kohm x 5 fF)
  carries R*C the other way, so gm x width x slope does not move with rscale*cscale.
- sspd's hold capacitors grew to 44 + 34 fF (kT/C 0.29 mV at ff_hot; 50 fF gave 0.36 mV,
  the pending budget-sspd-ktc), the lift ratio kept (~+0.30 V).
- sscp: Rdeg 8 kohm (gm ~120 uS DC at tt), tails halved, cascoded copies (R13,
  sscp-null-over-vtune.md).
- Sampled loop (benches/detector.py sampled_loop: one pulse of charge a reference period,
  0.5 ns after the sample, into R, C1, C2, the VCO integrating; closed form of the sampled
  step response of the filter): Kpd*R*Kvco = 8 MHz gives 11.5 MHz and 1.2 dB; the window
  8 to 16 MHz and <= 2 dB holds for 0.70 to 1.35 times that.

Measured (`python3 benches/detector.py DIR --blocks SNAPSHOT --op BAND,VTUNE,KVCO`, ring and
vreg as committed at 49bce5d, band/vtune/Kvco from the bench's own find_band and two-point
count in earlier runs of the same script; 2026-12-20):

| corner | Kpd uA/rad | Kvco MHz/V | Kpd*R*Kvco MHz | bw MHz | peaking dB | pump null mV (0.15/0.30/0.45 V) | gap mV | lin. range ps |
|---|---|---|---|---|---|---|---|---|
| tt | 1.371 | 544 | 7.46 | 10.7 | 1.30 | +27.3 / -0.1 / -19.1 | 1.6 | 21 |
| ss_hot | 0.620 | 521 | 2.74 | 4.3 | 2.58 | +132.6 / +20.2 / -85.0 | 75.3 | 0 |
| ff_hot | 1.492 | 658 | 8.35 | 12.1 | 1.51 | +99.3 / +0.5 / -43.5 | 3.6 | 41 |

ss_cold: no figure (the committed ring and regulator fail find_band's operating point, R16).
ff_cold: offsets ran (in range); the characteristic stopped with "timestep too small" in
vreg at 2.95 ns with the 4 ps step; the bench now retries at 3 and 2 ps (not rerun for time).

Still failing: ss_hot. The slope falls to 0.16 V/rad (tt 0.21) and the pump's charge per volt
to ~17 fC/V (tt ~27): at 0.665 V and 125 C the input pair's drains sit only ~64 mV above its
sources (d1 0.41 V, s1 0.35 V, DC operating point), so the pair is in triode and gm halves, and
the cascodes leave saturation at the ends of the vtune range (Nnc4 at 0.15 V, Npc4 at 0.45 V),
which is the null. A try with 42 nm mirror PMOS, a lower vcn and a higher vcp (DC only)
helped ss_hot's null (+70 / -56 mV) but cost gm at tt and ff_hot: not adopted. Next: a PMOS
input pair (the held common mode then goes down, not up) or a lower lift in sspd to give the
NMOS pair its headroom, and the 3-bit pump-gain code if the slope's own spread (the switches'
share of tau and vdd) stays above +-10 %.
