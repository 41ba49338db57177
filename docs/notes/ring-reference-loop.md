# ring: the Vgs/R reference oscillated

Found 2026-12-20 in `blocks/ring.sp` (tt, 40 ns transients).

**Failure.** The first Vgs/R loop (Nr1..Nr5, Rr, 2 pF on its output node) relaxed with a 25 ns
period: node b slammed between the rails and the ring's frequency swung 0.9 .. 2.8 GHz.
**Cause.** Nr1's load Nr2 is a copy of the master current, and the master is set by b itself:
b -> Nr3 -> c -> Nr2 -> b is a positive loop with gain ~gm/gds. The outer negative loop
(through Rr, gain ~Vgs/(n*kT/q) ~7) wins at DC but not above the slow pole that the big cap
put on the Rr node.
**Fix.** Nr2 copies a quarter of the master (weaker local loop, R*G ~1.75), the Rr node carries
only small gates (the sink moved to its own diode Nd), and a 0.5 pF capacitor on b makes b the
slow node. The reference settles in ~1 ns and stays put while the ring runs.
