# ring + vreg: a slow operating point, and a trap failure after a supply ramp

Found 2026-12-20 benching `blocks/ring.sp` with `blocks/vreg.sp`.

**Failure 1: 2 s per operating point.** With ring_en low the operating point fails direct
Newton and both gmin-stepping methods and needs source stepping (~2800 iterations), which made
a one-point-per-transient vco bench take 6 minutes.
**Cause.** The held ring is a mesh of large, nearly-off devices with positive feedback
(cross-coupled PMOS, the even inverter loop); it is the same with an ideal vsr, without the
bands and without the reference, and nodesets on the phases did not help.
**Fix (bench).** benches/vco.py runs up to 34 points as one continuous transient (band bits
and vtune step between points, 1 ns settling, 1.15 ns window): one operating point a session,
2.2 minutes for the 98 points at tt.

**Failure 2: "Timestep too small" at ring start.** After a 200 ns supply ramp, ring_en rising
with a 20 ps edge at 1.0 or 1.2 us stopped the transient 0.3 ns later (trouble at vreg's n1,
timestep 1e-21) with trap. Gear, a 100 ps edge, trtol=1, or the same edge reaching vreg and ring
from two sources all pass; so does every start from an operating point (the vco bench).
**Cause.** Not found: it looks like trapezoidal ringing on a stiff start, sensitive to the step
history. **Advice for decks that ramp the supply:** give ring_en an edge of 50 ps or more.
