# sscp/lpf: the holder's offset set the standby leakage of vtune at low vtune

Found 2026-12-20 with `python3 benches/det_check.py --only leak` at ff_hot.

**Failure.** Standby leakage out of (or into) vtune at ff_hot was 35 pA at vtune = 0.15 V
(review R7: <= 30 pA for the whole node, ring included), though ~1 pA at 0.30 V.

**Cause.** At vtune = 0.15 V the output switch's NMOS (gate at 0 V) has Vgs = -0.15 V, and its
subthreshold current is ~1.4 pA per mV of (m - vtune) per fin. The unity-gain holder OTAs
that keep m at vtune were 5-15 mV off: the 5-transistor OTA's mirror sits at its own Vgs while
its output sits at vtune (short-channel systematic offset), and ~100 nA leaking into m from
the 16-fin source switches of the output devices had to be supplied through the OTA.

**Fix.** Holder OTAs with 84 nm input pairs and 8-fin, 42 nm mirrors whose Vgs is close to the
low end of the vtune range; 150 kohm tail (~3 uA) in sscp, 300 kohm in lpf; the output
devices' gates pulled off in standby so that each is in series with its off source switch;
the output switch's NMOS is 3 fins of 42 nm (about half the leakage per fin of 21 nm), the
lpf's inner switch 1 fin of 42 nm. `python3 benches/det_check.py --only leak` at ff_hot,
2026-12-20: sscp and lpf together 0.23 pA at vtune 0.30 V, 13.7 pA worst (vtune 0.15 V, where
vtune gains charge), 6.4 pA at 0.45 V (it loses charge).
