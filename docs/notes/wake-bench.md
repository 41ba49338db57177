# wake bench: what it measures, what it costs, and the stops that did not converge

`python3 benches/wake.py [rundir]` at a corner (SIGNOFF_CORNER), 2026-12-20; the model helper
calls `wake.wake(rundir)` for its relock run.

Deck: vreg + ring with the phase loads of the vco bench (253 transistors), band 20, two
wakes from different start states (from the operating point; after 10 ns of hold), 56 ns at
4 ps largest step (rerun at 3 ps when 4 ps stops, which happens at ff_cold); then the
regulator's start from en with the ring held (113 transistors, 4 us, 0.2 ns largest step).

Failures met, 2026-12-20 (causes and fixes in docs/notes/wake-timestep.md):
- A first version woke the ring three times (a third wake after 30 ns of hold, vtune at
  0.25 V); at tt and ss_cold it stopped at the second stop, 55 ns: "Timestep too small; time =
  5.5e-08, timestep = 5e-24: trouble with node vb3#branch"; the two-wake version stopped the
  same way at ff_hot at its end, 55 ns. Cause: ring_en's 50 ps rise put the source corners
  half a step off the 4 ps grid, so ngspice's time points ran onto a later corner short of it
  by rounding, and it tried a step of that remainder. Fix: a 48 ps rise, every corner and the
  stop on the 4 ps grid (the bench checks it). The third wake (drooped vtune) can come back
  on the same grid: it was left out for the cost (3 minutes a corner asked), not measured.
- ff_cold, wake deck at 4 ps: stopped 17 ns into wake A (the prescaler's fast edges, as in the
  loop deck); fix: the 3 ps rerun.
- Regulator start at 2 ns largest step: stopped at ff_cold (22.6 ns, then 615 ns with
  breakpoints through the first 200 ns); fix: a 0.2 ns largest step. At tt the settling time
  moves from 0.7710 us (2 ns) to 0.7715 us (0.2 ns).

Figures, this bench as it stands (`SIGNOFF_CORNER=<c> python3 benches/wake.py
build/wakefix/<dir>`, one core, machine shared with load 5 to 8 on 8 cores):

| corner | dir | step | minutes | vreg step mV (A / B) | start delay ps (A / B) | scatter ps | f GHz | f error MHz (A / B) | vreg V | settle us | overshoot % |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | tt_final | 4 ps | 3.4 | +0.36 / +0.39 | 293.8 / 294.0 | 0.17 | 2.9722 | -0.19 / -0.43 | 0.5320 | 0.77 | 18.6 |
| ss_hot | ss_hot_final | 4 ps | 3.2 | +0.62 / +0.69 | 270.3 / 270.0 | 0.27 | 2.9474 | -1.33 / -1.49 | 0.5269 | 0.74 | 0.0 |
| ss_cold | ss_cold_final | 4 ps | 3.0 | -0.51 / +0.34 | 324.9 / 325.6 | 0.75 | 2.7488 | -0.16 / -0.62 | 0.5362 | 1.20 | 20.5 |
| ff_cold | ff_cold3 | 3 ps | 5.7 | +0.44 / +0.49 | 331.4 / 332.1 | 0.63 | 2.8875 | +0.27 / +0.16 | 0.5347 | 0.78 | 17.3 |
| ff_hot | ff_hot | 4 ps | 3.6 | +0.80 / +0.53 | 253.2 / 253.8 | 0.60 | 3.0551 | -0.11 / -0.10 | 0.5457 | 0.56 | 0.0 |

Printed figures are the largest vreg step, the mean start delay, the scatter (largest minus
least delay), the largest |f error| and the regulator's start. Review R14 had 0.6 mV (tt), 3.9
(ss_cold) and 5.9 mV (ff_hot) of vreg step with the resistor dummy and 1.2 to 1.9 ns of start
delay; with the replica dummy the step is at most 0.80 mV (ff_hot) and the start under 0.34 ns,
with under 0.8 ps of scatter between the two start states. ff_cold costs 5.7 minutes: 1.2 for
the 4 ps run that stops, the rest at 3 ps.

Seen in these runs, for the regulator's owner: vreg overshoots 18.6 % (tt), 20.5 % (ss_cold)
and 17.3 % (ff_cold) at its start from en with the ring held (0.646 V peak at ss_cold), none at
the hot corners; the final vreg spans 0.5269 (ss_hot) to 0.5457 V (ff_hot), 18.8 mV, at the
edge of the architecture's +-10 mV.
