# ring: fast supply pushing at the slow corners is the sink's headroom (open)

Review R6, issue 22 item 2: df/dvreg of the ring at the band and vtune that give 3.05 GHz must
be <= 1.5 GHz/V at every corner. Measured on the committed ring (`blocks/ring.sp` of branch
`scring`, commit 32e01a3) with `benches/vco.py` `find_band(3.05)` and `pushing()` (ideal vreg at
the regulator's own value and +-5 mV, 1 ns settled), 2026-12-22 20:50 to 22:01 UTC:

| corner | band, vtune | vreg V | df/dvreg GHz/V | vsr V | sd V | vcas V | sink (Ncas) mA | fmin / fmax GHz |
|---|---|---|---|---|---|---|---|---|
| tt | 19, 0.3263 | 0.5321 | 1.45 | 0.168 | 0.113 | 0.409 | 2.73 | 2.1453 / 4.0916 |
| ss_hot | 19, 0.3748 | 0.5245 | 3.01 | 0.150 | 0.106 | 0.425 | 3.00 | 2.0998 / 4.1344 |
| ss_cold | 20, 0.3070 | 0.5241 | 2.82 | 0.126 | 0.091 | 0.439 | 2.86 | 2.0162 / 4.2409 |
| ff_cold | 22, 0.2865 | 0.5413 | 0.55 | 0.193 | 0.099 | 0.381 | 2.32 | 2.0970 / 3.8328 |
| ff_hot | 19, 0.2577 | 0.5341 | 0.76 | 0.224 | 0.129 | 0.363 | 2.50 | 2.2918 / 3.9025 |

Both slow corners fail, not only ss_hot, and tt is at the limit (1.45; the datasheet's 0.92 is
from 2026-12-20, before the switched-capacitor bias and the regulator's lower vreg). The deck
used for the internals is the bench's own deck with a 0 V source in series with Ncas (its
df/dvreg at ss_hot is the bench's, 3.014 GHz/V); fmin is band 0 at 0.15 V, fmax band 31 at
0.45 V (`vco.run_points`). Runs: tt and ss_hot `SIGNOFF_CORNER=<c> python3 -c` calling
`vco.find_band(3.05, ...)`, `vco.run_points` at the band found (for vreg) and `vco.pushing`
(build/pu/fb_<c>, p0_<c>, m0_<c>, 20:45 to 20:58); ss_cold, ff_cold, ff_hot the same
three steps in one script (build/pu/base_<c>, 21:52 to 22:01); fmin/fmax build/pu/r0_<c>.

## Cause, by measurement (ss_hot, band 19, vtune 0.3748 V, vreg 0.5245 V +- 5 mV)

- **Not the ring's own devices.** With the sink replaced by an ideal 2.997 mA source, df/dvreg
  is -0.03 GHz/V: vsr follows vreg at 0.994 V/V and the swing moves 0.009 V/V. The PMOS
  pull-ups against the starved NMOS side, the junction and gate capacitance against the
  level, and Cs contribute nothing measurable; all of the pushing is the sink's current.
- **The sink has no headroom.** The ring's swing takes vreg - vsr = 0.374 V at ss_hot
  (0.398 V at ss_cold) and leaves vsr = 0.150 V (0.126 V) for Nsk and Ncas together. Ncas
  keeps 45 mV of Vds and sits in triode, so sd follows vsr (0.65 V/V of vreg); Nsk at
  Vds = 0.105 V = 3.1 kT/q at 125 C raises its current 2.3 /V with its Vds (the subthreshold
  factor 1 - exp(-Vds/Vt) and DIBL). The sink current rises 1.46 %/10 mV of vreg (0.64 at tt)
  and the frequency with it: df/f = 0.99 /V = dI/I 1.46 /V less the swing's growth
  (0.17 V/V over 0.39 V). A DC sweep of Nsk + Ncas alone at ss_hot (gf 0.2284 V, vcas
  0.4253 V) gives d ln I / d vsr = 1.29 /V at vsr 0.15 V, 0.60 at 0.19, 0.40 at 0.21, 0.24
  at 0.23 V: the cascode starts to work only ~60 mV above where the ring leaves vsr.
- **The cascode's gate follows vreg.** vcas moves 0.44 V/V of vreg at ss_hot (0.38 ss_cold,
  0.22 tt): Ncp, from vreg, has only ~0.10 V of Vds above vcas. With vcas held by an ideal
  source, df/dvreg at ss_hot is 2.37 instead of 3.01 GHz/V.

## Fixes tried (each against the committed ring; not taken)

df/dvreg in GHz/V at ss_hot, band 19, vtune 0.3748 V (f there in GHz), and the range where it
was run; "ss_cold" at band 19, vtune 0.33 V, vreg 0.524 V (3.01 GHz on the committed ring,
2.80 GHz/V there); by hand with the decks under build/pu (not committed), 2026-12-22.

| change | ss_hot | other | range |
|---|---|---|---|
| Ncas 1740 -> 3480 fins (sd +17 mV) | 2.55 (3.125) | | |
| Nmx 450 -> 225 | 3.38 (3.376) | vsr unchanged | |
| Nmp 1350 -> 1800 | 2.61 (2.893) | vsr +9 mV | |
| Nmn 450 -> 600 / 900 / 1350 | 2.65 / 2.22 / 1.88 | vsr +15 / +34 / +50 mV; f +4.5 / +7.7 / +6.9 %; edges 20-80 % rise/fall 26.9/42.6 ps -> 28.9/31.7 (900), 31.6/28.2 (1350), on ph0 | |
| Nmn 900 + Ncas 3480 | 1.82 (3.36) | ss_cold 1.82 (band 19, 0.33 V) | |
| Nmn 1000 + Ncas 3480 + Ncb 8 -> 16 (vcas -54 mV; dummy replicas Ncbd, Ndc alike) | 1.45 (3.29) | ss_cold 1.18 | ff_cold 2.0778 / 3.6073, ff_hot 2.4052 / 3.9254: fails both ends |
| same, Ncb 24 | 1.32 (3.18) | ss_cold 1.10 | ff_cold 2.0060 / 3.4792 |
| same, Ncb 16, Cf 30 -> 15 fF / 1 fF | | | ff_cold 2.1491 / 3.8063, ff_hot 2.4825 / 4.1222 (15 fF); ff_cold 2.2203 / 4.0126, ff_hot 2.5592 / 4.3246 (1 fF) |
| Nmn 1000 + Nmx 450 -> 225 (capacitance back) + Ncas 3480 + Ncb 16 | | | ff_cold: band 0 at 0.15 V does not oscillate (the common-mode latch of ring-common-mode-latch.md); ff_hot 2.5704 / 4.3051 |
| Ncas 3480 + Ncb 16 alone | 2.34 (3.07) | ss_cold 1.94 | ff_cold 2.0484 / 3.7462 (fmax margin 1.0 %) |
| Ncb as the amplifier of a regulated cascode (gate at sd, slvt 512 fins) + Nmn 900 | 0.87 (3.25) | at vreg 0.537 V: tt 0.53; ss_cold 2.40, vcas at its top (0.534 V), sd 0.130 V | |
| ring devices slvt (same fins and lengths) | | tt 0.84 (3.61), vsr +63 mV | ss_hot: no operating point (NMOS or PMOS alone slvt: the same) |

Why none is taken:

- **Wider NMOS** (the only ring-side lever that raises vsr; it also evens the edges, whose
  fall is the slow one today) adds capacitance that costs fmax at ff_cold, and raises ff_hot's
  frequencies more than ff_cold's. The range then fails between corners: f(band 31, 0.45 V)
  at ff_cold over f(band 0, 0.15 V) at ff_hot must be >= 3.708/2.328 = 1.593; it is 1.672
  today and 1.50 / 1.53 / 1.57 with Nmn 1000, Ncas 3480, Ncb 16 and Cf 30 / 15 / 1 fF.
  No scale of the sink current restores it, since the current moves both ends alike.
- **A lower vcas** (wider Ncb) unloads Ncp and lets Ncas work, but sd falls at the cold
  corners too and the sink loses ~2.5 % at ff_cold, where fmax has 3.4 % of margin.
- **A regulated cascode** holds sd at Vgs of its amplifier, which falls with temperature,
  while Nsk needs more Vds hot: with sd right at ss_hot, the loop runs out of vcas at ss_cold.
- **slvt ring devices** lower the swing by ~63 mV at every corner (the clean fix: same
  geometry, same flicker parameters in the kit), but the held operating point of the vco
  deck at ss_hot is then not found (dynamic gmin, true gmin and source stepping all fail, with
  rshunt 3e9 and 1e9 too). Without the prescaler it converges: held, ph0 sits at 0.25 V, not
  at 0, even with Nfrc at 32 fins (0.48 mA through Nfrc, the cross-coupled Nmx4 feeding ph4 and
  the held ring's floating vsr, ~0.39 V, feeding ph0 through Nmn0), and the prescaler's clock
  at mid-rail is the state of ring-held-operating-point.md. The committed ring shows the same
  held state at ss_hot, by a smaller margin: ph0 at 0.250 V, 0.12 mA through Nfrc. A bleed
  from vsr to vss (10 k, 100 k, 1 M) does not restore it.

## Left open

The ring core alone did not meet 1.5 GHz/V at the slow corners within the range: nothing in
`blocks/ring.sp` is changed. The next step is outside the core: a hold that puts ph0 at a rail
with the held ring's vsr defined (the enable section, Nfrc), after which the ring devices can
be slvt with the sink current lowered to keep the band plan (less power), or a cascode bias
referenced to vss rather than to vreg (Ncp, the copy that feeds Ncb, needs more Vds), or vreg higher at the
slow corners (vreg-balance-and-window.md: the margin grows fast above 0.53 V).
