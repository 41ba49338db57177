# The loop deck stopped at the first reference edge with a step above 3 ps

Seen: `python3 benches/loop.py --step 8e-12` (and 5e-12) at tt, 2026-12-20: "Timestep too
small; time = 1.068e-09 ... trouble with node refin", at the first rising edge of the
reference, every time; options (trap or Gear, trtol, xmu, reltol, rshunt) and a raised-cosine
source did not help, so the bench capped its step at 3 ps (55 to 60 minutes a corner, R16).

Reproduced 2026-12-20, tt, on refbuf alone and refbuf + dtc behind the loop's source (50 ohm,
100 fF pad, PULSE with 125 ps edges), decks in build/loopbench/edge (blocks from the
snapshot build/loopbench/blocks-snap):
- refbuf alone fails at 5 ps (1.0675 ns) and 8 ps (3.092 ns, the falling edge), passes at
  2.5, 3, 6 and 7.93 ps: which step fails depends on where the steps happen to fall;
- with an ideal source on refin (no pad) it still fails; the node named is then xrb.a;
- it passes with the first stage 18 times smaller, with stage 2 4+4 fins, or with stages 1
  and 2 alone: it needs the whole four-stage chain;
- trtol 1 or 1e9, itl4 100, xmu 0.5, abstol, the Sparse or KLU solver, Gear 2: the same
  failure at the same instant. Backward Euler (Gear, maxord 1) passes at 5 ps.

**Cause.** The failing step is always the one after a time point where stages 2 to 4 were
caught half-way through their edge: at 5 ps the last accepted point has b, c and refo at
0.67, 0.20 and 0.42 V, each having moved most of the rail in one step. The edges of those
stages last 2 to 3 ps, and ngspice's step control never sees them coming: trtol from 1 to 1e9
gives the same steps, that is the truncation-error estimate does not limit the step here (the
wire capacitors' charge, ~1e-16 C, is below chgtol, and the transistors' charges do not reach
it), so the step shrinks only at breakpoints, and the reference's only breakpoints are the
ends of its 125 ps ramp, ~60 ps away from where the receiver switches. From a point caught
inside the edges with trapezoidal history, Newton does not converge at any smaller step (down
to 1e-23 s). The node named (refin, xrb.a) is only where the iteration gave up. The DTC's
detector (four inverters from a slow ramp) is the same structure, which is why refbuf + dtc
failed from 4 ps.

**Fix (bench, no block changed): breakpoints where the blocks switch.** benches/loop.py
adds a dummy PWL source (repeated every reference period, r=0) whose corners are breakpoints
every 5 ps through two windows: the rising reference edge to the pump pulse (0.995 to
1.25 ns of each period) and the falling edge (2.995 to 3.16 ns). After each breakpoint ngspice
restarts at a tenth of the gap and doubles, so those edges are crossed in 0.5 to 2 ps steps,
while the rest of the period runs at the largest step. Same decks, refd's rising edge (ps,
gain 0, second period):

| largest step | breakpoints | code 0 | code 127 | span |
|---|---|---|---|---|
| 0.5 ps | none | 1105.05 | 1130.42 | 25.37 |
| 3 ps (old loop bench) | none | 1106.36 | 1131.32 | 24.96 |
| 8 ps | every 6.25 ps | 1105.98 | 1131.04 | 25.06 |
| 8 ps | every 3.125 ps | 1105.12 | 1130.45 | 25.33 |

The windows are at least as accurate as the old 3 ps cap at the sampling instant, and every
one of these passed. In the loop at tt the windows let the deck run 150 ns at 5 ps, but the
largest step outside the windows is set by the next limit, the prescaler's edges after the
ring starts (docs/notes/presc-fast-edges.md): 6.5 ps stops at tt, 4 and 5 ps at ff_cold. So
the bench keeps 3 ps outside the windows; the windows also remove the ff_cold stop at 77 ns
(docs/notes/loop-ff-cold-77ns.md).

Why "at any smaller step" (2026-12-20): ngspice retries a failed step from the
failed Newton iterate for the OSDI devices (no predictor, no limiting), so a diverged first
attempt is never recovered; details and the Gear, KLU and chgtol runs in
docs/notes/loop-step-newton.md.
