# vco bench: the first point of each session read high

Seen (2026-12-20): review R16 noted that the first point of each vco session read up to
5 MHz off. Here, `vco.pushing` at tt (build/regulator/push/tt: band 21, vtune 0.30 V, an ideal
vreg stepping 0.5318 -> 0.5268 -> 0.5368 V) read 3.0318 GHz for the first point against
3.0191 / 3.0317 GHz at -5 / +5 mV, where the slope puts it near 3.0254 GHz: ~6 MHz (0.2 %)
high. And benches/drift.py at 125 C, 0.665 V stopped on its first point with "frequency still
moving (188.99 vs 190.00 ps)". With an ideal vreg this is not the regulator settling: the ring
itself is not settled 1.4 ns after ring_en (the ring's note gives 0.2 % at 1.2 .. 1.9 ns).

Cause: the first point of a session is measured 1.45 ns after the ring starts from its held
state; every later point has a continuous run before it.

Fix (benches/vco.py run_points and pushing): every session starts with a warm-up copy of its
first point that is simulated (2.6 ns) but not measured. The kvco session, whose first point
is f(band, 0.25 V), read Kvco ~13 % low by this (0.6 MHz of error over 0.1 V is 6 MHz/V per
MHz); its figures before the fix are not comparable.

The vco bench's tables at tt and ff_cold of 2026-12-20 (regulator helper's report) ran before
this fix; ss_cold, ff_hot and ss_hot after it.
