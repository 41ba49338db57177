# wake bench: what it measures, what it cost, and a stop that did not converge

`python3 benches/wake.py [rundir]` at a corner (SIGNOFF_CORNER), 2026-12-20; the model helper
calls `wake.wake(rundir)` for its relock run.

Deck: vreg + ring with the phase loads of the vco bench (244 transistors), band 20, two
wakes from different start states (from the operating point; after 10 ns of hold), 55 ns at
4 ps largest step; then the regulator's start from en with the ring held (113 transistors,
4 us, 2 ns largest step). 3.7 minutes at tt (machine shared, load ~11 on 8 cores).

Failure: a first version woke the ring three times (a third wake after 30 ns of hold with
vtune at 0.25 V). At tt and ss_cold the transient stopped at the ring's second stop (55 ns):
"Timestep too small; time = 5.5e-08, timestep = 5e-24: trouble with node vb3#branch" (the
band-3 switches' gates), with ring_en falling in 50 ps and again in 200 ps; the first stop
(25 ns) passed. A step of 5e-24 s at a source's corner points at the breakpoint arithmetic
rather than the circuit, but the cause is not found. Fix (bench, for now): the run ends
before the second stop, so the bench has two start states, not three; the drooped-vtune start
is not measured.

Figures (wakes A / B; review R14 had 0.6 mV tt, 3.9 ss_cold, 5.9 ff_hot of vreg step with the
resistor dummy):
- tt (`SIGNOFF_CORNER=tt python3 benches/wake.py build/regulator/wake/tt3`): vreg step +0.36 /
  +0.39 mV, start delay 294.1 / 294.3 ps (ring_en 50 % to the first rising zero crossing of
  ph0 - ph4), scatter 0.16 ps; regulator start 0.77 us to within 1 %, 18.6 % overshoot. That
  run printed f and the frequency error halved (a counting slip, fixed since); from its wave:
  -0.18 / -0.41 MHz.
- ss_cold (the three-wake version's wave up to 55 ns, build/regulator/wake/ss_cold): step
  -0.51 / +0.34 mV, delay 324.2 / 325.0 ps, scatter 0.77 ps, frequency error -0.16 / -0.62 MHz.
- ff_hot (two-wake version, build/regulator/wake/ff_hot): the run stopped at its last time
  point, 55 ns, with the same message; from its wave: step +0.80 / +0.53 mV, delay 252.4 /
  253.0 ps, scatter 0.58 ps, frequency error -0.10 / -0.10 MHz. The bench now runs 1 ns past
  the last window (not rerun).
- regulator start: ss_hot 0.74 us, no overshoot; ff_cold stopped at 22.6 ns (1.4 ns after en
  rises in 1 ns) with "timestep too small ... xvreg.n1", the node of
  ring-vreg-convergence.md; open. ss_cold and ff_hot not run.
