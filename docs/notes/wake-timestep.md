# wake bench: "timestep too small" at 55 ns was a corner that the time points ran onto

Seen: `SIGNOFF_CORNER=<c> python3 benches/wake.py build/regulator/wake/<c>`, 2026-12-20:
"Timestep too small; time = 5.5e-08, timestep = 5e-24: trouble with node vb3#branch" at tt and
ss_cold (three wakes, ring_en falling at 55 ns) and at ff_hot (two wakes, the run's stop at
55 ns); the lead's brief reports vb1#branch at ss_hot. The regulator's start (the settle deck of
the same bench) stopped at ff_cold at 22.6 ns, 1.6 ns after en's 1 ns ramp, "trouble with
node xvreg.n1" (build/regulator/settle/ff_cold).

**Cause (wake deck): the arithmetic of the breakpoints, not the circuit.** The named node is an
ideal band-bit source: only where the iteration gave up. 5e-24 s is ngspice's last try, delmin/8
(delmin = 1e-11 x the 4 ps largest step). After a source corner ngspice steps 0.1, 0.2, 0.4 and
0.8 of the largest step and then the largest step, so its time points lie 1.5 + k steps past the
corner, every one a sum of thousands of 4 ps additions. The bench's ring_en rise took 50 ps,
half a step off the grid of 4 ps, so from the rise at 35.05 ns the points ran exactly onto the
next corner, 55 ns, short of it by the rounding (one ulp of 55 ns is 6.6e-24 s). ngspice then
stepped that remainder; on a step of 1e-23 s the devices' charges are rounding noise against the
current tolerance, and no smaller step converged. The same deck with a 1 kohm + 1 pF RC in place
of the circuit (build/wakefix/grid/old.sp) shows it: 13 time points in a row at 55 ns to the
file's resolution (1e-16 s), then a restart at 1e-16 s; the rise at 5.05 ns ran onto 25 ns as
well, where the rounding happened to come out exact. Which stop fails depends on the rounding
alone, hence the same instant at every corner.

**Fix (bench, no block or tolerance changed).** ring_en rises in 48 ps, and every source corner
and the stop time lie on the 4 ps grid (the bench refuses a deck that does not), so the points
after a corner arrive half a step before the next corner and the step to it is 2 ps
(build/wakefix/grid/new.sp: 54.998 -> 55.000 ns in one 2 ps step). The start delay is counted
from ring_en's 50 % crossing; against the old runs it moved -0.3 ps at tt and +0.8 ps at
ff_hot.

**Wake deck, ff_cold: a step inside the prescaler's edges.** With the grid fixed, ff_cold
(not run before) stopped 17 ns into wake A, at 22.12 ns, "trouble with node xvreg.n1"
(build/wakefix/ff_cold), the steps at 4 ps and off any source corner. A dump of every node
over the last 0.3 ns (the same deck, build/wakefix/dump) shows what moved in the last accepted
step: the prescaler's ck1 (0.435 -> 0.060 V), y1 (0.012 -> 0.366 V) and n11 (0.720 -> 0.461 V),
then the output buffer's an; the regulator's n1, the node named, did not. It is the loop
deck's failure at 4 and 5 ps at ff_cold: the ring's phase turned into rail edges by the
prescaler's input and first stage, caught half-way by a 4 ps step
(docs/notes/presc-fast-edges.md). The ring runs asynchronously, so no breakpoint can help.
**Fix (bench):** a run that stops with "timestep too small" is rerun at a 3 ps largest step
(the loop bench's step); ff_cold then passes (build/wakefix/ff_cold2, ff_cold3). The bench
prints the step it used. A prescaler without that cascade of fast edges would let 4 ps pass
(open in presc-fast-edges.md).

**Settle deck (the regulator's start), ff_cold: the 2 ns step.** It stopped 1.6 ns after en's
ramp (steps had grown 0.06 -> 0.74 ns, vreg still at 1 mV, node xvreg.n1). A dummy PWL source
with a breakpoint every 50 ps through the first 200 ns after en moved the stop to 615 ns
(build/wakefix/ff_cold2/settle), while vreg came down from its overshoot (0.627 V) in 2 ns
steps. Likely the same kind of stop as at the loop's reference edge
(docs/notes/loop-timestep.md): a fast move inside the regulator's start-up, or in the held ring
as vreg moves, caught half-way by a 2 ns step; no node dump was taken. **Fix (bench):** a 0.2 ns
largest step through the 4 us, no breakpoints: ff_cold passes (0.83 minutes,
build/wakefix/exp/ff_cold_cap200p), about the cost of the breakpoints.

Results: docs/notes/wake-bench.md.
