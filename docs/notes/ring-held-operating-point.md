# ring: decks with the prescaler had no operating point at the cold corners (review R16)

Seen: review R16: the loop's band search (benches/vco.py find_band) stopped at ss_cold with
"Transient op failed, timestep too small". Here (2026-12-20) the vco bench's first session at
ff_cold did the same with every version of vreg and ring, the committed first cut included:
dynamic gmin, true gmin and source stepping all failed, NaN on every node, "trouble with node
xvreg.n1" (the node named is only where the iteration gave up).

Cause, found by taking one load away at a time (op of the vco deck's first session at
ff_cold): only the prescaler does it. The held ring kept ph4 low, so ph0, the prescaler's
clock, sat at vreg (~0.54 V) under the prescaler's vdd (0.735 V at ff_cold): its input inverter
was half on and both clock phases of the TSPC stages were partly on, a state that the
Newton iteration did not solve (and that draws crowbar current in standby). With the
prescaler's clock at 0 V the same deck converged. The .ic on the prescaler's qb nodes
(presc-operating-point.md) covers a clock at a rail, not between. A pull of vsr to vreg in
hold (tried first) made it worse: it fought the hold device through the NMOS pull-downs and
left ph4 at 0.19 V.

Fix (blocks/ring.sp): the hold device Nfrc pulls ph0 low instead of ph4; held, ph0 is at 0 and
ph4 at vreg, both rails. The operating point of the vco deck's first session then converged at
ff_cold and ss_cold (source stepping, as before). No option or tolerance changed.
